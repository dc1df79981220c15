# lunro_core drawn from the kit's device generators

set build [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $build
units microns
cellname create lunro_core
load lunro_core

set pitch 0.8
set gap 1.4

# Magic has a command called snap, which the generators use, so the rounding
# procedure must not take that name.
proc on_grid {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [on_grid [expr {min($x1, $x2)}]] [on_grid [expr {min($y1, $y2)}]] \
        [on_grid [expr {max($x1, $x2)}]] [on_grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via stack between two layers
proc stack {x y from to} {
    set order {li m1 m2 m3 m4}
    for {set i [lsearch $order $from]} {$i < [lsearch $order $to]} {incr i} {
        switch [lindex $order $i] {
            li { square viali $x $y 0.085; rect m1 [expr {$x - 0.205}] [expr {$y - 0.145}] [expr {$x + 0.205}] [expr {$y + 0.145}] }
            m1 { square via1 $x $y 0.13; square m1 $x $y 0.19; square m2 $x $y 0.22 }
            m2 { square via2 $x $y 0.15; square m2 $x $y 0.22; square m3 $x $y 0.22 }
            m3 { square via3 $x $y 0.17; square m3 $x $y 0.22; square m4 $x $y 0.22 }
        }
    }
}

# Generator cells, one a size, with their half width and half height. The
# generator draws nothing unless a box exists, so one is set first.
proc device_cell {model args} {
    global cells
    set key [concat $model $args]
    if {![info exists cells($key)]} {
        set proto proto[array size cells]
        box values 0 0 0 0
        magic::gencell sky130::$model $proto {*}$args
        set name [instance list celldef $proto]
        select cell $proto
        lassign [box values] x1 y1 x2 y2
        delete
        set cells($key) [list $name [expr {($x2 - $x1) / 2.0}] [expr {($y2 - $y1) / 2.0}]]
    }
    return $cells($key)
}

proc place {cell x y {orient ""}} {
    global count
    box values [on_grid $x] [on_grid $y] [on_grid $x] [on_grid $y]
    if {$orient eq ""} { getcell $cell child 0 0 } else { getcell $cell $orient child 0 0 }
    identify device[incr count]
}

# a place where a riser may land on a net
proc pin {net layer x1 x2 y} {
    global pins current_row current_channel
    set channel [channel_for $current_channel $net]
    set rank [expr {![regexp {^[ab]_} $net]}][expr {$channel ne [lindex $current_channel 1]}]
    lappend pins [list $net $layer [on_grid $x1] [on_grid $x2] [on_grid $y] $current_row $channel $rank]
}

# Transistors. Several fingers join drains and sources on metal2 bars across
# the device and gates on a metal1 bar over the top contacts. One finger takes
# its drain out to the left, its source to the right and its gate over the top,
# or under the bottom when it is drawn upside down.
proc mos_extent {model w l nf {flip 0}} {
    lassign [device_cell $model w $w l $l nf $nf] name hx hy
    if {$nf > 1} { return [list $hx $hy $hy] }
    set far [expr {$hy + 0.7}]
    set near [expr {$hy + 0.1}]
    return [expr {$flip ? [list [expr {$hx + 1.45}] $far $near] : [list [expr {$hx + 1.45}] $near $far]}]
}

proc mos {model w l nf cx cy nets {flip 0}} {
    lassign [device_cell $model w $w l $l nf $nf] name hx hy
    set up [expr {$flip ? -1 : 1}]
    global compact
    lassign $nets d g s b
    place $name $cx $cy
    set step [expr {$l + 0.29}]
    if {[string match *pfet* $model]} {
        set contact 0.32
        set inset 0.265
    } else {
        set contact 0.275
        set inset 0.21
    }
    set ring [expr {$hy - $inset}]
    set yg [expr {$cy + $up * ($w / 2.0 + $contact + 0.015)}]
    set left [expr {$cx - $nf * $step / 2.0}]
    set right [expr {$cx + $nf * $step / 2.0}]

    if {$nf == 1} {
        set band [expr {min($w, 0.26) / 2.0}]
        set xd [expr {$cx - $hx - 0.45}]
        set xs [expr {$cx + $hx + 0.45}]
        rect m1 $left [expr {$cy - $band}] $xd [expr {$cy + $band}]
        rect m1 $right [expr {$cy - $band}] $xs [expr {$cy + $band}]
        stack $xd $cy m1 m2
        stack $xs $cy m1 m2
        set ybar [expr {$cy + $up * ($hy + 0.35)}]
        rect m1 [expr {$cx - 0.115}] [expr {$yg - $up * 0.13}] [expr {$cx + 0.115}] $ybar
        stack $cx $ybar m1 m2

        # A ring device takes each riser straight off its contact, and its
        # nfet body reaches VSSA through the substrate alone: every bar and
        # extra riser on a ring node slows the ring.
        if {$compact} {
            pin $d m2 $xd $xd $cy
            pin $s m2 $xs $xs $cy
            pin $g m2 $cx $cx $ybar
            if {[string match *nfet* $model] && $s ne $b} { set b "" }
        } else {
            # The bars are as tall as a via pad, because a riser that lands just
            # beside the contact's own pad would otherwise leave a metal2 notch.
            rect m2 [expr {$xd - 1.0}] [expr {$cy - 0.22}] $xd [expr {$cy + 0.22}]
            rect m2 $xs [expr {$cy - 0.22}] [expr {$xs + 1.0}] [expr {$cy + 0.22}]
            pin $d m2 [expr {$xd - 0.78}] $xd $cy
            pin $s m2 $xs [expr {$xs + 0.78}] $cy
            rect m2 [expr {$xd - 1.0}] [expr {$ybar - 0.22}] [expr {$xs + 1.0}] [expr {$ybar + 0.22}]
            pin $g m2 [expr {$xd - 0.78}] [expr {$xs + 0.78}] $ybar
        }

        # a source on the body net takes the guard ring where it crosses it
        if {$s eq $b} {
            square viali [expr {$cx + $hx - $inset}] $cy 0.085
            set b ""
        }

        # The other gate contact stays unwired, and at L = 0.15 um its pad is
        # under the metal1 minimum area, so it is widened.
        set yother [expr {2 * $cy - $yg + $up * 0.015}]
        rect m1 [expr {$cx - 0.21}] [expr {$yother - 0.115}] [expr {$cx + 0.21}] [expr {$yother + 0.115}]
    } else {
        set yd [expr {$cy + $w / 4.0}]
        set ys [expr {$cy - $w / 4.0}]
        for {set k 0} {$k <= $nf} {incr k} {
            set x [expr {$left + $k * $step}]
            set y [expr {$k % 2 ? $ys : $yd}]
            square via1 $x $y 0.13
            rect m1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
        }
        foreach y [list $yd $ys] { rect m2 [expr {$left - 0.2}] [expr {$y - 0.2}] [expr {$right + 0.2}] [expr {$y + 0.2}] }
        pin $d m2 $left $right $yd
        pin $s m2 $left $right $ys

        set g0 [expr {$left + $step / 2.0}]
        set g1 [expr {$right - $step / 2.0}]
        rect m1 [expr {$g0 - 0.19}] [expr {$yg - 0.13}] [expr {$g1 + 0.19}] [expr {$yg + 0.13}]
        for {set k 0} {$k < $nf} {incr k} { square via1 [expr {$g0 + $k * $step}] $yg 0.13 }
        rect m2 [expr {$g0 - 0.2}] [expr {$yg - 0.2}] [expr {$g1 + 0.2}] [expr {$yg + 0.2}]
        pin $g m2 $g0 $g1 $yg
    }
    if {$b ne ""} { pin $b li [expr {$cx - $hx + 0.6}] [expr {$cx + $hx - 0.6}] [expr {$cy - $up * $ring}] }
}

# Resistors. The ends leave on metal1 stubs, the top one to the left and the
# bottom one to the right, so that their risers pass beside the body.
proc res_extent {model w l} {
    lassign [device_cell $model w $w l $l] name hx hy
    return [list [expr {$hx + 0.9}] $hy $hy]
}

proc res {model w l cx cy nets} {
    lassign [device_cell $model w $w l $l] name hx hy
    lassign $nets top bottom b
    place $name $cx $cy
    set yt [expr {$cy + $l / 2.0 + 1.0}]
    set yb [expr {$cy - $l / 2.0 - 1.0}]
    rect m1 [expr {$cx - $hx - 0.8}] [expr {$yt - 0.22}] $cx [expr {$yt + 0.22}]
    rect m1 $cx [expr {$yb - 0.22}] [expr {$cx + $hx + 0.8}] [expr {$yb + 0.22}]
    pin $top m1 [expr {$cx - $hx - 0.6}] [expr {$cx - $hx + 0.4}] $yt
    pin $bottom m1 [expr {$cx + $hx - 0.4}] [expr {$cx + $hx + 0.6}] $yb
    pin $b li [expr {$cx - $hx + 0.6}] [expr {$cx + $hx - 0.6}] [expr {$cy - $hy + 0.21}]
}

# Ring capacitors. Four MIM units stand in two columns of two, the left column
# mirrored so that the bottom plate contacts face outwards. Top plates join on
# metal4 and bottom plates on metal3 down the middle, and both leave over the
# top on metal3.
set cap_gap 2.0
proc caps_extent {} {
    global cap_gap
    lassign [device_cell sky130_fd_pr__cap_mim_m3_1 w 28 l 28] name hx hy
    return [list [expr {2 * $hx + $cap_gap / 2.0}] [expr {2 * $hy + $cap_gap / 2.0}] [expr {2 * $hy + $cap_gap / 2.0 + 2.0}]]
}

proc caps {cx cy nets} {
    global cap_gap
    lassign [device_cell sky130_fd_pr__cap_mim_m3_1 w 28 l 28] name hx hy
    lassign $nets top bottom
    set dx [expr {$hx + $cap_gap / 2.0}]
    set dy [expr {2 * $hy + $cap_gap}]
    foreach side {-0.5 0.5} {
        place $name [expr {$cx - $dx}] [expr {$cy + $side * $dy}] h
        place $name [expr {$cx + $dx}] [expr {$cy + $side * $dy}]
    }
    set upper [expr {$cy + $dy / 2.0 + $hy}]
    set lower [expr {2 * $cy - $upper}]
    rect m3 [expr {$cx - 1.6}] $lower [expr {$cx + 1.6}] $upper
    rect m4 [expr {$cx - 2.0}] [expr {$lower + 1.0}] [expr {$cx + 2.0}] [expr {$upper + 1.6}]
    stack $cx [expr {$upper + 1.2}] m3 m4
    pin $top m3 $cx $cx [expr {$upper + 1.2}]
    set xb [expr {$cx - $dx}]
    rect m3 [expr {$xb - 0.22}] [expr {$upper - 1.0}] [expr {$xb + 0.22}] [expr {$upper + 1.42}]
    pin $bottom m3 $xb $xb [expr {$upper + 1.2}]
}

proc item_nets {item} {
    switch [lindex $item 0] {
        skip { return {} }
        mos { return [lindex $item 5] }
        res { return [lindex $item 4] }
        caps { return [lindex $item 1] }
    }
}

proc extent {item} {
    switch [lindex $item 0] {
        skip { return {0 0 0} }
        mos { return [mos_extent {*}[lrange $item 1 4] [expr {[lindex $item 6] eq "flip"}]] }
        res { return [res_extent {*}[lrange $item 1 3]] }
        caps { return [caps_extent] }
    }
}

# Rows from the top: whether the row feeds the channel below or above it, the
# channel, then its devices from left to right. Channel names sort from the top. A transistor is
# {mos model w l nf {D G S B}}, a resistor {res model w l {top bottom body}}.
# Rows are centred on one axis, and each is its own mirror image with the A
# and B sides exchanged, as far as the common-centroid groups allow.
set P sky130_fd_pr__pfet_01v8
set N sky130_fd_pr__nfet_01v8
set NL sky130_fd_pr__nfet_01v8_lvt
set R1 sky130_fd_pr__res_high_po_1p41
set R2 sky130_fd_pr__res_high_po_2p85

# Tail halves and cascodes, each in two units crossed over two rows, dummies
# at the ends of the tail. Here and in the pair, each row is its own mirror
# image with the A and B sides exchanged, so that sa and sb, and ta and tb,
# see nearly the same wiring.
set tail_a [list mos $P 10 8 3 {ta VBP VDDA VDDA}]
set tail_b [list mos $P 10 8 3 {tb VBP VDDA VDDA}]
set tail_dummy [list mos $P 10 8 2 {VDDA VDDA VDDA VDDA}]
set hold_a [list mos $P 0.42 0.15 1 {ta HOLD_N VDDA VDDA}]
set hold_b [list mos $P 0.42 0.15 1 {tb HOLD_N VDDA VDDA}]
set casc_a [list mos $P 10 1 3 {sa VBPC ta VDDA}]
set casc_b [list mos $P 10 1 3 {sb VBPC tb VDDA}]

# Wake-up beside the cascodes. The precharge sources, their switches and the
# detector halves are mirrored like the cascodes, so that VNA and VNB see the
# same wiring, and the gates that make run and pre_b stand at the row ends.
set precharge_a [list mos $P 10 1 3 {pra VBP VDDA VDDA}]
set precharge_b [list mos $P 10 1 3 {prb VBP VDDA VDDA}]
set hold_pra [list mos $P 0.42 0.15 1 {pra EN VDDA VDDA}]
set hold_prb [list mos $P 0.42 0.15 1 {prb EN VDDA VDDA}]
set switch_a [list mos $P 2 0.15 1 {VNA pre_b pra VDDA}]
set switch_b [list mos $P 2 0.15 1 {VNB pre_b prb VDDA}]
set detector_a [list mos $NL 4 2 4 {vnlow VNA VSSA VSSA}]
set detector_b [list mos $NL 4 2 4 {vnlow VNB VSSA VSSA}]
set run_nor [list \
    [list mos $P 0.42 0.15 1 {run_mid vnlow VDDA VDDA}] [list mos $P 0.42 0.15 1 {run en_b run_mid VDDA}] \
    [list mos $N 0.42 0.15 1 {run vnlow VSSA VSSA}] [list mos $N 0.42 0.15 1 {run en_b VSSA VSSA}]]
set precharge_nand [list \
    [list mos $P 0.42 0.15 1 {pre_b EN VDDA VDDA}] [list mos $P 0.42 0.15 1 {pre_b vnlow VDDA VDDA}] \
    [list mos $N 0.42 0.15 1 {pre_b EN pre_mid VSSA}] [list mos $N 0.42 0.15 1 {pre_mid vnlow VSSA VSSA}]]
set enable_inverter [list \
    [list mos $N 0.42 0.15 1 {en_b EN VSSA VSSA}] [list mos $P 0.42 0.15 1 {en_b EN VDDA VDDA}]]
set detector_pulls [list \
    [list mos $P 0.42 8 1 {vnlow VBP VDDA VDDA}] [list mos $P 0.42 0.15 1 {vnlow EN VDDA VDDA}]]

# input pair, four units a side over two rows, dummies at the ends
set pair_a [list mos $P 10 0.5 4 {VNA VREF sa well}]
set pair_b [list mos $P 10 0.5 4 {VNB VFB sb well}]
set pair_dummy [list mos $P 10 0.5 2 {well well well well}]

# Resistors in halves, and the degeneration in quarters. Each load resistor
# has its two copies between its halves, and the pair's degeneration sits in
# the middle, common-centroid and its own mirror image.
proc half {model w l nets} { return [list res $model $w $l $nets] }
set resistors [list \
    [half $R2 2.85 35 {las la_mid VSSA}] [half $R2 2.85 35 {a_src ca1_mid VSSA}] \
    [half $R2 2.85 35 {a_src ca2_mid VSSA}] [half $R2 2.85 35 {VSSA ca2_mid VSSA}] \
    [half $R2 2.85 35 {VSSA ca1_mid VSSA}] [half $R2 2.85 35 {VSSA la_mid VSSA}] \
    [half $R1 1.41 17 {sa ra1 VSSA}] [half $R1 1.41 17 {well rb3 VSSA}] \
    [half $R1 1.41 17 {rb2 rb3 VSSA}] [half $R1 1.41 17 {ra2 ra1 VSSA}] \
    [half $R1 1.41 17 {rb2 rb1 VSSA}] [half $R1 1.41 17 {ra2 ra3 VSSA}] \
    [half $R1 1.41 17 {well ra3 VSSA}] [half $R1 1.41 17 {sb rb1 VSSA}] \
    [half $R2 2.85 35 {VSSA lb_mid VSSA}] [half $R2 2.85 35 {VSSA cb1_mid VSSA}] \
    [half $R2 2.85 35 {VSSA cb2_mid VSSA}] [half $R2 2.85 35 {b_src cb2_mid VSSA}] \
    [half $R2 2.85 35 {b_src cb1_mid VSSA}] [half $R2 2.85 35 {lbs lb_mid VSSA}]]

# Each load is four units and its ring copy eight, a copy on either side of a
# load unit in four rows, with dummies at the ends.
set load_a [list mos $NL 10 2 6 {VNA VNA las VSSA}]
set copy_a [list mos $NL 10 2 6 {a_vg VNA a_src VSSA}]
set load_b [list mos $NL 10 2 6 {VNB VNB lbs VSSA}]
set copy_b [list mos $NL 10 2 6 {b_vg VNB b_src VSSA}]
set load_dummy [list mos $NL 10 2 2 {VSSA VSSA VSSA VSSA}]
set group_a [list $load_dummy $copy_a $load_a $copy_a $load_dummy]
set group_b [list $load_dummy $copy_b $load_b $copy_b $load_dummy]

set rows [list \
    [list down c0 $hold_a $tail_dummy $tail_a $tail_b $tail_dummy $hold_b] \
    [list up c0 $tail_dummy $tail_b $tail_a $tail_dummy] \
    [list down c1 $hold_pra {*}$run_nor $precharge_a $casc_a $casc_b $precharge_b {*}$precharge_nand $hold_prb] \
    [list up c1 {*}$enable_inverter $detector_a $switch_a $casc_b $casc_a $switch_b $detector_b {*}$detector_pulls] \
    [list up c2 $pair_dummy $pair_a $pair_b $pair_a $pair_b $pair_dummy] \
    [list down c3 $pair_dummy $pair_b $pair_a $pair_b $pair_a $pair_dummy] \
    [list up c3 {*}$resistors] \
    [list down c4 [list mos $N 1 0.15 1 {VNA enb VSSA VSSA}] {*}$group_a \
        [list mos $N 0.42 0.15 1 {enb EN VSSA VSSA}] [list mos $P 0.42 0.15 1 {enb EN VDDA VDDA}] \
        {*}$group_b [list mos $N 1 0.15 1 {VNB enb VSSA VSSA}]] \
    [list up c4 {*}$group_a {*}$group_b] \
    [list down c5 {*}$group_a {*}$group_b] \
    [list up c5 {*}$group_a {*}$group_b] \
]

# Each ring has a row of its own, A above B, and its own channel beside it, A
# above the rows and B below, so that no wire of one ring crosses a track of
# the other: the capacitance between the rings pulls them into lock, which the
# counters read as no input at all. Ring B is ring A upside down and moved by
# one slot, so that the rings interleave stage by stage and every ring node
# sees the same wiring as its twin. The stage order folds the ring so that it
# closes over a short wire. Stage e is the enable half of the first stage.
set stage_order {e 2 1 3 4 5}
set stages [dict create \
    e [list [list mos $P 0.42 0.15 1 {@n1 run VDDA VDDA}] [list mos $N 4 0.15 1 {@n1s run @vg VSSA}]] \
    1 [list [list mos $P 3 0.6 1 {@n1 @n5 VDDA VDDA}] [list mos $N 1.5 0.6 1 {@n1 @n5 @n1s VSSA}]]]
foreach {stage in out} {2 n1 n2 3 n2 t1 4 t1 t2 5 t2 n5} {
    dict set stages $stage [list [list mos $P 3 0.6 1 "@$out @$in VDDA VDDA"] [list mos $N 1.5 0.6 1 "@$out @$in @vg VSSA"]]
}
set ring_devices [list \
    [list mos $P 0.84 0.6 1 {@rep pre_b VDDA VDDA}] [list mos $N 0.42 0.6 1 {@rep @rep @vg VSSA}] \
    [list mos $N 2 0.15 1 {@vg en_b VSSA VSSA}]]
foreach stage $stage_order { lappend ring_devices {*}[dict get $stages $stage] }
set ring_upper [string map {@ a_} $ring_devices]
lappend ring_upper skip
set ring_lower [list skip {*}[lmap item [string map {@ b_} $ring_devices] {concat $item flip}]]

# slots leave about 1 um between the risers of neighbouring devices
set slot_space 2.4
set slot 0
foreach item [concat $ring_upper $ring_lower] {
    if {$item ne "skip"} { set slot [expr {max($slot, 2 * [lindex [device_cell [lindex $item 1] w [lindex $item 2] l [lindex $item 3] nf [lindex $item 4]] 1])}] }
}
set slot [expr {ceil(($slot + $slot_space) * 100.0) / 100.0}]
set slotted {c6a c6b}
lappend rows [list up c6a {*}$ring_upper] [list down c6b {*}$ring_lower] [list up c7 {caps {a_vg VDDA}} {caps {b_vg VDDA}}]

# ring nodes to their ring's channel, supplies, rails and run beyond the rows
set divert [dict create]
foreach {row beyond} {{up c6a} c5 {down c6b} c7} {
    foreach net {VDDA VSSA run pre_b en_b a_vg b_vg} { dict set divert "$row $net" $beyond }
    foreach item [concat $ring_upper $ring_lower] {
        foreach net [item_nets $item] {
            if {[dict exists $divert "$row $net"]} continue
            if {[string match a_* $net]} { dict set divert "$row $net" c6a }
            if {[string match b_* $net]} { dict set divert "$row $net" c6b }
        }
    }
}
proc channel_for {row net} {
    global divert
    if {[dict exists $divert "$row $net"]} { return [dict get $divert "$row $net"] }
    return [lindex $row 1]
}

# channel tracks, one a net
set sides [dict create]
foreach row $rows {
    foreach item [lrange $row 2 end] {
        foreach net [item_nets $item] {
            set channel [channel_for [lrange $row 0 1] $net]
            set below [string compare $channel [lindex $row 1]]
            set from_above [expr {$below > 0 || ($below == 0 && [lindex $row 0] eq "down")}]
            dict set sides $channel $net $from_above 1
            if {![info exists tracks($channel)] || [lsearch -exact $tracks($channel) $net] < 0} { lappend tracks($channel) $net }
            if {![info exists channels_of($net)] || [lsearch -exact $channels_of($net) $channel] < 0} { lappend channels_of($net) $channel }
        }
    }
}

# The A and B nets of a pair take neighbouring tracks and spines on either side.
# Nets reached only from the row above take the top tracks and nets reached
# only from below the bottom ones, so that few risers cross.
set partners {VNA VNB VREF VFB sa sb ta tb pra prb las lbs a_src b_src a_vg b_vg}
proc pair_key {net} {
    global partners
    set i [lsearch -exact $partners $net]
    if {$i >= 0} { return "[lindex $partners [expr {$i - $i % 2}]] [expr {$i % 2}]" }
    if {[regexp {^([ab])_(.*)$} $net all side base]} { return "$base [expr {$side eq "b"}]" }
    return "$net 0"
}
proc track_key {channel net} {
    global sides
    set from [dict get $sides $channel $net]
    set order [expr {[dict exists $from 1] ? ([dict exists $from 0] ? 1 : 0) : 2}]
    return "$order [pair_key $net]"
}
# An empty track on either side of each pair keeps its A and B nets from
# seeing different neighbours.
foreach channel [array names tracks] {
    set sorted [lsort -command [list apply {{channel a b} {
        string compare [track_key $channel $a] [track_key $channel $b]}} $channel] $tracks($channel)]
    set tracks($channel) {}
    for {set i 0} {$i < [llength $sorted]} {incr i} {
        set net [lindex $sorted $i]
        set twin [lindex $sorted [expr {$i + 1}]]
        if {[lsearch -exact $partners $net] % 2 == 0 && [lsearch -exact $partners $twin] == [lsearch -exact $partners $net] + 1} {
            if {[llength $tracks($channel)] && [lindex $tracks($channel) end] ne ""} { lappend tracks($channel) "" }
            lappend tracks($channel) $net $twin ""
            incr i
        } else {
            lappend tracks($channel) $net
        }
    }
    if {[lindex $tracks($channel) end] eq ""} { set tracks($channel) [lrange $tracks($channel) 0 end-1] }
}

# A ring's nodes share a track wherever their spans share no slot, the first
# to start nearest the ring row. Both ring channels hold the same
# tracks, mirrored about the rows.
set ring_nets {}
set span [dict create]
for {set i 0} {$i < [llength $ring_devices]} {incr i} {
    foreach net [item_nets [lindex $ring_devices $i]] {
        if {![string match @* $net] || $net eq "@vg"} continue
        set net [string range $net 1 end]
        if {[lsearch $ring_nets $net] < 0} { lappend ring_nets $net; dict set span $net [list $i $i] }
        dict set span $net [list [lindex [dict get $span $net] 0] $i]
    }
}
set lanes [dict create]
set lane_ends {}
foreach net $ring_nets {
    lassign [dict get $span $net] first last
    set lane 0
    while {$lane < [llength $lane_ends] && [lindex $lane_ends $lane] >= $first} { incr lane }
    if {$lane == [llength $lane_ends]} { lappend lane_ends $last } else { lset lane_ends $lane $last }
    dict set lanes c6b b_$net $lane
    dict set lanes c6a a_$net $lane
}
foreach channel {c6a c6b} {
    set held [lsort [dict keys [dict get $lanes $channel]]]
    if {$held ne [lsort $tracks($channel)]} { error "channel $channel holds $tracks($channel)" }
    set tracks($channel) $lane_ends
}
dict for {net lane} [dict get $lanes c6a] { dict set lanes c6a $net [expr {[llength $lane_ends] - 1 - $lane}] }

proc channel_height {channel} {
    global tracks pitch
    return [expr {1.2 + [llength $tracks($channel)] * $pitch}]
}
proc track_y {channel net} {
    global tracks channel_top pitch lanes
    set index [expr {[dict exists $lanes $channel] ? [dict get $lanes $channel $net] : [lsearch -exact $tracks($channel) $net]}]
    return [expr {[dict get $channel_top $channel] - 0.6 - $pitch / 2.0 - $index * $pitch}]
}

# place the rows
set y 0
set pins {}
set current_row 0
set channel_top [dict create]
foreach row $rows {
    lassign $row direction channel
    set current_channel [list $direction $channel]
    if {$current_row > 0} { set y [expr {$y - $gap}] }
    if {$direction eq "up" && ![dict exists $channel_top $channel]} {
        dict set channel_top $channel $y
        set y [expr {$y - [channel_height $channel] - $gap}]
    }

    set top 0
    set bottom 0
    set in_slots [expr {[lsearch $slotted $channel] >= 0}]
    set width [expr {$in_slots ? 0 : -$gap}]
    foreach item [lrange $row 2 end] {
        lassign [extent $item] hx below above
        set top [expr {max($top, $above)}]
        set bottom [expr {max($bottom, $below)}]
        set width [expr {$width + ($in_slots ? $slot : 2 * $hx + $gap)}]
    }
    set cy [expr {$y - $top}]
    set x [on_grid [expr {-$width / 2.0}]]
    set left_edge($current_row) $x
    # ring devices line up on the side of their channel
    foreach item [lrange $row 2 end] {
        lassign [extent $item] hx below above
        set cx [expr {$in_slots ? $x + $slot / 2.0 : $x + $hx}]
        set at $cy
        if {$in_slots} { set at [expr {$direction eq "up" ? $y - $above : $cy - $bottom + $below}] }
        set compact $in_slots
        switch [lindex $item 0] {
            mos { mos {*}[lrange $item 1 4] $cx $at [lindex $item 5] [expr {[lindex $item 6] eq "flip"}] }
            res { res {*}[lrange $item 1 3] $cx $at [lindex $item 4] }
            caps { caps $cx $at [lindex $item 1] }
        }
        set x [expr {$in_slots ? $x + $slot : $cx + $hx + $gap}]
    }
    set right_edge($current_row) [expr {$in_slots ? $x : $x - $gap}]

    set y [expr {$cy - $bottom}]
    if {$direction eq "down"} {
        set y [expr {$y - $gap}]
        dict set channel_top $channel $y
        set y [expr {$y - [channel_height $channel]}]
    }
    set channel_of($current_row) $channel
    incr current_row
}

# Risers on metal3 from each pin to its track on metal4, each on a riser of its
# own net or else at the leftmost free place on its pin. The narrowest pins go first, and among equals ring
# nodes before supplies and the row next to the ring's channel before the far
# one, so that the two rings get mirrored choices.
set occupied {}
# Risers of one net may lie on top of each other, but a partial overlap would
# leave the via cuts of the two too close together.
proc free {net x1 y1 x2 y2} {
    global occupied
    foreach o $occupied {
        lassign $o other a1 b1 a2 b2
        set dx [expr {max($a1 - $x2, $x1 - $a2)}]
        set dy [expr {max($b1 - $y2, $y1 - $b2)}]
        if {$dx >= 0.3 || $dy >= 0.3} continue
        if {$other ne $net || $a1 != $x1 || $dy > 0} { return 0 }
    }
    return 1
}

set reach [dict create]
foreach p [lsort -command {apply {{a b} {
        set wa [expr {[lindex $a 3] - [lindex $a 2]}]
        set wb [expr {[lindex $b 3] - [lindex $b 2]}]
        expr {$wa < $wb ? -1 : ($wa > $wb ? 1 : [string compare [lindex $a 7] [lindex $b 7]])}}}} $pins] {
    lassign $p net layer x1 x2 y row channel
    set ty [track_y $channel $net]
    set y1 [expr {min($y, $ty) - 0.22}]
    set y2 [expr {max($y, $ty) + 0.22}]
    set candidates {}
    foreach o $occupied {
        set x [on_grid [expr {([lindex $o 1] + [lindex $o 3]) / 2.0}]]
        if {[lindex $o 0] eq $net && $x >= $x1 && $x <= $x2} { lappend candidates $x }
    }
    for {set x $x1} {$x <= $x2 + 0.001} {set x [on_grid [expr {$x + 0.05}]]} { lappend candidates $x }
    set placed 0
    foreach x $candidates {
        if {$placed || ![free $net [expr {$x - 0.22}] $y1 [expr {$x + 0.22}] $y2]} continue
        lappend occupied [list $net [expr {$x - 0.22}] $y1 [expr {$x + 0.22}] $y2]
        if {$layer ne "m3"} { stack $x $y $layer m3 }
        rect m3 [expr {$x - 0.22}] $y1 [expr {$x + 0.22}] $y2
        stack $x $ty m3 m4
        dict lappend reach "$channel $net" $x
        set placed 1
    }
    if {!$placed} { puts stderr "lunro_core: no room for a riser of $net in row $row at $x1..$x2" }
}

# spines for nets in more than one channel and for the ports
set ports {VFB VREF VBP VBPC EN HOLD_N VNA VNB VDDA VSSA}
set taps {a_t1 TA1 a_t2 TA2 b_t1 TB1 b_t2 TB2}
set spines {}
foreach net [array names channels_of] {
    if {[llength $channels_of($net)] > 1 || [lsearch $ports $net] >= 0} { lappend spines $net }
}
proc spine_key {net} {
    global partners
    set single [expr {[lsearch -exact $partners $net] < 0 && ![regexp {^[ab]_} $net]}]
    return "$single [pair_key $net]"
}
set spines [lsort -command {apply {{a b} {string compare [spine_key $a] [spine_key $b]}}} $spines]

set core_left 0
set core_right 0
foreach {row edge} [array get right_edge] {
    set core_left [expr {min($core_left, $left_edge($row))}]
    set core_right [expr {max($core_right, $edge)}]
}
# The nets with no twin keep their spines apart from the pairs, which would
# otherwise see them on one side only.
set single_gap 4.0
set count_left 0
set count_right 0
foreach net $spines {
    if {[lindex [pair_key $net] 1]} {
        set spine_x($net) [on_grid [expr {$core_right + 2.0 + [incr count_right] * $pitch}]]
    } else {
        set spine_x($net) [on_grid [expr {$core_left - 2.0 - [incr count_left] * $pitch - [lindex [spine_key $net] 0] * $single_gap}]]
    }
}

# tracks
dict for {key xs} $reach {
    lassign $key channel net
    set ty [track_y $channel $net]
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [expr {max([tcl::mathfunc::max {*}$xs], $x1 + 0.2)}]
    if {[info exists spine_x($net)]} {
        set xs $spine_x($net)
        if {$xs < $x1} { set x1 $xs } else { set x2 $xs }
        stack $xs $ty m3 m4
        lappend spine_span($net) $ty
    }
    if {[dict exists $taps $net]} {
        box values [on_grid [expr {$x2 - 0.44}]] [on_grid [expr {$ty - 0.22}]] [on_grid $x2] [on_grid [expr {$ty + 0.22}]]
        label [dict get $taps $net] c m4
    }
    rect m4 [expr {$x1 - 0.22}] [expr {$ty - 0.22}] [expr {$x2 + 0.22}] [expr {$ty + 0.22}]
}

# spines, with the port labels at their top ends
foreach net $spines {
    set x $spine_x($net)
    set y1 [tcl::mathfunc::min {*}$spine_span($net)]
    set y2 [tcl::mathfunc::max {*}$spine_span($net)]
    if {$y2 - $y1 < 2.0} { set y1 [expr {$y2 - 2.0}] }
    rect m3 [expr {$x - 0.22}] [expr {$y1 - 0.22}] [expr {$x + 0.22}] [expr {$y2 + 0.22}]
    if {[lsearch $ports $net] >= 0} {
        box values [on_grid [expr {$x - 0.22}]] [on_grid [expr {$y2 - 0.22}]] [on_grid [expr {$x + 0.22}]] [on_grid [expr {$y2 + 0.22}]]
        label $net c m3
    }
}

select top cell
puts "lunro_core: [box values] um"
gds write $build/lunro_core.gds
quit -noprompt

* Kit-cell counters on VDDD, ring A at 100 MHz

.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.include @PDK_ROOT@/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/logic/lunro_counters.spice

* Supply and controls
vddd vddd 0 1.8
vssd vssd 0 0
vrst rst_n 0 pwl(0 0 5n 0 5.1n 1.8)
vckb ckb 0 0

* One CLK rise after the current window, to see the capture
vclk clk 0 pwl(0 0 195n 0 195.1n 1.8)

* Ring A
* Rising edges at 10, 20, ... 190 ns leave a count of 19 before 200 ns.
vcka cka 0 pulse(0 1.8 10n 100p 100p 4.9n 10n)

xcounters cka ckb clk rst_n vddd vssd lunro_counters

.control
set num_threads=1
save vddd#branch cka
+ xcounters.count_a_0 xcounters.count_a_1 xcounters.count_a_2 xcounters.count_a_3
+ xcounters.count_a_4 xcounters.count_a_5 xcounters.count_a_6 xcounters.count_a_7
+ xcounters.capture_a_0 xcounters.capture_a_1 xcounters.capture_a_2 xcounters.capture_a_3
+ xcounters.capture_a_4 xcounters.capture_a_5 xcounters.capture_a_6 xcounters.capture_a_7
option klu
tran 0.5n 200n
rusage time totiter traniter tranpoints trantries
let supply = -i(vddd)

* Average over 18 whole ring periods
meas tran idd_avg avg supply from=10n to=190n
meas tran idd_peak max supply from=10n to=190n
let idd_avg_ua = idd_avg * 1e6
echo idd_avg_ua = $&idd_avg_ua

* Binary count and its captured Gray code at 200 ns
let count = 0
let captured = 0
let bit = 0
let weight = 1
repeat 8
  let count = count + weight * (v(xcounters.count_a_{$&bit})[length(time) - 1] gt 0.9)
  let captured = captured + weight * (v(xcounters.capture_a_{$&bit})[length(time) - 1] gt 0.9)
  let bit = bit + 1
  let weight = weight * 2
end
echo count = $&count captured_gray = $&captured
let ok = 0
let ok = (count eq 19) & (captured eq 26) & (idd_avg gt 0)
echo counters_ok = $&ok
if ok
  quit 0
end
quit 1
.endc
.end

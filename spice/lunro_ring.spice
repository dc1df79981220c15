* lunro_ring: five inverters between VDDA and a ground rail VG, starved by one sink
.subckt lunro_ring VN RUN PRE_B ENB T1 T2 VDDA VSSA

* sink: a degenerated copy of the pair's load at twice its current, the one matched path
* of the ring current; two load units side by side
xcopy vg VN src VSSA sky130_fd_pr__nfet_01v8_lvt w=480 l=2 nf=48 ad=69.6 as=69.6 pd=537 ps=537
xrcopy1 src VSSA VSSA sky130_fd_pr__res_high_po w=2.85 l=70
xrcopy2 src VSSA VSSA sky130_fd_pr__res_high_po w=2.85 l=70

* rail capacitor, about 6.5 pF in four units. A falling edge dumps about 45 fC into VG,
* which this holds under 5 mV at ss_cold. A larger one slows the ring's answer to a
* change of current (C_VG / g_ring) and its wake-up, since VG starts below its final value.
xcg1 vg VDDA sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcg2 vg VDDA sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcg3 vg VDDA sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcg4 vg VDDA sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* first stage is a NAND with RUN, so the ring stops at its rails without a fight
xp1 n1 n5 VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.6 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp1en n1 RUN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn1 n1 n5 n1s VSSA sky130_fd_pr__nfet_01v8 w=1.5 l=0.6 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn1en n1s RUN vg VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2 n1 n2 vg VDDA VSSA lunro_ring_stage
* the restorer's taps are the outputs of stages 3 and 4
xs3 n2 T1 vg VDDA VSSA lunro_ring_stage
xs4 T1 T2 vg VDDA VSSA lunro_ring_stage
xs5 T2 n5 vg VDDA VSSA lunro_ring_stage

* VG at VSSA in power-down
xmvg vg ENB VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VG preset while the ring is held (PRE_B low). The follower stands for one ring device
* with its gate and drain at VDDA, so the sink settles VG near VDDA less the ring's own
* V_ring. The ring then starts near its final rate instead of charging 2 pC into VG.
* Both are weak so that VG is not pulled up to VDDA less one threshold while the sink is
* still off at the start of the hold.
xmsw rep PRE_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.6 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmrep rep rep vg VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends lunro_ring

.subckt lunro_ring_stage IN OUT VG VDDA VSSA
* 1.8 and 0.9 um2: near 20 fF a node, plus about 10 fF of drawn wiring, for 90 MHz at 20 uA,
* and enough area that the mean threshold of ten devices holds V_ring to 0.15 %
xmp OUT IN VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.6 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn OUT IN VG VSSA sky130_fd_pr__nfet_01v8 w=1.5 l=0.6 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends lunro_ring_stage

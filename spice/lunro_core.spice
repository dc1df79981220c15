* lunro_core: input pair and both rings, the drawn core
.subckt lunro_core VFB VREF VBP VBPC EN HOLD_N TA1 TA2 TB1 TB2 VNA VNB VDDA VSSA
xpair VFB VREF VBP VBPC EN HOLD_N VNA VNB VDDA VSSA lunro_pair
* ring A runs on the VREF-side branch, so a positive dV speeds it up
xringa VNA run pre_b enb TA1 TA2 VDDA VSSA lunro_ring
xringb VNB run pre_b enb TB1 TB2 VDDA VSSA lunro_ring

* Wake-up. Both loads are charged together and both rings held until the loads' common
* mode is near final, while a follower in each ring presets VG. A ring that runs while its
* sink is still off pumps VG up and stalls, and VG then takes the ring's time constant to return.

* common-mode detector: two lvt at the loads' L against 1/140 of a tail half. The sum of
* the two currents only grows with dV, so it trips over the whole input range. Both loads
* are precharged alike, so at the range ends the low-current load overshoots its final VN:
* by 100 mV at ss_cold, -240 mV with 4/2 against 1/70, and by 80 mV with these.
xdeta vnlow VNA VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=4 ad=4.64 as=4.64 pd=34.3 ps=34.3
xdetb vnlow VNB VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=4 ad=4.64 as=4.64 pd=34.3 ps=34.3
xdetpu vnlow VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdetoff vnlow EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* run = EN and not vnlow, precharge = EN and vnlow
xenn enb EN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xenp enb EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrunp1 run_mid vnlow VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrunp2 run enb run_mid VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrunn1 run vnlow VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrunn2 run enb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xprep1 pre_b EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xprep2 pre_b vnlow VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpren1 pre_b EN pre_mid VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpren2 pre_mid vnlow VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* precharge, about four tail halves into each load, which brings VN up in 0.1 us at ss_cold
xprea pra VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=30 l=1 nf=3 ad=8.7 as=8.7 pd=62 ps=62
xpreb prb VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=30 l=1 nf=3 ad=8.7 as=8.7 pd=62 ps=62
xpsa VNA pre_b pra VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpsb VNB pre_b prb VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Hold the precharge drains at VDDA in power-down. Left floating there, VBP's rise at
* power-down lifted them 0.34 V over VDDA through the precharge devices' overlap (power
* bench, ss_cold); tied to the clamped loads instead, they fell to -0.42 V at the kick (ff_hot).
xhpa pra EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhpb prb EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends lunro_core

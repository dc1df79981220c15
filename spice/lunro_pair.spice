* lunro_pair: degenerated pfet_01v8 pair, split cascoded tail, lvt diode loads
.subckt lunro_pair VFB VREF VBP VBPC EN HOLD_N VNA VNB VDDA VSSA

* tail halves, 10 uA each; long L for matching, weak to moderate inversion for headroom
xmta ta VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=60 l=8 nf=6 ad=17.4 as=17.4 pd=75.8 ps=75.8
xmtb tb VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=60 l=8 nf=6 ad=17.4 as=17.4 pd=75.8 ps=75.8
* tail cascodes, wide so they sit in weak inversion with 0.1 V across
xmca sa VBPC ta VDDA sky130_fd_pr__pfet_01v8 w=60 l=1 nf=6 ad=17.4 as=17.4 pd=75.8 ps=75.8
xmcb sb VBPC tb VDDA sky130_fd_pr__pfet_01v8 w=60 l=1 nf=6 ad=17.4 as=17.4 pd=75.8 ps=75.8

* input pair; wide and short to keep |VGS| low at ss_cold, well at the source midpoint
xm1 VNA VREF sa well sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=16 ad=46.4 as=46.4 pd=197 ps=197
xm2 VNB VFB sb well sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=16 ad=46.4 as=46.4 pd=197 ps=197

* source degeneration, 2 x 16 kOhm, trimmed once on the extracted slope for two counts a code
xra sa well VSSA sky130_fd_pr__res_high_po w=1.41 l=68
xrb well sb VSSA sky130_fd_pr__res_high_po w=1.41 l=68

* diode loads over res_high_po, each copied 1:1 by its ring's sink. I R = 0.1 V puts
* gm R near 2.6, so the loads' thresholds reach the copy a third as strongly, and
* the wide lvt keeps VN at or below 0.44 V at ff_hot with 14.5 uA in one branch.
xmla VNA VNA las VSSA sky130_fd_pr__nfet_01v8_lvt w=240 l=2 nf=24 ad=34.8 as=34.8 pd=269 ps=269
xrla las VSSA VSSA sky130_fd_pr__res_high_po w=2.85 l=70
xmlb VNB VNB lbs VSSA sky130_fd_pr__nfet_01v8_lvt w=240 l=2 nf=24 ad=34.8 as=34.8 pd=269 ps=269
xrlb lbs VSSA VSSA sky130_fd_pr__res_high_po w=2.85 l=70

* power-down clamps on the load gates
xmia enb EN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xmib enb EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xmpa VNA enb VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpb VNB enb VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* hold the tail mid nodes at VDDA in power-down and through the bias kick
xmha ta HOLD_N VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xmhb tb HOLD_N VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
.ends lunro_pair

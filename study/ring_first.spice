* topology B as first cut: small strong-inversion starve devices and bias diodes
.subckt study_ring_first VN EN R VDDA VSSA

* starve bias: the branch current copied into small strong-inversion diodes,
* so the starve devices add little node capacitance
xmcn vp VN VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=5.8 pd=42.3 ps=42.3
xmdp vp vp VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcp vs vp VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdn vs vs VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=2.08 ps=2.08

* stages; starve devices are twice their diodes, so each edge slews on 2 I
xs1 n5 n1 vs vp VDDA VSSA study_stage_first
xs2 n1 n2 vs vp VDDA VSSA study_stage_first
xs3 n2 n3 vs vp VDDA VSSA study_stage_first
xs4 n3 n4 vs vp VDDA VSSA study_stage_first
xs5 n4 n5 vs vp VDDA VSSA study_stage_first
rtap n5 R 1

* power-down: every node to a rail, both starve biases off
xmen enb EN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xmep enb EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xmvp vp EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xmvs vs enb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xmr1 n1 enb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xmr2 n2 EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xmr3 n3 enb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xmr4 n4 EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xmr5 n5 enb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

* estimated wire loads
cw1 n1 VSSA 1f
cw2 n2 VSSA 1f
cw3 n3 VSSA 1f
cw4 n4 VSSA 1f
cw5 n5 VSSA 2f
.ends study_ring_first

.subckt study_stage_first IN OUT VNS VP VDDA VSSA
* switches at the rails and starve devices at the output, so no stored charge
* reaches OUT faster than the starve current allows
xmp sp IN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmps OUT VP sp VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xmns OUT VNS sn VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=2 ad=0.145 as=0.29 pd=2.08 ps=4.16
xmn sn IN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.08 ps=2.08
.ends study_stage_first

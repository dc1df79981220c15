* the first cut's restorer, an inverter pair on one tap
.subckt study_restorer_first R CK VDDA VDDD VSSA VSSD
* first stage long and narrow to keep crowbar current low on the slow edge
xmp1 x R VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
xmn1 x R VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
* output stage on the logic supply
xmp2 CK x VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2 CK x VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.08 ps=2.08
* estimated wire loads
cwx x VSSA 1f
cwo CK VSSD 3f
.ends study_restorer_first

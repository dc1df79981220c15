* lunro_level: EN from the logic supply up to VDDA
.subckt lunro_level EN EN_A VDDA VDDD VSSA VSSD

* input inverter on VDDD, the complement for the latch
xinp en_b EN VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinn en_b EN VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Cross-coupled latch on VDDA. The pull-downs see only VDDD of gate drive, 1.62 V against
* a 1.98 V VDDA at worst, so they are four times the width of the long, weak pull-ups.
xpdn set EN VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.26 ps=3.26
xpdp hi en_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.26 ps=3.26
xpun set hi VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpup hi set VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output buffer, hi follows EN on VDDA
xbufp en_a_b hi VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbufn en_a_b hi VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoutp EN_A en_a_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.26 ps=3.26
xoutn EN_A en_a_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* estimated wire loads; EN_A runs to every block of the macro
cwset set VSSA 1f
cwhi hi VSSA 1f
cwen EN_A VSSA 20f
.ends lunro_level

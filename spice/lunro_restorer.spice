* lunro_restorer: pmos-input latch on the ring's VG..VDDA swing, then a latch onto VDDD
.subckt lunro_restorer T1 T2 CK VDDA VDDD VSSA VSSD
* inputs on two adjacent taps, 144 degrees apart
xp1 a T1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 b T2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* long latch so the pfets flip it with the ring's 1.1 to 1.3 V of drive
xn1 a b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn2 b a VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Latch onto VDDD. An inverter on VDDD driven from the VDDA latch drew 26 uA in power-down at
* ff_hot with VDDA 1.62 V and VDDD 1.98 V (split bench), its pfet seeing 0.36 V of gate drive.
xsa c a VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb d b VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqa c d VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xqb d c VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output stage on the logic supply, c follows b
xmp2 CK c VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2 CK c VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.08 ps=2.08
* estimated wire loads
cwa a VSSA 1f
cwb b VSSA 1f
cwc c VSSD 1f
cwd d VSSD 1f
cwo CK VSSD 3f
.ends lunro_restorer

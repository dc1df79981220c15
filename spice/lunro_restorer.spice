* lunro_restorer: pmos-input cross-coupled level shifter from the ring's VG..VDDA swing to VDDD
.subckt lunro_restorer T1 T2 CK VDDA VDDD VSSA VSSD
* inputs on two adjacent taps, 144 degrees apart
xp1 a T1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 b T2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* long latch so the pfets flip it with the ring's 1.1 to 1.3 V of drive
xn1 a b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn2 b a VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Output stage on the logic supply, from a, which is low while the ring is stopped. From b,
* high then, the pfet saw only VDDD - VDDA of gate drive with VDDA 1.62 V and VDDD 1.98 V, and
* the two restorers drew 12 uA in power-down at ff_hot (split bench). Either side counts the same.
xmp2 CK a VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2 CK a VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.08 ps=2.08
* estimated wire loads
cwa a VSSA 1f
cwb b VSSA 1f
cwo CK VSSD 3f
.ends lunro_restorer

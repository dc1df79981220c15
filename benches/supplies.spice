* lunro bench supplies: rails through the package, reference, input and pin sources
* The deck defines rail (the supply rail), vfb_src, en_src, clk_src and rst_src.

* supplies through package impedance, one rail for both
vsense_a rail vdda_pkg 0
la vdda_pkg vdda_r 1n
ra vdda_r vdda 1
vshift_d rail vddd_pkg {vdd - vddd}
ld vddd_pkg vddd_r 1n
rd vddd_r vddd 1
vssa vssa 0 0
vssd vssd 0 0

* reference and input through their source impedances
vref_src vref_src 0 0.15
rref vref_src vref 1k
rfb vfb_src vfb 20k

* IREF from a pmos mirror on its own supply; it saturates when the macro opens the path
* A deck that sets iref_start after this file gets no IREF until then.
.param iref_start=0
viref_sup iref_sup 0 {vdd}
iiref_set iref_d 0 pwl(0 {iref_start > 0 ? 0 : 10u} {iref_start + 1n} {iref_start > 0 ? 0 : 10u} {iref_start + 3n} 10u)
xmir_d iref_d iref_d iref_sup iref_sup sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.3 as=2.3 pd=16.6 ps=16.6
xmir_o iref iref_d iref_sup iref_sup sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.3 as=2.3 pd=16.6 ps=16.6

* clock and enable pins through 100 ohm, loaded by a gate input
rclk clk_src clk 100
cclk clk 0 5f
ren en_src en 100
cen en 0 5f


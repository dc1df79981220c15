lunro startup: tail current 3 us into a supply ramp with EN tied high, over a settled run
.include supplies.spice
.include loads.spice
.include ../spice/lunro_core.spice
.include ../spice/lunro_restorer.spice
.include core_circuit.spice
.include ../spice/lunro_window.spice

* the window and its flag loads, as in the fixture
xwin vna vnb vbn en_a win_hi win_lo vdda vddd vssa vssd lunro_window
.include flag_loads.spice

* rail from 0 to vdd in 1 us, or held at vdd with ramp_from=1 for the settled run
.param ramp_from=0
vrail rail 0 pwl(0 {ramp_from * vdd} 1u {vdd})
ven en_src rail 0
vclk clk_src 0 pulse(0 {vddd} 250n 0.5n 0.5n 249.5n 500n)
vrst rst_src 0 {vddd}
vfb vfb_src 0 0.15

* The tail is the sum of the drops on the two load resistors, which cancel in the ratio.
* It is probed in the netlist below a top-level xcore, where signoff maps the names onto
* the extracted core; inside the fixture's macro they would not be mapped.
btail tail 0 v=v(xcore.xpair.las) + v(xcore.xpair.lbs)

.control
set num_threads=1

* ramp run
save v(tail)
tran 0.1n 3u 0 0.5n
meas tran tail_ramp find v(tail) at=3u
rusage time

* settled run, from the operating point at full supply
alterparam ramp_from=1
reset
save v(tail)
tran 0.1n 2u 0 0.5n
meas tran tail_settled avg v(tail) from=1.5u to=2u
rusage time

let bias_ratio = tran1.tail_ramp / tail_settled
echo "bias_ratio = $&bias_ratio"
.endc
.end

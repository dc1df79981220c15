lunro startup: tail current 3 us into a supply ramp with EN tied high, over a settled run
.include fixture.spice

* rail from 0 to vdd in 1 us, or held at vdd with ramp_from=1 for the settled run
.param ramp_from=0
vrail rail 0 pwl(0 {ramp_from * vdd} 1u {vdd})
ven en_src rail 0
vclk clk_src 0 pulse(0 {vddd} 250n 0.5n 0.5n 249.5n 500n)
vrst rst_src 0 {vddd}
vfb vfb_src 0 0.15

.control
set num_threads=1

* The drawn core's devices lose their names in extraction, so the tail is read from the
* drops on the two load resistors, which carry the branch currents, by their extracted
* names (the control block reads them unmapped). The resistors cancel in the ratio.

* ramp run
save v(xdut.xcore.xpair_las) v(xdut.xcore.xpair_lbs)
tran 0.1n 3u 0 0.5n
let tail = v(xdut.xcore.xpair_las) + v(xdut.xcore.xpair_lbs)
meas tran tail_ramp find tail at=3u

* settled run, from the operating point at full supply
alterparam ramp_from=1
reset
save v(xdut.xcore.xpair_las) v(xdut.xcore.xpair_lbs)
tran 0.1n 2u 0 0.5n
let tail = v(xdut.xcore.xpair_las) + v(xdut.xcore.xpair_lbs)
meas tran tail_settled avg tail from=1.5u to=2u

let bias_ratio = tran1.tail_ramp / tail_settled
echo "bias_ratio = $&bias_ratio"
rusage time
.endc
.end

lunro iref_late: IREF arrives 1 us after EN at dV = +60 mV
.include fixture.spice
.include logic.spice
.param iref_start=1.02u

vrail rail 0 {vdd}
vclk clk_src 0 pulse(0 {vddd} 250n 0.5n 0.5n 249.5n 500n)
ven en_src 0 pwl(0 0 20n 0 20.5n {vddd})
vrst rst_src 0 pwl(0 0 100n 0 100.5n {vddd})
vdv dv 0 0.060
evfb vfb_src vref_src dv 0 1

.tran 0.1n 3.6u 0 0.1n

* before IREF: VALID and both flags low; after: VALID high and WIN_HI set
.meas tran valid_before_v max v(valid) from=0 to=1.02u
.meas tran win_hi_before_v max v(win_hi) from=0 to=1.02u
.meas tran win_lo_before_v max v(win_lo) from=0 to=1.02u
.meas tran valid_after_v find v(valid) at=3.55u
.meas tran win_hi_after_v find v(win_hi) at=3.55u
.meas tran win_lo_after_v find v(win_lo) at=3.55u
.meas tran valid_rise_us find par('time * 1e6') when v(valid)={vddd/2} rise=1

.control
set num_threads=1
.endc
.end

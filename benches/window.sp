lunro window: both comparators through their trip bands, rising and falling
.include fixture.spice

vrail rail 0 {vdd}
vclk clk_src 0 0
vrst rst_src 0 0
ven en_src 0 pwl(0 0 50n 0 50.5n {vddd})

* dV in mV, 20 mV/us from +25 up to +75 mV and down to +15 mV, a fast jump, then the same
* mirrored. Each ramp runs 10 mV past the row's limit on the side its trip can leave by, so that
* a trip outside its row is measured and prints as a failing figure. A rising trip below 25 mV
* cannot be, but its falling trip then lies below 25 mV and is.
* The window settles within about 0.9 us at ss_cold. A hold of 0.4 us after the jump keeps
* the low trips within 0.4 mV of those after a 1 us hold (without the rings, ss_cold).
vdv dv_mv 0 pwl(0 25 1u 25 3.5u 75 6.5u 15 6.6u -25 7u -25 9.5u -75 12.5u -15)
evfb vfb_src vref_src dv_mv 0 1m

.save v(dv_mv) v(win_hi) v(win_lo)
* At 0.05 ns the trips read about 1.5 mV further from 45 mV (tt), as a bench without the rings
* does at any step; the 0.1 ns step of the other benches is kept for its cost.
.tran 0.1n 12.5u 0 0.1n

* trips as the source's dV in mV
* A missed crossing fails its measure, and the figure that uses it then prints as failed.
.meas tran high_rise find v(dv_mv) when v(win_hi)={vddd/2} rise=1 td=1u
.meas tran high_fall find v(dv_mv) when v(win_hi)={vddd/2} fall=1 td=1u
.meas tran low_rise find v(dv_mv) when v(win_lo)={vddd/2} rise=1 td=7u
.meas tran low_fall find v(dv_mv) when v(win_lo)={vddd/2} fall=1 td=7u
.meas tran trip_high_mv param='high_rise'
.meas tran trip_high_mv param='high_fall'
.meas tran trip_low_mv param='low_rise'
.meas tran trip_low_mv param='low_fall'

.control
set num_threads=1
.endc
.end

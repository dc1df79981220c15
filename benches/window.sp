lunro window: both comparators through their trip bands, rising and falling
.include fixture.spice

vrail rail 0 {vdd}
vclk clk_src 0 0
vrst rst_src 0 0
ven en_src 0 pwl(0 0 50n 0 50.5n {vddd})

* dV in mV, 20 mV/us from +25 up to +65 and back to +25, then from -25 down to -65 and back
* to -25, the rows' bands and no more. A trip beyond a band is missed, so its measure fails
* and its row with it. At the far end of each band the ramp jumps 10 mV further and holds
* for 0.2 us, so that a flag still on its way reads a figure outside the row there and not
* one inside it on the way back.
* The window settles within about 0.9 us at ss_cold. A hold of 0.4 us after the jump keeps
* the low trips within 0.4 mV of those after a 1 us hold (without the rings, ss_cold).
vdv dv_mv 0 pwl(0 25 1u 25 3u 65 3.05u 75 3.25u 75 3.3u 65 5.3u 25 5.35u -25 5.75u -25
+ 7.75u -65 7.8u -75 8u -75 8.05u -65 10.05u -25)
evfb vfb_src vref_src dv_mv 0 1m

.save v(dv_mv) v(win_hi) v(win_lo)
* At 0.05 ns the trips read about 1.5 mV further from 45 mV (tt), as a bench without the rings
* does at any step; the 0.1 ns step of the other benches is kept for its cost.
.tran 0.1n 10.05u 0 0.1n

* trips as the source's dV in mV
* A missed crossing fails its measure, and the figure that uses it then prints as failed.
.meas tran high_rise find v(dv_mv) when v(win_hi)={vddd/2} rise=1 td=1u
.meas tran high_fall find v(dv_mv) when v(win_hi)={vddd/2} fall=1 td=1u
.meas tran low_rise find v(dv_mv) when v(win_lo)={vddd/2} rise=1 td=5.4u
.meas tran low_fall find v(dv_mv) when v(win_lo)={vddd/2} fall=1 td=5.4u
.meas tran trip_high_mv param='high_rise'
.meas tran trip_high_mv param='high_fall'
.meas tran trip_low_mv param='low_rise'
.meas tran trip_low_mv param='low_fall'

.control
set num_threads=1
.endc
.end

lunro window_dc: static trips and hysteresis of both comparators on slow ramps
.include ../spice/lunro_afe.spice
.include ../spice/lunro_pair.spice
.include supplies.spice

* Bias, pair and window only. A .dc sweep of this circuit does not follow its branch. Most
* points need gmin stepping, which lands on either state inside the hysteresis, and a sweep
* of the fixture with its rings had not finished at tt after 10 minutes. A slow transient
* carries the state from point to point instead (doc/notes/window-dc-sweep.md).
xlevel en en_a vdda vddd vssa vssd lunro_level
xbias iref en_a vbp vbpc vbn hold_n vdda vssa lunro_bias
xpair vfb vref vbp vbpc en_a hold_n vna vnb vdda vssa lunro_pair
xwin vna vnb vbn en_a win_hi win_lo vdda vddd vssa vssd lunro_window
xdecap vdda vddd vssa vssd lunro_decap
.include flag_loads.spice

vrail rail 0 {vdd}
vclk clk_src 0 0
vrst rst_src 0 0
ven en_src 0 pwl(0 0 50n 0 50.5n {vddd})

* dV in mV at 0.5 mV/us, +28 up to +64 and down to +26, then -28 down to -64 and up to -26
* Each sweep starts where only one state exists and runs past the rows' 25 to 65 mV.
vdv dv_mv 0 pwl(0 28 1u 28 73u 64 149u 26 149.1u -28 150.1u -28 222.1u -64 298.1u -26)
evfb vfb_src vref_src dv_mv 0 1m

.save v(dv_mv) v(win_hi) v(win_lo)
.tran 100n 298.1u 0 100n

.meas tran static_high_rise_mv find v(dv_mv) when v(win_hi)={vddd/2} rise=1 td=1u
.meas tran static_high_fall_mv find v(dv_mv) when v(win_hi)={vddd/2} fall=1 td=1u
.meas tran static_low_rise_mv find v(dv_mv) when v(win_lo)={vddd/2} rise=1 td=150u
.meas tran static_low_fall_mv find v(dv_mv) when v(win_lo)={vddd/2} fall=1 td=150u
.meas tran hysteresis_high_mv param='static_high_rise_mv - static_high_fall_mv'
.meas tran hysteresis_low_mv param='static_low_fall_mv - static_low_rise_mv'
.meas tran centre_high_mv param='(static_high_rise_mv + static_high_fall_mv) / 2'
.meas tran centre_low_mv param='(static_low_rise_mv + static_low_fall_mv) / 2'

.control
set num_threads=1
.endc
.end

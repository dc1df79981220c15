lunro window_static: both comparators on a slow ramp, for their static trips and hysteresis
.include ../spice/lunro_afe.spice
.include ../spice/lunro_pair.spice
.include supplies.spice

* bias, pair and window on their own, the slow reference for window_dc's 0.5 mV/us ramps
* The pair is a child of the drawn core, so its file is included here directly.
xlevel en en_a vdda vddd vssa vssd lunro_level
xbias iref en_a vbp vbpc vbn hold_n vdda vssa lunro_bias
xpair vfb vref vbp vbpc en_a hold_n vna vnb vdda vssa lunro_pair
xwin vna vnb vbn en_a win_hi win_lo vdda_win vddd vssa vssd lunro_window
vsense_win vdda vdda_win 0
xdecap vdda vddd vssa vssd lunro_decap
cwh win_hi vssd 5f
cwl win_lo vssd 5f

vrail rail 0 {vdd}
vclk clk_src 0 0
vrst rst_src 0 0
ven en_src 0 pwl(0 0 50n 0 50.5n {vddd})

* dV in mV, 0.25 mV/us from +44 up to +51 and down to +38 mV, then the same below zero
* Before the decision nodes were loaded, 0.5 mV/us read 0.3 mV more hysteresis than this rate.
vdv dv_mv 0 pwl(0 44 1u 44 29u 51 81u 38 81.1u -44 81.5u -44 109.5u -51 161.5u -38)
evfb vfb_src vref_src dv_mv 0 1m

.save v(dv_mv) v(win_hi) v(win_lo) i(vsense_win)
.tran 1n 161.5u 0 1n

.meas tran static_high_rise_mv find v(dv_mv) when v(win_hi)={vddd/2} rise=1 td=1u
.meas tran static_high_fall_mv find v(dv_mv) when v(win_hi)={vddd/2} fall=1 td=1u
.meas tran static_low_rise_mv find v(dv_mv) when v(win_lo)={vddd/2} rise=1 td=81.5u
.meas tran static_low_fall_mv find v(dv_mv) when v(win_lo)={vddd/2} fall=1 td=81.5u
.meas tran hysteresis_high_mv param='static_high_rise_mv - static_high_fall_mv'
.meas tran hysteresis_low_mv param='static_low_fall_mv - static_low_rise_mv'

* window supply over the whole high band, both flag states
.meas tran window_a avg i(vsense_win) from=1u to=81u
.meas tran window_ua param='window_a * 1e6'
.meas tran window_uw param='window_a * vdd * 1e6'

.control
set num_threads=1
.endc
.end

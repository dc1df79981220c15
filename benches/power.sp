lunro power: supply current converting and powered down, and every bias and pair node through a wake
.include supplies.spice
.include loads.spice
.include ../spice/lunro_core.spice
.include ../spice/lunro_restorer.spice
.include core_circuit.spice
.include ../spice/lunro_window.spice

* The blocks stand at the top level, not in the fixture's macro, so that signoff maps the
* probes below onto the extracted core.
xwin vna vnb vbn en_a win_hi win_lo vdda vddd vssa vssd lunro_window
.include flag_loads.spice

vrail rail 0 {vdd}
vclk clk_src 0 0
ven en_src 0 pwl(0 0 0.3u 0 0.3005u {vddd} 1.5u {vddd} 1.5005u 0)
vrst rst_src 0 0
vfb vfb_src vref_src 0

.tran 0.1n 1.8u 0 0.1n

* power-down from the operating point with EN low, converting from 0.7 us after EN
.meas tran ia_down avg i(vsense_a) from=0.1u to=0.3u
.meas tran id_down avg i(vshift_d) from=0.1u to=0.3u
.meas tran ia_on avg i(vsense_a) from=1.0u to=1.5u
.meas tran id_on avg i(vshift_d) from=1.0u to=1.5u
.meas tran powerdown_ua param='(ia_down + id_down) * 1e6'
.meas tran active_uw param='(ia_on * vdd + id_on * vddd) * 1e6'

* Lowest voltage and highest voltage over VDDA of each internal node, from settled power-down
* through the wake at 0.3 us and the power-down at 1.5 us
* level shifter
.meas tran node_low_v min v(xlevel.en_b) from=0.1u to=1.8u
.meas tran node_over_vdda_v max par('v(xlevel.en_b) - v(vdda)') from=0.1u to=1.8u
.meas tran node_low_v min v(xlevel.set) from=0.1u to=1.8u
.meas tran node_over_vdda_v max par('v(xlevel.set) - v(vdda)') from=0.1u to=1.8u
.meas tran node_low_v min v(xlevel.hi) from=0.1u to=1.8u
.meas tran node_over_vdda_v max par('v(xlevel.hi) - v(vdda)') from=0.1u to=1.8u
.meas tran node_low_v min v(xlevel.en_a_b) from=0.1u to=1.8u
.meas tran node_over_vdda_v max par('v(xlevel.en_a_b) - v(vdda)') from=0.1u to=1.8u
.meas tran node_low_v min v(en_a) from=0.1u to=1.8u
.meas tran node_over_vdda_v max par('v(en_a) - v(vdda)') from=0.1u to=1.8u

* bias
.meas tran node_low_v min v(xbias.en_n) from=0.1u to=1.8u
.meas tran node_over_vdda_v max par('v(xbias.en_n) - v(vdda)') from=0.1u to=1.8u
.meas tran node_low_v min v(xbias.en_buf) from=0.1u to=1.8u
.meas tran node_over_vdda_v max par('v(xbias.en_buf) - v(vdda)') from=0.1u to=1.8u
.meas tran node_low_v min v(xbias.kick_rc) from=0.1u to=1.8u
.meas tran node_over_vdda_v max par('v(xbias.kick_rc) - v(vdda)') from=0.1u to=1.8u
.meas tran node_low_v min v(xbias.kick_early) from=0.1u to=1.8u
.meas tran node_over_vdda_v max par('v(xbias.kick_early) - v(vdda)') from=0.1u to=1.8u
.meas tran node_low_v min v(xbias.kick_n) from=0.1u to=1.8u
.meas tran node_over_vdda_v max par('v(xbias.kick_n) - v(vdda)') from=0.1u to=1.8u
.meas tran node_low_v min v(xbias.kick_stack) from=0.1u to=1.8u
.meas tran node_over_vdda_v max par('v(xbias.kick_stack) - v(vdda)') from=0.1u to=1.8u
.meas tran node_low_v min v(xbias.boost_rc) from=0.1u to=1.8u
.meas tran node_over_vdda_v max par('v(xbias.boost_rc) - v(vdda)') from=0.1u to=1.8u
.meas tran node_low_v min v(xbias.boost_early) from=0.1u to=1.8u
.meas tran node_over_vdda_v max par('v(xbias.boost_early) - v(vdda)') from=0.1u to=1.8u
.meas tran node_low_v min v(xbias.boost_n) from=0.1u to=1.8u
.meas tran node_over_vdda_v max par('v(xbias.boost_n) - v(vdda)') from=0.1u to=1.8u
.meas tran node_low_v min v(xbias.boost_stack) from=0.1u to=1.8u
.meas tran node_over_vdda_v max par('v(xbias.boost_stack) - v(vdda)') from=0.1u to=1.8u
.meas tran node_low_v min v(xbias.boost) from=0.1u to=1.8u
.meas tran node_over_vdda_v max par('v(xbias.boost) - v(vdda)') from=0.1u to=1.8u
.meas tran node_low_v min v(xbias.hold_mid) from=0.1u to=1.8u
.meas tran node_over_vdda_v max par('v(xbias.hold_mid) - v(vdda)') from=0.1u to=1.8u
.meas tran node_low_v min v(xbias.nref) from=0.1u to=1.8u
.meas tran node_over_vdda_v max par('v(xbias.nref) - v(vdda)') from=0.1u to=1.8u
.meas tran node_low_v min v(xbias.ref_mid) from=0.1u to=1.8u
.meas tran node_over_vdda_v max par('v(xbias.ref_mid) - v(vdda)') from=0.1u to=1.8u
.meas tran node_low_v min v(xbias.rep_sink_mid) from=0.1u to=1.8u
.meas tran node_over_vdda_v max par('v(xbias.rep_sink_mid) - v(vdda)') from=0.1u to=1.8u
.meas tran node_low_v min v(xbias.cas_sink_mid) from=0.1u to=1.8u
.meas tran node_over_vdda_v max par('v(xbias.cas_sink_mid) - v(vdda)') from=0.1u to=1.8u
.meas tran node_low_v min v(xbias.rep_mid) from=0.1u to=1.8u
.meas tran node_over_vdda_v max par('v(xbias.rep_mid) - v(vdda)') from=0.1u to=1.8u
.meas tran node_low_v min v(xbias.vbn_mid) from=0.1u to=1.8u
.meas tran node_over_vdda_v max par('v(xbias.vbn_mid) - v(vdda)') from=0.1u to=1.8u
.meas tran node_low_v min v(xbias.nref_boost) from=0.1u to=1.8u
.meas tran node_over_vdda_v max par('v(xbias.nref_boost) - v(vdda)') from=0.1u to=1.8u
.meas tran node_low_v min v(xbias.pilot_sink_mid) from=0.1u to=1.8u
.meas tran node_over_vdda_v max par('v(xbias.pilot_sink_mid) - v(vdda)') from=0.1u to=1.8u
.meas tran node_low_v min v(xbias.pilot) from=0.1u to=1.8u
.meas tran node_over_vdda_v max par('v(xbias.pilot) - v(vdda)') from=0.1u to=1.8u
.meas tran node_low_v min v(vbp) from=0.1u to=1.8u
.meas tran node_over_vdda_v max par('v(vbp) - v(vdda)') from=0.1u to=1.8u
.meas tran node_low_v min v(vbpc) from=0.1u to=1.8u
.meas tran node_over_vdda_v max par('v(vbpc) - v(vdda)') from=0.1u to=1.8u
.meas tran node_low_v min v(vbn) from=0.1u to=1.8u
.meas tran node_over_vdda_v max par('v(vbn) - v(vdda)') from=0.1u to=1.8u
.meas tran node_low_v min v(hold_n) from=0.1u to=1.8u
.meas tran node_over_vdda_v max par('v(hold_n) - v(vdda)') from=0.1u to=1.8u

* pair and loads
.meas tran node_low_v min v(xcore.xpair.ta) from=0.1u to=1.8u
.meas tran node_over_vdda_v max par('v(xcore.xpair.ta) - v(vdda)') from=0.1u to=1.8u
.meas tran node_low_v min v(xcore.xpair.tb) from=0.1u to=1.8u
.meas tran node_over_vdda_v max par('v(xcore.xpair.tb) - v(vdda)') from=0.1u to=1.8u
.meas tran node_low_v min v(xcore.xpair.sa) from=0.1u to=1.8u
.meas tran node_over_vdda_v max par('v(xcore.xpair.sa) - v(vdda)') from=0.1u to=1.8u
.meas tran node_low_v min v(xcore.xpair.sb) from=0.1u to=1.8u
.meas tran node_over_vdda_v max par('v(xcore.xpair.sb) - v(vdda)') from=0.1u to=1.8u
.meas tran node_low_v min v(xcore.xpair.well) from=0.1u to=1.8u
.meas tran node_over_vdda_v max par('v(xcore.xpair.well) - v(vdda)') from=0.1u to=1.8u
.meas tran node_low_v min v(xcore.xpair.las) from=0.1u to=1.8u
.meas tran node_over_vdda_v max par('v(xcore.xpair.las) - v(vdda)') from=0.1u to=1.8u
.meas tran node_low_v min v(xcore.xpair.lbs) from=0.1u to=1.8u
.meas tran node_over_vdda_v max par('v(xcore.xpair.lbs) - v(vdda)') from=0.1u to=1.8u
.meas tran node_low_v min v(xcore.xpair.enb) from=0.1u to=1.8u
.meas tran node_over_vdda_v max par('v(xcore.xpair.enb) - v(vdda)') from=0.1u to=1.8u
.meas tran node_low_v min v(vna) from=0.1u to=1.8u
.meas tran node_over_vdda_v max par('v(vna) - v(vdda)') from=0.1u to=1.8u
.meas tran node_low_v min v(vnb) from=0.1u to=1.8u
.meas tran node_over_vdda_v max par('v(vnb) - v(vdda)') from=0.1u to=1.8u

* wake-up circuit, ring rails and their presets
.meas tran node_low_v min v(xcore.enb) from=0.1u to=1.8u
.meas tran node_over_vdda_v max par('v(xcore.enb) - v(vdda)') from=0.1u to=1.8u
.meas tran node_low_v min v(xcore.vnlow) from=0.1u to=1.8u
.meas tran node_over_vdda_v max par('v(xcore.vnlow) - v(vdda)') from=0.1u to=1.8u
.meas tran node_low_v min v(xcore.run) from=0.1u to=1.8u
.meas tran node_over_vdda_v max par('v(xcore.run) - v(vdda)') from=0.1u to=1.8u
.meas tran node_low_v min v(xcore.run_mid) from=0.1u to=1.8u
.meas tran node_over_vdda_v max par('v(xcore.run_mid) - v(vdda)') from=0.1u to=1.8u
.meas tran node_low_v min v(xcore.pre_b) from=0.1u to=1.8u
.meas tran node_over_vdda_v max par('v(xcore.pre_b) - v(vdda)') from=0.1u to=1.8u
.meas tran node_low_v min v(xcore.pre_mid) from=0.1u to=1.8u
.meas tran node_over_vdda_v max par('v(xcore.pre_mid) - v(vdda)') from=0.1u to=1.8u
.meas tran node_low_v min v(xcore.pra) from=0.1u to=1.8u
.meas tran node_over_vdda_v max par('v(xcore.pra) - v(vdda)') from=0.1u to=1.8u
.meas tran node_low_v min v(xcore.prb) from=0.1u to=1.8u
.meas tran node_over_vdda_v max par('v(xcore.prb) - v(vdda)') from=0.1u to=1.8u
.meas tran node_low_v min v(xcore.xringa.vg) from=0.1u to=1.8u
.meas tran node_over_vdda_v max par('v(xcore.xringa.vg) - v(vdda)') from=0.1u to=1.8u
.meas tran node_low_v min v(xcore.xringb.vg) from=0.1u to=1.8u
.meas tran node_over_vdda_v max par('v(xcore.xringb.vg) - v(vdda)') from=0.1u to=1.8u
.meas tran node_low_v min v(xcore.xringa.rep) from=0.1u to=1.8u
.meas tran node_over_vdda_v max par('v(xcore.xringa.rep) - v(vdda)') from=0.1u to=1.8u
.meas tran node_low_v min v(xcore.xringb.rep) from=0.1u to=1.8u
.meas tran node_over_vdda_v max par('v(xcore.xringb.rep) - v(vdda)') from=0.1u to=1.8u
.control
set num_threads=1
.endc
.end

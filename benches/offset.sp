lunro offset: zero crossing of the ring difference between +-15 mV, one mismatch sample
.include supplies.spice
.include loads.spice

* pair, rings, restorers and bias; the window does not bear on the offset
.include ../spice/lunro_core.spice
.include ../spice/lunro_restorer.spice
.include core_circuit.spice

vrail rail 0 {vdd}
vclk clk_src 0 0
ven en_src 0 pwl(0 0 20n 0 20.5n {vddd})
vrst rst_src 0 0

* +15 mV from the wake-up, then -15 mV. The offset is where the line through the two
* windows crosses zero, since the pair's third-order term is negligible at 15 mV.
vdv dv 0 pwl(0 0.015 1.0u 0.015 1.001u -0.015)
evfb vfb_src vref_src dv 0 1

.tran 0.1n 1.8u 0 0.1n

* 30 ring periods in each window, from the restored clocks
.meas tran pap trig v(cka) val={vddd/2} rise=1 td=0.6u targ v(cka) val={vddd/2} rise=31 td=0.6u
.meas tran pbp trig v(ckb) val={vddd/2} rise=1 td=0.6u targ v(ckb) val={vddd/2} rise=31 td=0.6u
.meas tran pan trig v(cka) val={vddd/2} rise=1 td=1.45u targ v(cka) val={vddd/2} rise=31 td=1.45u
.meas tran pbn trig v(ckb) val={vddd/2} rise=1 td=1.45u targ v(ckb) val={vddd/2} rise=31 td=1.45u
.meas tran diffp param='30/pap - 30/pbp'
.meas tran diffn param='30/pan - 30/pbn'
.meas tran slope param='(diffp - diffn) / 30'
.meas tran offset_mv param='-(diffp + diffn) / 2 / slope'
.meas tran centre_mhz param='(30/pap + 30/pbp + 30/pan + 30/pbn) / 4e6'
.meas tran kadc_khz_mv param='slope / 1e3'

* ring-edge kicks on the shared nodes, peak to peak over the last 60 ns at -15 mV
.meas tran pp_vna pp v(vna) from=1.74u to=1.8u
.meas tran pp_vnb pp v(vnb) from=1.74u to=1.8u
.meas tran pp_vga pp v(xcore.xringa.vg) from=1.74u to=1.8u
.meas tran pp_vgb pp v(xcore.xringb.vg) from=1.74u to=1.8u
.meas tran kick_mv param='pp_vna * 1e3'
.meas tran kick_mv param='pp_vnb * 1e3'
.meas tran kick_mv param='pp_vga * 1e3'
.meas tran kick_mv param='pp_vgb * 1e3'

.control
set num_threads=1
.endc
.end

lunro offset: ring difference at dV = 0 over the slope from +-15 mV, one mismatch sample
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

* three settled windows: 0, +15 mV, -15 mV
vdv dv 0 pwl(0 0 1.0u 0 1.001u 0.015 1.85u 0.015 1.851u -0.015)
evfb vfb_src vref_src dv 0 1

.tran 0.1n 2.7u 0 0.1n

* 30 ring periods in each window, from the restored clocks
.meas tran pa0 trig v(cka) val={vddd/2} rise=1 td=0.6u targ v(cka) val={vddd/2} rise=31 td=0.6u
.meas tran pb0 trig v(ckb) val={vddd/2} rise=1 td=0.6u targ v(ckb) val={vddd/2} rise=31 td=0.6u
.meas tran pap trig v(cka) val={vddd/2} rise=1 td=1.45u targ v(cka) val={vddd/2} rise=31 td=1.45u
.meas tran pbp trig v(ckb) val={vddd/2} rise=1 td=1.45u targ v(ckb) val={vddd/2} rise=31 td=1.45u
.meas tran pan trig v(cka) val={vddd/2} rise=1 td=2.3u targ v(cka) val={vddd/2} rise=31 td=2.3u
.meas tran pbn trig v(ckb) val={vddd/2} rise=1 td=2.3u targ v(ckb) val={vddd/2} rise=31 td=2.3u
.meas tran diff0 param='30/pa0 - 30/pb0'
.meas tran slope param='(30/pap - 30/pbp - 30/pan + 30/pbn) / 30'
.meas tran offset_mv param='-diff0 / slope'
.meas tran fa_mhz param='30/pa0/1e6'
.meas tran kadc_khz_mv param='slope / 1e3'

* ring-edge kicks on the shared nodes, peak to peak over the last 60 ns at dV = 0
.meas tran pp_vna pp v(vna) from=0.94u to=1.0u
.meas tran pp_vnb pp v(vnb) from=0.94u to=1.0u
.meas tran pp_vga pp v(xcore.xringa.vg) from=0.94u to=1.0u
.meas tran pp_vgb pp v(xcore.xringb.vg) from=0.94u to=1.0u
.meas tran kick_mv param='pp_vna * 1e3'
.meas tran kick_mv param='pp_vnb * 1e3'
.meas tran kick_mv param='pp_vga * 1e3'
.meas tran kick_mv param='pp_vgb * 1e3'

.control
set num_threads=1
.endc
.end

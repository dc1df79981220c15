lunro offset: ring difference at dV = 0 over the slope from +-15 mV, one mismatch sample
.include ../spice/lunro_core.spice
.include supplies.spice

* pair, rings, restorers and bias; the window does not bear on the offset
xbias iref en vbp vbpc vbn vdda vssa lunro_bias
xcore vfb vref vbp vbpc en ra rb vna vnb vdda vssa lunro_core
xresa ra cka_r vdda vddd vssa vssd lunro_restorer
xresb rb ckb_r vdda vddd vssa vssd lunro_restorer
cvbn vbn vssa 50f
xcdd vdda vssa sky130_fd_pr__cap_mim_m3_1 w=224 l=224
xcdv vddd vssd sky130_fd_pr__cap_mim_m3_1 w=224 l=224
vload vload 0 {vddd}
xbufa cka_r 0 0 vload vload cka sky130_fd_sc_hd__clkbuf_2
xbufb ckb_r 0 0 vload vload ckb sky130_fd_sc_hd__clkbuf_2
cbufa cka 0 5f
cbufb ckb 0 5f

vrail rail 0 {vdd}
vclk clk_src 0 0
ven en_src 0 pwl(0 0 20n 0 20.5n {vddd})
vrst rst_src 0 0

* three settled windows: 0, +15 mV, -15 mV
vdv dv 0 pwl(0 0 0.75u 0 0.751u 0.015 1.05u 0.015 1.051u -0.015)
evfb vfb_src vref_src dv 0 1

.tran 0.1n 1.45u 0 0.1n

* 25 ring periods in each window, from the restored clocks
.meas tran pa0 trig v(cka) val={vddd/2} rise=1 td=0.5u targ v(cka) val={vddd/2} rise=26 td=0.5u
.meas tran pb0 trig v(ckb) val={vddd/2} rise=1 td=0.5u targ v(ckb) val={vddd/2} rise=26 td=0.5u
.meas tran pap trig v(cka) val={vddd/2} rise=1 td=0.85u targ v(cka) val={vddd/2} rise=26 td=0.85u
.meas tran pbp trig v(ckb) val={vddd/2} rise=1 td=0.85u targ v(ckb) val={vddd/2} rise=26 td=0.85u
.meas tran pan trig v(cka) val={vddd/2} rise=1 td=1.15u targ v(cka) val={vddd/2} rise=26 td=1.15u
.meas tran pbn trig v(ckb) val={vddd/2} rise=1 td=1.15u targ v(ckb) val={vddd/2} rise=26 td=1.15u
.meas tran diff0 param='25/pa0 - 25/pb0'
.meas tran slope param='(25/pap - 25/pbp - 25/pan + 25/pbn) / 30'
.meas tran offset_mv param='-diff0 / slope'
.meas tran fa_mhz param='25/pa0/1e6'
.end

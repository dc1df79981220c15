lunro power: analog supply current converting and powered down
.include fixture.spice

vrail rail 0 {vdd}
vclk clk_src 0 0
ven en_src 0 pwl(0 0 1.2u 0 1.2005u {vddd})
vrst rst_src 0 0
vdv dv 0 0
evfb vfb_src vref_src dv 0 1

.tran 0.1n 2.4u 0 0.1n

* power-down from 0.6 us, when the start from the operating point has died away
.meas tran ia_down avg i(vsense_a) from=0.6u to=1.2u
.meas tran id_down avg i(vshift_d) from=0.6u to=1.2u
.meas tran ia_on avg i(vsense_a) from=1.9u to=2.4u
.meas tran id_on avg i(vshift_d) from=1.9u to=2.4u
.meas tran powerdown_ua param='(ia_down + id_down) * 1e6'
.meas tran active_uw param='(ia_on * vdd + id_on * vddd) * 1e6'
.end

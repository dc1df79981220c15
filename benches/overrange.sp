lunro overrange: VFB = VREF + 0.5 V, then VREF - 0.5 V, four codes each
.include fixture.spice
.include logic.spice

vrail rail 0 {vdd}
vclk clk_src 0 pulse(0 {vddd} 250n 0.5n 0.5n 249.5n 500n)
ven en_src 0 pwl(0 0 20n 0 20.5n {vddd})
vrst rst_src 0 pwl(0 0 100n 0 100.5n {vddd})

vdv dv 0 pwl(0u 0 1.15u 0 1.151u 0.5 3.65u 0.5 3.651u -0.5)
evfb vfb_src vref_src dv 0 1

.tran 0.1n 6.1u 0 0.1n

* fastest ring at each end, over 40 periods once settled
.meas tran period_a trig v(cka) val={vddd/2} rise=1 td=2.0u targ v(cka) val={vddd/2} rise=41 td=2.0u
.meas tran period_b trig v(ckb) val={vddd/2} rise=1 td=4.5u targ v(ckb) val={vddd/2} rise=41 td=4.5u
.meas tran fa_max_mhz param='40 / period_a / 1e6'
.meas tran fb_max_mhz param='40 / period_b / 1e6'

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk cka ckb valid code0 code1 code2 code3 code4 dv
run
wrdata lunro.dat v(clk) v(cka) v(ckb) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(dv)
rusage time
* ngspice -b would run the .tran again for the .meas lines after this block
quit
.endc
.end

lunro ripple_counters: the ripple run with the counters as kit-cell transistors on VDDD
.include fixture.spice
.include logic.spice
.include ../build/logic/lunro_counters.spice

* the counters' own transistors on the macro's VDDD, clocked by the restored rings
xcounters cka_r ckb_r clk rst_src vddd vssd lunro_counters

* reference samples, then 1 MHz ripple with its zero crossings and then its peaks on the CLK edges
.param fr=1meg
brail rail 0 v={vdd} + (time > 2.25u ? 0.05 * (time < 4.25u ? sin(2 * pi * fr * (time - 2.25u)) : cos(2 * pi * fr * (time - 2.25u))) : 0)
vclk clk_src 0 pulse(0 {vddd} 250n 0.5n 0.5n 249.5n 500n)
ven en_src 0 pwl(0 0 20n 0 20.5n {vddd})
vrst rst_src 0 pwl(0 0 100n 0 100.5n {vddd})
vdv dv 0 0.120
evfb vfb_src vref_src dv 0 1

.tran 0.1n 5.8u 0 0.1n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk cka ckb valid code0 code1 code2 code3 code4 dv rail vshift_d#branch
run
wrdata lunro.dat v(clk) v(cka) v(ckb) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(dv)
rusage time
meas tran rail_pp pp v(rail) from=2.5u to=4.25u
meas tran vddd_avg avg i(vshift_d) from=1.25u to=2.25u
meas tran vddd_min min i(vshift_d) from=1.25u to=2.25u
let vddd_avg_ua = -vddd_avg * 1e6
let vddd_peak_ma = -vddd_min * 1e3
echo "vddd_avg_ua = $&vddd_avg_ua"
echo "vddd_peak_ma = $&vddd_peak_ma"
.endc
.end

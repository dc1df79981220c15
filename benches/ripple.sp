lunro ripple: 100 mV pp at 1 MHz on the supply rail at dV = -240 mV, two phases
.include fixture.spice
.include logic.spice

* The ripple is off for the reference samples, then on with its zero crossings
* on the CLK edges, then with its peaks there. The sample after each change is
* left out of the figure.
.param fr=1meg
brail rail 0 v={vdd} + (time > 3.25u ? 0.05 * (time < 7.25u ? sin(2 * pi * fr * (time - 3.25u)) : cos(2 * pi * fr * (time - 3.25u))) : 0)
vclk clk_src 0 pulse(0 {vddd} 250n 0.5n 0.5n 249.5n 500n)
ven en_src 0 pwl(0 0 20n 0 20.5n {vddd})
vrst rst_src 0 pwl(0 0 100n 0 100.5n {vddd})
* the input where the rings differ most (doc/notes/ripple-input.md)
.param ripple_dv=-0.240
vdv dv 0 {ripple_dv}
evfb vfb_src vref_src dv 0 1

.tran 0.1n 10.1u 0 0.1n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk cka ckb valid code0 code1 code2 code3 code4 dv rail
run
wrdata lunro.dat v(clk) v(cka) v(ckb) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(dv)
rusage time
meas tran rail_pp pp v(rail) from=4u to=7u
.endc
.end

lunro wake: enable from settled power-down at dV = -120 mV, at both CLK phases
.include fixture.spice
.include logic.spice

* EN 10 ns after a CLK rise, then 10 ns before one
.param ten=0.26u
vrail rail 0 {vdd}
vclk clk_src 0 pulse(0 {vddd} 250n 0.5n 0.5n 249.5n 500n)
ven en_src 0 pwl(0 0 {ten} 0 {ten + 0.5n} {vddd})
vrst rst_src 0 pwl(0 0 100n 0 100.5n {vddd})
vdv dv 0 -0.120
evfb vfb_src vref_src dv 0 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk cka ckb valid code0 code1 code2 code3 code4 dv
tran 0.1n 11.6u 0 0.1n
wrdata wake_after.dat v(clk) v(cka) v(ckb) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(dv)
alterparam ten=0.74u
reset
tran 0.1n 12.1u 0 0.1n
wrdata wake_before.dat v(clk) v(cka) v(ckb) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(dv)
rusage time
.endc
.end

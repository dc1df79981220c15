lunro wake: enable from power-down at dV = -120 mV, at both CLK phases in one run
.include fixture.spice
.include logic.spice

* EN 10 ns after a CLK rise, off again at 3.30 us, then 10 ns before a rise.
* Both wake-ups are judged against the mean of the last 16 codes of the run.
vrail rail 0 {vdd}
vclk clk_src 0 pulse(0 {vddd} 250n 0.5n 0.5n 249.5n 500n)
ven en_src 0 pwl(0 0 0.26u 0 0.2605u {vddd} 3.30u {vddd} 3.3005u 0 3.74u 0 3.7405u {vddd})
vrst rst_src 0 pwl(0 0 100n 0 100.5n {vddd})
vdv dv 0 -0.120
evfb vfb_src vref_src dv 0 1

.tran 0.1n 14.6u 0 0.1n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk cka ckb valid code0 code1 code2 code3 code4 dv
run
wrdata lunro.dat v(clk) v(cka) v(ckb) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(dv)
rusage time
.endc
.end

lunro wake: enable from settled power-down at dV = -120 mV, at two CLK phases in one run
.include fixture.spice
.include logic.spice

* EN 10 ns after a CLK rise, off at 2.70 us, then after 2.04 us of power-down 10 ns
* before a rise. The final code and ring counts come from the end of the run.
vrail rail 0 {vdd}
vclk clk_src 0 pulse(0 {vddd} 250n 0.5n 0.5n 249.5n 500n)
ven en_src 0 pwl(0 0 0.26u 0 0.2605u {vddd} 2.70u {vddd} 2.7005u 0 4.74u 0 4.7405u {vddd})
vrst rst_src 0 pwl(0 0 100n 0 100.5n {vddd})
vdv dv 0 -0.120
evfb vfb_src vref_src dv 0 1

.tran 0.1n 10.56u 0 0.1n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk en cka ckb valid code0 code1 code2 code3 code4
run
wrdata lunro.dat v(clk) v(en) v(cka) v(ckb) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4)
rusage time
.endc
.end

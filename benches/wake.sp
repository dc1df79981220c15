lunro wake: enable from settled power-down at dV = -240 mV and at +225 mV, the ends of the range
.include fixture.spice
.include logic.spice

* EN 10 ns after a CLK rise at -240 mV, off at 3.70 us, then after 2.04 us of power-down
* 10 ns before a rise at +225 mV. The input steps in power-down, so each wake-up is
* judged against the code and ring counts of its own last 2 us.
vrail rail 0 {vdd}
vclk clk_src 0 pulse(0 {vddd} 250n 0.5n 0.5n 249.5n 500n)
ven en_src 0 pwl(0 0 0.26u 0 0.2605u {vddd} 3.70u {vddd} 3.7005u 0 5.74u 0 5.7405u {vddd})
vrst rst_src 0 pwl(0 0 100n 0 100.5n {vddd})
vdv dv 0 pwl(0 -0.240 3.80u -0.240 3.81u 0.225)
evfb vfb_src vref_src dv 0 1

.tran 0.1n 9.24u 0 0.1n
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

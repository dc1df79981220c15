lunro core5: the drawn core with the bias, codes from the ring edges at five inputs within 30 mV
.include ../spice/lunro_core.spice
.include ../spice/lunro_restorer.spice
.include ../spice/lunro_decap.spice
.include supplies.spice
.include loads.spice

xbias iref en vbp vbpc vbn vdda vssa lunro_bias
xcore vfb vref vbp vbpc en ta1 ta2 tb1 tb2 vna vnb vdda vssa lunro_core
xresa ta1 ta2 cka_r vdda vddd vssa vssd lunro_restorer
xresb tb1 tb2 ckb_r vdda vddd vssa vssd lunro_restorer
xdecap vdda vddd vssa vssd lunro_decap
cvbn vbn vssa 50f

* CLK only marks the 500 ns windows; no logic runs here
vrail rail 0 {vdd}
vclk clk_src 0 pulse(0 {vddd} 250n 0.5n 0.5n 249.5n 500n)
ven en_src 0 pwl(0 0 20n 0 20.5n {vddd})
vrst rst_src 0 0

* input steps 100 ns before a window edge, one level every five windows
vdv dv 0 pwl(0u 0 1.15u 0 1.151u -0.030 3.65u -0.030 3.651u -0.015 6.15u -0.015 6.151u 0
+ 8.65u 0 8.651u 0.015 11.15u 0.015 11.151u 0.030)
evfb vfb_src vref_src dv 0 1

.tran 0.1n 13.3u 0 0.1n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk cka ckb dv
run
wrdata lunro.dat v(clk) v(cka) v(ckb) v(dv)
rusage time
.endc
.end

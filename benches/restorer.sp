lunro restorer: each restored clock against its ring's tap at both ends of the input range
.include supplies.spice
.include loads.spice

* pair, rings, restorers and bias, as in the offset bench
.include ../spice/lunro_core.spice
.include ../spice/lunro_restorer.spice
.include core_circuit.spice

vrail rail 0 {vdd}
vclk clk_src 0 0
ven en_src 0 pwl(0 0 20n 0 20.5n {vddd})
vrst rst_src 0 0

* -240 mV, where ring A runs slowest, then +225 mV, where ring B does
vdv dv 0 pwl(0 -0.24 0.9u -0.24 0.901u 0.225)
evfb vfb_src vref_src dv 0 1

.tran 0.1n 1.65u 0 0.1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save ta1 tb1 cka_r ckb_r vddd
run
wrdata lunro.dat v(ta1) v(tb1) v(cka_r) v(ckb_r) v(vddd)
rusage time
.endc
.end

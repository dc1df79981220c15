lunro ring block, first cut: one ring with its current path and restorer, f at 7, 10 and 13 uA
.include ring_first.spice
.include restorer_first.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ven en 0 {vdd}

* the branch current into a copy of the pair's load diode
iset vdda vn pwl(0 7u 1.2u 7u 1.201u 10u 1.8u 10u 1.801u 13u)
xload vn vn 0 0 sky130_fd_pr__nfet_01v8_lvt w=80 l=4 nf=8 ad=23.2 as=23.2 pd=101 ps=101

xring vn en r vdda 0 study_ring_first
xres r ck vdda vddd 0 0 study_restorer_first
xbuf ck 0 0 vddd vddd cko sky130_fd_sc_hd__clkbuf_2
cbuf cko 0 5f

.tran 0.05n 2.4u 0 0.05n
.meas tran t7 trig v(cko) val={vddd/2} rise=1 td=0.85u targ v(cko) val={vddd/2} rise=31 td=0.85u
.meas tran t10 trig v(cko) val={vddd/2} rise=1 td=1.45u targ v(cko) val={vddd/2} rise=31 td=1.45u
.meas tran t13 trig v(cko) val={vddd/2} rise=1 td=2.05u targ v(cko) val={vddd/2} rise=31 td=2.05u
.meas tran f7_mhz param='30/t7/1e6'
.meas tran f10_mhz param='30/t10/1e6'
.meas tran f13_mhz param='30/t13/1e6'
.meas tran dfdi_mhz_ua param='(30/t13 - 30/t7)/6/1e6'
.meas tran vn10 avg v(vn) from=1.45u to=1.8u
.control
set num_threads=1
.endc
.end

lunro ring block, topology A: one ring with its current path and restorer, f at 7, 10 and 13 uA
.include ../spice/lunro_ring.spice
.include ../spice/lunro_restorer.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ven en 0 pwl(0 0 20n 0 20.5n {vdd})

* the branch current into a copy of the pair's load: lvt diode over res_high_po
iset vdda vn pwl(0 7u 1.2u 7u 1.201u 10u 1.8u 10u 1.801u 13u)
xload vn vn ls 0 sky130_fd_pr__nfet_01v8_lvt w=480 l=2 nf=48 ad=69.6 as=69.6 pd=537 ps=537
xrload ls 0 0 sky130_fd_pr__res_high_po w=2.85 l=85

xring vn en t1 t2 vdda 0 lunro_ring
xres t1 t2 ck vdda vddd 0 0 lunro_restorer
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
.meas tran vring10 avg par('v(vdda) - v(xring.vg)') from=1.45u to=1.8u
.meas tran vg_pp pp v(xring.vg) from=1.7u to=1.8u
.meas tran kick_vg_mv param='vg_pp * 1e3'
.meas tran vn_pp pp v(vn) from=1.7u to=1.8u
.meas tran kick_vn_mv param='vn_pp * 1e3'
.control
set num_threads=1
.endc
.end

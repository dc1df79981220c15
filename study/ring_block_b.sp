lunro ring block, topology B: one ring with its current path and restorer, f at 7, 10 and 13 uA
.include ring_b.spice
.include restorer_first.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ven en 0 {vdd}

* the branch current into a copy of the load: lvt diode over res_high_po
iset vdda vn pwl(0 7u 1.2u 7u 1.201u 10u 1.8u 10u 1.801u 13u)
xload vn vn ls 0 sky130_fd_pr__nfet_01v8_lvt w=480 l=2 nf=48 ad=69.6 as=69.6 pd=537 ps=537
xrload ls 0 0 sky130_fd_pr__res_high_po w=2.85 l=85

xring vn en r vdda 0 study_ring_b
xres r ck vdda vddd 0 0 study_restorer_first
xbuf ck 0 0 vddd vddd cko sky130_fd_sc_hd__clkbuf_2
cbuf cko 0 5f

.tran 0.05n 2.4u 0 0.05n
.meas tran t7 trig par('v(xring.n5)-0.5*v(vdda)') val=0 rise=1 td=0.85u targ par('v(xring.n5)-0.5*v(vdda)') val=0 rise=6 td=0.85u
.meas tran t10 trig par('v(xring.n5)-0.5*v(vdda)') val=0 rise=1 td=1.45u targ par('v(xring.n5)-0.5*v(vdda)') val=0 rise=6 td=1.45u
.meas tran t13 trig par('v(xring.n5)-0.5*v(vdda)') val=0 rise=1 td=2.05u targ par('v(xring.n5)-0.5*v(vdda)') val=0 rise=6 td=2.05u
.meas tran f7_mhz param='5/t7/1e6'
.meas tran f10_mhz param='5/t10/1e6'
.meas tran f13_mhz param='5/t13/1e6'
.meas tran dfdi_mhz_ua param='(5/t13 - 5/t7)/6/1e6'
.meas tran ck_pp pp v(cko) from=1.45u to=1.8u
.meas tran vn10 avg v(vn) from=1.45u to=1.8u
.control
set num_threads=1
.endc
.end

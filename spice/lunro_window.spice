* lunro_window: window comparators on copies of the pair's branch currents
.subckt lunro_window VNA VNB VBN EN WIN_HI WIN_LO VDDA VDDD VSSA VSSD
* VBN is not used. Every current here is a ratio of IA and IB, so the trips follow the tail.

* branch copies, 11/40 of the loads at the loads' L so that the ratio holds in weak inversion
xmca xa VNA VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=22 l=4 nf=11 ad=3.48 as=3.48 pd=27.48 ps=27.48
xmcb xb VNB VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=22 l=4 nf=11 ad=3.48 as=3.48 pd=27.48 ps=27.48

* diode loads with cross-coupled loads at 2/3 of their width
* Taking 2/3 of the other branch away triples the imbalance. A larger share slows xa and xb
* too much at a low tail, and L = 1 keeps their gate area small for the same reason.
xmda xa xa VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=1 nf=6 ad=2.03 as=2.03 pd=16.03 ps=16.03
xmdb xb xb VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=1 nf=6 ad=2.03 as=2.03 pd=16.03 ps=16.03
xmxa xa xb VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 nf=4 ad=1.45 as=1.45 pd=11.45 ps=11.45
xmxb xb xa VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 nf=4 ad=1.45 as=1.45 pd=11.45 ps=11.45

* decision currents, the far diode's current against 4/11 of the near copy
* A flag sets at IB/IA = 2/3 + (4/11) (5/9) = 0.869, which is +46 mV at the nominal tail.
* Every ratioed device has fingers of 2 um and at least 8 um in all, so no ratio spans two model bins.
xmoh yh xb VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=1 nf=6 ad=2.03 as=2.03 pd=16.03 ps=16.03
xmol yl xa VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=1 nf=6 ad=2.03 as=2.03 pd=16.03 ps=16.03
xmsh yh VNA VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=4 ad=1.45 as=1.45 pd=11.45 ps=11.45
xmsl yl VNB VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=4 ad=1.45 as=1.45 pd=11.45 ps=11.45

* hysteresis of about 3 mV, a small copy added to the sink of a set flag
xmhhs yh th hh VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmhhc hh VNA VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmhls yl tl hl VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmhlc hl VNB VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* starve detector, two small copies against about 0.17 uA from eight long pfets in series
* The node s stays high while the branches carry less than about a fifth of their current.
xmsa s VNA VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsb s VNB VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmu1 u1 VSSA VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmu2 u2 VSSA u1 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmu3 u3 VSSA u2 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmu4 u4 VSSA u3 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmu5 u5 VSSA u4 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmu6 u6 VSSA u5 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmu7 u7 VSSA u6 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmu8 s VSSA u7 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
* About 0.3 pF holds s high for 0.4 us after the copies start, until the diode loads have
* settled. Released earlier, yh and yl both fall at wake and the first to recover glitches a flag.
xmcs VSSA s VSSA VSSA sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58

* decision inverters, long so that a slow edge draws little current
xmthp th yh VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmthn th yh VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmtlp tl yl VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmtln tl yl VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmokp ok s VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmokn ok s VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmbhp thb th VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmbhn thb th VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmblp tlb tl VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmbln tlb tl VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* gating
* Both decisions at once is not a valid state, so each flag also needs the other one clear.
* EN gates directly as well, since ok falls only as fast as the capacitor on s charges.
xmgh1 nh th VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmgh2 nh tlb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmgh3 nh ok VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmgh4 nh th gh1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmgh5 gh1 tlb gh2 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmgh6 gh2 ok gh3 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmgh7 nh EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmgh8 gh3 EN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmgl1 nl tl VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmgl2 nl thb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmgl3 nl ok VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmgl4 nl tl gl1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmgl5 gl1 thb gl2 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmgl6 gl2 ok gl3 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmgl7 nl EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmgl8 gl3 EN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* outputs on the logic supply, each into one kit inverter
xmwhp WIN_HI nh VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmwhn WIN_HI nh VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmwlp WIN_LO nl VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmwln WIN_LO nl VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* power-down and starve clamps, s and the diode nodes to VDDA and both decisions to no flag
xmps s EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpa xa EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpb xb EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmph yh ok VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpl yl ok VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* estimated wire loads
cwxa xa VSSA 5f
cwxb xb VSSA 5f
cwyh yh VSSA 3f
cwyl yl VSSA 3f
cws s VSSA 2f
cwok ok VSSA 2f
cwnh nh VSSA 1f
cwnl nl VSSA 1f
cwh WIN_HI VSSD 5f
cwl WIN_LO VSSD 5f
.ends lunro_window

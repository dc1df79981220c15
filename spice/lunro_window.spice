* lunro_window: window comparators on copies of the pair's branch currents
.subckt lunro_window VNA VNB VBN EN WIN_HI WIN_LO VDDA VDDD VSSA VSSD
* VBN is not used. Every current here is a ratio of IA and IB, so the trips follow the tail.

* branch copies, a quarter of a load each: six of its 10 um fingers at its L over four of
* its resistors in series, so that the ratio holds at every corner
xmca xa VNA sca VSSA sky130_fd_pr__nfet_01v8_lvt w=60 l=2 nf=6 ad=8.7 as=8.7 pd=67.3 ps=67.3
xrca1 sca ca1 VSSA sky130_fd_pr__res_high_po w=2.85 l=70
xrca2 ca1 ca2 VSSA sky130_fd_pr__res_high_po w=2.85 l=70
xrca3 ca2 ca3 VSSA sky130_fd_pr__res_high_po w=2.85 l=70
xrca4 ca3 VSSA VSSA sky130_fd_pr__res_high_po w=2.85 l=70
xmcb xb VNB scb VSSA sky130_fd_pr__nfet_01v8_lvt w=60 l=2 nf=6 ad=8.7 as=8.7 pd=67.3 ps=67.3
xrcb1 scb cb1 VSSA sky130_fd_pr__res_high_po w=2.85 l=70
xrcb2 cb1 cb2 VSSA sky130_fd_pr__res_high_po w=2.85 l=70
xrcb3 cb2 cb3 VSSA sky130_fd_pr__res_high_po w=2.85 l=70
xrcb4 cb3 VSSA VSSA sky130_fd_pr__res_high_po w=2.85 l=70

* diode loads with cross-coupled loads at 5/7 of their width
* Taking 5/7 of the other branch away multiplies the imbalance by 3.5. The trip moves 2 to 3 mV
* for each mV of threshold in these pfets, so they are long 1 um fingers in moderate inversion.
* L = 2 halved their lag on a 20 mV/us ramp (2.3 to 1.1 mV, tt, scratch deck without the
* rings) but raised the sigma of the static trips from 4.5 to 7.2 mV (window_dc, 30 samples).
xmda xa xa VDDA VDDA sky130_fd_pr__pfet_01v8 w=7 l=4 nf=7 ad=1.16 as=1.16 pd=12.64 ps=12.64
xmdb xb xb VDDA VDDA sky130_fd_pr__pfet_01v8 w=7 l=4 nf=7 ad=1.16 as=1.16 pd=12.64 ps=12.64
xmxa xa xb VDDA VDDA sky130_fd_pr__pfet_01v8 w=5 l=4 nf=5 ad=0.87 as=0.87 pd=9.48 ps=9.48
xmxb xb xa VDDA VDDA sky130_fd_pr__pfet_01v8 w=5 l=4 nf=5 ad=0.87 as=0.87 pd=9.48 ps=9.48

* decision currents, 9/7 of the far diode's current against 1/3 of the near copy
* A flag sets at IB/IA = 5/7 + (7/9) (1/3) (24/49) = 0.841, +48 mV static at tt.
* Every pfet has the same 1 um finger, so no ratio spans two model bins.
xmoh yh xb VDDA VDDA sky130_fd_pr__pfet_01v8 w=9 l=4 nf=9 ad=1.45 as=1.45 pd=15.8 ps=15.8
xmol yl xa VDDA VDDA sky130_fd_pr__pfet_01v8 w=9 l=4 nf=9 ad=1.45 as=1.45 pd=15.8 ps=15.8
* sinks, two load fingers each over twelve load resistances
* A 0.69 um resistor takes 6 % of the area of twelve 2.85 um units. Its larger share of width
* bias moves the sink by under 1 % at ss_cold and ff_hot, and a trip by under 1 mV.
xmsh yh VNA ssh VSSA sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=2.9 pd=22.4 ps=22.4
xrsh ssh VSSA VSSA sky130_fd_pr__res_high_po w=0.69 l=205.67
xmsl yl VNB ssl VSSA sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=2.9 pd=22.4 ps=22.4
xrsl ssl VSSA VSSA sky130_fd_pr__res_high_po w=0.69 l=205.67

* hysteresis, a device switched onto the source of a set flag's sink
* The flag clears 6.2, 7.3 and 8.5 mV below where it set at ss_cold, tt and ff_hot
* (window_dc). Two 10 um fingers gave 7.6 to 10.2 mV with the earlier decision inverters,
* so three narrower fingers keep every corner inside 5 to 10 mV.
xmhhs yh th hh VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmhhc hh VNA ssh VSSA sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=3 ad=2.32 as=2.9 pd=21.9 ps=27.3
xmhls yl tl hl VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmhlc hl VNB ssl VSSA sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=3 ad=2.32 as=2.9 pd=21.9 ps=27.3

* decision node loads, about 1 MOhm from each decision node to a replica of its inverter
* Alone the decision node is about 14 MOhm and 26 fF, the largest single lag on a ramp. The
* resistors cut the lag of the trips on a 20 mV/us ramp by 2.3 mV rising and 3.2 mV falling
* (tt, scratch deck without the rings). At a trip the node sits at the replica's threshold, so
* the resistor carries no current there and the trip stays a ratio of the branch currents.
* Each comparator has its own replica, since the other one's current would move a shared one.
xrlh yh mh VSSA sky130_fd_pr__res_high_po w=0.35 l=1073
xrll yl ml VSSA sky130_fd_pr__res_high_po w=0.35 l=1073
xmrhp mh mh VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmrhn mh mh rsh VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmrlp ml ml VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmrln ml ml rsl VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* the replicas conduct whenever EN is high, so power-down opens them
xmrsh rsh EN VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrsl rsl EN VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* starve detector, two one-finger copies (1/24) against about 0.17 uA from eight long pfets
* The node s stays high while the branches carry less than about a fifth of their current.
* A threshold this loose allows the 0.35 um resistor and its few percent of width bias.
xmsa s VNA ssa VSSA sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrsa ssa VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=194.8
xmsb s VNB ssb VSSA sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrsb ssb VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=194.8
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

* decision inverters, each the same device as its replica, with an always-on copy of its switch
* With the switch itself, th and tl floated near 0.6 V in power-down. Standard devices left
* the replica in subthreshold at ss_cold (1.62 V, -40 C), where it held nothing and the lag
* stayed near 9 mV (scratch deck). With lvt devices the mean of the rising and falling lag
* is 6.3, 6.6 and 6.4 mV at tt, ss_cold and ff_hot (window against window_dc).
xmthp th yh VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmthn th yh tsh VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmtsh tsh VDDA VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtlp tl yl VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmtln tl yl tsl VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmtsl tsl VDDA VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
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

* Flags onto VDDD through a latch, from nh and its complement. An inverter on VDDD driven
* straight from nh, which is high while the flag is low, drew 13 uA in power-down at ff_hot
* with VDDA 1.62 V and VDDD 1.98 V (split bench), its pfet seeing VDDD - VDDA of gate drive.
xmihp h nh VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmihn h nh VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsh1 qh nh VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmsh2 qhb h VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmph1 qh qhb VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmph2 qhb qh VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmilp l nl VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmiln l nl VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsl1 ql nl VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmsl2 qlb l VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmpl1 ql qlb VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpl2 qlb ql VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* outputs on the logic supply, each into one kit inverter; qhb and qlb are high while the flags are low
xmwhp WIN_HI qhb VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmwhn WIN_HI qhb VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmwlp WIN_LO qlb VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmwln WIN_LO qlb VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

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

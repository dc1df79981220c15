* lunro_bias: IREF mirrors, low-voltage cascode bias, wake-up boost and power-down
.subckt lunro_bias IREF EN VBP VBPC VBN HOLD_N VDDA VSSA

* enable buffers
xen_inv_n en_n EN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xen_inv_p en_n EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xen_buf_n en_buf en_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xen_buf_p en_buf en_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* kick timer, about 30 ns: 50 kOhm and 1 pF
xkick_res en_buf kick_rc VSSA sky130_fd_pr__res_high_po w=0.35 l=50
xkick_cap kick_rc VSSA sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xkick_clr kick_rc en_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* the inverters that read the RC nodes are long to limit crowbar current on the slow edge
xkick_det_n kick_early kick_rc VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkick_det_p kick_early kick_rc VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkick_nand_n1 kick_n en_buf kick_stack VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkick_nand_n2 kick_stack kick_early VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkick_nand_p1 kick_n en_buf VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkick_nand_p2 kick_n kick_early VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Tail hold release: HOLD_N rises only once EN is high and the kick is over. The tail's mid
* nodes are held to VDDA until then, because the kick drags VBPC down faster than the tail
* mirror turns on, and a floating ta or tb followed it to -1.9 V at ff_hot.
xhold_p1 hold_mid en_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhold_p2 HOLD_N kick_early hold_mid VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhold_n1 HOLD_N en_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhold_n2 HOLD_N kick_early VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* boost timer, about 0.2 us: 360 kOhm and 1 pF
xboost_res en_buf boost_rc VSSA sky130_fd_pr__res_high_po w=0.35 l=360
xboost_cap boost_rc VSSA sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xboost_clr boost_rc en_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xboost_det_n boost_early boost_rc VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xboost_det_p boost_early boost_rc VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xboost_nand_n1 boost_n en_buf boost_stack VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xboost_nand_n2 boost_stack boost_early VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xboost_nand_p1 boost_n en_buf VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xboost_nand_p2 boost_n boost_early VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xboost_inv_n boost boost_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xboost_inv_p boost boost_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* IREF switch, lvt so that it stays on with the diode at 0.8 V and VDDA at 1.62 V
xref_switch nref EN IREF VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* IREF diode, ten composite units of 1 uA. Every nmos mirror uses this same unit: the 0.5/2
* bottom sets the current and the 8/0.5 top holds its drain, so the output voltage barely matters.
xref_top nref nref ref_mid VSSA sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48
xref_bot ref_mid nref VSSA VSSA sky130_fd_pr__nfet_01v8 w=5 l=2 nf=10 ad=0.725 as=0.87 pd=7.9 ps=9.48

* replica sink, 10 uA, ten units
xsink_rep_top VBP nref rep_sink_mid VSSA sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48
xsink_rep_bot rep_sink_mid nref VSSA VSSA sky130_fd_pr__nfet_01v8 w=5 l=2 nf=10 ad=0.725 as=0.87 pd=7.9 ps=9.48

* cascode bias sink, 2 uA, two units
xsink_cas_top VBPC nref cas_sink_mid VSSA sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xsink_cas_bot cas_sink_mid nref VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=2 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16

* tail replica, a copy of one tail half at 10 uA. VBP is taken at the cascode drain, so the
* replica mirror sits at the tail mirror's VSD.
xrep_mirror rep_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=60 l=8 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xrep_cascode VBP VBPC rep_mid VDDA sky130_fd_pr__pfet_01v8 w=60 l=1 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32

* cascode bias diode at 2 uA, 4/4 to put the mirrors' VSD at 0.14 to 0.21 V over the corners
xcas_diode VBPC VBPC VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VBN: 2 uA from a cascoded copy of the tail (12/8 is a fifth of 60/8) into the window's unit diode
xvbn_mirror vbn_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
xvbn_cascode VBN VBPC vbn_mid VDDA sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xvbn_diode VBN VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* kick. nref is pulled to VDDA for about 30 ns, so every sink drags VBP and VBPC below their
* final values, and the pilot then pulls VBP back up from below.
xkick_pull nref kick_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* hold the mirror drains up during the kick. Left floating, the fast gate edge pumps them
* several volts below ground in the models.
xhold_rep_mid rep_mid kick_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhold_vbn_mid vbn_mid kick_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* At ss_cold VBP is still falling when the kick ends, and rep_mid then fell to -1.66 V (power
* bench). Held through the boost as well, the replica was shorted and the rings ran 1.3 %
* slow 0.6 us after EN (offset bench, tt). A pfet diode to VDDA catches the node one
* threshold down instead and passes nothing while the mirror runs 0.2 V below VDDA.
xclamp_rep_mid rep_mid rep_mid VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclamp_vbn_mid vbn_mid vbn_mid VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* boost pilot, a short pfet diode at 40 uA with little gate area that brings VBP close to
* final during the boost (18.8/1 in four fingers). With the drawn core it leaves VBP about
* 100 mV low when the boost ends; six and nine fingers were tried and woke the rings no
* faster (doc/notes/wake-pilot.md).
xpilot_gate nref_boost boost nref VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpilot_gate_off nref_boost boost_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpilot_sink_top pilot nref_boost pilot_sink_mid VSSA sky130_fd_pr__nfet_01v8 w=320 l=0.5 nf=40 ad=46.4 as=48.72 pd=331.6 ps=348.18
xpilot_sink_bot pilot_sink_mid nref_boost VSSA VSSA sky130_fd_pr__nfet_01v8 w=20 l=2 nf=40 ad=2.9 as=3.045 pd=31.6 ps=33.18
xpilot pilot VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=18.8 l=1 nf=4 ad=2.726 as=4.089 pd=19.96 ps=29.94
* the pilot's sink hangs on the pilot's side of this switch, so both leave VBP at the same instant
xpilot_switch pilot boost VBP VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The sink's gate steps by more than a volt at each end of the boost, and its drain and mid
* node follow through the wide device's overlap: the pilot rose 0.56 V over VDDA at the kick
* and the mid node fell to -0.25 V when the boost ended (power bench, tt). The pilot is held
* until the kick is over, the mid node from the end of the boost on. The pilot's hold fights the
* kick, so it is the smallest that keeps the pilot within 0.2 V of VDDA at tt: at 1/0.15 the
* rings took 0.1 us longer to settle at ss_cold, at 0.42/0.5 the pilot reached 0.27 V.
xoff_pilot pilot HOLD_N VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff_pilot_sink_mid pilot_sink_mid boost_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down. The VBP and VBPC pull-ups are 1/0.15 to bring VBP within 10 mV of VDDA in under
* 0.2 us, and the rest only hold nodes.
xoff_vbp VBP EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_vbpc VBPC EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_rep_mid rep_mid EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff_vbn_mid vbn_mid EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff_vbn VBN en_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff_nref nref en_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff_ref_mid ref_mid en_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff_rep_sink_mid rep_sink_mid en_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff_cas_sink_mid cas_sink_mid en_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* estimated wire loads
cw_vbp VBP VSSA 10f
cw_vbpc VBPC VSSA 10f
cw_vbn VBN VSSA 5f
cw_nref nref VSSA 3f
cw_hold HOLD_N VSSA 10f
cw_kick_rc kick_rc VSSA 1f
cw_boost_rc boost_rc VSSA 1f
.ends lunro_bias

* topology B study: per-stage starving, long starve devices, decoupled shared bias
.subckt study_ring_b VN EN R VDDA VSSA
xcopy vp VN cs VSSA sky130_fd_pr__nfet_01v8_lvt w=480 l=2 nf=48 ad=69.6 as=69.6 pd=537 ps=537
xrcopy cs VSSA VSSA sky130_fd_pr__res_high_po w=2.85 l=85
xdp vp vp VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcp vs vp VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn vs vs VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* decoupling
xcvp VDDA vp VDDA VDDA sky130_fd_pr__pfet_01v8 w=20 l=10 nf=2 ad=2.9 as=5.8 pd=22.9 ps=45.8
xcvs VSSA vs VSSA VSSA sky130_fd_pr__nfet_01v8 w=20 l=10 nf=2 ad=2.9 as=5.8 pd=22.9 ps=45.8
xs1 n5 n1 vs vp VDDA VSSA study_stage_b
xs2 n1 n2 vs vp VDDA VSSA study_stage_b
xs3 n2 n3 vs vp VDDA VSSA study_stage_b
xs4 n3 n4 vs vp VDDA VSSA study_stage_b
xs5 n4 n5 vs vp VDDA VSSA study_stage_b
rtap n5 R 1
.ends

.subckt study_stage_b IN OUT VNS VP VDDA VSSA
xmp sp IN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmps OUT VP sp VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmns OUT VNS sn VSSA sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn sn IN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends

* lunro_decap: supply decoupling, 100 pF each, over the blocks; with 10 pF the package
* inductance rang at 1.6 GHz on every ring edge
.subckt lunro_decap VDDA VDDD VSSA VSSD
xcda VDDA VSSA sky130_fd_pr__cap_mim_m3_1 w=224 l=224
xcdd VDDD VSSD sky130_fd_pr__cap_mim_m3_1 w=224 l=224
.ends lunro_decap

* lunro bench fixture: the macro in its supplies, sources and loads
.include ../spice/lunro_afe.spice
.include supplies.spice

* the macro
xdut vfb vref iref en cka_r ckb_r win_hi win_lo vdda vddd vssa vssd lunro_afe

* ring clocks into the kit's clock buffers, window flags into kit inverters;
* the loads have their own supply so that the macro's VDDD current stays apart
vload vload 0 {vddd}
xbufa cka_r 0 0 vload vload cka sky130_fd_sc_hd__clkbuf_2
xbufb ckb_r 0 0 vload vload ckb sky130_fd_sc_hd__clkbuf_2
xinvh win_hi 0 0 vload vload win_hi_b sky130_fd_sc_hd__inv_1
xinvl win_lo 0 0 vload vload win_lo_b sky130_fd_sc_hd__inv_1
cbufa cka 0 5f
cbufb ckb 0 5f
cinvh win_hi_b 0 2f
cinvl win_lo_b 0 2f

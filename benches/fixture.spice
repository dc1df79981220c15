* lunro bench fixture: the macro in its supplies, sources and loads
.include ../spice/lunro_afe.spice
.include supplies.spice
.include loads.spice

* the macro
xdut vfb vref iref en cka_r ckb_r win_hi win_lo vdda vddd vssa vssd lunro_afe

* window flags into kit inverters
xinvh win_hi 0 0 vload vload win_hi_b sky130_fd_sc_hd__inv_1
xinvl win_lo 0 0 vload vload win_lo_b sky130_fd_sc_hd__inv_1
cinvh win_hi_b 0 2f
cinvl win_lo_b 0 2f

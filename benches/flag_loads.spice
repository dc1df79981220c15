* lunro bench loads: the window flags into kit inverters
xinvh win_hi 0 0 vload vload win_hi_b sky130_fd_sc_hd__inv_1
xinvl win_lo 0 0 vload vload win_lo_b sky130_fd_sc_hd__inv_1
cinvh win_hi_b 0 2f
cinvl win_lo_b 0 2f

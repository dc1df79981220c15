* lunro bench fixture: the macro in its supplies, sources and loads
.include ../spice/lunro_afe.spice
.include supplies.spice
.include loads.spice

* the macro
xdut vfb vref iref en cka_r ckb_r win_hi win_lo vdda vddd vssa vssd lunro_afe

.include flag_loads.spice

* lunro_core: input pair and both rings, the drawn core
.subckt lunro_core VFB VREF VBP VBPC EN RA RB VNA VNB VDDA VSSA
xpair VFB VREF VBP VBPC EN VNA VNB VDDA VSSA lunro_pair
* ring A runs on the VREF-side branch, so a positive dV speeds it up
xringa VNA EN RA VDDA VSSA lunro_ring
xringb VNB EN RB VDDA VSSA lunro_ring
.ends lunro_core

* lunro_core: input pair and both rings, the drawn core
.subckt lunro_core VFB VREF VBP VBPC EN TA1 TA2 TB1 TB2 VNA VNB VDDA VSSA
xpair VFB VREF VBP VBPC EN VNA VNB VDDA VSSA lunro_pair
* ring A runs on the VREF-side branch, so a positive dV speeds it up
xringa VNA EN TA1 TA2 VDDA VSSA lunro_ring
xringb VNB EN TB1 TB2 VDDA VSSA lunro_ring
.ends lunro_core

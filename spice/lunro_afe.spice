* lunro_afe: every analog block of the macro
.include lunro_core.spice
.include lunro_decap.spice
.subckt lunro_afe VFB VREF IREF EN CKA CKB WIN_HI WIN_LO VDDA VDDD VSSA VSSD
xlevel EN EN_A VDDA VDDD VSSA VSSD lunro_level
xbias IREF EN_A VBP VBPC VBN HOLD_N VDDA VSSA lunro_bias
xcore VFB VREF VBP VBPC EN_A HOLD_N TA1 TA2 TB1 TB2 VNA VNB VDDA VSSA lunro_core
xresa TA1 TA2 CKA VDDA VDDD VSSA VSSD lunro_restorer
xresb TB1 TB2 CKB VDDA VDDD VSSA VSSD lunro_restorer
xwin VNA VNB VBN EN_A WIN_HI WIN_LO VDDA VDDD VSSA VSSD lunro_window
xdecap VDDA VDDD VSSA VSSD lunro_decap
.ends lunro_afe


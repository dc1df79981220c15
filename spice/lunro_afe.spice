* lunro_afe: every analog block of the macro
.include lunro_core.spice
.include lunro_decap.spice
.subckt lunro_afe VFB VREF IREF EN CKA CKB WIN_HI WIN_LO VDDA VDDD VSSA VSSD
xbias IREF EN VBP VBPC VBN VDDA VSSA lunro_bias
xcore VFB VREF VBP VBPC EN TA1 TA2 TB1 TB2 VNA VNB VDDA VSSA lunro_core
xresa TA1 TA2 CKA VDDA VDDD VSSA VSSD lunro_restorer
xresb TB1 TB2 CKB VDDA VDDD VSSA VSSD lunro_restorer
xwin VNA VNB VBN EN WIN_HI WIN_LO VDDA VDDD VSSA VSSD lunro_window
xdecap VDDA VDDD VSSA VSSD lunro_decap
.ends lunro_afe


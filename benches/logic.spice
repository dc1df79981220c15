* lunro bench logic: the conversion logic from Verilator through d_cosim
* adc_bridge and dac_bridge default to 1 ns of delay, so 50 ps is set here.
abridge_in [rst_src en clk cka ckb] [d_rst d_en d_clk d_cka d_ckb] lunro_in_bridge
.model lunro_in_bridge adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=50p fall_delay=50p
alogic [d_rst d_en d_clk d_cka d_ckb] [d_valid d_code4 d_code3 d_code2 d_code1 d_code0] lunro_logic_model
.model lunro_logic_model d_cosim simulation="$ROOT/build/logic/lunro_logic_cosim.so" delay=50p
abridge_out [d_valid d_code4 d_code3 d_code2 d_code1 d_code0] [valid code4 code3 code2 code1 code0] lunro_out_bridge
.model lunro_out_bridge dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=50p t_fall=50p

* lunro core circuit: level shifter, bias, drawn core, both restorers, decap and the VBN load
* The deck includes the cells (lunro_bias, lunro_core, lunro_restorer) itself, or a
* command bench takes them from signoff's netlist; the decap is no signoff cell.
.include ../spice/lunro_decap.spice

xlevel en en_a vdda vddd vssa vssd lunro_level
xbias iref en_a vbp vbpc vbn hold_n vdda vssa lunro_bias
xcore vfb vref vbp vbpc en_a hold_n ta1 ta2 tb1 tb2 vna vnb vdda vssa lunro_core
xresa ta1 ta2 cka_r vdda vddd vssa vssd lunro_restorer
xresb tb1 tb2 ckb_r vdda vddd vssa vssd lunro_restorer
xdecap vdda vddd vssa vssd lunro_decap
cvbn vbn vssa 50f

* lunro model bench: the core circuit with its supplies and loads, for the fit and nine-input run
* The command bench writes the deck around it: signoff's header and cells, the kit's
* standard cells, the sources vrail and vdv, and the analysis.
.include supplies.spice
.include loads.spice
.include core_circuit.spice

vclk clk_src 0 0
ven en_src 0 pwl(0 0 20n 0 20.5n {vddd})
vrst rst_src 0 0
evfb vfb_src vref_src dv 0 1

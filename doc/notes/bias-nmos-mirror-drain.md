# Bias: nmos mirror lost current at ss_cold

The first bias used plain nfet_01v8 devices of L = 4 for the IREF diode and its sinks. At ss_cold the replica sink's drain is VBP, which sits at 0.29 V, while the diode's drain sits at 0.79 V. Channel-length modulation over that 0.5 V difference cost 3.3 % of tail current, and at ff_hot VBP sits above the diode, so the error changed sign.

We now build every nmos mirror from one composite unit: a bottom device of 0.5/2 that sets the current and a wide top device of 8/0.5 on the same gate that holds the bottom's drain at about 0.15 V. The output voltage then barely reaches the bottom, and the sink error is under 1 % at every corner. The units must be identical, because the top device's density sets the bottom's drain voltage. A sink with a different top was 10 % off.

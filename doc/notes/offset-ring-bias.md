# Offset far outside the budget from the ring's bias devices

The offset bench of the first cut (pair, rings, restorers and bias at tt,
schematic) read -0.14 mV without mismatch, but -114 mV as mean plus three sigma
over 30 samples (sigma 35 mV), against a row of |mean| + 3 sigma <= 15 mV.

Cause: the ring's frequency followed the current of a few small
strong-inversion devices. Each ring copied its branch current into a pfet
diode of 1/0.5 um and an nfet diode of 0.5/0.5 um, and every stage was starved
by devices of 1 to 2 um2. A 3 % difference between the rings is about 30 mV at
the input.

Fix: the rings are now starved through their ground rail by one degenerated
copy of their load (ring-topology.md), so the ring current passes one matched
path of 480 um2 and a resistor, and the ring's own devices enter only through
the mean threshold of ten of them. The offset bench reads a mean of -0.24 mV
and sigma 1.84 mV over 30 samples at tt (5.8 mV for the row), and the ring's
frequency spread is 0.28 % (`make ring-study`).

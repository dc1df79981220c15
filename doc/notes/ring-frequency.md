# Ring too slow, then sublinear in current

With the switches at the rails the ring swung rail to rail but ran at 8 MHz.
The starve devices were still sized like the load diodes (weak inversion, W/L
of 20), so their drain and overlap capacitance set a node capacitance near
30 fF, and the L = 1 um copies also carried less than half of the diode's
current.

Fix: the branch current is now copied once by an nfet_01v8_lvt (W = 40 um,
L = 2 um, the same current density as the L = 4 um diode) into small
strong-inversion diodes, and the stages use starve devices twice the size of
those diodes. The ring then runs near 120 MHz at 10 uA.

The frequency still grows only as about I^0.63 (scratch sweep of one ring with
an ideal current into a load diode: 54, 88 and 116 MHz at 5, 10 and 15 uA),
because the switch turn-on and the edge rate of the input add a part of the
delay that does not scale with current. We set the degeneration from the
simulated slope instead of from I / Vlin: 2 x 21 kOhm of res_high_po put the
code within 1 % of ideal at +-120 and +-240 mV at tt in the same scratch run.

A coarse time step also hid this for a while: `.tran 1n` lets ngspice take 1 ns
steps, which read a 170 MHz ring as 137 MHz. Every bench uses a 0.1 ns maximum
step.

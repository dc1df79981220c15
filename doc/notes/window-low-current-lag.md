# Window flag cleared far too late when the tail was low

The first window had cross-coupled loads at 4/5 of the diode loads, which
multiplies the branch imbalance by five. With a stand-in bias at 10 uA a
branch it tripped at +54 mV rising and +36 mV falling on a 20 mV/us ramp (tt).
A scratch run of the whole macro at ss_cold then gave branches of only 6.4 uA,
and WIN_HI set at +41 mV and cleared only during the jump below +25 mV. That
run lacked the kit's ngspice mode (see the note on scratch runs), and with it
the tail is back at 10 uA. A stand-in tail of 6.4 uA a branch still shows the
weakness in the kit's mode: +43 and +10.5 mV at 20 mV/us, against +34 and +30
mV at 1 mV/us (tt). The comparator was right and only late.

Cause: the cross-coupled pair also divides the speed of the diode nodes by
five. Their time constant is C / ((1 - alpha) gm), with about 0.6 pF of pfet
gates on each node and a gm that falls with the branch current. When a flag
was set, the far diode node kept drifting away for as long as the ramp went
on, and on the way back it had to return through that slow pole.

Fix: the cross-coupled loads are now 2/3 of the diodes and all pfet loads have
L = 1 um instead of 2 um, which cuts the gate area on each node by more than
half. At 20 mV/us and tt the trips are now +51 and +41 mV at 10 uA a branch,
and +39 and +27 mV at 6.4 uA.

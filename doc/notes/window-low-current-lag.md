# Window flag cleared far too late when the tail was low

The first window had cross-coupled loads at 4/5 of the diode loads, which
multiplies the branch imbalance by five. With the stand-in bias (10 uA a
branch) it tripped at +54 mV rising and +38 mV falling on a 20 mV/us ramp.
With lunro_bias at ss_cold the branches carry only 6.4 uA. In a scratch run
of the window bench on the whole macro, WIN_HI then set at +41 mV and cleared
only during the jump below +25 mV, outside the specification's band.
A stand-in tail of 6.4 uA a branch gave +41 and +16 mV on the same ramp and
+34 and +30 mV at 1 mV/us (tt), so the comparator was right and only late.

Cause: the cross-coupled pair also divides the speed of the diode nodes by
five. Their time constant is C / ((1 - alpha) gm), with about 0.6 pF of pfet
gates on each node and a gm that falls with the branch current. When a flag
was set, the far diode node kept drifting away for as long as the ramp went
on, and on the way back it had to return through that slow pole.

Fix: the cross-coupled loads are now 2/3 of the diodes and all pfet loads
have L = 1 um instead of 2 um, which cuts the gate area on each node by more
than half. The output mirror is 1.05 times its diode, so the static trips sit
near +49 mV at the nominal tail. At 20 mV/us the trips are now +54 and +44 mV
with the stand-in bias at tt, and +38 and +27 mV with lunro_bias at ss_cold.
The low tail at ss_cold itself belongs to the bias and still needs a fix.

# Ring frequency halved by the drawn wiring

The first drawn core put 11.6 to 18.4 fF of wiring on each ring node, against
the 1 fF that the schematic had estimated and about 20 fF of device capacitance.
In the offset bench on the extracted core (tt) the rings ran at 46 MHz instead
of 89 MHz. The gain per unit of current halved with it, and with f0 at 46 MHz
the linear range f0 / (266.7 MHz/V) shrinks to 0.17 V, so ring A would stop
near the bottom of the input range.

Fix: each ring's sink is now two load units, so the ring runs at twice the
branch current (about 20 uA at dV = 0), and the second cut of the layout
brought the wiring down to 7.8 to 11.4 fF a node. The extracted rings run at
97 MHz at tt. The charge a falling edge dumps into VG doubled with the current,
to about 45 fC, so VG first got 11 pF; that slowed the ring's answer to an
input step (a time constant near 0.2 us, 17 % of a step missing from the first
sample after it in core5), and four units (7.5 pF) now keep the kick at or
below 2.3 mV at every corner with a time constant near 0.1 us (scratch copy of
the offset bench on the extracted core, tt, 1.5 us after a 15 mV step).

The pair's degeneration was then trimmed once on the extracted slope: KADC at
tt read +9.3 % with l = 62 um and +2.2 % with l = 68 um (offset bench, extracted
core, 0.45 us after each step).

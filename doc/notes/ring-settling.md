# Slow answer of the rings to a change of current

The first sizing of the new current path used 960 um2 loads and copies
(nfet_01v8_lvt 480/2 over 10 kOhm) and 6 pF from each VG to VDDA. In the offset
bench at tt (schematic), the ring difference after a 15 mV input step took
about 0.7 us to settle, with a time constant near 0.2 us. In the conversion
benches that would leave about 8 % of each step in the mean of the four codes
after it, 0.3 LSB at a 60 mV step and 1.3 LSB at the 240 mV step of convert9.

Two poles add up. A degenerated diode load has a transconductance of
gm / (1 + gm R), 3.6 times less than the plain device, against the gate
capacitance of load, copy and the window's copies. The rail VG answers with
C_VG / g_ring, where g_ring is the slope of the ring's current against V_ring
(about 75 uS at 10 uA).

Fix: loads and copies at 480 um2 (240/2 over 8 kOhm, gm R near 2.1) and 4 pF on
VG. The step now settles with a time constant near 70 ns (offset bench, tt),
the kick on VG stays under 3 mV, and the ring's spread is still 0.28 % over 30
samples (`make ring-study`).

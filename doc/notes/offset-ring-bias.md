# Offset far outside the budget from the ring's bias devices

The offset bench (pair, rings, restorers and bias at tt, schematic) reads
-0.14 mV without mismatch, so the systematic part is small. With the kit's
mismatch models, seed 1 gave -55 mV and seed 7 gave +17 mV (scratch copies of
the bench's own deck, 2026-12-19), against a row of |mean| + 3 sigma <= 15 mV.

Cause: the ring's frequency follows the current of a few small
strong-inversion devices. Each ring copies its branch current into a pfet
diode of W = 1 um, L = 0.5 um and an nfet diode of W = 0.5 um, L = 0.5 um, and
every stage is starved by devices of 1 to 2 um2. A pfet of 0.5 um2 has a
threshold sigma near 8 mV, which moves its current by about 3 %, and a 3 %
difference between the rings is about 30 mV at the input. The plan's budget
gives the rings 0.3 % of f0.

These devices were made small to keep the ring nodes light enough for a ring
near 120 MHz at 10 uA (ring-frequency.md). The fix is still open: the bias
diodes can grow at no cost to speed, and the starve devices need about 16 times
their area, which means more current or a lower f0 to keep the ring speed.

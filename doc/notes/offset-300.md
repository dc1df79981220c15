# Offset on 300 mismatch samples

`make offset-300` runs the offset bench on 300 mismatch samples at tt, the drawn
core from its extraction and the bias and restorers from their schematics. It
was run on the tree of commit 2c936e4 (with the wake-up circuit), from a copy
with `make layout`, as `signoff sim signoff/lunro.toml offset --corner tt
--samples 300 -j 4`, on 2026-12-20 and 21.

| figure | 300 samples | the CI run's 30 samples |
|---|---|---|
| mean offset | +0.70 mV | +1.05 mV |
| sigma | 1.77 mV | 1.68 mV |
| mean - 3 sigma, mean + 3 sigma | -4.61, +6.01 mV | -3.98, +6.08 mV |
| smallest, largest sample | -3.60, +6.60 mV | -1.71, +3.88 mV |
| samples beyond 3 sigma of the mean | 1 | 0 |
| KADC, mean and sigma | 272.4 kHz/mV, 0.30 % | |
| ring A at dV = 0, sigma | 1.50 % | |
| worst kick on VNA, VNB and both VG | 2.40 mV | 2.28 mV (corners) |

The row (|mean| + 3 sigma at most 15 mV) holds with 9 mV to spare, and the 30
samples of CI read the same spread. The mean of +0.7 mV is systematic: the run
without mismatch reads +0.60 mV, from the drawn core's small differences in
wiring between the A and B sides. Each ring's frequency spreads by 1.5 %,
but the two move together (correlation 0.95), most likely because the bias block's own
mismatch moves both tail halves alike, and their difference spreads by 0.49 %
of ring A's frequency.

Three samples (122 to 124) were running when the CI run started beside this
one at a lower priority, and signoff stopped them after 20 minutes of wall
time without a figure. They were run again by hand from the decks signoff had
written for them, with the same seeds (`ngspice -b run.sp` in each sample's
folder, with signoff's SPICE_USERINIT_DIR), and read +1.98, +1.86 and
+1.47 mV. The table includes them. The 300 runs cost 381 CPU-minutes, 76 s
each, on a loaded machine.

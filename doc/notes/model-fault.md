# A circuit fault for the model bench

The model bench fits its parameters from the same core circuit whose nine
inputs it then checks, so a slip that only moves KADC, f0, the offset or the
third-order term moves the model with it and leaves the agreement alone. The
planted fault has to give the transfer a shape that the model's equations do
not have, or stop the counting. The drawn core is simulated from its
extraction, so a slip in its schematic reaches no bench; the candidates lay in
the bias, the restorers and the decap.

Each was a scratch copy of the tree with one line changed, run through the
model bench (`signoff sim` on a copy of signoff/lunro.toml with chgtol =
1e-13, 2026-12-21). Agreement is the worst difference at the nine inputs.

| slip | what it does | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| none | | 0.066 LSB | 0.185 LSB | 0.090 LSB |
| cascode bias diode 1/4 in place of 4/4 | the tail cascodes lose 120 mV of margin | | 0.29 LSB | |
| replica sink bottom at l = 3 (tail 6.7 uA) | f0 76 MHz, compression at the ends | 0.078 LSB | 0.075 LSB | |
| replica sink bottom at l = 4 (tail 5 uA) | f0 62 MHz | 0.23 LSB | 0.15 LSB | |
| replica sink bottom at w = 10 (tail 20 uA) | f0 156 MHz; at ss_cold KADC falls to 28 kHz/mV | 0.12 LSB | 0.86 LSB | 0.22 LSB |
| restorer latch at l = 1 | | 0.037 LSB | | |
| restorer latch at l = 0.5 | a restored clock stops at 11.8 us | stops | | |
| restorer latch at w = 1 | restored clocks stop | 15.8 LSB | no edge after 0.17 us | 0.10 LSB |
| restorer latch at w = 0.84 | | 0.053 LSB | no slope left to fit | 0.097 LSB |
| restorer latch at w = 0.7 | the slower ring's restored clock stops at ss_cold | 0.050 LSB | 6.9 LSB | 0.10 LSB |
| VDDA decap 1 pF in place of 100 pF | | stopped after 16 CPU-minutes | | |

The model followed every bias slip, even the one that took 90 % of the gain
away at ss_cold, because they all act on both rings alike and keep the
transfer odd. A stronger restorer latch does what they cannot: the latch holds
against a ring's drive now and then, and a restored clock stops while its ring
runs on, which the counters read as a ring that counts nothing. A ring that
stops during the run therefore counts nothing from its last edge on, so such a
run still gives a figure. At 1 um the latch stopped both restored clocks at
ss_cold for good, which leaves nothing to fit, and signoff counts a fault whose
row cannot be measured as not caught. The planted fault is the latch at
0.7 um (tests/faults/restorer_latch.patch): at ss_cold a restored clock stops
whenever its ring runs at 80 MHz or slower, KADC reads 712 kHz/mV and the
agreement 6.9 LSB, while tt and ff_hot convert normally. The fault now fails the
row restorer_clocks instead, whose bench catches the same stopped clock at a
tenth of the cost of three model runs (doc/notes/restorer-bench.md).

With the restorer's output taken from the latch side that is low while the
ring is stopped (doc/notes/supply-split.md), the latch at 0.7 um no longer
flips at ss_cold for either ring, and the model bench then ends with no slope
to fit, which is an error and no catch. The fault that moves the model's figure
is now the latch at 0.6 um (tests/faults/restorer_latch_model.patch). In
scratch runs at ss_cold, before the rings' wake-up change, it stopped the slow
ring's clock at both range ends in the restorer bench and read an agreement of
28.7 LSB in the model bench. Three model benches cost about 15 CPU-minutes, so
this fault runs with `signoff run --release` only, which signoff/pending
lists.

The same runs measure the restorer's margin. At ss_cold, where the ring's drive
is lowest, a latch 1.7 times stronger than drawn stops a ring slower than about
85 MHz, while the drawn latch follows both rings over the whole range. The
mismatch runs, which move the latch against its pfets, are made at tt only, so
that margin has not been checked on samples at ss_cold.

The decap slip was dropped for its cost. With the package inductance ringing
against 1 pF on every edge, the run at tt had not ended after 16 CPU-minutes.

# Headroom sweep

`make headroom` runs bench `headroom` (DC operating points at the nine inputs,
schematic, whole macro in the bench fixture) at ss_cold and ff_hot. It was run
on 2026-12-19 with the circuits of that day. Voltages are in volts, the input in
mV. The cascode margin is VSD minus the model's vdsat of the tail cascode.

ss_cold (ss, 1.62 V, -40 C, resistors high):

| dV | VSD pair A | VSD pair B | VSD tail B | margin A | margin B | VNA | VNB |
|---|---|---|---|---|---|---|---|
| -240 | 0.660 | 0.466 | 0.615 | 0.238 | 0.400 | 0.507 | 0.539 |
| -120 | 0.672 | 0.575 | 0.513 | 0.216 | 0.297 | 0.517 | 0.532 |
| 0 | 0.683 | 0.683 | 0.411 | 0.196 | 0.196 | 0.525 | 0.525 |
| +120 | 0.694 | 0.791 | 0.312 | 0.178 | 0.097 | 0.532 | 0.517 |
| +180 | 0.699 | 0.845 | 0.263 | 0.170 | 0.049 | 0.535 | 0.512 |
| +225 | 0.703 | 0.885 | 0.227 | 0.164 | 0.013 | 0.538 | 0.508 |

ff_hot (ff, 1.98 V, 125 C, resistors low):

| dV | VSD pair A | VSD pair B | VSD tail B | margin A | margin B | VNA | VNB |
|---|---|---|---|---|---|---|---|
| -240 | 0.425 | 0.234 | 1.342 | 0.887 | 1.032 | 0.358 | 0.404 |
| -120 | 0.438 | 0.342 | 1.243 | 0.860 | 0.933 | 0.372 | 0.395 |
| 0 | 0.450 | 0.450 | 1.146 | 0.836 | 0.836 | 0.384 | 0.384 |
| +120 | 0.461 | 0.557 | 1.051 | 0.814 | 0.741 | 0.395 | 0.372 |
| +225 | 0.470 | 0.650 | 0.971 | 0.797 | 0.661 | 0.403 | 0.359 |

At ff_hot the smallest pair VSD is 0.234 V (the VFB device at -240 mV), above
the 0.14 V that weak inversion needs, and the loads stay at or below 0.404 V,
under the 0.44 V limit. At ss_cold the top of the range is tight, as planned:
0.227 V is left across tail B at +225 mV, and the cascode keeps only 13 mV
above its vdsat. The bias block's sweep of one tail half at ss_cold gives
9.74 uA at 0.22 V against 9.81 uA with plenty of headroom, so the B branch
loses about 0.7 % of its current at the top of the range. A wider tail mirror
(about 1,500 um2 a half, in moderate inversion) would move that knee down. It
was not drawn into this cut because it triples the gate area on VBP that the
wake-up boost has to charge.

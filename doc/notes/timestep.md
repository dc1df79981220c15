# Time step and tolerances

The maximum time step moves the rings' gain. On one ring with its current path
(study/ring_block_a.sp at tt, schematic, 2026-12-20) the slope df/dI read:

| maximum step | reltol | df/dI (MHz/uA) | against the reference | CPU |
|---|---|---|---|---|
| 0.1 ns | 1e-3 | 7.256 | -3.1 % | 8.8 s |
| 0.05 ns | 1e-3 | 7.485 | -0.0 % | 14.9 s |
| 0.025 ns | 1e-3 | 7.457 | -0.4 % | 22.1 s |
| 0.0125 ns | 1e-3 | 7.466 | -0.3 % | 36.5 s |
| 0.1 ns | 1e-4 | 7.509 | +0.3 % | 11.5 s |
| 0.025 ns | 2.5e-5 | 7.488 | reference | 16.5 s |

The benches use a 0.1 ns maximum step with reltol = 1e-4 (signoff/lunro.toml):
its slope lies 0.3 % from a run with a quarter of the step and of the
tolerance, inside the 1 % that the gain budget allows, at 30 % more CPU than
reltol = 1e-3. A 0.05 ns step with the old tolerance would have cost 70 % more.

The offset bench's slope scatters by about 2 % between such settings (263 to
277 kHz/mV), because the two rings beat at the 3.7 MHz of a 15 mV input and the
30-period windows catch part of a beat. The ring block has one ring and no
beat, so the step is judged there. A run with dV at 0, 1, 2 and 4 mV (2.5 us
windows, tt) read ring differences of 0.004, 0.279, 0.546 and 1.097 MHz, linear
through zero, so the rings do not pull each other into lock near dV = 0.

## XSPICE and trtol

Wherever an XSPICE device is present, ngspice lowers trtol from 7 to 1 and
says so in the log ("Reducing trtol to 1 for xspice 'A' devices"). The
benches that run the logic in d_cosim therefore took nearly twice the time
points of the same circuit without it, at an accuracy that the study above
never asked for: its ring block has no XSPICE device and ran at trtol = 7.
signoff/lunro.toml sets xtrtol = 7, which keeps 7 for those benches too.

Three microseconds of convert5 at tt (extracted core, dV = -30 mV from
1.15 us, scratch copies of the bench's deck, 2026-12-20):

| trtol | ring A, 1.6 to 2.0 us | ring B, 1.6 to 2.0 us | A - B, 2.2 to 2.9 us | CPU |
|---|---|---|---|---|
| 1 | 93.986 MHz | 102.341 MHz | -8.372 MHz | 208 s |
| 7 | 93.830 MHz | 102.202 MHz | -8.402 MHz | 130 s |

The rings move by 0.16 % and their difference by 0.4 %, inside the 1 % of
the rule above. The whole convert5 bench at tt with xtrtol = 7
(`signoff sim signoff/lunro.toml convert5 --corner tt`) read every code at
its ideal value (code_error_lsb = 0) in 443 CPU-s, against 998 CPU-s in the
CI run of commit 0003898.

## chgtol

Three microseconds of the core circuit alone (bias, extracted core, both
restorers, decap and the clock-buffer loads, dV = 30 mV, tt, scratch decks on
the header and cells of a model-bench run, 2026-12-21) split the cost:

| circuit or setting | CPU | A - B, 1 to 3 us |
|---|---|---|
| the benches' settings | 81 s | 8.035 MHz |
| restorers without their clock-buffer loads | 49 s | |
| neither restorers nor loads | 39 s | 8.135 MHz |
| abstol = 1e-10 | 71 s | 8.031 MHz |
| vntol = 1e-5 | 66 s | 8.040 MHz |
| chgtol = 1e-13 | 39 s | 8.022 MHz |
| reltol = 1e-3 | 39 s | 7.605 MHz |

Half of the cost went on the fast edges of the restorers and of the kit's
clock buffers, whose charge error held the step down. chgtol = 1e-13 takes it
out and moves the rings by 0.03 % and their difference by 0.17 %, where
reltol = 1e-3 moves the difference by 5 %. Both configurations now set it.

The sign-off benches at tt with chgtol = 1e-13 (`signoff sim study/chgtol.toml
BENCH --corner tt --samples 0`, a copy of signoff/lunro.toml with only the
option added, 2026-12-21, under load from other runs), against the CI run of
3c6ec5d:

| bench | figure, CI run of 3c6ec5d | with chgtol | CPU, CI run | CPU, with chgtol |
|---|---|---|---|---|
| convert9 | code error 0.5 LSB | 0.5 | 1004 s | 523 s |
| convert5 | code error 0.25 LSB | 0.25 | 580 s | 312 s |
| ripple | shift 0.031 LSB | 0.029 | 424 s | 248 s |
| window | trips 58.93, 39.98, -58.88, -39.96 mV | 59.06, 39.37, -59.48, -39.67 | 487 s | 276 s |
| wake (logic with 8 counts a ring for VALID) | 1.719 us, no bad valid code | 1.725 us, none | 380 s | 269 s |
| offset (nominal) | 0.605 mV, slope 272.9 kHz/mV | 0.744 mV, 272.8 | 82 s | 39 s |
| startup | 1.0015 | 1.0009 | 187 s | 122 s |
| power | 183.6 uW, 2.2 nA | 183.4 uW, 2.2 nA | 82 s | 53 s |
| core5 (lunro_core.toml) | 0.104 LSB | 0.106 | 331 s | 230 s |

The window trips moved by up to 0.6 mV, and the offset by 0.14 mV, which is
0.04 % of a ring's frequency. In the model bench (24 us of the core circuit,
tt), the nine inputs' mean codes moved by at most 0.012 LSB and the rings by
0.04 %, at 335 against 586 CPU-s.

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

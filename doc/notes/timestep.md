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

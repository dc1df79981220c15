# Rings that seemed to pull at a fine time step

Checking the benches' 0.1 ns maximum step against a run at a quarter of it,
the difference between the rings of the extracted core dropped by 5 to 9 %, and
near dV = 0 it wandered from window to window as if the rings pulled each other
towards lock. The cause was ngspice's device bypass (bypass = 1 in the
benches' options), not the circuit: at a fine step each device's voltages move
so little from one point to the next that bypass skips its evaluation, and the
error piles up on the faster ring. Without bypass the fine step reads what the
benches read.

The runs are scratch transients of the extracted core with the schematic bias
and the decap, without the restorers, tt, 3 us, trapezoidal method, reltol =
1e-4 (2026-12-21). The difference is ring A minus ring B from 1 to 3 us, and
at 4 mV in 0.5 us windows.

| dV | maximum step | bypass | ring A | ring B | difference |
|---|---|---|---|---|---|
| 30 mV | 0.1 ns | 1 (the benches') | 103.520 MHz | 95.385 MHz | 8.135 MHz |
| 30 mV | 0.1 ns | 0 | 103.400 MHz | 95.303 MHz | 8.097 MHz |
| 30 mV | 0.025 ns | 1 | 102.972 MHz | 95.259 MHz | 7.713 MHz |
| 30 mV | 0.0125 ns | 1 | 102.713 MHz | 95.272 MHz | 7.441 MHz |
| 30 mV | 0.025 ns | 0 | 103.389 MHz | 95.292 MHz | 8.098 MHz |
| 4 mV | 0.1 ns | 1 | 99.94 MHz | 99.04 MHz | 0.90, 0.89, 0.91, 0.89 MHz |
| 4 mV | 0.025 ns | 1 | 99.11 MHz | 98.90 MHz | 0.39, 0.15, 0.31, 0.12 MHz |
| 4 mV | 0.0125 ns | 1 | 99.20 MHz | 98.92 MHz | 0.61, 0.29, 0.26, 0.29 MHz |
| 4 mV | 0.025 ns | 0 | 99.82 MHz | 98.95 MHz | 0.87, 0.87, 0.89, 0.87 MHz |

With bypass off, the quarter step agrees with the 0.1 ns step to 0.01 % on the
difference at 30 mV, and the benches' setting (0.1 ns with bypass) lies 0.5 %
from it, inside the plan's 1 %. With the gear method the fine step dropped in
the same way (8.12 and 7.54 MHz at 0.1 and 0.025 ns, with bypass).

Before the cause was found, fifteen runs at 4 mV and 0.025 ns with bypass on
moved classes of extracted capacitance to ground one at a time. The 19
capacitors between the two rings (5.8 fF) and those from ring nodes to shared
nets made no difference, and moving the 55 capacitors inside each ring (107 fF)
took the wandering away, while the schematic core showed it at 0.1 ns and not
at 0.025 ns. That pattern, which no coupling path explains, is what pointed at
the simulator.

The fix is to the check, not the design: a run at a finer step that is meant
as a reference for the step's error runs with bypass = 0. The benches keep
bypass = 1, which costs the same as bypass = 0 here (39 CPU-s for either at
0.1 ns) and moves the difference by 0.5 %.

# Runs the reviews asked for

These runs are make targets, made once on the drawn and extracted core (the
bias, restorers and window as schematic) and recorded here. None of them is
part of CI. The overrange and IREF runs below were made again after the wake-up
change (doc/notes/wake-precharge.md), on the working tree that became the commit
"Loads precharged at wake-up", from a copy with `make layout` and the same
`signoff sim` commands as the make targets, on 2026-12-20.

## Overrange at ff_hot (DR9)

`make overrange`: VFB = VREF + 0.5 V and then VREF - 0.5 V,
four codes each after the sample that spans each step.

| input | codes | VALID | fastest ring |
|---|---|---|---|
| +500 mV | 15 15 15 15 | high | ring A, 161.1 MHz |
| -500 mV | -16 -16 -16 -16 | high | ring B, 152.9 MHz |

Both rails have the right sign, and both rings stay far below the 300 MHz that
the counters are timed for. In that run the deck's transient ran twice, because
ngspice -b runs .tran again for .meas lines after a .control block that ran it,
and the second run printed no ring frequency; the frequencies above come from
the first run's periods over 40 cycles. The deck now ends its .control block
with quit.

## IREF 1 us late (DR8)

`make iref-late`: EN at 20 ns, IREF at 1.02 us, dV = +60 mV.

| corner | VALID before IREF | WIN_HI, WIN_LO before IREF | VALID rises | at 3.55 us |
|---|---|---|---|---|
| tt | 0 V | 0.05 mV, 0.05 mV | 2.50 us | VALID and WIN_HI high, WIN_LO low |
| ss_cold | 0 V | 0.06 mV, 0.06 mV | 2.00 us | VALID and WIN_HI high, WIN_LO low |
| ff_hot | 0 V | 0.48 mV, 0.48 mV | 2.50 us | VALID and WIN_HI high, WIN_LO low |

VALID and both flags stay low until IREF arrives, and the macro then wakes as
from EN. Before the wake-up change VALID rose at 3.00 us at ss_cold. The ring
clocks themselves before IREF were not recorded in this run.

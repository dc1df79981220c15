# Runs the reviews asked for

These runs are make targets, made once on the drawn and extracted core (the
bias, restorers and window as schematic) and recorded here. None of them is
part of CI. The overrange and IREF runs below were made again after the wake-up
change (doc/notes/wake-precharge.md), on the working tree that became commit 2c936e4, from a copy with `make layout` and the same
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

## Ripple with the counters as transistors (DR5)

`make ripple-counters`: the ripple bench at ss_cold with both ring counters
synthesised to kit cells and simulated as transistors on the macro's VDDD,
clocked by the restored rings, beside the logic in d_cosim. It was run on the
tree of commit 2c936e4 in the working copy after `make layout`, as `signoff sim
signoff/lunro.toml ripple_counters --corner ss_cold`, from 22:41 to 01:00.

| section | unquantised code (LSB) | shift from the reference (LSB) |
|---|---|---|
| reference, no ripple | +7.859, +7.867 | |
| zero crossings on the CLK edges | +8.114, +7.543 | +0.251, -0.320 |
| peaks on the CLK edges | +8.001, +7.658 | +0.138, -0.205 |

The worst shift is 0.380 LSB against 0.390 LSB with the counters in d_cosim
(the CI run of 2c936e4), so the counters' own current on VDDD, 40.5 uA on
average and 0.37 mA at its peak, does not reach the rings. The run took 8,247
CPU-s, mostly at a low priority beside other runs.

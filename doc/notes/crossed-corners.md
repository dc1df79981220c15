# Crossed corners

The locked corners pair a slow die with low supply and high resistance, and a
fast die with high supply and low resistance. `make crossed` runs each block's
shortest bench and convert5 once at the crossings, on the drawn and extracted
core with the bias, restorers and window as schematic (study/crossed.toml).
The figures below are from the working tree that became commit 2c936e4
(2026-12-20), with the wake-up circuit and the window
bench's longer ramps. The first run, on commit 0003898, read the same gains
within 0.7 %.

| corner | process | temperature | supply | resistors and capacitors |
|---|---|---|---|---|
| ss_cold_hv | ss | -40 C | 1.98 V | high |
| ss_cold_hv_rlow | ss | -40 C | 1.98 V | low |
| ff_hot_lv | ff | 125 C | 1.62 V | low |
| ff_hot_lv_rhigh | ff | 125 C | 1.62 V | high |

## With the level shifter, the window's hysteresis and the range-end wake-up

`make crossed` was run again on the tree of commit 11a56d8 (level shifter,
tail holds, window hysteresis, VG preset, offset bench of two windows), the
four benches side by side with `--samples 0`, on 2026-12-21.

| corner | KADC (kHz/mV) | against 266.7 | offset (mV) | worst kick (mV) | startup ratio | WIN_HI rise, fall (mV) | WIN_LO rise, fall (mV) |
|---|---|---|---|---|---|---|---|
| ss_cold_hv | 266.9 | +0.1 % | 0.86 | 2.6 | 1.0008 | 57.3, 38.4 | -57.8, -38.9 |
| ss_cold_hv_rlow | 336.8 | +26.3 % | 0.73 | 3.1 | 1.0001 | 46.2, 29.6 | -46.2, -29.6 |
| ff_hot_lv | 277.5 | +4.0 % | 0.81 | 2.0 | 1.0006 | 56.3, 34.3 | -56.4, -34.3 |
| ff_hot_lv_rhigh | 221.0 | -17.1 % | 1.03 | 1.8 | 0.9991 | above 65, 44.2 | below -65, -44.6 |

The gain still follows res_high_po, +26.3 % at ss_cold_hv_rlow, so
crossed_gain stays listed until the calibrated mode. At ff_hot_lv_rhigh the
window bench's ramp now stops at 65 mV and holds 10 mV beyond it, and both
flags rose only in that hold, so their rising trips lie beyond the row's 65 mV
and the bench prints 75 mV. Its static centre there is about 54 mV (44.5 mV
over a gain 18 % low), and the lag of about 8 mV on the rising side comes on
top. crossed_window stays listed. convert5 was stopped at the crossings before
it finished, to keep the CI run that followed quiet, and is not part of this
run.

## First run

### Offset bench

| corner | KADC (kHz/mV) | against 266.7 | offset (mV, no mismatch) | worst kick (mV) | ring A at dV = 0 |
|---|---|---|---|---|---|
| ss_cold_hv | 266.3 | -0.1 % | 0.84 | 2.4 | 94.9 MHz |
| ss_cold_hv_rlow | 336.6 | +26.2 % | 0.55 | 2.4 | 94.8 MHz |
| ff_hot_lv | 277.3 | +4.0 % | 0.81 | 2.1 | 104.8 MHz |
| ff_hot_lv_rhigh | 219.6 | -17.7 % | 0.50 | 1.8 | 104.9 MHz |

266.7 kHz/mV is two counts a code (4 MHz of ring difference for 15 mV).

The rings' own gain barely moves (ring-topology.md), so the converter's gain
follows the degeneration: res_high_po is 15 % low or 14 % high at its corners
and moves by a further 4 to 6 % with temperature. Where the resistors go
against the transistors the gain moves by -18 and +26 %, and the low-resistance
slow die at 1.98 V is just outside the plan's 25 % for the crossed corners. It
is listed in signoff/pending; the plan's answer is a gain lock (a replica ring
counted against CLK that scales both ring currents) in a later release.

### Startup and window

| corner | startup ratio | WIN_HI rise, fall (mV) | WIN_LO rise, fall (mV) |
|---|---|---|---|
| ss_cold_hv | 1.0001 | 59.7, 41.3 | -59.6, -41.4 |
| ss_cold_hv_rlow | 1.0014 | 48.4, 32.2 | -48.3, -32.1 |
| ff_hot_lv | 1.0003 | 58.5, 38.7 | -58.8, -38.8 |
| ff_hot_lv_rhigh | 1.0005 | 71.3, 49.0 | -71.9, -49.4 |

At ff_hot_lv_rhigh both flags trip beyond 65 mV on the rising side, 71.3 and
-71.9 mV, where the first run's ramp to 65 mV saw no trip at all. The window
compares copies of the branch currents, so its trip in millivolts follows the
pair's gain, 18 % low there, and about 9 mV of lag at 20 mV/us comes on top.
It is listed in signoff/pending; the same gain lock would hold it.

### Conversion

convert5 with the logic in d_cosim, four codes a level after the sample that
spans each step:

| corner | codes at -30, -15, 0, +15, +30 mV | worst mean error |
|---|---|---|
| ss_cold_hv | -1 -2 -2 -2, 0 -2 -1 0, 0 0 0 0, 1 1 1 1, 3 2 1 3 | 0.25 LSB |
| ss_cold_hv_rlow | -2 -3 -2 -3, -2 -1 -2 -1, 0 0 0 0, 1 1 2 0, 2 3 2 3 | 0.50 LSB |
| ff_hot_lv | -1 -2 -2 -3, -1 -1 -1 -1, -1 1 0 -1, 1 1 1 1, 2 2 3 1 | 0.25 LSB |
| ff_hot_lv_rhigh | -2 -1 -2 -2, -2 -1 0 -1, -1 1 0 -1, 1 1 1 0, 2 1 2 2 | 0.25 LSB |

The row holds at every crossing. With the gain 26 % high, +-30 mV reads 2.5
codes on average, as the offset bench's KADC predicts, and the first-order
shaping spreads single codes by one either way.

### What failed

The window's trips at ff_hot_lv_rhigh (71.3 and -71.9 mV against 65 mV) and
the gain at ss_cold_hv_rlow (+26.2 % against the plan's 25 %). Both follow
res_high_po against the transistors and are listed in signoff/pending, with
the gain lock of a later release as their fix. Offset, kicks, startup,
wake-up and conversion hold at every crossing. `make crossed` exits non-zero
because the window bench misses there.

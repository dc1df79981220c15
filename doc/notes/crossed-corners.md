# Crossed corners

The locked corners pair a slow die with low supply and high resistance, and a
fast die with high supply and low resistance. `make crossed` runs each block's
shortest bench and convert5 once at the crossings, on the drawn and extracted
core with the bias, restorers and window as schematic (study/crossed.toml,
commit 0003898, 2026-12-20):

| corner | process | temperature | supply | resistors and capacitors |
|---|---|---|---|---|
| ss_cold_hv | ss | -40 C | 1.98 V | high |
| ss_cold_hv_rlow | ss | -40 C | 1.98 V | low |
| ff_hot_lv | ff | 125 C | 1.62 V | low |
| ff_hot_lv_rhigh | ff | 125 C | 1.62 V | high |

## Offset bench

| corner | KADC (kHz/mV) | against 266.7 | offset (mV, no mismatch) | worst kick (mV) | ring A at dV = 0 |
|---|---|---|---|---|---|
| ss_cold_hv | 266.0 | -0.3 % | 0.73 | 2.3 | 94.6 MHz |
| ss_cold_hv_rlow | 336.3 | +26.1 % | 0.42 | 2.4 | 94.6 MHz |
| ff_hot_lv | 277.9 | +4.2 % | 0.35 | 1.8 | 103.0 MHz |
| ff_hot_lv_rhigh | 221.0 | -17.1 % | 0.56 | 1.5 | 102.4 MHz |

The rings' own gain barely moves (ring-topology.md), so the converter's gain
follows the degeneration: res_high_po is 15 % low or 14 % high at its corners
and moves by a further 4 to 6 % with temperature. Where the resistors go
against the transistors the gain moves by -17 and +26 %, and the low-resistance
slow die at 1.98 V is just outside the plan's 25 % for the crossed corners. It
is listed in signoff/pending; the plan's answer is a gain lock (a replica ring
counted against CLK that scales both ring currents) in a later release.

## Startup and window

| corner | startup ratio | WIN_HI rise, fall (mV) | WIN_LO rise, fall (mV) |
|---|---|---|---|
| ss_cold_hv | 1.0001 | 59.6, 41.4 | -59.5, -41.5 |
| ss_cold_hv_rlow | 1.0004 | 48.4, 32.2 | -48.3, -32.2 |
| ff_hot_lv | 1.0004 | 58.0, 38.3 | -58.2, -38.4 |
| ff_hot_lv_rhigh | 1.0010 | no trip | no trip |

At ff_hot_lv_rhigh neither flag trips on the bench's ramp to +-65 mV. The
window compares copies of the branch currents, so its trip in millivolts
follows the pair's gain, 17 % low there, and moves past 65 mV. It is listed in
signoff/pending; the same gain lock would hold it.

## Not run

`make crossed` stops at the first bench that reads no value, so convert5 was
not run at the crossed corners in this session. The gain from the offset bench
above stands in for it: with KADC 26 % high the code at +30 mV would read about
2.5 plus the phase residue, still inside the row, but that is an estimate.

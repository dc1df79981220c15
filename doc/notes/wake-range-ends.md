# Wake-up at the ends of the range

The wake bench now wakes the macro at dV = -240 mV and, after 2.04 us of
power-down, at +225 mV. On the core of commit 5255379 the new bench read
s = 0.54 us at tt and 0.61 us at ff_hot (`signoff sim signoff/lunro.toml wake
--corner tt,ff_hot`, 382 and 384 CPU-s), and the review found 0.64 us at ss_cold, against the
0.5 us that the wake_settle row allows. The slow ring is always the one on the
low-current side, ring A at -240 mV and ring B at +225 mV.

## What the nodes do

A scratch deck with one wake-up at -240 mV and no logic, saving the loads,
both rails VG and both sink sources, showed two causes at ss_cold:

- Both loads are precharged alike until the common-mode detector trips. Its
  trip does not depend on dV, so at the ends the low-current load went to
  0.617 V against its final 0.515 V, and it relaxes with its own time constant
  near 0.1 us.
- Each VG was held at VSSA until run rose. Ring A's VG must then rise to
  0.31 V, about 2.3 pC or ten ring periods of extra charge, and the ring
  supplies it only from its excess over the sink current. At 0.5 us after EN
  VG was still 31 mV low, which alone was worth about one count.

## Changes

- The detector's lvt pair is four times wider (4/2 in four fingers) and its
  pull-up half as wide, so it trips lower and the low-current load overshoots
  by 80 mV in place of 100 mV at ss_cold. The high-current load then charges
  the rest from its own branch, which is the larger.
- VG is no longer held at VSSA while the ring waits. A follower, an nfet
  0.42/0.6 with its gate and drain at VDDA through a pfet 0.84/0.6 switched by
  pre_b, feeds VG during the hold, so the sink meets a current from VDDA through
  one ring-like device and VG is near the level where the ring will run. VG is
  held at VSSA in power-down only, by the core's EN inverter, and the ring's own
  run inverter is gone.
- The rail capacitors are 28 by 28 um in place of 30 by 30 (6.5 pF in place of
  7.5 pF), so VG has less charge to move. 26 by 26 um left no room for the
  riser of ring B's bottom plate in the caps row.

## Attempts

Each attempt was run on the scratch deck at dV = -240 mV (one wake-up, no
logic), on the extracted core with the devices changed by hand in the netlist
and in the schematic it is matched against, except where it says drawn. s is
given for ring A and ring B.

| attempt | ss_cold | ff_hot |
|---|---|---|
| commit 5255379 | 0.654, 0.456 us | |
| detector as above | 0.618, 0.321 us | |
| detector, 5.6 pF on VG | 0.553, 0.264 us | |
| detector, follower 0.42/1 behind a 1/0.15 switch, VG clamp through runb and pre_b in series, 7.5 pF | 0.507, 0.508 us | 0.583, 0.343 us |
| the same with 5.6 pF | 0.443, 0.475 us | 0.506, 0.301 us |
| detector, follower 0.42/2 behind a 1/0.15 switch, clamp on the EN inverter, 5.6 pF | 0.428, 0.478 us | 0.502, 0.302 us |
| drawn: follower 0.42/0.6 behind a 0.42/0.6 switch, 6.5 pF | 0.512, 0.449 us | |
| the same with the switch 0.84/0.6 (the design) | 0.480, 0.482 us | 0.536, 0.322 us |
| the design, with four more units pulling VBPC down during the bias boost | 0.683, 0.756 us | |

The series clamp of the fourth and fifth rows pulled VG down for the few
nanoseconds between pre_b rising and run rising, which helped by chance, so
the design clamps on EN alone. The VBPC pull-down of the last row brought VBPC
to 0.13 V at 0.2 us against its final 0.28 V, and it was taken out again.

## Result

The wake bench on the drawn core (`make layout`, then `signoff sim
signoff/lunro.toml wake`). CPU is ngspice's total analysis time, with the
machine carrying 7 to 12 simulations on 8 cores, which is why it reads above
the 382 and 384 CPU-s of the first paragraph.

| corner | s at -240 mV | s at +225 mV | wake_us | valid_bad_codes | CPU |
|---|---|---|---|---|---|
| tt | 0.458 us | 0.453 us | 1.708 us | 0 | 417 s |
| ss_cold | 0.482 us | 0.465 us | 1.732 us | 0 | 623 s |
| ff_hot | 0.537 us | 0.521 us | 1.787 us | 0 | 508 s |

wake_settle is met at tt and ss_cold and missed at ff_hot, where ring A at
-240 mV (and ring B at +225 mV) is the slow one. In the scratch deck at
ff_hot the bias's kick pulls VBP to 0.43 V against its final 0.88 V about
30 ns after EN, the tail then charges the low-current load to 0.64 V against
its final 0.34 V, and the sink's source reads four times its final voltage
0.1 us after EN and 16 % above it at 0.3 us. The ring follows its sink, so
the fix belongs in the kick, not in the ring. A shorter kick would slow VBP at
ss_cold, where the margin is 18 ns. The row stands in signoff/pending.

The offset bench at tt (`signoff sim signoff/lunro.toml offset --corner tt
--samples 0`, 87 and 106 CPU-s) read, on the extraction of commit 5255379
and on the new one, offset 0.744 and 0.880 mV, KADC 272.75 and
273.54 kHz/mV, ring A 98.18 and 97.93 MHz, and a worst kick of 2.13 and
2.36 mV (ring B's VG, from the smaller rail capacitor). On the new
core the worst kick is 2.43 mV at ss_cold and 2.02 mV at ff_hot (ring_kick
allows 5 mV). The core's DRC, LVS and planted layout fault pass
(`signoff run signoff/lunro_core.toml --only drc,lvs` and `--only faults`).
core5 reads 0.112, 0.097 and 0.124 LSB at tt, ss_cold and ff_hot (427, 397
and 496 CPU-s), against 0.106, 0.092 and 0.126 in the CI run of 484c1f6.
convert9, convert5, window and the model bench were not run on the new core.

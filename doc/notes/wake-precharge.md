# Wake-up: loads precharged, rings held until their sinks are on

wake_up was missed at ss_cold with 2.10 us and one wrong code was flagged
valid there (doc/notes/wake-pilot.md). The rings settled 0.85 us after EN, and
the figure is that settling time s plus 1.25 us.

## What the nodes do

A probe of the wake bench's circuit without the logic (extracted core,
ss_cold, dV = -120 mV, EN from settled power-down, scratch deck) showed three
phases:

| time after EN | what happens |
|---|---|
| 0 to 0.2 us | VBP is at its final value after 0.1 us, but VBPC only after 0.25 us, so the tail cascodes keep the tail off |
| 0.15 to 0.5 us | the tail charges VNA and VNB, about 9 pF each with the sinks' gates, from 0 to 0.55 V at its own 10 uA a branch |
| 0.05 to 0.45 us | each ring runs with its sink off, pumps its VG up to about 0.2 V above final and nearly stops (periods 4 to 5 times too long) |

After VN arrives, VG comes back with the ring's time constant (C_VG over the
ring's conductance, about 0.1 us), and the last percent of the ring count
took until 0.85 us.

## Attempts

Each was run at ss_cold on the scratch deck. s is the start of the first
500 ns window after which every sliding count stays within half a count of
final, for rings A and B.

| attempt | s, ring A | s, ring B |
|---|---|---|
| none (extracted core) | 0.78 us | 0.77 us |
| a 10 uA sink on VBPC during the boost (schematic core) | 0.82 us | 0.91 us, against 0.78 and 0.89 without it on the same core |
| both rings held, VG at VSSA, until the loads' common mode is within about 70 mV of final (devices added to the extracted netlist by hand) | 0.73 us | 0.77 us |
| the same hold, with both loads precharged by about four tail halves until the detector trips | 0.50 us | 0.40 us |

The VBPC sink made VBPC come down sooner but left VN no earlier, and the
ring then ran longer with its sink off. Holding the rings removes the pumping,
but VN still arrives at 0.45 us, and the ring then starts with VG at VSSA
and takes the same time constant to get there. Only a faster VN helps, so
the loads are now precharged.

## The circuit

spice/lunro_core.spice. Two lvt devices at the loads' L, with their gates on
VNA and VNB, pull vnlow down against a copy of 1/70 of a tail half. Their sum
only grows with dV, so the detector trips over the whole input range. While
vnlow is high and EN is asserted, two pfets on VBP (30/1, about four tail
halves) charge VNA and VNB through switches. When it falls, the precharge
stops and run releases both rings, whose first stage is a NAND with run and
whose VG is held at VSSA until then. In power-down vnlow is pulled to VDDA,
so the next wake-up starts with the precharge, and nothing draws current.

The detector was first 2/2 against 0.42/8. Doubling both keeps the trip and
halves the delay from the trip to the end of the precharge, which is what sets
VN's overshoot: 38 mV in place of 58 mV at ss_cold. At ff_hot VN overshoots by
about 270 mV during the bias's kick with either size of precharge source (30/1
and 20/1 were tried), and settles by 0.3 us.

## Result

The layout (doc/notes/core-wake-layout.md) adds 4.2 % to the core. The wake
bench on the drawn core with its extraction, from a copy of the working tree
(`make layout`, then `signoff sim signoff/lunro.toml wake --corner
tt,ss_cold,ff_hot`, 2026-12-20):

| corner | s | wake_us | codes flagged valid that are off |
|---|---|---|---|
| tt | 0.47 us | 1.72 us | 0 |
| ss_cold | 0.57 us | 1.82 us | 0 |
| ff_hot | 0.51 us | 1.76 us | 0 |

Before the change s was 0.61, 0.85 and 0.36 us. Fast and hot is now a little
slower, because the rings start from VG at VSSA and its final value there is
0.79 V, but it is well inside the row.

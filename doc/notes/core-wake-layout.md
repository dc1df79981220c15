# Wake-up circuit in the drawn core

## Placement

The wake-up devices stand in the two cascode rows, which were the narrowest
rows of the core. Each precharge source (pfet 30/1 in three fingers) is the
same generator cell as a cascode unit and stands at the outer end of the
cascodes in the upper row. The switches stand beside the cascodes in the lower
row, with the detector halves outside them. All of them are mirrored A to B in
the same way as the cascodes, and pra and prb take paired tracks like the
other A and B nets. The NOR that makes run, the NAND that makes pre_b, the
core's EN inverter and the detector's two pull-ups fill the ends of both rows.
All their nets share channel c1 with the cascodes.

The core's inverter output is called en_b in the script, so that it does not
join the pair's clamp inverter output enb in the load row. The ring rows take
run where their enable devices took EN, and run leaves the ring rows for the
channels beyond them, as EN did before.

## Metal2 notch beside a single-finger contact

The first run with the new rows gave one DRC violation of metal2 spacing
(m2.2 in KLayout, met2.2 in Magic) on the source bar of one of the new
single-finger devices.

Cause: a single-finger device outside the ring rows takes its drain and
source out on metal2 bars 0.4 um tall, with a via pad 0.44 um square at the
contact. A riser that lands on the bar 0.5 um from the contact puts a second
0.44 um pad there, and the two pads overhang the bar with a gap of 0.06 um
between them. The router does not know about the contact's own pad, and it
lands on the contact only when no neighbouring riser is in the way.

Fix: the drain, source and gate bars of these devices are now 0.44 um tall,
as tall as a via pad, so that no notch can form wherever a riser lands.

## Result

Built with `make -B layout` and checked with
`signoff run signoff/lunro_core.toml --only drc,lvs -v`. DRC is clean in
KLayout and in Magic, and LVS matches 80 devices and 13 ports. The core grew
by 13.6 um in height, nearly all of it from the new tracks in channel c1, and
by 0.8 um in width for the spine of run.

| figure | before | after |
|---|---|---|
| core size (um) | 180.14 x 363.36 | 180.94 x 376.96 |
| core area (um2) | 65,456 | 68,207 |

The wiring on each node is the sum of its coupling capacitors in the
extracted netlist that `make layout` writes. The ring nodes and the ring rails
did not change.

| node pair | A before (fF) | B before (fF) | A after (fF) | B after (fF) |
|---|---|---|---|---|
| VNA, VNB | 337.06 | 337.44 | 350.37 | 350.11 |
| sa, sb | 92.03 | 90.01 | 93.36 | 95.58 |
| ta, tb | 58.08 | 56.46 | 63.30 | 62.58 |
| pra, prb | | | 13.07 | 13.16 |

The difference between sa and sb is about as large as before but changed
sign. The extracted core has not been simulated with the wake-up circuit.

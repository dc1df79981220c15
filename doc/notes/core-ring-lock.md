# Drawn rings locked to each other

The first drawn core put both rings in one pair of rows, device by device, and
routed every ring node in one shared channel, with the tracks of ring A and
ring B side by side. It passed DRC and LVS. In a scratch run of the offset
bench at tt with the extracted core in place of the schematic one, the two
restored clocks differed by 0.02 % at dV = +-15 mV instead of about 4.5 %. A
second cut with VSSA shields between all ring tracks still ran both rings at
the same period to seven digits at dV = 0, and answered steps of 1 to 4 mV
erratically and in no order.

Cause: the wiring coupled the rings. The extracted netlists held 10 fF or more
between nodes of ring A and nodes of ring B, against 12 to 25 fF of wiring on
each node. The shields did not help, because most of it came from the metal3
risers of one ring crossing the metal4 tracks of the other, about 0.11 fF a
crossing (a calibration in Magic with the same rules). The coupled rings pull
each other into lock whenever their free-running frequencies lie close
together, which is where a converter reads small inputs.

Fix: each ring now has its own channel, A above the ring rows and B below
them, so no wire of one ring crosses a track of the other. Ring A has its
pfets in the upper row and its nfets in the lower one, and ring B the other
way round and upside down, so that every node of ring B sees the same wiring as
its twin in ring A. The slots are 2 um wider than the devices, which keeps the
risers of neighbouring slots apart. The extracted coupling between the rings
fell to 1.7 fF, no piece above 0.25 fF, and the summed wiring of the five ring
nodes came to 69.0 fF for ring A and 69.2 fF for ring B.

The same scratch bench, stepped through dV = 0, +1, -1 and +2 mV for 3 us each
and read over the last 2.1 to 2.3 us of each step, gave these period
differences between the rings (ring B against ring A, positive when ring B is
slower). The step at 0 follows the rings' start.

| dV (mV) | schematic core (%) | extracted core (%) |
|---|---|---|
| 0 | -0.07 | 0.30 |
| +1 | 0.30 | 0.19 |
| -1 | -0.28 | -0.35 |
| +2 | 0.56 | 0.51 |

The slope around zero is 0.27 % a millivolt against the schematic's 0.29 %,
so no dead band shows at 1 mV, and the offset between +1 and -1 mV lies within
about 0.3 mV of the schematic's. The rings run at 46.0 MHz instead of 89 MHz
because of the wiring on the ring nodes, which the schematic puts at 1 fF.

Since then each ring has a row of its own, which keeps the two channels apart
in the same way and cuts the wiring on the ring nodes to 7.9 to 11.4 fF (see
Wiring on the drawn ring nodes). The period differences above were taken with
the shared rows and have not been repeated.

# Restorer latch held against its inputs

The restorer of the rail-starved ring is a cross-coupled level shifter: two
pfets from VDDA with their gates on taps of the ring, and two cross-coupled
nfets. With the nfets at W = 0.42 um, L = 0.5 um the restored clock stayed
stuck at tt and ss_cold (7 uV peak to peak at tt in the ring block bench,
schematic), while it switched at ff_hot. The ring's taps only swing between VG
and VDDA, about 1.2 V of drive on the pfets, and the nfet holding the latch had
its gate at the full VDDA.

Fix: the latch nfets are 0.42/2, four times weaker. The clock now swings rail
to rail at all five corners of the block runs (`make ring-study`).

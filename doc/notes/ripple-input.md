# Ripple bench: the input where the rings differ most

The ripple bench ran at dV = +120 mV. A supply disturbance that moves both
rings by the same fraction moves the code in proportion to the difference of
their rates, so the bench belongs where the rings are most unequal, at one end
of the range. We ran it once at ss_cold at the three candidates, each with the
deck's input changed (`signoff sim signoff/lunro.toml ripple --corner ss_cold
-j 2` with `--at ripple_dv=...`), on the drawn core of commit 5255379 before
the wake-up change of doc/notes/wake-range-ends.md.

| dV | shift, ripple zero crossings on the CLK edges | shift, peaks on the CLK edges | code_shift_lsb | CPU |
|---|---|---|---|---|
| -240 mV | -0.657, +1.122 | +0.075, +0.390 | 1.194 | 573 s |
| +120 mV | +0.246, -0.319 | +0.135, -0.211 | 0.382 | 528 s |
| +225 mV | +0.572, -0.856 | +0.094, -0.380 | 0.942 | 608 s |

The figure at +120 mV is the one of the CI run of 484c1f6. The bench now
runs at -240 mV. At both ends the sink of the faster ring keeps only about
50 mV at ss_cold (doc/notes/sink-headroom.md), and the rail capacitor carries
the ripple onto VG, so on the low half of the ripple that sink is further into
its linear region. The shift is larger in that half at both ends (+1.122 and
-0.856 LSB against -0.657 and +0.572). At -240 mV the supply_ripple row
(1 LSB) is missed at ss_cold.

## At every corner

The bench at -240 mV on the core of doc/notes/wake-range-ends.md
(`signoff sim signoff/lunro.toml ripple --corner tt,ss_cold` and
`--corner ff_hot`):

| corner | code_shift_lsb | CPU |
|---|---|---|
| tt | 0.044 | 613 s |
| ss_cold | 1.207 | 561 s |
| ff_hot | 0.057 | 502 s |

The row holds at tt and ff_hot (at ff_hot every sink keeps more than 0.5 V,
and tt was not swept) and is missed at ss_cold. It stands in signoff/pending
with the sink's headroom.

# Simulation cost

The budget for the whole of CI is 180 CPU-minutes of simulation, so that eight
cores finish in about 30 minutes and two within CI's 120. It is not met yet.

## The CI run of commit 0003898

`.ci/run` in a fresh clone with an empty HOME took 2,394 s of wall time on this
8-core machine (19:52 to 20:32 on 2026-12-20). Two niced simulations of our own
ran beside it (`make crossed` and `make ripple-counters`), so the wall time and
the CPU figures are somewhat above those of a quiet machine. The table is
ngspice's "Total analysis time" of every run, made by
`python3 scripts/cpu_table.py build/signoff/lunro build/signoff/lunro_core` in
that clone:

| folder | bench | corner | runs | CPU s |
|---|---|---|---|---|
| lunro/spec | convert5 | ff_hot | 1 | 1013 |
| lunro/spec | convert5 | ss_cold | 1 | 936 |
| lunro/spec | convert5 | tt | 1 | 998 |
| lunro/spec | convert9 | tt | 1 | 1729 |
| lunro/spec | offset | ff_hot | 1 | 63 |
| lunro/spec | offset | ss_cold | 1 | 56 |
| lunro/spec | offset | tt | 1 | 71 |
| lunro/spec | offset | tt, samples | 30 | 1701 |
| lunro/spec | power | ff_hot | 1 | 70 |
| lunro/spec | power | tt | 1 | 63 |
| lunro/spec | ripple | ff_hot | 1 | 824 |
| lunro/spec | ripple | ss_cold | 1 | 754 |
| lunro/spec | ripple | tt | 1 | 789 |
| lunro/spec | startup | ff_hot | 1 | 0 (1 runs print no time) |
| lunro/spec | startup | ss_cold | 1 | 0 (1 runs print no time) |
| lunro/spec | startup | tt | 1 | 0 (1 runs print no time) |
| lunro/spec | wake | ff_hot | 1 | 949 |
| lunro/spec | wake | ss_cold | 1 | 941 |
| lunro/spec | wake | tt | 1 | 963 |
| lunro/spec | window | ff_hot | 1 | 425 |
| lunro/spec | window | ss_cold | 1 | 384 |
| lunro/spec | window | tt | 1 | 370 |
| lunro_core | faults | core_cap_net | 1 | 0 (1 runs print no time) |
| lunro_core/spec | core5 | ff_hot | 1 | 244 |
| lunro_core/spec | core5 | ss_cold | 1 | 222 |
| lunro_core/spec | core5 | tt | 1 | 225 |

total: 13790 CPU s, 229.8 CPU min, 4 runs without a time

The startup deck ran its two transients from `.control` without `rusage`, so
it printed no time; it now does. Its two runs a corner take about a minute
each. The lunro_core configuration's fault adds one LVS (seconds).

The whole is about 233 CPU-minutes with the startup runs, 30 % over the budget. On two cores that is
close to two hours, beyond what CI allows.

## Where it goes and what was done

| change | effect |
|---|---|
| the extracted core with each transistor's fingers merged (scripts/merge_fingers.py) | Magic writes every finger as a device, 284 of them; merged there are 46, and the offset bench went from 133 to 40 CPU-s |
| reltol = 1e-4 at a 0.1 ns maximum step (doc/notes/timestep.md) | about 30 % more than reltol = 1e-3, which read the gain 3 % low; a 0.05 ns step would cost 70 % more |
| settling before the first level cut by 1.5 us in convert9 and convert5, by 1 us in ripple, to 0.8 us in power | about 10 % of those benches |
| the offset bench's windows 0.45 us after each step | 12 % more than before, needed because the rings settle with a time constant near 0.1 us |
| no circuit fault in lunro.toml yet | a fault on a window row would rerun the window bench at three corners, about 20 CPU-minutes |

The conversion benches with the logic in d_cosim cost 70 CPU-s a simulated
microsecond on the extracted core, and they hold two thirds of the total. What
is left to take out, in order: the wake bench's final code over 8 codes in
place of 16 (4 us of 15.6), a shorter ripple lead-in, and the remaining
settling in convert5 and core5. The model bench, the logic bench and the model
fault still have to fit in as well.

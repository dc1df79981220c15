# Simulation cost

The budget for the whole of CI is 180 CPU-minutes of simulation, so that eight
cores finish in about 30 minutes and two within CI's 120. The CI run of commit
484c1f6, with the model bench, the flow and all four planted faults, took
161 CPU-minutes of ngspice and about 3 of the flow, 164 in all.

## The CI run of 484c1f6

`.ci/run` in a fresh clone with ../shared beside it and an empty HOME, on this
8-core machine, 2026-12-21, 04:47 to 05:21 (2,023 s wall, exit 0), with nothing
else running. The table is ngspice's "Total analysis time" of each run, made by
`python3 scripts/cpu_table.py build/signoff/lunro build/signoff/lunro_core` in
the clone:

| configuration | bench | corner | CPU s |
|---|---|---|---|
| lunro | convert9 | tt | 642 |
| lunro | convert5 | tt, ss_cold, ff_hot | 349, 327, 393 |
| lunro | offset | tt, ss_cold, ff_hot | 48, 45, 51 |
| lunro | offset | tt, 30 samples | 1357 |
| lunro | ripple | tt, ss_cold, ff_hot | 292, 283, 291 |
| lunro | wake | tt, ss_cold, ff_hot | 259, 256, 279 |
| lunro | window | tt, ss_cold, ff_hot | 332, 322, 334 |
| lunro | startup (two transients) | tt, ss_cold, ff_hot | 97, 92, 102 |
| lunro | power | tt, ff_hot | 49, 48 |
| lunro | model | tt, ss_cold, ff_hot | 421, 416, 424 |
| lunro, fault window_ratio | window | tt, ss_cold, ff_hot | 251, 245, 227 |
| lunro, fault restorer_latch | model | tt, ss_cold, ff_hot | 340, 315, 320 |
| lunro_core | core5 | tt, ss_cold, ff_hot | 155, 147, 159 |
| total | | | 9,666 s |

The logic bench and its fault run in Icarus in a few seconds. The flow's CPU
was not in that run's log (its script read the CPU time of a subshell, which is
mended since); its own runs took 161 to 220 CPU-s (doc/notes/flow-adder-map.md
names the runs). The layout, extraction and logic builds take about two minutes
of the wall time, and the layout fault one LVS of a few seconds.

The previous run of commit a6079c5, the same benches before the restorer fault
was moved to a latch width that every corner can measure, read 152 CPU-minutes
for signoff/lunro.toml alone.

## What took the cost down

chgtol = 1e-13 (doc/notes/timestep.md) took out about 45 % of every bench: the
fast edges of the restorers and of the kit's clock buffers had held the step
down by their charge error. Without it, the earlier runs below would have had
no room for the model bench (about 7 CPU-minutes a corner) and its fault's
rerun.

## Two earlier CI runs, before chgtol

`.ci/run` ran twice in a fresh clone with ../shared beside it and an empty
HOME, on this 8-core machine (/tmp/w/run_ci.sh pattern: `git clone`, then
`env -i PATH=... HOME=<empty> CI=true PDK_ROOT=... bash .ci/run`):

| run | commit | wall time | beside it | CPU |
|---|---|---|---|---|
| A | 2c936e4 | 2,226 s (23:20 to 23:57, 2026-12-20) | five of our own simulations at nice 19 | 197.9 CPU-min |
| B | e60c88b (only documents changed) | 2,560 s (00:31 to 01:14, 2026-12-21) | one of our own simulations, until 01:00 | 238.7 CPU-min |

Both printed the same figures to the last digit. The table is ngspice's
"Total analysis time" of each run, the user CPU time of the process, made by
`python3 scripts/cpu_table.py build/signoff/lunro build/signoff/lunro_core` in
each clone:

| configuration | bench | corner | CPU s, run A | CPU s, run B |
|---|---|---|---|---|
| lunro | convert9 | tt | 971 | 1258 |
| lunro | convert5 | tt | 523 | 738 |
| lunro | convert5 | ss_cold | 492 | 674 |
| lunro | convert5 | ff_hot | 571 | 773 |
| lunro | offset | tt | 84 | 70 |
| lunro | offset | ss_cold | 69 | 66 |
| lunro | offset | ff_hot | 83 | 73 |
| lunro | offset | tt, 30 samples | 2087 | 2749 |
| lunro | ripple | tt | 404 | 542 |
| lunro | ripple | ss_cold | 388 | 490 |
| lunro | ripple | ff_hot | 427 | 553 |
| lunro | wake | tt | 377 | 472 |
| lunro | wake | ss_cold | 357 | 399 |
| lunro | wake | ff_hot | 395 | 446 |
| lunro | window | tt | 470 | 600 |
| lunro | window | ss_cold | 453 | 573 |
| lunro | window | ff_hot | 532 | 651 |
| lunro | startup (two transients) | tt | 184 | 212 |
| lunro | startup (two transients) | ss_cold | 173 | 190 |
| lunro | startup (two transients) | ff_hot | 196 | 214 |
| lunro | power | tt | 74 | 89 |
| lunro | power | ff_hot | 82 | 85 |
| lunro, fault window_ratio | window | tt | 534 | 479 |
| lunro, fault window_ratio | window | ss_cold | 485 | 429 |
| lunro, fault window_ratio | window | ff_hot | 551 | 520 |
| lunro_core | core5 | tt | 299 | 321 |
| lunro_core | core5 | ss_cold | 286 | 309 |
| lunro_core | core5 | ff_hot | 326 | 347 |
| total | | | 11,872 s | 14,320 s |

The layout fault (core_cap_net) adds one LVS of a few seconds, and the layout,
extraction and logic builds take about two minutes of the wall time.

The same deck read up to 35 % apart between the two runs, and the window deck
at tt read 470 and 534 s within run A. The machine is a virtual one that
reports steal time, so the CPU time of a run depends on what else the host
does. Both runs are over the budget, and on two cores run B's 239 minutes
would take about two hours, which is CI's whole limit.

## Where it went

| change | effect |
|---|---|
| the extracted core with each transistor's fingers merged (scripts/merge_fingers.py) | the offset bench from 133 to 40 CPU-s |
| reltol = 1e-4 at a 0.1 ns maximum step (doc/notes/timestep.md) | about 30 % more than reltol = 1e-3, which read the gain 3 % low |
| xtrtol = 7 in signoff/lunro.toml: ngspice lowers trtol from 7 to 1 wherever an XSPICE device is present (doc/notes/timestep.md) | the benches with the logic in d_cosim at about 60 % of their cost on the same 3 us of convert5 (130 against 208 CPU-s), at the accuracy of the time-step study |
| the wake bench's final code from 8 codes 2 us after EN in place of 16 codes 3 us after it | 15.56 to 10.56 us simulated |
| settling before the first level cut by 1.5 us in convert9 and convert5, by 1 us in ripple, to 0.8 us in power | about 10 % of those benches |
| the window bench's ramps 10 mV past each limit (doc/notes/window-fault.md) | 9.5 to 12.5 us simulated |
| the planted circuit fault window_ratio | one more window run at each corner, about 25 CPU-minutes |

Against the CI run of commit 0003898 (233 CPU-minutes without a circuit
fault), the conversion, ripple and wake benches now cost between a half and
three quarters of what they did, and the longer window bench with its fault's
rerun added back about 30 CPU-minutes of what was saved.

## What is left to take out

The budget holds with 16 CPU-minutes to spare on a quiet machine, but the
earlier runs read up to 35 % apart for the same decks when the host was busy,
so a loaded machine can still go over.

Since that run three benches have become shorter. The model bench runs 10.3 us
in place of 27 (doc/notes/model-bench-schedule.md), the restorer fault reruns
the 1.65 us restorer bench in place of the model bench
(doc/notes/restorer-bench.md), and the offset bench runs 1.8 us in place of
2.7 (doc/notes/offset-bench-windows.md). In order of size, what is left is the
window bench and its fault's rerun (28 CPU-minutes in the run above), the four
conversion benches (28), the 30 offset samples and the model bench. Measured
beside other simulations, the model bench still took 277 to 332 CPU-s a
corner in two runs at each corner, around the plan's 5 CPU-minutes, most of it
the settling after each of its steps, and it stays listed in signoff/pending.

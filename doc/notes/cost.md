# Simulation cost

The plan's budget for the whole of CI is 150 CPU-minutes of simulation in a
quiet fresh-clone run on this kind of machine, so that a machine of two cores
finishes within CI's 120 minutes. The CI run of commit 90d2da8 took
380 CPU-minutes, 2.5 times the budget, and the budget is listed in
signoff/pending.

## The CI run of 90d2da8

`.ci/run` in a fresh clone with a read-only copy of shared/ beside it and an
empty HOME, on this 8-core machine, 2026-12-21, 14:12 to 15:12:43 UTC (3,621 s
wall, exit 0). Nothing else ran on the machine, except that four convert5
runs of `make crossed` were stopped in its first minute. The table is ngspice's
"Total analysis time" of each run and the flow's own CPU time, made by
`python3 scripts/cpu_table.py build/signoff/lunro build/signoff/lunro_core` in
the clone. The faults' reruns are in the same folders as the rows they rerun.

| folder | bench | corner | runs | CPU s |
|---|---|---|---|---|
| lunro | faults | gray_decode | 1 | 0 (1 runs print no time) |
| lunro | faults | restorer_latch | 1 | 0 (1 runs print no time) |
| lunro | faults | tail_hold | 1 | 0 (1 runs print no time) |
| lunro | faults | window_ratio | 1 | 0 (1 runs print no time) |
| lunro/faults/gray_decode/run/spec | logic | tt | 1 | 0 (1 runs print no time) |
| lunro/faults/restorer_latch/run/spec | restorer | ff_hot | 1 | 65 |
| lunro/faults/restorer_latch/run/spec | restorer | ss_cold | 1 | 59 |
| lunro/faults/restorer_latch/run/spec | restorer | tt | 1 | 55 |
| lunro/faults/tail_hold/run/spec | power | ff_hot | 1 | 118 |
| lunro/faults/tail_hold/run/spec | power | ss_cold | 1 | 105 |
| lunro/faults/tail_hold/run/spec | power | tt | 1 | 108 |
| lunro/faults/window_ratio/run/spec | window_dc | ff_hot | 1 | 8 |
| lunro/faults/window_ratio/run/spec | window_dc | ss_cold | 1 | 8 |
| lunro/faults/window_ratio/run/spec | window_dc | tt | 1 | 7 |
| lunro/spec | convert5 | ff_hot | 1 | 1350 |
| lunro/spec | convert5 | ss_cold | 1 | 1308 |
| lunro/spec | convert5 | tt | 1 | 1330 |
| lunro/spec | convert9 | tt | 1 | 2175 |
| lunro/spec | flow | tt | 1 | 414 |
| lunro/spec | logic | tt | 1 | 0 (1 runs print no time) |
| lunro/spec | model | ff_hot | 1 | 473 |
| lunro/spec | model | ss_cold | 1 | 458 |
| lunro/spec | model | tt | 1 | 457 |
| lunro/spec | offset | ff_hot | 1 | 83 |
| lunro/spec | offset | ss_cold | 1 | 75 |
| lunro/spec | offset | tt | 1 | 76 |
| lunro/spec | offset | tt, samples | 30 | 3017 |
| lunro/spec | power | ff_hot | 1 | 146 |
| lunro/spec | power | ss_cold | 1 | 150 |
| lunro/spec | power | tt | 1 | 140 |
| lunro/spec | restorer | ff_hot | 1 | 76 |
| lunro/spec | restorer | ss_cold | 1 | 74 |
| lunro/spec | restorer | tt | 1 | 71 |
| lunro/spec | ripple | ff_hot | 1 | 909 |
| lunro/spec | ripple | ss_cold | 1 | 837 |
| lunro/spec | ripple | tt | 1 | 901 |
| lunro/spec | split | ff_hot | 1 | 225 |
| lunro/spec | split | ss_cold | 1 | 231 |
| lunro/spec | split | tt | 1 | 237 |
| lunro/spec | startup | ff_hot | 1 | 285 |
| lunro/spec | startup | ss_cold | 1 | 205 |
| lunro/spec | startup | tt | 1 | 233 |
| lunro/spec | wake | ff_hot | 1 | 751 |
| lunro/spec | wake | ss_cold | 1 | 657 |
| lunro/spec | wake | tt | 1 | 694 |
| lunro/spec | window | ff_hot | 1 | 807 |
| lunro/spec | window | ss_cold | 1 | 782 |
| lunro/spec | window | tt | 1 | 859 |
| lunro/spec | window_dc | ff_hot | 1 | 10 |
| lunro/spec | window_dc | ss_cold | 1 | 11 |
| lunro/spec | window_dc | tt | 1 | 11 |
| lunro/spec | window_dc | tt, samples | 30 | 288 |
| lunro_core | faults | core_cap_net | 1 | 0 (1 runs print no time) |
| lunro_core/spec | core5 | ff_hot | 1 | 526 |
| lunro_core/spec | core5 | ss_cold | 1 | 464 |
| lunro_core/spec | core5 | tt | 1 | 491 |

total: 22820 CPU s, 380.3 CPU min, 7 runs without a time

This machine runs the same deck about 1.6 times slower than the one of the
CI run of 484c1f6 (offset at tt: 76 against 48 CPU-s for the old bench alone).
Scaled by that, the decks without the window cost what they did (the offset
bench of 1.8 us read 75 to 83 CPU-s at the three corners), while every deck
with the whole fixture costs 1.6 to 2.4 times its old figure: convert5 1,308
to 1,350 CPU-s against about 560, ripple 837 to 909 against about 460, window
782 to 859 against about 530. The window changed (replica inverters on its
decision nodes, its flags latched onto VDDD), but it explains only part of
that: two scratch copies of this run's power deck at tt, run side by side after
it, took 129 CPU-s with the new window and 111 with the old one. The rest has
not been isolated.

## What was taken out, and what was added

| change | effect |
|---|---|
| the model bench from 27 to 10.3 us (doc/notes/model-bench-schedule.md) | about 60 % of each model run |
| the offset bench from three windows in 2.7 us to two in 1.8 us (doc/notes/offset-bench-windows.md) | a third of the 30 samples and the corners |
| the restorer fault on a 1.65 us restorer bench in place of three model benches | about 20 CPU-minutes |
| the window fault on window_dc (slow ramps of bias, pair and window, a few CPU-s) in place of three window benches | about 20 CPU-minutes |
| the window bench ramping only through the rows' bands, 12.5 to 10.05 us | a fifth of each window run |
| the power bench's power-down phases shortened, 2.7 to 1.8 us | a third of each power run |
| added: split (two transients a corner), window_dc (3 corners and 30 samples), restorer, power at ss_cold, the tail_hold fault's three power runs | see the table |

## What is left

In order of size: the 30 offset samples, the four conversion benches, the
ripple, wake and window benches, core5 and the model bench. Each needs its
transient to be shorter, since a row is not dropped. Three attempts so far, all
in this run: the model bench, the offset bench and the window bench made
shorter, and the two costly faults moved to short rows. The next candidates are
the conversion benches' settling before the first level and between levels,
and the ripple bench's 2 us between its reference and its first ripple phase.

## Earlier: the CI run of 484c1f6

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
HOME, on this 8-core machine (`git clone`, then `env -i PATH=... HOME=<empty>
CI=true PDK_ROOT=... bash .ci/run`):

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

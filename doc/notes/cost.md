# Simulation cost

The budget for the whole of CI is 180 CPU-minutes of simulation, so that eight
cores finish in about 30 minutes and two within CI's 120. It is not met yet:
two CI runs of the same benches read 198 and 239 CPU-minutes.

## Two CI runs of the same benches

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

In order of size: the 30 offset samples (35 to 46 CPU-minutes, 2.7 us each,
most of it settling before and between three 30-period windows), the window
bench and its fault's rerun (50 to 55), and the four conversion benches (43 to
57). Shorter lead-ins now that the rings settle within 0.6 us of EN (ripple's
reference and first ripple section, the window's first hold, convert and core5
before the first level) would take out about 10 CPU-minutes. The model bench
and the model fault still have to fit as well (DR18), so the budget will need
a larger step than these.

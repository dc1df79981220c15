# Simulation cost

One simulated microsecond of the whole macro costs far more than the 40 CPU
seconds that the plan budgeted. The figures below are ngspice's own "Total
analysis time" from the logs of `signoff run signoff/lunro.toml`, made by
`.ci/run` in a clean clone of commit 7851898 on this 8-core machine on
2026-12-19. About twelve ngspice runs shared the eight cores during that run,
so an unloaded machine will be somewhat faster.

| bench | corner | simulated | CPU | per us |
|---|---|---|---|---|
| convert9 (whole macro, logic in d_cosim) | tt | 25.1 us | 4441 s | 177 s |
| convert5 (whole macro, logic in d_cosim) | tt | 15.1 us | 3471 s | 230 s |
| convert5 | ss_cold | 15.1 us | 3143 s | 208 s |
| ripple (whole macro, logic in d_cosim) | tt | 11.1 us | 2477 s | 223 s |
| ripple | ss_cold | 11.1 us | 2120 s | 191 s |
| ripple | ff_hot | 11.1 us | 2537 s | 229 s |
| window (whole macro, no logic) | tt | 10.8 us | 1337 s | 124 s |
| window | ss_cold | 10.8 us | 1250 s | 116 s |
| window | ff_hot | 10.8 us | 933 s | 86 s |
| power (whole macro, no logic) | tt | 3.2 us | 242 s | 75 s |
| power | ff_hot | 3.2 us | 198 s | 62 s |
| offset (no window, no logic), 30 samples | tt | 1.45 us | 115 to 186 s | 79 to 128 s |

The convert5 run at ff_hot did not finish within its 60-minute limit in that
run, so the ff_hot cost of the whole macro with its logic is taken from ripple,
which runs the same circuit and logic.

Where the time goes, from scratch copies of the convert9 deck over its first
0.4 us at tt (ngspice's iteration counts):

| change | CPU for 0.4 us | time points |
|---|---|---|
| as first written, 10 pF decoupling | 94 to 99 s | 14,404 |
| 100 pF decoupling on each supply | 52 s | 6,818 |
| 200 pF | 45 s | 6,829 |
| ideal supplies (reference only) | 44 s | 6,761 |
| bias and window replaced by stand-ins (10 pF) | 37 s | 13,778 |

The package inductance rang against the 10 pF decoupling at about 1.6 GHz on
every restorer edge, which doubled the time points, so the macro now has
100 pF on each supply. The rest is device count: the bias and window add
about 110 transistors to the 100 of the rings, pair and restorers, and every
one of them is evaluated at every time point because the supplies move a
little at each ring edge. The d_cosim bridges add time points at each ring
edge as well (about 1.8 times the points of the same deck without them).

On a quieter machine the same circuits cost about half as much. The wake
bench (whole macro with its logic, 14.6 us) took 1297 s at tt, 1122 s at
ss_cold and 1248 s at ff_hot, 77 to 89 s a microsecond, in
`signoff sim signoff/lunro.toml wake --corner tt,ss_cold,ff_hot` on commit
e3b9b44 with only four simulations running. convert5 at ff_hot took 1281 s for
15.1 us (85 s a microsecond) in `signoff sim signoff/lunro.toml convert5 --corner
ff_hot` at the same time.

What we changed to fit CI: 100 pF decoupling, `bypass=1` among the simulator
options (13 % in the scratch runs), the offset bench without the window, and
the wake bench with both EN phases in one 14.6 us transient in place of two
of 11.6 and 12.1 us. Run A took about 75 minutes of wall time, bounded by
convert9, with its wake runs stopped early to make room for the new wake bench
and with other simulations on the machine. At the quieter rate the whole set
of benches is about 300 CPU minutes, so CI needs most of the 8 cores for about
45 minutes. On a 2-core machine it would not fit the CI time. The next step is
the one the plan names: a lower f0 within the gain budget, and fewer devices
on the ring nodes and in the bias and window.

# Wake bench: settled power-down and settling from the ring edges

## Problem

The wake bench of commit e3b9b44 held both EN phases in one 14.6 us transient.
EN fell at 3.30 us and rose again at 3.74 us, so the second wake-up started
after only 0.44 us of power-down instead of from a settled one (review finding
FC5). Its two phases, 10 ns after and 10 ns before a CLK rise, also test only
one EN phase modulo the 500 ns CLK period (DR17). A slower phase elsewhere in
the period would not have been seen.

## Change

`benches/wake.sp` still runs one transient at dV = -120 mV. EN rises at
0.26 us, 10 ns after a CLK rise, from the power-down of the operating point. It
falls at 2.70 us and rises again at 4.74 us, 10 ns before a CLK rise, after
2.04 us of power-down. The run ended at 15.56 us, which left the 16 codes from
3 us after the second EN that set the final code. To save CPU it now ends at
10.56 us, and the final code is the mean of the 8 codes from 2 us after the
second EN, more than 1.4 us after the rings settle at any corner. The deck now
saves EN.

The `wake` measurement in `scripts/lunro_measure.py` reads the wake-ups from
the EN column. It fails when a wake-up follows less than 2 us of power-down,
when the last wake-up does not run to the end, or when the number of wake-ups
differs from `--phases`. For each wake-up it gives the wake time as before,
judged against the final code of the run, and the settling time s from the
interpolated rising edges of CKA and CKB:

- Each ring's count over a window [t, t + 500 ns] is taken as a function of t,
  at every edge time and every edge time less 500 ns. The interpolated phase
  makes it linear in between.
- Each ring's final count per sample is its mean from 3 us after the last EN
  to the end.
- s is the time after EN from which both rings stay within 0.5 count of their
  final counts. One LSB is two counts of the difference, so this is a quarter
  LSB per ring. The last crossing is interpolated.

`wake_us` is the worse of the wake times of both phases and the worst s plus
1.25 us (a wait for the next CLK rise, the sample, and the half period to the
output edge). `valid_bad_codes` is the sum over both phases. Both are printed
once, with the figures of each phase under their own names.

## Waveforms at tt

These values come from a copy of the deck that also saved VG, VNA, VNB, VBP and
VBN (`signoff sim` at tt with reltol = 1e-4, schematic, the same circuit as the
results below). Its codes and figures match the bench run at tt exactly.

| node | power-down | final | 100 ns mean within 5 mV of final | within 2 mV | back within 10 mV of rest after EN falls |
|---|---|---|---|---|---|
| VG, ring A | 0 V | 0.626 V | 0.27 us | 0.37 us | 7.5 ns |
| VG, ring B | 0 V | 0.559 V | 0.29 us | 0.78 us | 7.1 ns |
| VNA | 0 V | 0.464 V | 0.16 us | 0.19 us | 14 ns |
| VNB | 0 V | 0.529 V | 0.15 us | 0.73 us | 16 ns |
| VBP | 1.8 V | 0.562 V | 0.15 us | 0.17 us | 91 ns |

Settling times are from the first EN. The second EN gives the same within
0.05 us. Each VG carries about 3 mV peak to peak of ring edges. Neither
restored clock has an edge after EN falls, and every node sits at its
operating-point value, within 0.1 mV, when EN rises again. The rings stop at
once and VG, VNA and VNB reach rest within 16 ns, but VBP takes about 0.1 us. In an earlier probe
run at ss_cold on the previous window, VBP took 0.15 us. The first ring edge
comes 1.4 ns after EN.

## Results

`signoff sim signoff/lunro.toml wake --corner tt,ss_cold,ff_hot`, schematic,
reltol = 1e-4, on commit 9be486a with the uncommitted working tree of
2026-12-20 17:38 UTC (the window with degenerated copies of VNA and VNB).
Wake-up 1 has EN 10 ns after a CLK rise, and wake-up 2 has EN 10 ns before
one. Times are in us.

| corner | wake 1 | wake 2 | s 1 | s 2 | s + 1.25 | wake_us | valid_bad_codes | CPU |
|---|---|---|---|---|---|---|---|---|
| tt | 1.24 | 1.26 | 0.315 | 0.295 | 1.565 | 1.565 | 0 | 671 s |
| ss_cold | 1.24 | 1.26 | 0.544 | 0.539 | 1.794 | 1.794 | 0 | 629 s |
| ff_hot | 1.24 | 1.26 | 0.301 | 0.304 | 1.554 | 1.554 | 0 | 715 s |

At every corner s + 1.25 us sets `wake_us`, not the measured phases. At ss_cold
s exceeds the 0.5 us that the architecture budgets for it, but the row (2 us)
holds by 0.21 us. The CPU times are ngspice's total analysis time while
the machine carried six to nine simulations on eight cores, 40 to 46 s a
simulated microsecond. An earlier probe run at reltol = 1e-3 on the previous
window (16.08 us, EN off at 3.20 us) cost 24 to 26 s a microsecond.

Margin: ring B's count per sample settles with a tail. Windows that start
0.35 to 0.6 us after EN (tt), or 0.55 to 0.75 us (ss_cold), still read 0.37 to
0.48 count below the final value, following the slow tail of VNB in the table
above. With a limit of 0.4 count in place of 0.5, s would read 0.57 us at tt
and 0.74 us at ss_cold, and ss_cold would reach 1.99 us. The probe run on the
previous window, at reltol = 1e-3, had no such tail: ring B was within
0.07 count by 0.5 us at tt.

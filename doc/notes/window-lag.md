# Window lag on the 20 mV/us ramp

The design review found that the 20 mV between the window bench's rising and
falling trips was mostly lag, about 10 mV each way, with a static hysteresis
of only 1.4 to 2 mV. The static hysteresis is now 6.2 to 8.5 mV (a wider
switched sink), and the lag has come down, but not to the 3 mV the plan asks
for.

Lag here is the trip on the window bench (20 mV/us, extracted core with the
rings running) minus the static trip in the same direction from window_dc
(0.5 mV/us, bias, schematic pair and window). The two benches differ by about
2 mV in where they centre the window, which moves lag from the falling trip
to the rising one, so the table also gives the mean of the two.

| corner | rising lag, WIN_HI / WIN_LO | falling lag, WIN_HI / WIN_LO | mean, WIN_HI | before (mean) |
|---|---|---|---|---|
| tt | 8.2 / 8.6 mV | 4.4 / 4.0 mV | 6.3 mV | 8.9 mV |
| ss_cold | 9.1 / 9.3 mV | 4.1 / 3.7 mV | 6.6 mV | 9.2 mV |
| ff_hot | 9.1 / 9.3 mV | 3.7 / 3.4 mV | 6.4 mV | 9.3 mV |

The figures before the change are the old window bench's trips (README, CI
run of 484c1f6) against window_dc on the old window.

## Where the lag comes from

We compared each node on a 20 mV/us ramp with its value on a 0.5 mV/us ramp
in a scratch deck of bias, schematic pair, window and the rings' sinks as loads
(tt, 1 ns step), with the decision node loads in place and standard-threshold
decision inverters. The trips lagged 7.0 mV each way there:

| node | behind its static value |
|---|---|
| VNA - VNB, the pair's own output | 2.1 mV |
| xa, xb, the cross-coupled diode loads | 4.4 to 4.5 mV |
| yh, the decision node, up to the trip | 5.5 to 5.7 mV |

The pair's output node alone takes 2.1 mV of the 3 mV: its load, the rings'
sinks and the window's copies hold several pF on a node of about 10 kOhm, and
VFB comes through 20 kOhm. The window sees nothing earlier than VNA and VNB,
so it cannot take that back.

## What was tried

Each row is the scratch deck at tt unless it says otherwise.

| change | rising, falling trip lag | result |
|---|---|---|
| hysteresis widened only | 9.3, 10.3 mV | baseline |
| decision node tied through 1 MOhm to a replica of its inverter | 7.0, 7.1 mV | kept |
| standard-threshold inverter and replica, at ss_cold | 9.2, 9.4 mV | the replica sat in subthreshold and held nothing |
| the same with lvt inverter and replica, at ss_cold | 6.9, 6.5 mV | kept |
| all window pfets at L = 2 in place of 4 | 5.7, 5.7 mV | rejected: sigma of the static trips 7.2 mV in place of 4.5 mV (window_dc, 30 samples, tt), and 3 sigma left 25 to 65 mV |
| and 500 kOhm in place of 1 MOhm, L = 2 | 5.3, 5.0 mV | not pursued, for the same sigma |
| decision node clamped by source followers from its inverter (a Traff current comparator) | none | the flag toggled about every 0.1 us through the trip, a relaxation between the followers and the slow inverter |
| the same with followers at L = 4 | 15, 15 mV | no longer oscillated, but held the node far from its threshold |
| no cross-coupled loads, the decision on plain mirror ratios | 15, 17 mV | the decision node's gain fell to 0.05 V/mV, so the node spent longer in its linear range |

The resistor helps because the decision node, about 14 MOhm and 26 fF, was
the largest single lag. At a trip the node sits at the replica's threshold, so
the resistor carries no current there and the trip is still set by the current
ratios. What is left is the pair's output, the diode loads at L = 4 and the
decision node with its regeneration, each about 2 mV. Getting under 3 mV would
need the diode loads faster without losing their matching, and a pair output
that the window cannot change.

The window now draws 9.4 to 10.1 uA at tt, 7.7 to 8.3 uA at ss_cold and 11.9
to 13.1 uA at ff_hot over dV = -60 to +60 mV (scratch deck), against 7.0, 6.6
and 7.7 uA before (window_static, doc/notes/window-degenerated-copies.md). In the same deck EN rising at dV = -40, 0 and +40 mV raised
no flag at any corner, at -60 and +60 mV only the right flag rose, and EN
falling cleared it without a pulse on the other flag.

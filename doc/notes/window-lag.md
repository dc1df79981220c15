# Window lag on the 20 mV/us ramp

The design review found that the 20 mV between the window bench's rising and
falling trips was mostly lag, about 10 mV each way, with a static hysteresis
of only 1.4 to 2 mV. The static hysteresis is now 6 to 8 mV (a wider switched
sink, see the netlist), and the lag was cut from about 10 to about 7 mV. The
target of 3 mV was not reached.

## Where the lag comes from

We compared each node on a 20 mV/us ramp with its value on the 0.5 mV/us ramp
of window_dc, in a scratch deck of bias, schematic pair, window and the rings'
sinks as loads (tt, 1 ns step), and read how many mV of dV each node was
behind. With the widened hysteresis and nothing else changed, the rising and
falling trips lagged 9.3 and 10.3 mV:

| node | behind its static value |
|---|---|
| VNA - VNB, the pair's own output | 2.1 mV |
| xa, xb, the cross-coupled diode loads | 4.4 to 4.5 mV |
| yh, the decision node, near the trip | 7.6 mV |

The pair's output node alone takes 2.1 mV of the 3 mV: its load, the rings'
sinks and the window's copies hold several pF on a node of about 10 kOhm, and
VFB comes through 20 kOhm. The window cannot take that back, as it sees
nothing earlier than VNA and VNB.

## What was tried

| change | rising, falling trip lag (scratch, tt) | result |
|---|---|---|
| hysteresis widened only | 9.3, 10.3 mV | baseline |
| decision node tied through 1 MOhm to a replica of its inverter | 7.0, 7.1 mV | kept |
| and all window pfets at L = 2 in place of 4 | 5.7, 5.7 mV | rejected: sigma of the static trips 7.2 mV in place of 4.5 mV on 30 samples (window_dc, tt), and 3 sigma left 25 to 65 mV |
| and 500 kOhm in place of 1 MOhm, L = 2 | 5.3, 5.0 mV | not pursued, the L = 2 sigma stands |
| decision node clamped by source followers from its inverter (a Traff current comparator) | none | the flag toggled about every 0.1 us through the trip, a relaxation between the follower and the slow inverter |
| the same with followers at L = 4 | 15, 15 mV | the clamp no longer oscillated but held the node far from its threshold |
| no cross-coupled loads, the decision on plain mirror ratios | 15, 17 mV | the decision node's gain fell to 0.05 V/mV, and its lag with it rose |

The resistor works because the decision node of about 14 MOhm and 26 fF was
the largest single lag. At a trip the node sits at the replica's threshold, so
the resistor carries no current there and the trip is still set by the current
ratios. What is left is the pair's output (2.1 mV), the diode loads (2.3 mV at
L = 4) and the decision node with its regeneration (2.5 mV).

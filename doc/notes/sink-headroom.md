# Headroom of the rings' sinks at ss_cold

Each ring's sink (the lvt copy over its degeneration) sits between VG and
VSSA, and VG is VDDA less the ring's own V_ring. The faster ring carries up to
27 uA at the ends of the range, so its V_ring is the largest and its VG the
lowest. The plan asks for at least 0.1 V across each sink at ss_cold at both
ends.

`make headroom` now prints, besides the DC sweep of the pair and tail, VG and
the sink's VDS (VG less the copy's source) of each ring while it runs. A ring
at its DC operating point has every stage at its switching threshold, which at
ss_cold carries almost no current (VG about 2 mV in the DC sweep), so these
come from one transient through the nine inputs, averaged over the last 0.3 us
of each 0.8 us level. Schematic, core of the wake-up change
(doc/notes/wake-range-ends.md):

| dV (mV) | VG A | VG B | VDS sink A | VDS sink B |
|---|---|---|---|---|
| -240 | 0.312 | 0.168 | 0.264 | 0.049 |
| -120 | 0.269 | 0.194 | 0.203 | 0.090 |
| 0 | 0.229 | 0.229 | 0.144 | 0.144 |
| +120 | 0.194 | 0.269 | 0.091 | 0.203 |
| +225 | 0.168 | 0.309 | 0.050 | 0.259 |

At ff_hot every sink keeps 0.53 V or more. At ss_cold the faster ring's sink
keeps about 50 mV at either end and reaches 0.1 V only within about +-100 mV,
so the plan's figure is not met. The rail capacitor carries supply ripple onto
VG, which takes that sink further into its linear region on the low half of
the ripple, and the ripple bench at -240 mV misses its row at ss_cold
(doc/notes/ripple-input.md).

## What 0.1 V would take

At -240 mV ring B needs about 55 mV more, at about 27 uA:

- V_ring. Ring B runs with V_ring = 1.45 V. Lowering it by 55 mV at the same
  current needs stronger ring devices (shorter L, or pfet_01v8_lvt in place of
  pfet_01v8). Either moves f = I / (C V_ring), so the ring's gain, and the ring
  rows would be drawn again. Keeping the gain then needs more capacitance on
  every ring node or a new degeneration trim between the pair's sources.
- The copy's degeneration. The copy's source sits at 0.121 V. Halving the
  copy's resistor gains about 60 mV, but the load's resistor must follow to
  keep the copy at twice the branch current. That halves gm R (2.6 to 1.3), so
  the load-to-copy mismatch reaches the ring current about 1.6 times as
  strongly (1.0 mV of the offset budget becomes about 1.6 mV), and VN falls by
  about 50 mV, which moves the window's copies.
- The supply. VDDA at about 1.68 V would do it, but 1.62 V is the
  specification's lower limit.

None of these fit the time of this change; none was tried.

## DC sweep

In the DC sweep the operating point at ss_cold, 0 and +60 mV came out with VN
at 0.611 and 0.612 V against 0.577 V in the sweep before the wake-up change.
The detector and precharge form a loop with positive gain, so an operating
point with the precharge partly on also satisfies the equations. The pair and
tail figures of those two rows are not to be trusted, and an earlier sweep
showed the same at ff_hot, -240 mV (VN about 0.8 V).

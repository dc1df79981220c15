# Supply split: EN, the restorers and the bench supplies

VDDA and VDDD are independent from 1.62 to 1.98 V, so either can sit 0.36 V above the other.
The first cut took EN from the VDDD pin straight onto VDDA gates. With VDDA at 1.98 V and
VDDD at 1.62 V the power-down pull-ups on VBP and VBPC kept 0.36 V of gate drive, VBPC rose
from 0.86 to 1.05 V and ring A fell from 106.5 to 83.2 MHz (design review DR20). EN now
goes through lunro_level, a cross-coupled latch on VDDA with pull-downs four times the
width of the long pull-ups, and every VDDA gate takes its output EN_A.

The split bench found two more faults on the way.

- The bench supplies made VDDD as the rail less (vddd - vdd), so a split put VDDD at
  2 vdd - vddd (2.34 V in place of 1.62 V). No locked corner splits the supplies, so it had
  never shown. The source is now {vdd - vddd}.
- Each restorer drove its VDDD output inverter from the latch node b, which is high (at
  VDDA) while the ring is stopped. With VDDA at 1.62 V and VDDD at 1.98 V the output pfet
  kept 0.36 V of gate drive, and the two restorers drew 12 uA in power-down at ff_hot. A
  latch onto VDDD removed it but drew 11 uA more from VDDD while converting at tt, from the
  fight in the latch on every ring edge. The output now comes from the other latch node a,
  which is low while the ring is stopped, so the pfet is fully on and the nfet fully off.
  The clock is inverted, which the counters do not see.

The window's two output inverters were driven from VDDA nodes that are high in
power-down, as the restorers' were, and drew 13 uA at ff_hot with VDDA low. Each
flag now goes onto VDDD through a cross-coupled latch driven from nh and its
complement, whose output node is at VDDD while the flag is low.

Split bench in the CI run of 90d2da8, schematic level shifter, bias, restorers
and window with the drawn core extracted, VDDA 1.98 V with VDDD 1.62 V and the
reverse:

| corner | KADC, kHz/mV | offset, mV | clock swing over VDDD | power-down, uA |
|---|---|---|---|---|
| tt | 269.4, 269.9 | 0.85, 0.81 | 1.035, 1.029 | 0.004, 0.003 |
| ss_cold | 264.8, 262.3 | 0.79, 0.79 | 1.033, 1.020 | 0.0003, 0.0002 |
| ff_hot | 269.6, 274.6 | 0.90, 0.89 | 1.034, 1.006 | 1.76, 1.24 |

A swing above 1 is the ringing of the package inductance on each edge. The
power-down row holds at tt, as the specification's power-down row does; at
ff_hot the 1.2 to 1.8 uA are the leakage that the locked stretch row allows up
to 5 uA.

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

Split bench, schematic bias and restorers with the drawn core extracted, VDDA 1.98 V with
VDDD 1.62 V and the reverse:

| corner | KADC, kHz/mV | offset, mV | clock swing over VDDD | power-down, uA |
|---|---|---|---|---|
| tt | 270.4, 271.4 | 0.78, 0.61 | 1.035, 1.029 | 0.003, 0.18 |
| ss_cold | 266.3, 263.9 | 0.66, 0.56 | 1.034, 1.021 | 0.0002, 0.0009 |
| ff_hot | 271.3, 276.6 | 0.79, 0.39 | 1.034, 1.007 | 1.5, 13.2 |

The 0.18 and 13.2 uA with VDDA low are the window's two output inverters, which are driven
from VDDA nodes that are high in power-down, as the restorers' were.

# Wake-up: rings settled late behind a slow VN

The first full run with the drawn core (`signoff run signoff/lunro.toml`,
2026-12-20) missed wake_up at ss_cold with 2.10 us, and one code 2 LSB off
final was flagged valid (wake_valid_codes). The rings' counts settled 0.61 us
after EN at tt, 0.85 us at ss_cold and 0.36 us at ff_hot, against the 0.5 us
that the VALID timing assumes.

Probing the offset bench's circuit from power-down (extracted core, scratch
copies of the bench) showed the sequence. The bias's pilot left VBP about
100 mV below its final value when the boost ended, at every corner, so the tail
ran high for 0.2 us and then relaxed. VNA and VNB, now loaded by the sinks'
960 um2 each, rose only after VBP and overshot. Meanwhile each ring, enabled at
once with its sink still off, charged VG up until it nearly stopped (at ss_cold
it stopped from 0.15 to 0.3 us), and VG then followed the sink current back
down with the ring's own time constant.

Two pilot sizes were tried in place of the four fingers of 4.7/1. Nine fingers
land VBP on its final value and remove the overshoot, but at ss_cold VN then
charges at the final branch current only and the ring stalls to 0.35 us
(scratch probe). Six fingers looked better in the probe at dV = 0, but the wake
bench itself (`signoff sim signoff/lunro.toml wake --corner tt,ss_cold,ff_hot`,
extracted core) read s = 0.71, 0.93 and 0.78 us and wake_us = 1.96, 2.18 and
2.03 us, worse than four fingers at every corner. The pilot stays at four
fingers.

| pilot | s at tt | s at ss_cold | s at ff_hot | wake_us, worst |
|---|---|---|---|---|
| 4 fingers | 0.61 us | 0.85 us | 0.36 us | 2.10 us (ss_cold) |
| 6 fingers | 0.71 us | 0.93 us | 0.78 us | 2.18 us (ss_cold) |

The rows stayed missed with the pilot at four fingers. The fix that closed
them, a precharge of both loads and a hold on both rings until the loads are
up, is in doc/notes/wake-precharge.md.

# Bias: wake-up too slow without help

VBP carries about 13 pF of gate (both tail mirrors, the replica, the VBN mirror and the pilot). In power-down it sits at VDDA, so on wake-up it must fall by 1.1 to 1.3 V. With only the replica's 10 uA it slews for several hundred ns and then settles with a time constant of 150 to 180 ns, which is C over the replica's gm. The tail reached 1 % only 0.88 to 0.93 us after EN (1.6 us with an earlier 5 uA replica).

A scaled copy of the replica during the boost does not help much, since its gate area grows with its current and L = 8 devices slew at about 2.5 V/us at their own density. We use two short phases instead. A kick of about 30 ns pulls nref to VDDA, so every sink drags VBP and VBPC below their final values. For the rest of the 0.2 us boost, a short-channel pilot diode (pfet 18.8/1 in four fingers at 40 uA) joins VBP and pulls it back up from below. L = 1 and L = 8 pfets at the same VSG carry currents whose ratio holds within about 2 % over the three corners, so the pilot lands VBP close to its final value, and the replica finishes the last percent. The tail now settles to 1 % in 0.18 to 0.28 us.

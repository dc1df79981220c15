# Bias: tail current at ss_cold with 0.2 V across the tail

At ss_cold the tail half gives 9.68 uA with 0.20 V from VDDA to the pair's source node and 9.74 uA at 0.22 V, against 9.81 to 9.84 uA from 0.4 V up. The tail mirror (60/8 at 10 uA) is in strong inversion there and needs about 0.18 V to reach its knee. The cascode bias can only share the little voltage left between mirror and cascode, and the best share (mirror VSD of about 0.145 V at ss_cold) was found by a sweep of the cascode bias diode's width.

The bias itself adds about 1 % (IREF arrives 0.7 % low from its source at ss_cold, and the nmos mirror loses a little more). This is not fixed in the bias. A wider tail mirror at the same current would move the knee down, and about 1,500 um2 per half, which the offset budget assumes, would put it in moderate inversion.

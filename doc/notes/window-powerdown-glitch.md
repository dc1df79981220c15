# WIN_HI pulsed for 0.6 ns at power-down

With EN falling at dV = +40 mV and tt, WIN_HI crossed VDDD/2 for 0.64 ns
(scratch transient of the pair with a stand-in bias, in the kit's ngspice
mode). The flags were gated only by ok, the inverted starve detector.

Cause: when EN falls, the pair clamps VNA and VNB and the window pulls xa and
xb to VDDA within a few nanoseconds, so yh and yl swing through their
thresholds. The node s carries the 0.3 pF wake-up capacitor, so it takes about
10 ns to rise and ok was still high while th moved.

Fix: EN now enters both output gates directly, as a fourth input beside th,
the other decision and ok. No flag moved within 0.1 us of an EN edge for dV =
-40, 0 and +40 mV at any corner.

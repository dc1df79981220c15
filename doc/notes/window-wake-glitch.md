# Both window flags pulsed high at wake

With EN rising at dV = +40 mV, which is inside the window, WIN_HI went high
for 0.3 us at ss_cold, 0.2 us at tt and 0.1 us at ff_hot (scratch transient of
the pair with a stand-in bias, run without the kit's ngspice mode). With the
first gating, both flags also went high together for up to 0.1 us at dV = 0.

Cause: the sinks on yh and yl are copies of VNA and VNB, so they conduct as
soon as the pair does. The pfet mirrors that oppose them wait until the large
diode gates xa and xb have discharged from VDDA. Both decision nodes therefore
fall at wake. The starve detector released the flags after about 0.1 us, and
near a trip the decision node then needs a long time to climb back.

Fix: three changes together. Each flag now needs the other decision clear,
since both at once is not a valid state. The node s carries a 0.3 pF gate
capacitor, so the detector releases about 0.4 us after the copies start, when
xa and xb have settled. The switches that hold yh and yl at "no flag" now
follow the detector instead of EN, so both nodes start from that side. With
these changes, and with the kit's ngspice mode, no false flag appeared at wake
for dV = -40, 0 and +40 mV at any corner, and at -60 and +60 mV only the right
flag rose.

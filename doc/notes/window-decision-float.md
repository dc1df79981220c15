# Window decision inverters floated in power-down

The first version of the decision node loads gave each decision inverter the
same EN switch at its source as its replica, so that both have the same
threshold. In power-down the starve detector holds yh and yl at VDDA, and with
the switch open nothing held th and tl: in a scratch transient (tt, bias,
schematic pair and window, EN falling at dV = +40 mV) th sat at 0.62 V and was
still drifting up 3 us later. That gate drives the hysteresis switch and the
inverter that makes thb, which conducts at 0.62 V.

The fix keeps an identical series nfet in each decision inverter but ties its
gate to VDDA. Only the replicas are opened by EN, and they alone conduct
whenever EN is high. After the fix, and with the final sizes, the window's supply
in power-down read under 21 nA at tt, ss_cold and ff_hot for dV = -60, -40,
0, +40 and +60 mV in the same scratch deck.

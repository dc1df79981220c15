# Bias: nref recovered slowly after the kick

With composite units of 1/4 bottom and 16/1 top, nref carried about 6.7 pF once the pilot sinks were on it. After the kick left nref at 1.5 V or more, the IREF diode alone had to pull it back, and at ff_hot nref was still 13 mV high at the end of the boost. The pilot sinks then ran 30 % strong and the pilot landed VBP 58 mV short.

We shrank the unit to a 0.5/2 bottom and an 8/0.5 top, which keeps the same accuracy at a quarter of the area. nref now settles within a few tens of ns of the kick.

# Ring ran at 690 MHz with a 0.8 V swing

The first ring had its starve devices at the rails and the switching pair at the
output, with starve devices of W = 40 um and L = 4 um copied straight from the
load diodes. At tt and dV = 0 it oscillated at about 690 MHz between 0.4 and
1.2 V instead of near 100 MHz rail to rail (scratch transient of the pair, both
rings and both restorers with a stand-in bias).

Cause: the large starve drains hold far more charge than a ring node. When a
switch turns on, that charge jumps onto the output at once, so the stage is
limited by charge sharing and not by the starve current, and the starve node
sags until the swing shrinks.

Fix: the switches moved to the rails and the starve devices to the output, so
every charge that reaches the output passes through a device that limits it to
the starve current.

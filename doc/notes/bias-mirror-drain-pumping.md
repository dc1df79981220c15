# Bias: floating mirror drains pumped below ground by the kick

In power-down the node between a pfet mirror and its cascode floats once the pull-up is released. When the kick brings the mirror's gate down in a few ns, the models take part of the new channel charge from that drain, and the replica's middle node went to -8.4 V and the VBN mirror's to -4.5 V. Without the kick the dip was under 0.7 V.

The replica and VBN middle nodes now have a second pull-up to VDDA that stays on during the kick, and their dip is under 0.25 V. The tail's own middle nodes (ta, tb in lunro_pair) have no such hold and still reach about -6 V during the kick in simulation. They recover within about 20 ns, and the tail settling figures include that recovery. A pull-up on ta and tb held through power-down and the kick would remove it.

# Internal nodes outside the rails at wake-up and power-down

The design review ran the power deck at ff_hot from settled power-down and found the tail's
mid nodes ta and tb at -1.91 and -1.96 V for about 10 ns during the bias kick (DR21). Their
holds followed EN and let go before the kick, while the kick drags VBPC down faster than the
tail mirror turns on, so the floating nodes followed the cascodes' gates down.

The power bench now prints the lowest voltage and the highest voltage over VDDA of every
internal node of the level shifter, the bias, the pair and the core's wake-up circuit, from
settled power-down through a wake-up and a power-down, and rows node_low and node_high hold
them within 0.3 V of the rails at every corner. Each fault it found, and its fix:

| node | first seen | cause | fix |
|---|---|---|---|
| ta, tb | -1.96 V, ff_hot | holds released by EN, before the kick | a new core port HOLD_N, which the bias raises only once EN is high and the kick is over |
| pilot | 0.56 V over VDDA, tt | the pilot sink's gate steps up by 1.3 V at the kick and its overlap lifts the drain | pull-up on HOLD_N, 0.42/0.15 |
| pilot_sink_mid | -0.25 V, tt | the same gate falls when the boost ends | pull-down on boost_n, 1/0.15 |
| rep_mid | -1.66 V, ss_cold | at ss_cold VBP is still falling when the kick ends and its hold lets go | pfet diode to VDDA, which catches it one threshold down |
| pra, prb | 0.34 V over VDDA, ss_cold | floating in power-down, lifted through the precharge devices' overlap as VBP rises | pull-ups on EN in power-down |

The pilot's pull-up fights the kick while it holds. At 1/0.15 the rings settled about 0.1 us
later at ss_cold and -120 mV (a scratch copy of the wake deck without the logic, each ring's
rate over 100 ns against its rate at 1.3 us), and at 0.42/0.5 the pilot still reached 0.27 V
over VDDA at tt, so it is 0.42/0.15, which costs about 20 ns there.

Two fixes were tried and dropped. Holding rep_mid through the whole boost shorted the
replica, and the rings ran 1.3 % slow 0.6 us after EN (offset bench, tt). Leaving the
precharge switches on in power-down, so that pra and prb sat on the clamped loads, let them
fall to -0.42 V at the next kick (ff_hot), because a pfet switch does not pass a low level.

After the fixes (power bench, schematic bias with the drawn core extracted):

| corner | lowest node, V | highest node over VDDA, V |
|---|---|---|
| tt | -0.136 (xpair.las) | 0.247 (rep_mid, at power-down) |
| ss_cold | -0.168 (level shifter) | 0.215 (rep_mid) |
| ff_hot | -0.100 (xpair.las) | 0.232 (rep_mid) |

The planted fault tail_hold takes the kick out of HOLD_N again, and the power bench then
reads ta at -1.93 V and tb at -1.95 V at ff_hot, and the pilot 0.52 V over VDDA at tt.

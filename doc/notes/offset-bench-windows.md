# Offset bench windows

The offset bench measures the ring difference over 30 ring periods at two
inputs and takes the offset where the line through them crosses zero. It used
to run 2.7 us: a window at dV = 0 after the wake-up, then +15 mV and -15 mV,
each 0.45 us after its step. The window at dV = 0 only repeated what the line
through +-15 mV gives, because the pair's third-order term is negligible at
15 mV, so the bench now starts at +15 mV. The wake-up takes the place of the
first step, and the run ends after the -15 mV window, 1.8 us in all. The kick
of the ring edges (row ring_kick) is read over the last 60 ns, at -15 mV. In a
scratch run of the new bench stretched to 2.1 us (tt), VNA, VNB and both VG
held their means and their peak to peak within 0.2 mV from 1.38 us to the end,
so the kick window sits on settled nodes. The waveforms of
the old bench at tt gave +0.735 mV from the line through +-15 mV against
+0.744 mV from its dV = 0 window.

## Runs

`signoff sim signoff/lunro.toml offset --corner CORNER`, nominal
(`--samples 0`) at each corner and 30 mismatch samples at tt (`--samples 30`),
2026-12-21, beside other simulations. The old bench is that of commit 5255379
in a scratch configuration.

| bench | corner | offset_mv | kadc_khz_mv | worst kick_mv | CPU |
|---|---|---|---|---|---|
| 2.7 us | tt | +0.744 | 272.75 | 2.13 | 87 s |
| 2.7 us | ss_cold | +0.421 | 263.18 | 2.28 | 86 s |
| 2.7 us | ff_hot | +0.732 | 274.45 | 1.83 | 98 s |
| 1.8 us | tt | +0.743 | 271.04 | 2.16 | 62 s |
| 1.8 us | ss_cold | +0.541 | 265.02 | 2.23 | 62 s |
| 1.8 us | ff_hot | +0.832 | 272.06 | 1.93 | 58 s |

At tt the slope reads 0.6 % lower, because the +15 mV window still holds the
end of the wake-up. In the stretched run the difference rose from 3.87 to
3.91 MHz over 0.6 to 0.9 us, while at -15 mV it held within 0.05 MHz from
1.5 us. The offset at tt is the same to 0.001 mV. At ss_cold and ff_hot the two
benches differ by 0.1 mV in offset and by 0.7 to 0.9 % in slope. That is the
size of the scatter between the bench's 30-period windows, which catch part of
a beat of the two rings (timestep.md), and between the benches: the model bench
fitted +0.62 to +0.68 mV at ss_cold where the old offset bench read +0.42 mV.

On the 30 mismatch samples at tt:

| figure | 2.7 us | 1.8 us |
|---|---|---|
| offset, mean and sigma | +1.06, 1.69 mV | +1.06, 1.67 mV |
| offset, mean - 3 sigma and mean + 3 sigma (row offset) | -4.02, +6.13 mV | -3.94, +6.07 mV |
| offset of one sample, new less old: mean, sigma, largest | | +0.01, 0.18, 0.37 mV |
| KADC, mean and sigma | 272.3 kHz/mV, 0.33 % | 272.0 kHz/mV, 0.36 % |
| worst kick of any sample | 2.32 mV | 2.36 mV |
| CPU of the 30 runs | 3,150 s | 2,136 s |

The two benches read the same spread, and each sample's offset moved by
0.18 mV (sigma), about a tenth of the spread between samples. Each sample's
KADC moved by at most 0.8 %, and its kick by up to 0.4 mV, since the kick is
now read at -15 mV. Both runs were made beside other simulations, so their
CPU reads higher than a quiet run's, but in the same proportion.

The scratch runs that wrote the waveforms saved only six nodes, and ngspice
then reported most of their measures as failed, so their figures were
computed from the written waveforms with the bench's own definitions.

# Restorer bench

A restorer that fails drops or adds clock edges while its ring runs on, and it
fails first where its ring is slowest, since the taps then drive the latch
least. The restorer bench (benches/restorer.sp, row restorer_clocks) runs the
offset bench's circuit at -240 mV, where ring A is slowest, and then at
+225 mV, where ring B is. In a 250 ns window of each (0.65 to 0.9 us after the
start, and 0.5 to 0.75 us after the step), `lunro_measure.py restorer` takes
the rising edges of each ring's tap (ta1, tb1) and of its restored clock. Every
tap period, centred on the clock's mean lag, must hold exactly one clock edge,
and edge_errors counts the periods that hold none plus the edges beyond one.
The post script also prints each ring's frequency and the low and high level
of each restored clock.

Before this bench the planted restorer fault was aimed at the model bench,
whose rerun at three corners cost about 1,500 CPU-s. The restorer bench costs
about a tenth of that.

## Runs

`signoff sim signoff/lunro.toml restorer --corner CORNER -j 1`, 2026-12-21,
with other simulations on the machine. The fault runs used a scratch copy of
the tree with tests/faults/restorer_latch.patch applied.

| tree | corner | slow ring at -240 mV, +225 mV | edge_errors | clock levels | CPU |
|---|---|---|---|---|---|
| design | tt | 63.7, 65.9 MHz | 0, 0, 0, 0 | 0.000 and 1.800 V | 57 s |
| design | ss_cold | 58.9, 59.7 MHz | 0, 0, 0, 0 | 0.000 and 1.620 V | 50 s |
| design | ff_hot | 71.7, 73.5 MHz | 0, 0, 0, 0 | 0.001 and 1.980 V | 52 s |
| fault | tt | 63.8, 65.9 MHz | 0, 0, 0, 0 | 0.000 and 1.800 V | 44 s |
| fault | ss_cold | 59.0, 59.8 MHz | 14, 0, 0, 14 | slow ring's clock stuck at 1.620 V | 35 s |
| fault | ff_hot | 71.7, 73.5 MHz | 0, 0, 0, 0 | 0.001 and 1.980 V | 40 s |

The figures are in the order ring A and ring B at -240 mV, then at +225 mV.
Under the fault, the slower ring's clock at ss_cold stayed high through both
windows and missed all 14 of its ring's periods, so the row fails there.

The first run of the bench gave no figure because its post script read the
window label -240mV as an option. The labels now begin with dV= (dV=-240mV).

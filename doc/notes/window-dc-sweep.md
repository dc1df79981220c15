# Window static trips: a DC sweep lost the flag's state

The static trips were to come from `.dc` sweeps up and down through each
comparator, each starting where only one state exists, so that each point
starts from the one before and the sweep shows the hysteresis. It did not work
on this circuit.

With the fixture (the extracted core and its rings), the tt run had not
finished after 10 minutes: nearly every point needed dynamic gmin stepping. With
the bias, the schematic pair and the window alone, most points still needed it
(48 of 261 points at 1 mV steps, 715 of 1,000 at 0.002 mV steps, tt). A
point solved by gmin stepping lands on either state inside the hysteresis, so
the sweeps read rising and falling trips that coincided or crossed (47.3 and
47.7 mV with the old window, whose static hysteresis is 1.9 mV). Tighter or
looser reltol, vntol and abstol, itl2 up to 2,000, bypass off, KLU, other pivot
settings, gmin and rshunt changed nothing, and neither did pseudo-transient
stepping in place of gmin stepping. The window alone, driven by ideal VNA and
VNB, converged at every point, and so did the pair and window with the bias
replaced by fixed VBP = 1.0 V and VBPC = 0.8 V, which are not the bias block's
values. With VBP and VBPC frozen at the bias block's operating point it failed
again, so the cause was not found.

## Fix

The window_dc bench ramps dV at 0.5 mV/us through the same bands (+28 up to
+64 and down to +26 mV, then the same below zero) with a 100 ns step, on the
bias, the schematic pair and the window. A transient carries the state from
one point to the next. It costs 4.6 to 8.0 CPU-s a corner and 176 CPU-s for
the 30 mismatch samples at tt, against about 34 CPU-s a corner for the failed
sweep at 0.2 mV steps (scratch deck, tt). On the window before this change the
ramp read a hysteresis of 1.92 mV at 0.5 mV/us and 1.64 mV at 0.25 mV/us
(tt, scratch deck of the same circuit), so each trip carries about 0.15 mV of
lag at the bench's rate.

The window_static bench no longer ran at all: the pair became a child of the
drawn core, and the bench, which instantiates the pair on its own, did not
include its file. It now includes `spice/lunro_pair.spice`, as window_dc does.

On the final window at ss_cold, window_static (0.25 mV/us, 1 ns step, 253
CPU-s) read the upper trips at 46.73 and 40.47 mV, and window_dc (0.5 mV/us,
100 ns step) at 46.76 and 40.52 mV. The static bands of window_static moved
to +44 up to +51 and down to +38 mV, since the falling trips now lie near
40.5 mV, below its old band.

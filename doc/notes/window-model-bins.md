# Window ratios moved with the corner, and two sizes would not simulate

The first window sizing used unit fingers of 2 um and built every ratio from
them: one-finger sinks (W = 2 um) against the ten-finger branch copies
(W = 20 um), and a two-finger starve copy (W = 4 um, nf = 2). A DC check of
single devices near their working gate voltage showed that the one-finger device did
not carry a tenth of the ten-finger one. It carried 0.080 of it at tt, 0.071 at
ss_cold and 0.082 at ff_hot. At ff_hot, the nfet_01v8_lvt with W = 4 um,
nf = 2 stopped the simulation with a negative Vsat, and W = 6 or 7 um with
nf = 2 with a negative Pclm. A pfet_01v8 of W = 0.42 um, L = 20 um failed the
same way at ss_cold.

Cause: the kit's models are binned by the total W, while the size terms inside
a bin see the finger width. Devices with the same fingers but a different
total W land in different bins. Some bins, used with fingers narrower than
the bin itself, give parameters outside their legal range at the temperature
extremes.

Fix: every ratioed device of the window has fingers near 2 um and a total W of
at least 8 um, so all of them share the widest bin. The branch copies are
W = 22 um with nf = 11 and the sinks W = 8 um with nf = 4, and the pfet loads
are W = 8, 12 and 12.6 um with nf = 4, 6 and 6. The starve copies, whose ratio
does not matter, are single 4 um fingers, and the long pull-up is eight pfets
of L = 8 um in series. With a stand-in bias the trips then agree within 3 mV
over the three corners (scratch ramps at 20 mV/us).

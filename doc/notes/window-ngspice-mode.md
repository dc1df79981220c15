# Window ratios moved with the corner in scratch runs

The first window sizing built every ratio from unit fingers of 2 um: one-
finger sinks (W = 2 um) against the ten-finger branch copies (W = 20 um), and
a two-finger starve copy (W = 4 um, nf = 2). In a scratch DC check of single
nfet_01v8_lvt devices near their working gate voltage, the one-finger device
carried 0.080 of the ten-finger one at tt, 0.071 at ss_cold and 0.082 at
ff_hot instead of 0.1. At ff_hot the device with W = 4 um and nf = 2 stopped
the simulation with a negative Vsat, and W = 6 or 7 um with nf = 2 with a
negative Pclm.

Cause: the scratch decks ran ngspice without the kit's initialization file,
which sets `ngbehavior=hsa`. Without it ngspice picks the model bin from the
total W while the size terms see the finger width, so equal fingers land in
different bins and some bins are pushed outside their legal range. Signoff
runs ngspice in that mode already. With it the one-finger device carries 0.102
of the ten-finger one at ff_hot and 0.096 at ss_cold, and none of the sizes
above fails.

Fix: the scratch decks now run with the kit's spinit copied in as
`.spiceinit`, and the window's final checks were repeated that way. The window
keeps its ratioed devices at 2 um fingers and at least 8 um in all, which
gives the same ratio in either mode.

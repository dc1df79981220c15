# Core layout script: empty generator cells and a metal1 area error

Three failures came up while `layout/lunro_core.tcl` was first run in Magic's
batch mode. Each one is easy to repeat in any other script that calls the kit's
device generators.

## Generator cells came out empty

Every device that `magic::gencell` made had a bounding box of one grid unit,
so all the pin positions derived from it collapsed, and no device was drawn.

Cause: the script defined its own Tcl procedure `snap` for rounding to the
grid. Magic has a command of that name, and the generator toolkit calls it
while it builds a cell, so the script's procedure replaced it and the cell was
never drawn.

Fix: the rounding procedure is called `on_grid`. A script that Magic runs
must not reuse a Magic command name for its own procedures.

## No instance without a box

With only `box position 0 0` before it, `magic::gencell` left no instance in
the top cell, and `instance list celldef` returned nothing.

Cause: in a fresh session there is no box yet, and `box position` does not
make one.

Fix: the script sets the box with `box values x y x y` before each generator
call and before each `getcell`.

## Metal1 minimum area on short single-finger devices

The first full DRC gave 16 errors in KLayout (m1.6) and 48 in Magic (met1.6),
all on single-finger devices with L = 0.15 um.

Cause: such a device has gate contacts at both ends, and only the top one is
wired. The bottom contact's metal1 pad is 0.29 by 0.23 um, or 0.067 um², below
the 0.083 um² minimum.

Fix: the script widens that pad to 0.42 um (0.097 um²). It is not connected
to anything, so the schematic does not change.

# Window bench: a trip outside its row read no value

The first circuit fault tried on the window, a branch copy on three of its four
resistors, moved both trips of each comparator past the ends of the bench's
ramps. The ramps ran only through the rows' own bands (+25 to +65 mV and back,
and the same below zero), so every trip measure found nothing and the rows
printed "not measured". A trip outside its row could never be read as a
failing figure, whatever moved it.

## Fix

Each ramp in `benches/window.sp` now runs 10 mV past the limit on the side its
trip can leave by: from +25 up to +75 mV and down to +15 mV, then from -25 down
to -75 mV and up to -15 mV, still at 20 mV/us. A rising trip below 25 mV is
not read, but its falling trip then lies below 25 mV and is. The bench
simulates 12.5 us in place of 9.5 us.

The planted fault `tests/faults/window_ratio.patch` gives the upper
comparator's decision pfet six fingers in place of nine. WIN_HI then sets at
IB/IA = 0.905 in place of 0.841, and both its trips move about 21 mV towards
zero. In a copy with the patch, on a ramp from +15 mV and otherwise the same
(`signoff sim signoff/lunro.toml window --corner tt,ss_cold,ff_hot`, drawn core
from its extraction, window as schematic, 2026-12-20):

| corner | WIN_HI rise | WIN_HI fall | WIN_LO rise | WIN_LO fall |
|---|---|---|---|---|
| tt | 37.0 mV | 18.3 mV | -58.7 mV | -40.1 mV |
| ss_cold | 35.6 mV | 17.0 mV | -58.0 mV | -39.4 mV |
| ff_hot | 38.5 mV | 19.4 mV | -59.6 mV | -40.5 mV |

The falling trip leaves window_high at every corner with a measured value.
About twenty slips were screened first on a scratch deck without the rings.
One copy finger short, or the decision pfet at seven fingers, moved a trip by
only 12 to 15 mV, which leaves it at or just inside the row.

The longer ramps also read the crossed corner ff_hot_lv_rhigh, where the first
run saw no trip at all: its rising trips lie at 71.3 and -71.9 mV
(doc/notes/crossed-corners.md).

## Moved to window_dc

With the static hysteresis widened, the fault above is caught more cheaply by
the window_dc bench than by the 20 mV/us ramps, and it now targets the row
window_centre_high. It is a smaller slip too: the decision pfet has eight
fingers in place of nine, which sets WIN_HI at IB/IA = 0.857 in place of 0.841.
In a patched copy (`signoff sim signoff/lunro.toml window_dc --corner
tt,ss_cold,ff_hot --schematic --samples 0`):

| corner | WIN_HI rise | WIN_HI fall | centre | unpatched centre | CPU |
|---|---|---|---|---|---|
| tt | 42.84 mV | 34.82 mV | 38.83 mV | 44.49 mV | 7.6 s |
| ss_cold | 41.44 mV | 34.51 mV | 37.97 mV | 43.64 mV | 5.4 s |
| ff_hot | 43.45 mV | 34.16 mV | 38.81 mV | 44.42 mV | 8.2 s |

The centre leaves 42 to 48 mV at every corner. The lower comparator does not
move (centre -44.50, -43.66 and -44.43 mV). The three reruns cost about 21
CPU-s, against about 1,360 CPU-s for the three window runs of the old fault.

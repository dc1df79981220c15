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

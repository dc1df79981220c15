# Wiring on the drawn ring nodes

The first drawn core put 11.6 to 18.4 fF of extracted wiring on each ring
node, which halved the ring frequency (ring-current-doubled.md).

## Causes

Most of the wiring was in the risers, not in the channel tracks. Doubling the
track pitch in the ring channels moved each node by 1.2 fF at most, up for
some nodes and down for others, because the risers grew longer.

- Ring A had its nfets in the lower ring row, so their drain and gate risers
  crossed the upper row to reach the channel above, and ring B did the same
  downwards.
- Each device took its gate on a metal2 bar across the whole slot, and the gate
  riser landed at the bar's left end, beside the drain riser, so the input and
  output of every stage ran side by side over the full height.
- Each ring node had a track of its own, seven in a channel, so most risers
  crossed several tracks.
- The ring closed from stage 5 back to stage 1 across the whole row, which put
  n5 at 18.4 fF.

## Fix

Each ring now has a row of its own, ring A above its channel side and ring B
below, with ring B drawn upside down and moved by one slot, so the stages of
the two rings still interleave. The ring devices take their risers straight
off the drain, source and gate contacts, with no metal2 bars, and are lined up
on the channel side of their row. The nfet bodies in the ring rows reach VSSA
through the substrate and their guard rings, with no riser of their own. Ring
nodes whose spans do not overlap share a track. The stages run in the order
e, 2, 1, 3, 4, 5, where e is the enable half of the first stage, so that n5
spans seven slots of 4.96 um instead of ten of 7.46 um. The ring channels keep
the old track pitch of 0.8 um.

## Result

Extracted with `signoff extract` on the drawn core, the wiring on each node is
the sum of all its coupling capacitors.

| node | ring A (fF) | ring B (fF) |
|---|---|---|
| n1 | 10.35 | 10.31 |
| n2 | 11.43 | 11.34 |
| T1 | 7.86 | 7.84 |
| T2 | 8.40 | 8.37 |
| n5 | 11.42 | 11.25 |

The coupling between the signal nodes of the two rings fell to 0.07 fF in all,
against 1.7 fF before. The rails of the two rings still see 3.5 fF between
them, and 2.9 fF between vg of ring A and the copy source of ring B, all in
the load rows and their channels.

## Pair and tail nodes

The first cut also left sa with 13 fF more wiring than sb, and ta with 7 fF
more than tb. The tail halves and the cascodes had each been drawn in one row
as A B B A, and the A track of each pair lay beside a supply track in most
channels. Each of these rows is now its own mirror image with A and B
exchanged (the tail and cascodes as crossed pairs over two rows, the input
pair as A B A B over B A B A, the degeneration in quarters), each pair of
tracks has an empty track on either side, and the spines of the nets with no
twin stand 4 um beyond the pairs' spines.

| node pair | A (fF) | B (fF) |
|---|---|---|
| sa, sb | 92.12 | 90.09 |
| ta, tb | 58.08 | 56.46 |
| VNA, VNB | 337.06 | 337.44 |

The remaining differences come from the supply and well tracks, whose spines
stand on the A side only. Spines on both sides brought sa and sb to within
1.2 fF, at 9 um more width and 25 fF more on the well node, and were not kept.

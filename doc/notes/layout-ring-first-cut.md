# Layout: drawn ring core

layout/ring.tcl passes signoff's DRC and LVS in its first and second cuts. The
failures met on the way are listed below, and the wiring on each ring node is
still above its budget.

## A lengthened track shorted n5 to mid

LVS found `mid` merged with a ring node. Every ring track is drawn to one common
length, so the tracks that span one tile are lengthened. Lengthening n5 at its
receiving (left) end carried its Metal3 track past the left dummy tile into the
end block, where it crossed the vertical Metal3 strap of `mid`.

Fix: short tracks are lengthened at their right end, away from the end block.
The right dummy tile leaves room for the longest extension.

## rhigh was no device in LVS

Magic writes the rhigh body with pSD and PolyRes but without EXTBlock (111/0)
and nSD (7/0), so the extraction found no resistor and left `far_n2` to `far_n5`
open to vss.

Fix: layout/rhigh_marks.py copies the pSD of every rhigh cell onto EXTBlock and
nSD after Magic has written the GDS, as the kit's PCell draws them. ring.tcl
runs it with $PYTHON_EXE.

## Metal1 notches at rail joints

DRC reported M1.b and M1.a at every place where a source column met a tie rail,
because the rail's Metal1 was inset 0.05 um from its diffusion and the column
stopped at the diffusion edge.

Fix: tie rails carry Metal1 over their whole diffusion height, and column
extensions overlap the rail or gate bar they join.

## Wiring on the ring nodes

The first cut carried 26.2 to 27.1 fF of wiring on each ring node. The second
cut brings it to 23.6 to 24.7 fF, still above the 15 fF budget. Figures are the
sum of every capacitor on the node in build/extracted/cartune_ring.spice from
`signoff extract signoff/ring.toml cartune_ring`.

| Node | First cut (fF) | Second cut (fF) |
|---|---|---|
| tap | 26.19 | 23.61 |
| n2 | 27.12 | 24.62 |
| n3 | 26.92 | 24.32 |
| n4 | 26.98 | 24.60 |
| n5 | 26.94 | 24.66 |
| vrail | 66.96 | 66.90 |

Almost all of it is fringe to the substrate or to the `vrail` well (about
18 fF), because most node shapes are narrow and the edge term of every layer
up to Metal3 is 30 to 45 aF/um. The rest couples to the neighbouring tracks
(2.5 to 3 fF), to the bank and vct straps (about 2.3 fF) and to the dummy load's
far plate (0.7 to 0.9 fF).

The second cut changes three things:

- The varactor fingers are drawn without gate contacts and joined by a poly
  strip along the row, contacted once at the out riser. The rows are stacked in
  pairs whose strips face each other and merge, so a stage has three strips
  instead of nine contact heads and four Metal1 gate bars. The strip runs up to
  5 um on poly, which adds series resistance that the capacitance-only
  extraction does not show.
- The four bk2 units are split into two rows of two, so the widest row is 5 um
  and the tile pitch falls from 11.82 um to 9.0 um. Every ring track is
  shortened by about 5.6 um.
- The load capacitor sits over the P inverter of its stage, so the out riser
  ends at the P drain strap instead of crossing the vrail tie and the load row.
  The far plate is reached from above, 2.4 um clear of the drain strap.

The poly strip alone saved only 0.75 fF, because a strip along the row has
about the same edge length as the Metal1 bar that it replaces.

To reach 15 fF, the remaining edge length must be halved. The largest items
left are the three poly strips and the endcaps of nine 2 um fingers, the
Metal1 drain columns of both inverters, the Metal2 riser through the varactor
rows and the track region, and the coupling between ring tracks at 1.2 um.

## Failures met in the second cut

The tile pitch of 8.8 um left 1.48 um of TopMetal1 between one plate and the
next tile's riser pad (TM1.b, 1.64 um). The pitch is now sized from the plate
plus 0.8 um.

At the shorter pitch the left-going rhigh lanes end beyond the left end of the
r3 rail, so one resistor end was left open (LVS). A short tie extends r3 to the
leftmost resistor end, and it overlaps the rail, because two abutting tie rails
leave a 0.04 um Metal1 notch (M1.b). The resistor drops to r3 now overlap the
rail by 0.3 um for the same reason where a resistor ends under the rail join.

# Layout: drawn ring core

layout/ring.tcl passes signoff's DRC and LVS in all three cuts. The failures
met on the way are listed below. The first two cuts left the wiring on each
ring node above its 15 fF budget, and the third cut meets it.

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

## Third cut

The third cut brings every ring node within the 15 fF budget. The figures are
the sums over build/extracted/cartune_ring.spice from `signoff extract
signoff/ring.toml cartune_ring` on the third-cut GDS, and signoff's DRC and LVS
pass on the same GDS.

| Node | Second cut (fF) | Third cut (fF) |
|---|---|---|
| tap | 23.61 | 14.28 |
| n2 | 24.62 | 14.76 |
| n3 | 24.32 | 13.82 |
| n4 | 24.60 | 14.78 |
| n5 | 24.66 | 13.67 |
| vrail | 66.90 | 51.91 |

The five nodes agree within 1.11 fF. n3 and n5 are the lowest, because their
tracks span one tile. The cell shrinks to 113.36 um by 45.52 um, and
`layout/rules.tcl` reports a worst tie distance of 5.87 um and Metal1, Metal2
and Metal3 margins of 0.30, 1.36 and 1.22 um.

Less wiring raises the frequency. With the third-cut extraction, `signoff sim
signoff/cartune.toml sim --corner tt` gives 525.2 MHz at band 3 and `vct`
0.35 V (504.7 MHz in the second cut). `op500` run with `--samples 0` finds
500 MHz at `vct` 0.331 V in band 7 at ff_hot (0.269 V, band 6 before) and at
0.256 V in band 0 at ss_cold (0.341 V, band 0 before). ff_hot now needs the
top band, and ss_cold sits 0.056 V above the 0.2 V limit of the row.

Each change below is listed with its saving on n3, from the same extraction
flow run after each step.

| Change | n3 after (fF) | Saving (fF) |
|---|---|---|
| Short source and drain contacts | 17.90 | 6.42 |
| Merged varactor gate columns | 17.22 | 0.68 |
| Gate bar on top of the varactors | 16.17 | 1.05 |
| Single-width MIM contact, tracks at own length, shorter inverter contacts | 14.15 | 2.02 |
| Shared track rows at 1.5 um | 13.82 | 0.33 |

Short contacts. The Metal1 drain columns of the inverters ran the whole 4 um
finger at 0.25 to 0.32 um from the source columns. The extractor's sidewall
term at that space is 110 to 150 aF/um, so each drain column carried 0.85 fF
(NMOS) to 1.14 fF (PMOS), about 6 fF per node. The generator's `diffcov`
parameter now centres the source and drain contacts on 10 % of the finger in
the inverters (one 0.4 um landing) and 20 % in the varactors, and the source
columns stop at their contact. The shorter contacts add a few ohms of source
and drain spreading resistance, which the capacitance-only extraction leaves
out, so its effect on frequency has not been simulated. The short varactor
contacts also cut the fringe between the bank Metal1 columns and the gate
poly.

Merged gate columns. The varactor rows abut at 0.36 um, twice the gate
extension, so the two finger columns of each stage are continuous poly through
all five rows. One poly bar joins them and carries the only contact, in place
of three strips. The one-finger bk0 row is at the bottom, where the second
column may end.

Gate bar on top. The bar sits above the top row next to the r1 rail, so the
out riser starts at the varactors' upper edge. This shortens the Metal2 riser
by 10.5 um.

MIM contact. The capacitor's top contact covers 40 % of the plate width at
the riser side (`ccov +40`, 1.84 um of TopMetal1), and the TopMetal1 bridge
ends there. The 5 um TopMetal1 plate over the far plate's Metal5 margin is
gone, which removes about 0.5 fF to the far plate and 0.2 fF to vss. The
stage 1 tile carries the same bridge without a capacitor.

Track length. Each ring track now ends at its own riser and input, instead of
being padded to the two-tile length. The nodes with one-tile spans (n3, n5)
drop by about 0.7 fF, and the spread stays within 2 fF.

Shared track rows. The tracks of tap and n3, and of n4 and n5, do not overlap
along the row, so each pair shares one row. Three rows at 1.5 um pitch replace
five rows at 1.2 um. This lowers the coupling between tracks and the band
height by 1.8 um, which also shortens every riser and input column. The n2
track, which overlaps the most others, lies at the edge of the band.

### What is left

A split extraction of n4 (every cut of the node removed and each piece named)
gives 14.6 fF in these parts:

| Part | Wiring (fF) |
|---|---|
| Varactor poly (gate columns and bar) | 5.47 |
| Input gate poly of the next inverter | 2.08 |
| Metal2 riser and drain bars | 1.95 |
| Metal1 drain columns and input gate bars | 2.43 |
| Metal3 track | 1.47 |
| TopMetal1 bridge | 0.99 |
| Metal4 and Metal5 landings | 0.16 |

The varactor poly is now the largest part. Magic counts the edge between a
gate and its field poly as poly perimeter at 44.5 aF/um, so the 18 gate ends
of nine 2 um fingers carry about 1.6 fF whatever the poly shape. Halving it
would need fewer, wider varactor fingers, which is a change of device size.

## Failures met in the third cut

None. Every step passed signoff's DRC and LVS at its first run, and the
planted exchange of the stage 2 and 4 outputs (tests/faults) still applies and
fails LVS.

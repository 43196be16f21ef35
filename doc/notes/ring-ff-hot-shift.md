# Ring: why the extracted ring runs faster than its schematic at ff_hot

At band 3 and vct 0.35 V the whole-macro `sim` bench runs slower on the
extracted ring than on its schematic at tt, ss_cold and ss_cold_bcs, but
faster at ff_hot. The extracted netlist differs from the schematic in three
ways that are each far larger than that shift and nearly cancel, and the
small remainder changes sign with the process corner. Junction areas and
perimeters play no part.

## What differs in the extraction

The extraction (`signoff extract signoff/ring.toml cartune_ring`, written to
build/extracted/cartune_ring.spice) differs from the schematic as follows:

- Magic writes one device a finger, so the six-finger inverters become six
  devices of 4 um with ng=1. In the kit's sg13_lv model parameters the outer
  fringe capacitance is `cfrw = 2e-16 / ng` (NMOS) and `1e-16 / ng` (PMOS)
  for each finger, so a device drawn as single fingers carries ng times the
  outer fringe of the same device given with ng. Outside RF mode no other
  model parameter depends on ng.
- Every device carries `pre_layout=0`, which shortens the overlap length
  (`lov`) and the charge model's channel length (`dlq`) so that the
  extraction's own gate-to-contact capacitance is not counted twice.
- The extraction adds wiring capacitance, 13.7 to 14.8 fF on each ring node.
- Junction areas and perimeters on the ring nodes are exactly those that the
  kit computes from w, l and ng (4.56 um2 and 26.28 um of drain on each
  inverter device). They differ only on nodes that carry no signal: the bank
  lines and vct (where Magic lumps merged diffusion onto one finger and
  writes as=0 on the others, which the kit then fills with its own
  single-finger values), and `mid` and `vrail` at the current source, which
  gains 1.5 um2 from its second row of fingers.

## Runs

The base runs are `signoff sim signoff/cartune.toml sim --corner CORNER`,
with and without `--schematic`, on commit f7d3a2c, which carries the feed
described in Ring: vdd feed into the current source. Each other run is the deck of one base run
(its run.sp and cells.spice) rerun by hand in ngspice with exactly one edit
to the ring's subcircuits in cells.spice, keeping only the running
transient, and read by `tclsh scripts/post.tcl sim`. Rerunning the base
decks this way gives their signoff figures to the last digit.

| Run (freq_mhz) | tt | ss_cold | ss_cold_bcs | ff_hot |
|---|---|---|---|---|
| Schematic | 534.40 | 441.68 | 565.30 | 660.88 |
| Schematic with the extraction's junctions forced | 534.40 | 441.68 | 565.31 | 660.88 |
| Schematic, one device a finger | 484.93 | 397.90 | 510.86 | 605.00 |
| Schematic, one device a finger, pre_layout=0 | 566.27 | 465.71 | 596.52 | 704.07 |
| Extraction without its capacitors | 566.27 | 465.71 | 596.54 | 704.06 |
| Extraction | 530.97 | 434.94 | 558.48 | 663.52 |

In the forced run every schematic device carries the as, ad, ps and pd that
its fingers have in the extraction, summed (with the kit's own values where
Magic wrote as=0). In the single-finger runs every multi-finger ring device
is split into ng devices, each with 1/ng of the kit's junction values for the
whole device, so that only the finger count changes. Splitting only the
inverters gives 485.10 MHz at tt and 605.22 MHz at ff_hot, so the inverters
carry the whole effect. The schematic with its devices split and pre_layout=0
matches the extraction without its capacitors to within 0.02 MHz at every
corner, so these three steps account for the whole difference.

| Step | tt | ss_cold | ss_cold_bcs | ff_hot |
|---|---|---|---|---|
| One device a finger | −9.26 % | −9.91 % | −9.63 % | −8.46 % |
| pre_layout=0 | +16.77 % | +17.04 % | +16.77 % | +16.38 % |
| Wiring capacitance | −6.23 % | −6.61 % | −6.38 % | −5.76 % |
| Extraction against schematic | −0.64 % | −1.53 % | −1.21 % | +0.40 % |

## Cause

The two fixed capacitances, the per-finger outer fringe and the wiring, slow
the ring less at ff_hot than at tt (by 0.80 and 0.47 points), while the gain
from pre_layout=0 shrinks by only 0.39 points. The finger count is the
largest of these terms. The ff models give the gate oxide and its overlap
0.96 times the typical thickness (`toxo`, `toxovo`), so each node's device
capacitance is larger there and a fixed capacitance weighs less. The ss
models give 1.04 times, and the extraction is slowest against its schematic
at the ss corners.

Temperature and supply have little part in it. At ff with 27 °C in place of
105 °C the extraction still runs 0.28 % faster (650.33 against 648.51 MHz),
and at tt with 1.32 V it runs 0.64 % slower (534.71 against 538.16 MHz), as
at 1.2 V. Junction capacitance and leakage, which do change with heat,
cannot cause it, because the forced-junction run moves no corner by more than
0.01 MHz.

The shift is therefore a property of how the kit's model treats an extracted
device, not of the drawing. The design is unchanged. Note that a difference
between the extraction and the schematic of about 1 % says little about the
wiring, which alone costs 5.8 to 6.6 %.

# Layout: first cut of the assembled macro and the drawn bias

## TopMetal2 shield wider than 30 um

The first shield over the bias's capacitor arrays was one TopMetal2 plate,
270 um by 130 um. The kit's DRC (`signoff run signoff/macro.toml --only drc`)
reported Slt.c.TM2: TopMetal2 wider than 30 um needs slits. The shield is now
a comb of nine 25 um fingers on a 3 um spine. The fingers stand 5.5 um apart,
0.5 um beyond the 5 um that wide TopMetal2 needs, because the first comb at
exactly 5 um left no margin in `layout/rules.tcl`. Magic's `lef write -hide`
still obstructs TopMetal2 over the whole extent of the comb.

## Metal2 notch at the vss pin

The vss pin column lands on the Metal1 bridge below the ring through three
Via1 to Via2 stacks 0.5 um apart. Their 0.4 um Metal2 landing pads left
0.1 um notches (M2.b, 0.21 um). One Metal2 strip now runs under all three
stacks.

## Substrate ties in the bias's NMOS row

The first bias tied its NMOS row only by the vss rail below and the strap
above the tallest gate. A 20 um unit beside the 40 um units had its upper
corner 20.86 um from both, over the 20 um of LU.b. The kit's DRC does not run
LU.b, but `layout/rules.tcl` (run by `make layout`) found it. A substrate
tie column now stands in every gap between two NMOS units, and the worst
N+ area lies 10.9 um from a tie.

## Bias supply line

The first line from the bias's vdd pin to the ring's vdd bus was a 0.6 um
Metal4 line with one Via3 at each end, about 20 Ohm. The pin is the bias's
star point, so its whole supply current flows in that line, and the diode's
source would sit about 1 mV below the ring source's tie. The line is now 2 um
wide, with seven Via3 cuts along the pin's track and sixteen on the bus,
about 2.6 Ohm in all (see the note on the ring's vdd feed for the drop).

## A Magic script error that left the old GDS in place

When the ring's release output was added to the bias table, layout/bias.tcl
stopped with a Tcl error (the new net had no channel track), but Magic still
exited with success. `make` then found the previous build/layout/cartune_bias.gds,
so the macro was assembled from a stale bias, and only LVS noticed the
missing `ready` label. The draw rule in the Makefile now deletes the target
before Magic runs and fails when the log holds a line that starts with
`Error`, so a script error can no longer pass with an old layout.

# Ring: the bands sat too low for the slow corner after extraction

On the schematic with estimated wire loads, the 500 MHz search at ss_cold
needed band 0, the top band, at 0.334 V, and band 0 saturated near 528 MHz
above its knee (`tune` at ss_cold, 1.08 V). Band 7 at ff_hot stayed 12 %
below 500 MHz at 0.25 V, so the codes reached much further down than needed
and too little up. Extraction adds node capacitance, and each femtofarad
costs about 0.4 % of frequency, so the drawn core would have pushed vct at
ss_cold towards its 0.5 V limit.

Cause: the centre of the bands, set by the ring current against the fixed
node capacitance, was about 5 to 10 % low for the slow corner.

Four changes were compared in whole-macro runs at a few band and vct points
(schematic without wire loads, bias before its supply-rejection sizes,
hand runs of the tuning deck):

| Change | ss_cold band 0, 0.35 V | ff_hot band 7, 0.25 V | tt band 7 span | ss_cold_bcs pushing, band 3 |
|---|---|---|---|---|
| none | 510.0 MHz | 435.2 MHz | 16.2 % | 3.8 % |
| fine varactor 2.5 um | 524.9 MHz | 446.8 MHz | 13.8 % | |
| inverter NMOS 20 um | 531.9 MHz | 434.4 MHz | 17.0 % | 4.0 % |
| source 50 fingers | 551.1 MHz | 463.3 MHz | 16.5 % | 4.3 % |
| source 50 fingers, inverter PMOS 24 um | 539.1 MHz | 480.3 MHz | 15.2 % | 3.2 % |

A smaller fine varactor costs span, and a smaller inverter or a larger
current alone raises `vrail` and with it the pushing. The fix takes the
last row: 50 source fingers (500 uA at typical, power 0.70 mW at 500 MHz)
and a 24 um inverter PMOS, whose lower `vrail` gives back the source
headroom.

With the drawn core, the CI run of commit afdba64 finds 500 MHz at every
corner with vct from 0.269 V (ff_hot, band 6) to 0.341 V (ss_cold, band 0),
inside the 0.25 to 0.45 V that the extracted core is budgeted. Band 0 at
ss_cold still tops out near 513 MHz on the first extraction, so the slow
corner's reserve above 500 MHz is small. Less wiring on the ring nodes (see
layout-ring-first-cut.md) is the way to widen it.

The third cut of the layout brought the wiring to 13.7 to 14.8 fF a node, and
the CI run of commit 43f4ff7 finds 500 MHz with vct from 0.256 V (tt, band 3)
to 0.331 V (ff_hot, band 7). The slow corner now has reserve (band 0 at
ss_cold reaches 500 MHz at 0.259 V), but ff_hot needs the slowest band, 7, so
the thin reserve has moved to the fast corner. Ten mismatch samples at tt
give 0.248 to 0.373 V, just below the 0.25 V budget in one sample and well
inside the 0.2 to 0.5 V limit. The bands were not re-centred after the
third cut.

## After the wider source Vds

The narrower MCA (see ripple-source-gates.md) changed the ring source's
copy current by less than 1 % and barely moved the bands, so the bank unit
was left as it is. `make coverage` runs the 500 MHz search at ss_cold and ff_hot with ten
mismatch samples each. The runs below were made on commit db4d2fa (before)
and on commit aabfb64 (after).

| Corner | Before: bands, vct | After: bands, vct |
|---|---|---|
| ss_cold | 0 to 1, 0.253 to 0.371 V | 0 to 1, 0.247 to 0.342 V |
| ff_hot | 6 to 7, 0.244 to 0.357 V | 6 to 7, 0.245 to 0.366 V |

The highest `vct` at ss_cold belongs to samples in which the search chose
band 1, because band 1 lay nearer 500 MHz at 0.3 V. Band 0, the fastest,
never needs more than 0.313 V (0.294 V before), 87 mV under that corner's
0.4 V knee. At ff_hot band 7, the slowest, is chosen only at 0.338 V or
more, and band 6 at 0.245 to 0.281 V. Neither end of the band range is
used up in any sample, and the lowest `vct` keeps 44.5 mV to the 0.2 V
limit. A larger bank unit would widen the steps between bands, which the
9 % overlap allows, but no sample needs it.

The first cut of `make coverage` stopped with an error although every search
had run. `signoff sim` judges all of the search's rows at the corners that
it is given, and the power row, which holds at tt alone, missed at ff_hot.
The target now prints that status and the missed rows, and judges the reach
from the runs' own figures, failing when a run or a sample is missing.

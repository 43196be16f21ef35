# Ring: vrail above its headroom budget at ss_cold_bcs

At ss_cold_bcs (ss, 1.08 V, -40 C, bcs passives) the bias delivers about
1.2 times its typical current, and the ring's rail settled at 0.831 to
0.837 V in the block bench with the 16u inverter PMOS. The architecture
budgets 0.80 V at most there, so the cascode pair keeps about 0.25 V instead
of 0.28 V.

The inverters' crowbar current pins the rail near VTn + |VTp|, and wider
inverters move it little (36 um and 20 um still gave 0.726 V at tt).

## Where the pushing comes from

The supply pushing at ss_cold_bcs was split by running the op500 point
(band 3, vct 0.275 V) at 1.08 and 1.32 V in a diagnostic copy of the deck.
In that copy the ring's `pgate` and `pcas` were either taken from the bias,
or held at their 1.08 V offsets below vdd, or the source pair was replaced by
a fixed current into `vrail`. Schematic with the 16u inverter PMOS, no
estimated wire loads, and cartune_bias before its supply-rejection fix.

| Ring fed by | Frequency change, 1.08 to 1.32 V |
|---|---|
| real bias | 3.49 % |
| `pgate` and `pcas` held | 2.21 % |
| `pgate` held, `pcas` from the bias | 2.63 % |
| `pcas` held, `pgate` from the bias | 3.05 % |
| fixed current into `vrail` | -0.26 % |

The rail itself carries almost nothing. About 1.3 points came from the bias
and are mended in the bias (bias-supply-rejection.md). The larger share,
about 2.2 to 2.5 points, is the source pair's own headroom. With its gates
fixed to vdd and its drain held at 0.83 V, the pair gives 4.5 % more current
at 1.32 V than at 1.08 V, whatever the split of the 0.25 V between source and
cascode (vdd minus `pcas` stepped from 0.70 to 0.85 V in a DC run). At
0.70 V on the drain the change falls to 3.1 %, of which 1.4 % was the bias.

The change therefore has to come from the ring's side: a lower `vrail` at
that corner, or a source pair that saturates in less voltage (a wider
cascode, or a source with a smaller Vdsat). The bias keeps the source's Vsd
near 0.15 V on purpose, so moving `pcas` does not help.

## Status

The ring now has a 24u, ng 6 inverter PMOS, and its source has 50 fingers
(500 uA at typical) to re-centre the bands. With the mended bias, the CI run
of commit afdba64 on the extracted ring gives 2.83 % pushing at ss_cold_bcs
(op500, band 4, vct 0.341 V), the worst of the four corners, against 3.72 %
before. In a diagnostic copy of op500 at that corner, `vrail` sat at 0.809 V
at 1.08 V. That copy's ring source carried 607 uA against 546 uA in the
bias_start bench, because the bench's copy of the source still had 45
fingers. The bench now copies all 50. Longer-channel inverter devices (lower
VT in this kit) would lower the rail further, but they lower the varactor
knee too, so that change needs its own check.

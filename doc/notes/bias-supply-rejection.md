# Bias: current rose with supply at ss_cold_bcs

At ss_cold_bcs (ss, -40 C, 1.08 V, bcs passives) the bias carries about
12.6 uA a branch instead of 10 uA, and every stack in it runs short of
headroom at 1.08 V. A DC run of the bias_start circuit with the ring source
copy's drain held at 0.83 V gave these changes from 1.08 to 1.32 V (schematic
before the fix):

| Quantity | 1.08 V | 1.32 V | Change |
|---|---|---|---|
| multiplier branch (MP1) | 12.61 uA | 12.77 uA | +1.27 % |
| output branch (MOS) | 12.56 uA | 12.78 uA | +1.82 % |
| vdd minus `pgate` | 0.6623 V | 0.6642 V | +1.97 mV |
| vdd minus `pcas` | 0.7537 V | 0.7573 V | +3.55 mV |
| source copy at 0.15 V Vsd | 552.6 uA | 560.1 uA | +1.36 % |

The NMOS cascodes (MC2, MOK) have only 80 to 90 mV of Vds at 1.08 V, and
their sources (`n2m`, `onm`) follow the supply by about 10 mV over the range.
The 2u sinks in weak inversion have a large DIBL, so that 10 mV moves MN2 and
MON, and the beta multiplier's loop passes the error to every copy. The
PMOS cascode MQ1 adds a 1 mV mismatch between MP1 and MP2, which run at a Vsd
of only 0.15 V. The `pcas` generator's own sink follows the multiplier
current.

Two things did not work and were dropped. Lowering the sink drains to about
0.2 V (MNA moved to triode) gave the cascodes room, but MN2 and MON then ran
at a lower Vds than MN1, and the bias current fell by 13 %. Longer NMOS
cascodes (80u/2u) need more Vgs, so they had even less Vds, and their
sources moved more.

The fix makes the sinks 4u long at the same density (MN1, MN2, MON, MCN, MNA,
MSD) and the PMOS cascodes 2u long (MQ1, MQ2, MQB and the driver's copy MGQ).
The current at 1.08 V stays within 0.5 %, and the same DC run gives +0.87 %
for MP1, +1.29 % for MOS, +1.43 mV at `pgate` and +2.42 mV at `pcas`.

| op500 at ss_cold_bcs, same ring schematic | Band | vct_500_v | pushing_pct |
|---|---|---|---|
| cartune_bias before the fix | 5 | 0.3625 | 3.18 |
| cartune_bias after the fix | 5 | 0.3688 | 2.77 |

The ring in both runs is the working schematic with the wider inverter PMOS
(24u, ng 6) and no estimated wire loads. The sinks' larger gate area slows
the bias's start-up on the 1 us supply ramp at ff, 105 C, 1.08 V from 0.375
to 0.53 us (bias_start), still well inside 2 us.

# Buffer: clk_out high from enable until the ring ran

With the first buffer schematic, `clk_out` rose within 0.5 ns of enable and
stayed high until the ring started, about 0.13 us later at tt. The model
holds `clk_out` low until its start-up time, so a counter behind the macro
would have seen one rising edge more than the model gives.

Cause: the pull-down held the self-biased input `gate1` at vss while `en` was
low. At enable, stage 1 went high at once, and `gate1` then rose through the
feedback resistor onto the trip point from below. The trip point of stage 1
lies above that of stage 2 at every corner, so the three inverters came to
rest with `out` high even after the input had re-centred.

Fix: `gate1` is pulled to vdd while disabled (Mpull, a small PMOS driven by
`en`), and stage 1 gets an NMOS footer in place of its PMOS header, so that
no current flows through the feedback resistor while `gate1` sits at vdd.
At enable stage 1 goes low, and `gate1` falls onto the trip point from above.
Stage 2 is sized with a strong PMOS and a weak series NMOS pair, so that its
trip point lies 28 mV (ss_cold) to 127 mV (ff_hot) above that of stage 1 and
the chain rests with `out` low. The en-driven inverter that made `en_n` is no
longer needed. The input devices of stage 1 keep their size, because the
ring's dummy loads copy them onto the other four nodes.

The offset costs duty cycle, because stage 1 crosses the higher trip point
later on its rising edge and earlier on its falling edge. A stronger PMOS and
a weaker NMOS in the output inverter win back about 2 % of it.

`buf_drive` now holds `in` at vss for 130 ns after enable and counts the
rising edges of `out` in that time (`early_edges`). The figures below are
from `signoff sim signoff/buf.toml buf_drive --corner CORNER --schematic`
(schematic). The first schematic gave one early edge at every corner in the
same testbench.

| Corner | early_edges | duty_pct | swing_pct | idd_ua | idd_off_ua | t_recentre_ns |
|---|---|---|---|---|---|---|
| tt | 0 | 48.66 | 100 | 48.56 | 0.0023 | 12.95 |
| ss_cold | 0 | 47.28 | 100 | 41.92 | 0.0017 | 19.43 |
| ss_cold_bcs | 0 | 47.23 | 100 | 42.24 | 0.0017 | 10.41 |
| ff_hot | 0 | 49.29 | 100 | 70.04 | 0.0534 | 7.98 |

The first schematic gave a duty cycle of 50.2 to 50.4 %.

Mismatch narrows the margin at ss_cold. The same deck run on the schematic
with the kit's ss mismatch models (seeds 1 to 8) rests stage 2 between 0.90
and 1.06 V (vdd 1.08 V), and no sample gave an early edge.

# Buffer: an early edge from the re-centring overshoot at the cold corners

With the buffer drawn and extracted, `signoff run signoff/buf.toml` found one
early edge (`buf_early_edges`) at ss_cold and at ss_cold_bcs, where the
schematic gave none. The extracted buffer re-centres with an overshoot. At
ss_cold, after `en` rises, `gate1` falls from vdd through the 100 um
feedback resistor onto the trip point of stage 1, undershoots it by 12 mV,
and stage 1 overshoots its final 0.546 V by 69 mV to 0.615 V. Stage 2 trips
only 28 mV above stage 1 at that corner, so it fell to 0.31 V and `out`
gave one 8 ns pulse about 30 ns after enable, long before the ring runs.

Cause: stage 1 near its trip point is slow, and the resistor's own parasitic
capacitance in the extraction loads `stage1`. `gate1` keeps falling through
the resistor while stage 1 lags, which gives the undershoot. A longer
resistor makes it worse: in the extracted ss_cold deck with the segments
lengthened to 150 um and 200 um, stage 1 still overshot and `out` still gave
one edge, and the re-centring took 56 and 74 ns.

Fix: the feedback resistor is 25 um (81 kOhm) in place of 100 um, drawn as
two 12.5 um segments. In the same extracted ss_cold deck, 50 um left stage 2
at 0.66 V at its lowest, with little margin, and 25 um kept it above
0.88 V. The high-pass corner of the input moves from 11 to 44 MHz, far below
the 500 MHz clock.

| Corner | early_edges | duty_pct | idd_ua | t_recentre_ns |
|---|---|---|---|---|
| tt | 0 | 48.75 | 49.2 | 3.4 |
| ss_cold | 0 | 47.13 | 41.8 | 5.7 |
| ss_cold_bcs | 0 | 46.91 | 43.1 | 3.3 |
| ff_hot | 0 | 49.33 | 76.2 | 2.1 |

The figures come from `signoff sim signoff/buf.toml buf_drive` on the
extracted buffer. `out` stays below 2 mV from enable until the input
swings at every corner.

# Model: first edge after enable taken from the full-swing time

The model's first rising edge comes `T_START` after `en` rises. The fit took
`T_START` from `t_full_swing_us` of the startup bench, which is the first
rise of the first cycle that reaches 90 % and 10 % of the supply and is no
longer than 1.5 reference periods. Now that the buffer holds `clk_out` low
until the ring runs, the transistors give full-swing cycles from their first
rise on, but the ring starts slowly while its bias current builds up. The
first cycles last 5.8, 4.3, 3.5, 3.1 and 2.8 ns, so the full-swing time falls
four cycles after the first rise, and a counter behind the macro would have
seen four rising edges that the model does not give.

Cause: the full-swing time served as the model's first edge. Before the
buffer fix, the held level at enable made the two times look alike.

Fix: `scripts/fit_model.tcl` takes `T_START` from `t_first_rise_us`, and
stops on the bench's failing figure 999. The enable testbench checks that
`clk_out` stays 0 from enable up to its first rise to 1 (no x, z or glitch),
that this rise comes at `T_START` within the femtosecond rounding, at the
first enable and again after `en` has been low, and that the first high pulse
lasts half a period.

The figures below come from `signoff sim signoff/cartune.toml startup
--corner tt --out build/signoff/edge_startup` (extracted ring, schematic bias
and buffer).

| Figure | Value |
|---|---|
| `t_first_rise_us` | 0.13273 |
| `t_full_swing_us` | 0.14938 |
| `first_high_ns` | 3.106 |
| `period_ref_ns` | 1.9046 |
| `t_settle_us` | 1.8963 |
| `clk_out` before the first rise | -0.014 to 0.274 V |

## Open

The first high pulse of the transistors lasts 3.1 ns at tt, above the 2 ns of
the `start_first_pulse` row, because the first cycle runs at about a third of
the steady frequency. The model's first pulse is half a steady period.

After the slow first cycles the ring overshoots. The period falls to 1.22 ns
about 0.3 us after enable and returns to 1.90 ns only at 1.9 us, as the bias
driver's kick on `pgate` decays. The model runs at the steady period from its
first edge, so in the 2 us after enable the transistors give 1145 rising
edges and the model about 981. The model's edges agree with the transistors'
only after `t_settle_us`.

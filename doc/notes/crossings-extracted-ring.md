# Crossings on the extracted ring

Each block's shortest bench was run once more by hand, outside CI, at the
crossings that the specification's ranges allow, with the drawn ring
(`build/extracted/cartune_ring.spice`, capacitance only) and the present bias
and buffer schematics. The command was `tclsh scripts/run.tcl BENCH PROCESS
TEMP VDD PASSIVES 0.35 3`, so band 3 and vct 0.35 V where they apply. The
ring_osc bench feeds the ring from its own bench bias of 10 uA a finger, and
bias_start holds the bias with a copy of the ring's current source, so the
layout does not enter those two figures.

| Bench | ff, 105 C, 1.08 V, bcs | ff, 27 C, 1.2 V, wcs | sf, 27 C, 1.2 V | fs, 27 C, 1.2 V |
|---|---|---|---|---|
| bias_start `t_settle_us` | 0.923 | 0.135 | 0 | 0.003 |
| ring_osc `freq_mhz` / `swing_v` | 556.8 / 0.643 | 547.8 / 0.693 | 526.7 / 0.761 | 481.3 / 0.783 |
| ring_osc `vrail_v` | 0.601 | 0.633 | 0.689 | 0.713 |
| buf_drive `swing_pct` / `duty_pct` | 100 / 50.4 | 100 / 50.3 | 100 / 51.2 | 100 / 49.2 |
| sim `freq_mhz` / `swing_pct` | 620.3 / 102.6 | 482.3 / 102.6 | 524.7 / 103.3 | 479.6 / 103.3 |
| sim `duty_pct` | 51.5 | 51.0 | 51.9 | 50.6 |
| sim `idd_off_ua` | 1.98 | 0.170 | 0.033 | 0.090 |

Every block works at every crossing. The whole macro starts and swings fully,
its band 3 frequency stays inside the spread that the bands cover, and the
disabled current stays below 5 uA. The one crossing that once missed, bias
start-up at ff, 105 C, 1.08 V with the 20 us ramp (see
crossings-bias-fast-hot-low.md), now settles in 0.92 us and is kept as the
project row `bias_start_fast_hot_low`. Its figure is the 1 us ramp's, which
the driver timer sets (see bias-driver-timer.md).

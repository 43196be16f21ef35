# Crossings on the extracted ring

Each block's shortest bench was run once more by hand, outside CI, at the
crossings that the specification's ranges allow, with the drawn ring
(`build/extracted/cartune_ring.spice`, capacitance only) and the present bias
and buffer schematics. The command was `tclsh scripts/run.tcl BENCH PROCESS
TEMP VDD PASSIVES 0.35 3`, so band 3 and vct 0.35 V where they apply. The
ring_osc bench feeds the ring from its own bench bias of 10 uA a finger, and
bias_start holds the bias with a copy of the ring's current source, so the
layout does not enter those two figures.

The table gives the third cut of the drawn ring (see layout-ring-first-cut.md)
for the benches that simulate it, run on the extraction of commit 9b9893d.
bias_start and buf_drive do not simulate the drawn ring, and their figures
come from the second cut's runs, with the same bias and buffer schematics.

| Bench | ff, 105 C, 1.08 V, bcs | ff, 27 C, 1.2 V, wcs | sf, 27 C, 1.2 V | fs, 27 C, 1.2 V |
|---|---|---|---|---|
| bias_start `t_settle_us` | 0.923 | 0.135 | 0 | 0.003 |
| ring_osc `freq_mhz` / `swing_v` | 578.4 / 0.644 | 569.6 / 0.694 | 548.7 / 0.763 | 500.3 / 0.783 |
| ring_osc `vrail_v` | 0.601 | 0.633 | 0.688 | 0.713 |
| buf_drive `swing_pct` / `duty_pct` | 100 / 50.4 | 100 / 50.3 | 100 / 51.2 | 100 / 49.2 |
| sim `freq_mhz` / `swing_pct` | 643.8 / 102.6 | 501.7 / 102.6 | 546.5 / 103.3 | 498.5 / 103.3 |
| sim `duty_pct` | 51.5 | 51.0 | 51.9 | 50.6 |
| sim `rise_ps` / `fall_ps` | 116.9 / 117.8 | 98.7 / 96.5 | 106.5 / 111.5 | 125.8 / 100.8 |
| sim `idd_off_ua` | 1.98 | 0.170 | 0.033 | 0.090 |

The second cut, with about 10 fF more wiring on each ring node, gave sim
frequencies of 620.3, 482.3, 524.7 and 479.6 MHz at the same crossings.

Every block works at every crossing. The whole macro starts and swings fully,
its band 3 frequency stays inside the spread that the bands cover, and the
disabled current stays below 5 uA. The one crossing that once missed, bias
start-up at ff, 105 C, 1.08 V with the 20 us ramp (see
crossings-bias-fast-hot-low.md), now settles in 0.92 us and is kept as the
project row `bias_start_fast_hot_low`. Its figure is the 1 us ramp's, which
the driver timer sets (see bias-driver-timer.md).

# Crossings: bias start-up misses 2 us at ff, 105 C, 1.08 V

Each block's shortest bench was run once by hand outside CI
(`tclsh scripts/run.tcl BENCH ...`, schematics) at the crossings that the
specification's ranges allow. Band 3 and vct 0.35 V where they apply.

| Bench | ff, 105 C, 1.08 V, bcs | ff, 27 C, 1.2 V, wcs | sf, 27 C, 1.2 V | fs, 27 C, 1.2 V |
|---|---|---|---|---|
| bias_start `t_settle_us` | 4.38 (missed) | 0.255 | 0.225 | 0.465 |
| buf_drive `swing_pct` / `duty_pct` | 100 / 50.4 | 100 / 50.3 | 100 / 51.2 | 100 / 49.2 |
| ring_osc `freq_mhz` (bench bias) | 526.3 | 520.7 | 508.8 | 458.4 |
| sim `freq_mhz` / `swing_pct` | 588.5 / 102.2 | 461.6 / 102.6 | 507.6 / 103.3 | 457.4 / 103.2 |
| sim `idd_off_ua` | 1.40 | 0.106 | 0.021 | 0.052 |

The whole macro starts and swings fully at every crossing, and its band 3
frequency stays inside the -25 % to +30 % spread that the bands cover. One
case misses: with the 20 us supply ramp at ff, 105 C and 1.08 V, the current
that `pgate` sets in the ring source copy settles 4.38 us after the ramp ends
(the 1 us ramp settles in 0.375 us), and it still sits 2.0 % below its DC
value 30 us later.

Likely cause: hot and fast devices make the timer's copy current larger, so
the bypass opens before `pgate` has settled on the slow ramp, and the rest of
the step crawls through the 2 MOhm filter. Not mended yet; it stands in
signoff/pending.

The first try at the sf and fs crossings stopped because the hand-run header
asked for diode corners that the kit does not have (`dio_sf`, `dio_fs`); the
header now takes the typical diode corner there, since the macro has no diode.

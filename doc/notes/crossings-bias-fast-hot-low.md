# Crossings: bias start-up at ff, 105 C, 1.08 V

Each block's shortest bench was run once by hand outside CI
(`tclsh scripts/run.tcl BENCH ...`, schematics) at the crossings that the
specification's ranges allow. Band 3 and vct 0.35 V where they apply.

| Bench | ff, 105 C, 1.08 V, bcs | ff, 27 C, 1.2 V, wcs | sf, 27 C, 1.2 V | fs, 27 C, 1.2 V |
|---|---|---|---|---|
| bias_start `t_settle_us` | 0.533 (4.38 before the timer fix) | 0.255 | 0.225 | 0.465 |
| buf_drive `swing_pct` / `duty_pct` | 100 / 50.4 | 100 / 50.3 | 100 / 51.2 | 100 / 49.2 |
| ring_osc `freq_mhz` (bench bias) | 526.3 | 520.7 | 508.8 | 458.4 |
| sim `freq_mhz` / `swing_pct` | 588.5 / 102.2 | 461.6 / 102.6 | 507.6 / 103.3 | 457.4 / 103.2 |
| sim `idd_off_ua` | 1.40 | 0.106 | 0.021 | 0.052 |

Only the first bias_start figure was rerun with the present cartune_bias.
The other columns are from the schematic before it.

## Bypass timer on a slow supply ramp

With the 20 us supply ramp at ff, 105 C, 1.08 V and bcs passives, the current
that `pgate` sets in the ring source copy used to settle 4.38 us after the
ramp, and it was still 2.0 % low 30 us later. The 1 us ramp settled in
0.375 us.

In bias_start, `en` follows the supply, so the bypass timer starts as soon as
the multiplier conducts, near 0.3 V of supply. A probe of the bench deck
(nodes `vt`, `byp`, `pgate`, `pdiode`) showed the bypass opening at 12.95 us,
with the supply at 0.70 V. At that moment `pgate` was within 0.5 mV of the
output branch, so the bypass had done its job. What had not settled was the
supply. At 0.70 V the output branch's Vsg was 17 mV short of its final
0.538 V, and once the bypass was open the 20 pF capacitor to vdd held the
source's Vsg near 0.510 V while the rest of the ramp moved the branch. The
difference of 20 to 28 mV then decayed through the 2 MOhm filter.

The timer is shortest at this crossing, but only by a factor of about 1.9
across the corners. The failure comes from the timer ending before the
supply does, which a 20 us ramp allows at every fast corner. At ff_hot the
ramp is steeper and the bypass opened at 0.76 V, where the bias was already
close to regulation, so it passed with little margin.

The fix lengthens the timer by cutting its charge current to about a third:
MT goes from 0.5u/8u to 0.5u/24u. The `pgate` driver keeps its own short
timer (MT2), so start-up from enable is not slowed, and a longer closed
bypass costs nothing in the start-up rows.

| Corner | Bypass opens, 1 us ramp, before / after (us) | Bypass opens, 20 us ramp, before / after (us) |
|---|---|---|
| ff, 105 C, 1.08 V, bcs | 4.97 / 12.7 | 12.95 (0.70 V) / 22.2 |
| ff_hot | 5.42 / 14.2 | 11.56 (0.76 V) / 22.2 |
| ss_cold_bcs | 5.93 / 15.2 | 18.6 (1.00 V) / 28.1 |
| tt | 7.36 / 19.9 | 18.0 (1.08 V) / 31.1 |
| ss_cold | 9.35 / 25.2 | 22.0 / 37.9 |

After the fix the bypass opens after the 20 us ramp has ended at every
corner. Note that at ff, 105 C, 1.08 V it opens only 2.2 us after the ramp,
so a supply ramp much slower than 20 us will need a longer timer again.
Slower ramps were not run.

bias_start `t_settle_us` with the present cartune_bias (timer fix and the
supply-rejection sizes in bias-supply-rejection.md):

| Corner | Before | After | 20 us ramp, end drift after (%) |
|---|---|---|---|
| ff, 105 C, 1.08 V, bcs | 4.38 | 0.533 | +0.42 |
| tt | 0.405 | 0 | +0.34 |
| ss_cold | 0.560 | 0.272 | +0.12 |
| ss_cold_bcs | 0.364 | 0.120 | -0.03 |
| ff_hot | 0.195 | 0.305 | +0.51 |

The crossing should now be kept as a project row of bias_start at ff with
`at` set to 105 C and 1.08 V.

The crossings on the drawn ring with the present bias are in
crossings-extracted-ring.md.

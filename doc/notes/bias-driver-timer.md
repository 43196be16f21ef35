# Bias: the pgate driver outlasted the short start-up run

At enable, the ten-times driver in cartune_bias slews `pgate` onto the 20 pF
filter capacitor, and the driver timer (MT2 charging CT2 from a copy of the
`pgate` current) turns it off. The bypass switches stay closed for tens of
microseconds after that, so the exact output branch takes `pgate` over through
the bypass and sets the steady current that the start-up rows compare with.
The driver's own bias stack matches the exact branch only to mismatch, so the
period is exact only once the driver is off.

## Failure

`startup_short` (ten mismatch samples at tt, run ends 1.0 us after enable)
failed in sample 1 with `t_settle_us` = 999. The clock period sat at 1.922 ns
against the 1.963 ns reference (2.1 % short) until the end of the run. That run
used the bias before the sizes in bias-supply-rejection.md. With those sizes
the same ten seeds draw other offsets and all pass, but the weakness is the
same.

## Cause

You can see it by copying a sample's `run.sp` from
`build/signoff/<out>/spec/startup_short/tt_sample_N/`, saving `vt2`, `drvon`,
`pgate`, `pdiode` and `pcas`, and extending the start-up transient to 2.5 us.
With the present sizes and the original timer, every sample turns the driver
off between 1.03 and 1.08 us after enable, after the short run has ended. The
timer itself spreads by only about 4 % over the ten samples, so its mismatch is
not the problem. Its nominal delay is.

While the driver is on, the period against the reference ranges from -1.64 %
(sample 1) to +0.81 % (sample 4) at 0.8 us after enable. Once the driver is
off, every sample sits within -0.59 % to -0.70 %. A sample whose driver offset
passes 2 % therefore never settles inside the short run, and the start-up time
it prints is the driver's accuracy, not the bias's.

## Fix

MT2 is four times wider (0.5u/8u to 2u/8u), so its current rises from about
0.19 uA to 0.65 uA and the driver turns off about 0.46 us after enable at tt
instead of 1.05 us. At that time the driver has settled `pgate` to within
1 mV, and the bypass is still closed for more than 15 us. The larger gate area
also cuts the timer's own mismatch by half. CT2 and the latch are unchanged.

When the driver turns off, charge from its transmission gate (DTN, DTP) lifts
`pgate` by about 1.4 mV, which lengthens the period by about 1 %. That step and
the driver's offset then decay through the exact branch, with a time constant
of about 0.3 us (one ring finger's diode on 22 pF). The timer is not made
shorter than this because at ss_cold the bias needs about 0.6 us after enable
to bring `pgate` within 1 mV, and the driver there turns off at 0.70 us.

| Driver off after enable, hand probe | MT2 0.5u/8u | MT2 2u/8u |
|---|---|---|
| tt, sample 1 | 1.064 us | 0.471 us |
| tt, sample 4 | 1.047 us | 0.461 us |
| ss_cold, no mismatch | | 0.701 us |

## Results

All figures are from `signoff sim ... --schematic` (schematic ring), with the
output folder given as `--out`. The "before" runs use MT2 0.5u/8u and the
present sizes otherwise.

| Row, run | Before | After |
|---|---|---|
| `startup_short` tt, 10 samples, `t_settle_us` (`base.startup_short`, `fix.startup_short`) | 0.282 to 0.331 | 0.283 to 0.331 |
| `startup_short` tt, 10 samples, `t_full_swing_us` | 0.185 to 0.190 | 0.186 to 0.190 |
| `startup` `t_settle_us` tt / ss_cold / ss_cold_bcs / ff_hot (`base.startup_sch`, `fix.startup_sch`) | 0.306 / 0.567 / 0.380 / 0.252 | 0.308 / 0.567 / 0.381 / 0.252 |
| `startup` `t_full_swing_us` tt / ss_cold / ss_cold_bcs / ff_hot | 0.187 / 0.387 / 0.274 / 0.154 | 0.187 / 0.388 / 0.274 / 0.154 |
| `bias_start` `t_settle_us` tt / ss_cold / ss_cold_bcs / ff_hot (`base.bias_start`, `fix.bias_start`) | 0 / 0.272 / 0.111 / 0.325 | 0 / 0.279 / 0.120 / 1.058 |
| `bias_start` ff, 105 C, 1.08 V, bcs (`tclsh scripts/run.tcl bias_start ff 105 1.08 bcs 0.35 3`) | 0.543 | 0.923 |
| `sim` `idd_off_ua` ff_hot (`base.sim` extracted ring, `fix.sim`) | 2.082 | 2.083 |

The ten present samples settle while the driver is still on, so their figures
do not move. What changes is that a sample with a larger driver offset now
settles after the driver turns off instead of never. The failing sample 1
deck from the earlier bias, rerun with only MT2 changed, gives the figure in
the table below.

| Sample 1, earlier bias, hand rerun of its `run.sp` with `scripts/post.tcl` | MT2 0.5u/8u | MT2 2u/8u |
|---|---|---|
| `t_settle_us` | 999 | 0.461 |
| `t_full_swing_us` | 0.184 | 0.184 |

## Open: bias_start at ff_hot

The earlier turn-off costs margin on the 1 us supply ramp at ff_hot and at
ff, 105 C, 1.08 V. There the bias starts only near the end of the ramp, and
the driver overshoots the ring current by about 16 % (at 0.2 us after the
ramp) before its own loop pulls `pgate` back. With MT2 at 2u/8u the driver
turns off 0.15 us after the ramp, inside that overshoot, and the exact branch
has to recover the last 20 % with its 0.3 us time constant. A hand probe of
the ff_hot deck gives the driver turn-off and the settling after the ramp:

| MT2 | Driver off after ramp end | Ring current error 0.3 / 0.5 / 0.8 us after ramp end |
|---|---|---|
| 0.5u/8u | 0.51 us | +5.0 / -0.8 / -0.9 % |
| 1u/8u | 0.26 us | +7.9 / +4.6 / +1.9 % |
| 2u/8u | 0.15 us | +20.8 / +12.9 / +5.5 % |

The row still holds (1.058 us against 2 us), but the margin at ff_hot falls
from 1.7 us to 0.9 us. The timer must outlast the driver's overshoot at fast
corners, which a delay set by a `pgate` current copy alone does not give. Its
start should instead follow the bias reaching regulation.

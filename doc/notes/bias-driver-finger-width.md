# Bias: the pgate driver copies the output branch with other finger widths

The pgate driver is a ten-times copy of the output branch (MDS and MDC copy
MOS and MOC), and its 100 uA sink is a ten-times copy of its own bias stack
(MDK copies MGC, MDN copies MGD). While the driver is on, it sets `pdiode` and
`pgate` to the value that the exact branch holds afterwards, so the ring's
current is right from the first microsecond.

## Failure

With the ring drawn and the bias and buffer as schematics,
`signoff sim signoff/cartune.toml startup_short --corner tt` (ring extracted)
gave `t_settle_us` = 999 in all ten samples. In sample 1 the period was
1.30 ns at 0.35 us after enable and 1.68 ns at 0.95 us, against the 1.954 ns
reference, so the ring ran up to 33 % fast and was still 14 % fast when the
run ended.

The bias alone shows the same. In the `bias_copy` deck, with the copy current
`i(vring)` written out over the whole run, the copy of the ring's source
overshoots to 1.4 to 1.8 times its final value and takes 1.5 to 2.2 us to come
within 2 % of it. At tt the driver turns off 0.29 us after enable with
`pgate` at 0.44 V against its final 0.615 V, and the slow tail is the exact
branch pulling the 20 pF on `pgate` back through the bypass.

## Cause

The change to few wide fingers in commit f7d3a2c gave the driver devices
finger widths that differ from the devices they copy:

| Device | Copies | Fingers before | Fingers now | Finger width now | Copied finger width |
|---|---|---|---|---|---|
| MDS | MOS | 10 | 2 | 25 um | 5 um |
| MDC | MOC | 10 | 2 | 25 um | 5 um |
| MDK | MGC | 20 | 10 | 40 um | 40 um |
| MDN | MGD | 20 | 5 | 40 um | 20 um |

In the kit's sg13_lv models the current per micrometre depends strongly on
the width of one finger. At tt, with a 0.55 V gate drive and 0.8 V across it,
a 50u/1u PMOS drawn as two fingers carries 0.50 times the current of the same
device drawn as ten, and a 200u/2u NMOS drawn as five fingers carries 1.16
times the current of ten copies of a 20u/2u single finger (a DC sweep in
ngspice on the two device pairs). The driver's PMOS copy is therefore weak
and its sink strong, so it pulls `pdiode` and `pgate` about 175 mV below their
final value.

## Fix

Each driver device gets the finger width of the device it copies, which the
bias table gives as follows:

| Device | Size |
|---|---|
| MDS | w=50u l=1u ng=10 |
| MDC | w=50u l=0.3u ng=10 |
| MDK | w=400u l=1u ng=10 (unchanged) |
| MDN | w=200u l=2u ng=10 |

This keeps 40 driver fingers against 60 before the change to wide fingers
and 19 now, so the extracted bias grows by 21 devices.

## Results

The figures are the copy current `i(vring)` of the `bias_copy` deck on the
bias schematic (`signoff sim signoff/bias.toml bias_copy --corner CORNER
--schematic`, with the deck's run.sp rerun in ngspice to write out the copy
current). Each column puts the bias schematic of one device table into the
same deck: "before" is the table of commit 78f2e2f, "now" that of 07d7826,
and "fix" the present table with the sizes above. The settling time is
the last time after enable at which the copy lies more than 2 % from its value
at the end of the run.

| Corner | Peak / final, uA, before wide fingers | Peak / final, uA, now | Peak / final, uA, fix | Settling, us, before / now / fix |
|---|---|---|---|---|
| tt | 506 / 506 | 887 / 507 | 506 / 506 | 0.35 / 1.87 / 0.34 |
| ss_cold | 425 / 425 | 764 / 430 | 427 / 427 | 0.59 / 2.16 / 0.58 |
| ss_cold_bcs | 604 / 604 | 850 / 598 | 598 / 598 | 0.40 / 1.46 / 0.39 |
| ff_hot | 624 / 624 | 951 / 618 | 617 / 617 | 0.28 / 1.70 / 0.28 |

The 3 us run of `bias_copy` ends before the present table has settled, so at
ss_cold its row reads 430 uA where the fixed table settles at 427 uA.

Status: fixed in the device table, which the schematic and the drawn bias
both read. On the drawn bias with these sizes (123 MOS in the extraction),
`signoff sim signoff/bias.toml bias_copy --corner tt` gives 505.5 uA
(extracted).

## Drawn bias

On the extracted bias the copy settles more slowly than on its schematic,
though it no longer overshoots. `bias_copy` now prints the settling time and
the peak copy current (`signoff sim signoff/bias.toml bias_copy`, extracted
and with `--schematic`):

| Corner | Final copy | Settling, schematic | Settling, extracted |
|---|---|---|---|
| tt | 505.5 uA | 0.35 us | 0.82 us |
| ss_cold | 427.4 uA | 0.58 us | 1.08 us |
| ss_cold_bcs | 597.6 uA | 0.39 us | 0.78 us |
| ff_hot | 617.4 uA | 0.28 us | 0.60 us |

At tt the extracted copy dips to 487 uA (3.7 % low) 0.6 us after enable,
when the pcas bypass opens, and `pcas` rises by 14 mV against about 1 mV on
the schematic. The extraction couples the bypass controls to `pcas` by
5.0 fF (`byp`) and 2.8 fF (`bypb`) besides the switches' own overlap. The
row `bias_copy_settle` in signoff/bias.toml holds the settling to 1.25 us,
under the 1.46 us of the wrong finger widths. The coupling itself is left as
it is, and the macro's own settling row (2 us) covers its effect on the ring.

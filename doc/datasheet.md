# cartune ring VCO macro

cartune is a ring VCO hard macro for IHP SG13G2 (sg13_lv devices, 1.2 V)
that clocks a PLL at 500 MHz. A five-stage inverter ring runs from a
500 uA PMOS cascode current source. The ring is tuned finely by `vct`
through inversion-mode varactors on every node, and coarsely by a 3-bit band
code that switches binary-weighted varactor banks. A beta-multiplier bias
with a 2 MOhm, 20 pF filter sets the ring current, and an AC-coupled
self-biased buffer turns ring node 1 into a full-swing clock for
standard-cell inputs. The whole macro is drawn and measures 453.52 um by
226.38 um.

## Pins

Places are the pin shapes of the abstract (build/layout/cartune.lef as
`make lef` writes it at commit 4f3ff5e), in um from the macro's lower-left
corner.

| Pin | Direction | Level | Layer | Place (x, y) | Function |
|---|---|---|---|---|---|
| vdd | supply | 1.08 to 1.32 V | Metal3 | 337.70 to 341.93, 0 | macro supply |
| vss | ground | 0 V | Metal3 | 335.10 to 337.10, 0 | |
| en | input | CMOS | Metal4 | 333.45 to 333.85, 0 | high runs the macro, low leaves leakage only and holds `clk_out` low |
| band0, band1, band2 | input | CMOS | Metal4 | 343.23, 345.23, 347.23 (0.4 wide), 0 | binary band code (band0 is the least significant bit), a higher code lowers the frequency |
| vct | analog input | 0 to 0.8 V | Metal4 | 444.03 to 444.43, 0 | fine tuning, a higher `vct` raises the frequency |
| clk_out | output | CMOS | Metal4 | 453.52, 104.90 to 105.30 | clock to standard-cell inputs |

The SPICE order of the top cell is `vdd vss en band0 band1 band2 vct
clk_out` (spice/cartune.spice). The abstract obstructs every layer that the
macro draws, TopMetal2 included over the bias's capacitor arrays.

## Operating conditions

| Quantity | Range |
|---|---|
| Supply | 1.08 to 1.32 V |
| Junction temperature | -40 to 105 C |
| `vct` | 0 to 0.8 V, tuning range 0.1 to 0.6 V |
| Load on `clk_out` | 50 fF at most, standard-cell inputs |
| Source impedance of `vct` | the benches drive it through 10 kOhm with 2 pF on the pin |

## Using the macro

Raise `en` with the supply up. The bias starts and a driver brings the
filtered source gate to its final value. The bias then releases the ring,
which starts at full current, so `clk_out` gives its first edge 0.48 to
0.88 us after enable and its first cycle already has the final period within
a few percent. Until then, and whenever `en` is low, `clk_out` is held low;
with `en` low the macro draws leakage only.

Choose the band with the PLL open: set `vct` to 0.3 V and take the code
whose frequency lies nearest 500 MHz. Adjacent bands overlap by 9 % or more,
so a code never leaves a gap. The loop then steers `vct` to 500 MHz, where
the tuning gain is the one in the table below, and the loop filter should be
sized for it. The `vct` pin has no internal filter, so the loop filter's
noise enters the phase noise through this gain.

At ss_cold and ff_hot two codes lie almost equally far from 500 MHz at
0.3 V. In the CI run of commit f78f673 their distances differ by 1.2 and
1.6 MHz in the tuning tables, and by 0.1 and 1.5 MHz in the op500 search on
the macro extracted whole. Mismatch moves the frequency far more (ten
samples at tt need `vct` 0.255 to 0.359 V), so a part can take either code.
In the slower code (1 at ss_cold, 7 at ff_hot) `vct` settles near 0.38 V,
close to the varactor knee, where the gain is lower and falls further as
`vct` rises. The loop must stay stable with either code's gain.

| Corner | Code | Frequency at `vct` 0.3 V | `vct` for 500 MHz | Gain in the 0.1 V step that holds 500 MHz | Gain in the next step up |
|---|---|---|---|---|---|
| tt | 3 | 509.3 MHz | 0.268 V | 289 MHz/V | 235 MHz/V |
| ss_cold | 0 | 517.3 MHz | 0.249 V | 339 MHz/V | 269 MHz/V |
| ss_cold | 1 | 481.4 MHz | 0.378 V | 237 MHz/V | 71 MHz/V |
| ss_cold_bcs | 4 | 508.0 MHz | 0.268 V | 253 MHz/V | 225 MHz/V |
| ff_hot | 6 | 513.6 MHz | 0.248 V | 260 MHz/V | 217 MHz/V |
| ff_hot | 7 | 484.8 MHz | 0.379 V | 192 MHz/V | 101 MHz/V |

The table comes from the tuning tables of the same run, whose circuits and
benches are those of commit 99770a5, with `vct` interpolated linearly
between the tables' 0.1 V points. The op500 search, which follows the same
procedure, picks the first code listed at each corner, and its own `vct`
and gain in the electrical characteristics lie within 0.003 V and 2 % of
those here.

## Electrical characteristics

All figures come from the CI run of commit 99770a5 on a clean clone
(`.ci/run`, which runs `signoff run` on every configuration), at the four
corners tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, wcs passives),
ss_cold_bcs (ss, 1.08 V, -40 C, bcs passives) and ff_hot (ff, 1.32 V,
105 C, bcs passives). Each simulates the drawn bias, ring and buffer as
extracted (capacitance only), and the rows marked "macro extracted whole"
simulate the assembled macro (signoff/macro.toml).
Min and max are taken over the four corners, typical is tt. Mismatch rows
use ten fixed-seed samples at tt. `clk_out` drives four sg13g2_buf_4 inputs
and 20 fF of wire.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit |
|---|---|---|---|---|---|---|
| Frequency | band 3, `vct` 0.35 V | 432.2 | 523.5 | 646.3 | MHz | 450 to 550 at tt |
| `vct` for 500 MHz | code picked by the op500 search (tt 3, ss_cold 0, ss_cold_bcs 4, ff_hot 6) | 0.246 | 0.267 | 0.267 | V | 0.2 to 0.5 |
| `vct` for 500 MHz, mismatch | ten samples at tt | 0.255 | | 0.359 | V | 0.2 to 0.5 |
| `vct` for 500 MHz, macro extracted whole | code picked by its own search, the same as above | 0.246 | 0.266 | 0.268 | V | 0.2 to 0.5 (own row) |
| Fine tuning span | `vct` 0.1 to 0.6 V, worst band | 13.76 | 14.98 | 16.33 | % | 10 or more |
| Band overlap | `vct` 0.1 to 0.6 V, worst pair | 9.15 | 10.05 | 11.17 | % | 2 or more |
| Tuning gain | at 500 MHz in the code the op500 search picks, over `vct` ±20 mV | 253.7 | 290.5 | 333.2 | MHz/V | |
| Supply pushing | 1.08 to 1.32 V at fixed band and `vct` | 0.82 | 0.82 | 2.07 | % | 4 at most |
| Supply ripple sensitivity | 5 mV peak at 5 MHz on vdd | 3.52 | 4.83 | 31.5 | %/V | 40 at most, 6.5 at tt and ff_hot (own rows) |
| Power | 500 MHz | 0.544 | 0.709 | 0.970 | mW | 0.8 at most, tt |
| Supply current, running | band 3, `vct` 0.35 V | 500 | 594 | 748 | uA | |
| Supply current, disabled | `en` low | 0.0024 | 0.055 | 2.10 | uA | 5 at most (own row) |
| Largest voltage between two device terminals | 500 MHz point, macro extracted whole | 1.138 | 1.247 | 1.364 | V | 1.6 at most (own row) |
| Largest voltage between two device terminals | 500 MHz point, ss and ff at -40 C and 1.32 V | 1.362 | | 1.375 | V | 1.6 at most (own row) |
| Output swing | share of vdd | 101.7 | 103.1 | 105.2 | % | 90 or more |
| Duty cycle | band 3, `vct` 0.35 V | 48.4 | 49.1 | 49.5 | % | |
| Rise time, 10 to 90 % | at the load | 90.0 | 105.5 | 139.1 | ps | |
| Fall time, 90 to 10 % | at the load | 161.5 | 179.0 | 258.9 | ps | |
| First clock edge after enable | full swing from the first cycle | 0.480 | 0.595 | 0.885 | us | 2 at most |
| First high pulse of `clk_out` | after enable | 0.74 | 0.85 | 0.85 | ns | 2 at most (own row) |
| Settling from enable | period within 2 % | 0.480 | 0.686 | 1.072 | us | 2 at most (own row) |
| First clock edge, mismatch | ten samples | 0.578 | | 0.607 | us | 2 at most (own row) |
| First high pulse, mismatch | ten samples | 0.81 | | 0.87 | ns | 2 at most (own row) |
| Settling from enable, mismatch | period within 2 %, ten samples | 0.580 | | 0.779 | us | 2 at most (own row) |
| Bias settling from a supply ramp | 1 us and 20 us ramps, `en` high | 0.015 | 0.015 | 0.568 | us | 2 at most |
| Bias settling from a supply ramp | ff, 105 C, 1.08 V | | | 0.840 | us | 2 at most (own row) |
| Phase noise, estimate | 1 MHz offset from 500 MHz | -103.8 | -102.7 | -102.2 | dBc/Hz | -93 at most, -100 at tt (stretch) |
| Figure of merit, estimate | on macro power | -159.0 | -158.2 | -157.2 | dBc/Hz | -157 at tt (stretch) |
| Model frequency error | held-out points, tt | | 0.30 | | % | 3 at most |

The frequency at band 3 and `vct` 0.35 V spreads from 432 to 646 MHz over
the corners, and the bands bring 500 MHz back into the tuning range at each
of them. Power above 0.8 mW at ff_hot is allowed, because the limit applies
at tt. The buffer's output stage is skewed so that it rests low, which
slows its falling edge.

### Tuning gain of each band

Slope between `vct` 0.2 and 0.4 V, in MHz/V, from the tuning tables of the
same run.

| Band | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt | 408 | 348 | 300 | 262 | 231 | 206 | 184 | 167 |
| ss_cold | 304 | 266 | 232 | 208 | 183 | 165 | 147 | 133 |
| ss_cold_bcs | 406 | 347 | 307 | 268 | 239 | 212 | 193 | 174 |
| ff_hot | 564 | 474 | 404 | 350 | 306 | 270 | 239 | 212 |

The varactors stop tuning near `vct` 0.5 V (0.4 V at ss_cold, read on the
0.1 V grid of the tuning table), so the flat part of each curve above it is
not usable range.

![Tuning at tt](tuning_tt.png)

![Tuning at the corner with the smallest fine span](tuning_worst.png)

## Phase noise

ngspice has no periodic noise analysis, so the phase noise is an estimate.
The `pnoise` bench measures the impulse sensitivity function (ISF) by
injecting charge into ring node 1 and into the rail at 32 phases, and weights
every device's noise from `.noise` at frozen operating points along the cycle
by the ISF of the nodes it drives. The method follows Hajimiri and Lee,
"A general theory of phase noise in electrical oscillators" (sections on the
impulse sensitivity function and on cyclostationary noise). The figures below
are at 500 MHz, in the band that the search chose at each corner, from the
same run.

| Path (dBc/Hz at 1 MHz) | tt | ss_cold | ss_cold_bcs | ff_hot |
|---|---|---|---|---|
| Ring devices | -107.9 | -109.0 | -108.4 | -106.9 |
| Current source | -104.5 | -103.4 | -106.1 | -105.9 |
| Bias and filters | -116.1 | -117.3 | -116.3 | -114.5 |
| Buffer | -175.4 | -173.0 | -178.4 | -177.1 |
| Macro noise on `vct` | -164.3 | -166.8 | -168.7 | -159.5 |
| Total | -102.7 | -102.2 | -103.8 | -103.0 |

The loop filter's resistors and the bench's drivers are not counted, because
their noise belongs to the PLL. The current source and the ring devices carry
most of the noise at every corner. Since the ring source runs with a wider
drain-source voltage (see Supply ripple), its own noise is about 1 dB higher
and the bias's noise reaches the ring about 6 dB lower than before, so the
total moved by less than 0.5 dB.

![ISF of node 1 and of the rail](isf.png)

## Supply ripple

The buck converters on the same chip leave ripple on vdd at their switching
frequency of 1 to 5 MHz and its harmonics. The ripple modulates the
frequency, which puts a sideband on each side of the carrier at the ripple
frequency and gives the PWM counters a deterministic jitter. The `ripple`
bench finds the 500 MHz point as `op500` does, puts a 5 mV peak sine on the
macro's vdd (the standard cells' supply stays clean), and fits the period of
every cycle of `clk_out` over two ripple periods to a mean, a slow drift
and a sine and cosine at the ripple frequency. The table gives the peak
deviation per volt of ripple at 5 MHz from the CI run of commit 99770a5,
and the sidebands that a 10 mV peak-to-peak ripple gives
(20 log(deviation / 2 f_ripple)).

| Corner | Band | Deviation for 5 mV peak | Per volt of ripple | Sidebands, 10 mV peak to peak | Phase against the ripple |
|---|---|---|---|---|---|
| tt | 3 | 120.9 kHz | 4.83 %/V | -38.4 dBc | 31 deg |
| ss_cold | 0 | 264.2 kHz | 10.6 %/V | -31.6 dBc | 29 deg |
| ss_cold_bcs | 4 | 789.1 kHz | 31.5 %/V | -22.1 dBc | 9 deg |
| ff_hot | 6 | 88.4 kHz | 3.52 %/V | -41.1 dBc | 31 deg |

The frequency rises with vdd at every corner. For the same deviation a
lower ripple frequency gives larger sidebands, by 14 dB at 1 MHz. At
ss_cold_bcs the ring source and its cascode share only 0.27 V at 600 uA and
neither is saturated, so that corner is far worse than the others. Filter
vdd locally or keep the converter's ripple low where the macro must run
cold with bcs passives.

`make ripple` sweeps the ripple frequency at one corner. The table and the
plot come from `make ripple` of commit af078b6 at tt and at ss_cold_bcs, the
worst corner, on the drawn leaves with merged fingers, with three ripple
periods from 0.5 MHz up, two at 0.2 MHz and one at 0.1 MHz.

| Ripple frequency (MHz) | 0.1 | 0.2 | 0.5 | 1 | 2 | 5 | 10 |
|---|---|---|---|---|---|---|---|
| tt, %/V | 3.95 | 4.07 | 4.21 | 4.24 | 4.29 | 4.85 | 6.30 |
| tt, phase (deg) | -2 | 3 | 5 | 7 | 13 | 29 | 45 |
| ss_cold_bcs, %/V | 31.5 | 30.8 | 31.1 | 31.1 | 31.1 | 31.6 | 33.0 |
| ss_cold_bcs, phase (deg) | -3 | 0 | 1 | 2 | 4 | 9 | 17 |

Below 2 MHz the sensitivity is flat and nearly in phase with the ripple.
Above 2 MHz a share that leads the ripple grows (45 degrees at 10 MHz at
tt), as a capacitive coupling would give; its path was not traced. The
static pushing at tt (0.82 % over 0.24 V, 3.4 %/V) is lower than the
0.1 MHz figure, because below the filters' corners (about 4 kHz on `pgate`
and 40 kHz on `pcas`) the source's gates follow the bias, which corrects part
of the change.

![Supply ripple sensitivity against ripple frequency](ripple.png)

## Start-up

![Start-up after enable](startup.png)

After `en` rises, `clk_out` stays low while the bias starts and its driver
brings `pgate` to its final value. The bias then releases the ring, and the
first edge of `clk_out` comes 0.59 us after enable at tt (0.88 us at
ss_cold). The first cycle runs at full current, so its high pulse lasts
0.85 ns. The period is within 2 % of its final value 0.69 us after enable
at tt and 1.07 us at ss_cold, as the bias's cascode filter settles.

## Model

`model/cartune.sv` is a timed real-number SystemVerilog model with the
macro's pins (no supplies, `vct` as a `real`). Its frequency is
f = K / (C0 + C_UNIT * band + C_var(vct)), with C_var a cubic below the
varactor knee and flat above it, and every half period carries Gaussian
jitter of half the per-period variance that the phase-noise estimate gives.
`model/cartune_params.svh` holds the values fitted to the tt tuning table of
the run named in its first line, with the run's phase noise and the first
rising edge of `clk_out` after enable. The model bench compares the model
with the extracted transistors at `vct` 0.25 and 0.45 V in every band,
points that the fit did not use. The committed parameters are fitted to the
sign-off run of commit aabfb64. In the CI run of commit 99770a5 their
largest error is 0.30 %.

| Model parameter | Value |
|---|---|
| Band 0 frequency above the knee (`K`) | 692.3 MHz |
| One band step (`C_UNIT`) | 0.0918 of C0 |
| Varactor knee (`KNEE`) | 0.51 V |
| Phase noise at 1 MHz (`L_DBC`) | -102.7 dBc/Hz |
| First rising edge after enable (`T_START`) | 0.595 us |

## Layout

![cartune layout](cartune.png)

| Cell | Size | Drawn by |
|---|---|---|
| cartune (macro) | 453.52 um x 226.38 um | layout/cartune.tcl |
| cartune_bias | 331.84 um x 226.12 um | layout/bias.tcl |
| cartune_ring | 115.16 um x 50.62 um | layout/ring.tcl |
| cartune_buf | 15.31 um x 43.02 um | layout/buf.tcl |

Every cell passes signoff's DRC and LVS, and the macro's LEF passes
signoff's check (signoff/macro.toml). In the extraction of the assembled
macro the five ring nodes carry 13.81 to 14.89 fF of wiring each (budget
15 fF), and `vrail` 54.5 fF.

## Logic

The macro has no logic. Band and enable are decoded by transistor drivers
inside the cells, so no synthesis flow, logic bench or logic fault applies.

## Limits of these figures

- The phase noise and the figure of merit are estimates, not a periodic
  noise analysis.
- The extraction holds capacitance only. Wire and contact resistance is not
  simulated; the drop in the ring's vdd feed was computed by hand from the
  drawn geometry (0.02 mV between the bias's diode and the ring source).
- The whole-macro rows simulate the three leaves, each extracted alone, with
  identical parallel fingers merged. Wiring between the leaves is simulated
  only in the assembled macro's own rows (`vct` for 500 MHz and the device
  voltages).
- CI runs two crossings of the corners, the bias start-up at ff, 105 C and
  1.08 V, and the device voltages at ss and ff at -40 C and 1.32 V. The
  other crossings (ff with wcs passives, sf and fs) were run once by hand
  and are recorded in the design notes.
- Mismatch was simulated at tt only, in ten samples. With merged fingers the
  kit's width and length spread falls on the whole group at once.
- The device voltage rows read the run at the 500 MHz point from 20 to 45 ns,
  after the ring has settled. The transient after enable is not part of
  them. Every device is held to the 1.6 V rating of the sg13_lv devices,
  capacitors and resistors included.

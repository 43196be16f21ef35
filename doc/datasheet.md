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
which starts at full current, so `clk_out` gives its first edge 0.47 to
0.86 us after enable and its first cycle already has the final period within
a few percent. Until then, and whenever `en` is low, `clk_out` is held low;
with `en` low the macro draws leakage only.

Choose the band with the PLL open: set `vct` to 0.3 V and take the code
whose frequency lies nearest 500 MHz. The loop then steers `vct`, which
lands between 0.26 and 0.36 V at the four corners. Adjacent bands overlap by
9 % or more, so a code never leaves a gap. The tuning gain at 500 MHz is
193 to 330 MHz/V, and the loop filter should take it from the table below.
The `vct` pin has no internal filter, so the loop filter's noise enters the
phase noise through this gain.

## Electrical characteristics

All figures come from the sign-off run (`make test`, which runs `signoff
run signoff/cartune.toml`) of commit 6e3719c, at the four corners tt (1.2 V,
27 C), ss_cold (ss, 1.08 V, -40 C, wcs passives), ss_cold_bcs (ss, 1.08 V,
-40 C, bcs passives) and ff_hot (ff, 1.32 V, 105 C, bcs passives). Each
simulates the drawn bias, ring and buffer as extracted (capacitance only).
Min and max are taken over the four corners, typical is tt. Mismatch rows
use ten fixed-seed samples at tt. `clk_out` drives four sg13g2_buf_4 inputs
and 20 fF of wire.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit |
|---|---|---|---|---|---|---|
| Frequency | band 3, `vct` 0.35 V | 428.1 | 524.0 | 650.4 | MHz | 450 to 550 at tt |
| `vct` for 500 MHz | band chosen at the corner | 0.262 | 0.265 | 0.358 | V | 0.2 to 0.5 |
| `vct` for 500 MHz, mismatch | ten samples at tt | 0.244 | | 0.294 | V | 0.2 to 0.5 |
| `vct` for 500 MHz, macro extracted whole | band chosen at the corner | 0.262 | 0.265 | 0.358 | V | 0.2 to 0.5 (own row) |
| Fine tuning span | `vct` 0.1 to 0.6 V, worst band | 13.74 | 14.96 | 16.37 | % | 10 or more |
| Band overlap | `vct` 0.1 to 0.6 V, worst pair | 9.11 | 10.02 | 11.18 | % | 2 or more |
| Tuning gain | at 500 MHz | 192.9 | 292.6 | 329.6 | MHz/V | |
| Supply pushing | 1.08 to 1.32 V at fixed band and `vct` | 1.61 | 1.61 | 2.74 | % | 4 at most |
| Power | 500 MHz | 0.539 | 0.710 | 0.978 | mW | 0.8 at most, tt |
| Supply current, running | 500 MHz | 499 | 592 | 741 | uA | |
| Supply current, disabled | `en` low | 0.0015 | 0.054 | 2.09 | uA | 5 at most (own row) |
| Output swing | share of vdd | 101.7 | 103.1 | 105.1 | % | 90 or more |
| Duty cycle | band 3, `vct` 0.35 V | 48.4 | 49.1 | 49.6 | % | |
| Rise time, 10 to 90 % | at the load | 91.7 | 106.8 | 140.4 | ps | |
| Fall time, 90 to 10 % | at the load | 169.4 | 184.3 | 263.9 | ps | |
| First clock edge after enable | full swing from the first cycle | 0.468 | 0.580 | 0.855 | us | 2 at most |
| First high pulse of `clk_out` | after enable | 0.74 | 0.88 | 0.88 | ns | 2 at most (own row) |
| Settling from enable | period within 2 % | 0.537 | 0.733 | 1.046 | us | 2 at most (own row) |
| First clock edge, mismatch | ten samples | 0.567 | | 0.585 | us | 2 at most (own row) |
| First high pulse, mismatch | ten samples | 0.85 | | 0.90 | ns | 2 at most (own row) |
| Settling from enable, mismatch | period within 2 %, ten samples | 0.664 | | 0.787 | us | 2 at most (own row) |
| Bias settling from a supply ramp | 1 us and 20 us ramps, `en` high | 0.025 | 0.025 | 0.964 | us | 2 at most |
| Bias settling from a supply ramp | ff, 105 C, 1.08 V | | | 1.053 | us | 2 at most (own row) |
| Phase noise, estimate | 1 MHz offset from 500 MHz | -103.4 | -102.6 | -102.3 | dBc/Hz | -93 at most, -100 at tt (stretch) |
| Figure of merit, estimate | on macro power | -158.9 | -158.1 | -156.9 | dBc/Hz | -157 at tt (stretch) |
| Model frequency error | held-out points, tt | | 0.61 | | % | 3 at most |

The frequency at band 3 and `vct` 0.35 V spreads from 428 to 650 MHz over
the corners, and the bands bring 500 MHz back into the tuning range at each
of them. Power above 0.8 mW at ff_hot is allowed, because the limit applies
at tt. The buffer's output stage is skewed so that it rests low, which
slows its falling edge.

### Tuning gain of each band

Slope between `vct` 0.2 and 0.4 V, in MHz/V, from the tuning tables of the
same run.

| Band | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt | 406 | 349 | 299 | 262 | 231 | 206 | 184 | 167 |
| ss_cold | 301 | 261 | 229 | 206 | 180 | 162 | 145 | 132 |
| ss_cold_bcs | 406 | 347 | 301 | 266 | 237 | 210 | 191 | 173 |
| ff_hot | 567 | 476 | 408 | 354 | 308 | 272 | 240 | 214 |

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
| Ring devices | -107.7 | -108.7 | -108.5 | -106.9 |
| Current source | -105.4 | -104.2 | -106.8 | -106.7 |
| Bias and filters | -110.6 | -110.9 | -109.5 | -109.3 |
| Buffer | -175.5 | -172.9 | -178.4 | -177.3 |
| Macro noise on `vct` | -164.2 | -167.1 | -169.3 | -165.8 |
| Total | -102.6 | -102.3 | -103.4 | -102.7 |

The loop filter's resistors and the bench's drivers are not counted, because
their noise belongs to the PLL. The current source and the ring devices carry
most of the noise at every corner.

![ISF of node 1 and of the rail](isf.png)

## Start-up

![Start-up after enable](startup.png)

After `en` rises, `clk_out` stays low while the bias starts and its driver
brings `pgate` to its final value. The bias then releases the ring, and the
first edge of `clk_out` comes 0.58 us after enable at tt (0.86 us at
ss_cold). The first cycle runs at full current, so its high pulse lasts
0.88 ns. The period is within 2 % of its final value 0.73 us after enable
at tt and 1.05 us at ss_cold, as the bias's cascode filter settles.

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
points that the fit did not use. In the sign-off run of commit 6e3719c the
largest error is 0.61 %, with the parameters of the run before. The committed
parameters are fitted to that run.

| Model parameter | Value |
|---|---|
| Band 0 frequency above the knee (`K`) | 692.5 MHz |
| One band step (`C_UNIT`) | 0.0918 of C0 |
| Varactor knee (`KNEE`) | 0.51 V |
| Phase noise at 1 MHz (`L_DBC`) | -102.6 dBc/Hz |
| First rising edge after enable (`T_START`) | 0.580 us |

## Layout

![cartune layout](cartune.png)

| Cell | Size | Drawn by |
|---|---|---|
| cartune (macro) | 453.52 um x 226.38 um | layout/cartune.tcl |
| cartune_bias | 331.84 um x 226.12 um | layout/bias.tcl |
| cartune_ring | 115.16 um x 45.52 um | layout/ring.tcl |
| cartune_buf | 15.31 um x 43.02 um | layout/buf.tcl |

Every cell passes signoff's DRC and LVS, and the macro's LEF passes
signoff's check (signoff/macro.toml). In the extraction of the assembled
macro the five ring nodes carry 13.82 to 14.90 fF of wiring each (budget
15 fF), and `vrail` 54.4 fF.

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
  only in the assembled macro's own row (`vct` for 500 MHz).
- In the run named above the benches' standard-cell driver and loads were
  simulated from the kit's netlist; they now take the kit's layout.
- The crossings of the corners (ff at 105 C and 1.08 V, ff with wcs
  passives, sf and fs) were run once by hand and are recorded in the design
  notes, not in CI.
- Mismatch was simulated at tt only, in ten samples. With merged fingers the
  kit's width and length spread falls on the whole group at once.

# cartune ring VCO macro

cartune is a ring VCO hard macro for IHP SG13G2 (sg13_lv devices, 1.2 V)
that clocks a PLL at 500 MHz. A five-stage inverter ring runs from a
500 uA PMOS cascode current source. The ring is tuned finely by `vct`
through inversion-mode varactors on every node, and coarsely by a 3-bit band
code that switches binary-weighted varactor banks. A beta-multiplier bias
with a 2 MOhm, 20 pF filter sets the ring current, and an AC-coupled
self-biased buffer turns ring node 1 into a full-swing clock for
standard-cell inputs.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 1.08 to 1.32 V | macro supply |
| vss | ground | 0 V | |
| en | input | CMOS | high runs the macro, low leaves leakage only and holds `clk_out` low |
| band0, band1, band2 | input | CMOS | binary band code (band0 is the least significant bit), a higher code lowers the frequency |
| vct | analog input | 0 to 0.8 V | fine tuning, a higher `vct` raises the frequency |
| clk_out | output | CMOS | clock to standard-cell inputs |

The SPICE order of the top cell is `vdd vss en band0 band1 band2 vct
clk_out` (spice/cartune.spice).

## Operating conditions

| Quantity | Range |
|---|---|
| Supply | 1.08 to 1.32 V |
| Junction temperature | -40 to 105 C |
| `vct` | 0 to 0.8 V, tuning range 0.1 to 0.6 V |
| Load on `clk_out` | 50 fF at most, standard-cell inputs |
| Source impedance of `vct` | the benches drive it through 10 kOhm with 2 pF on the pin |

## Using the macro

Raise `en` with the supply up. The bias starts, a bypass switch charges the
filter quickly, and the ring reaches full swing within 0.4 us at every
corner. While `en` is low, `clk_out` is held low and the macro draws
leakage only.

Choose the band with the PLL open: set `vct` to 0.3 V and take the code
whose frequency lies nearest 500 MHz. The loop then steers `vct`, which
lands between 0.25 and 0.34 V at the four corners. Adjacent bands overlap by
9 % or more, so a code never leaves a gap. The tuning gain at 500 MHz is
212 to 336 MHz/V, and the loop filter should take it from the table below.
The `vct` pin has no internal filter, so the loop filter's noise enters the
phase noise through this gain.

## Electrical characteristics

All figures come from the clean-clone CI run of commit 43f4ff7 (`bash
.ci/run`, which runs `signoff run signoff/cartune.toml`), at the four corners tt (1.2 V, 27 C), ss_cold (ss,
1.08 V, -40 C, wcs passives), ss_cold_bcs (ss, 1.08 V, -40 C, bcs passives)
and ff_hot (ff, 1.32 V, 105 C, bcs passives). Each simulates the drawn ring
core as extracted (capacitance only) with the bias and buffer schematics,
which are not drawn. Min and max are taken over the four corners, typical is
tt. Mismatch rows use ten fixed-seed samples at tt. `clk_out` drives four
sg13g2_buf_4 inputs and 20 fF of wire.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit |
|---|---|---|---|---|---|---|
| Frequency | band 3, `vct` 0.35 V | 426.9 | 525.2 | 656.3 | MHz | 450 to 550 at tt |
| `vct` for 500 MHz | band chosen at the corner | 0.256 | 0.256 | 0.331 | V | 0.2 to 0.5 |
| `vct` for 500 MHz, mismatch | ten samples at tt | 0.248 | | 0.373 | V | 0.2 to 0.5 |
| Fine tuning span | `vct` 0.1 to 0.6 V, worst band | 13.75 | 14.94 | 16.41 | % | 10 or more |
| Band overlap | `vct` 0.1 to 0.6 V, worst pair | 9.19 | 10.01 | 11.22 | % | 2 or more |
| Tuning gain | at 500 MHz | 212.2 | 296.4 | 335.5 | MHz/V | |
| Supply pushing | 1.08 to 1.32 V at fixed band and `vct` | 1.58 | 1.58 | 2.75 | % | 4 at most |
| Power | 500 MHz | 0.531 | 0.702 | 0.973 | mW | 0.8 at most, tt |
| Supply current, running | band 3, `vct` 0.35 V | 487.0 | 588.8 | 750.5 | uA | |
| Supply current, disabled | `en` low | 0.0015 | 0.053 | 2.08 | uA | 5 at most (own row) |
| Output swing | share of vdd | 101.8 | 103.3 | 105.6 | % | 90 or more |
| Duty cycle | band 3, `vct` 0.35 V | 51.1 | 51.3 | 52.2 | % | |
| Rise time, 10 to 90 % | at the load | 94.1 | 116.4 | 148.9 | ps | |
| Fall time, 90 to 10 % | at the load | 95.9 | 105.8 | 138.3 | ps | |
| Start-up from enable | full swing | 0.154 | 0.188 | 0.386 | us | 2 at most |
| Settling from enable | period within 2 % | 0.252 | 0.307 | 0.572 | us | 2 at most (own row) |
| Start-up from enable, mismatch | full swing, ten samples | 0.186 | | 0.190 | us | 2 at most (own row) |
| Settling from enable, mismatch | period within 2 %, ten samples | 0.284 | | 0.338 | us | 2 at most (own row) |
| Bias settling from a supply ramp | 1 us and 20 us ramps, `en` high | 0 | 0 | 1.058 | us | 2 at most |
| Bias settling from a supply ramp | ff, 105 C, 1.08 V | | | 0.923 | us | 2 at most (own row) |
| Phase noise, estimate | 1 MHz offset from 500 MHz | -103.4 | -102.6 | -102.3 | dBc/Hz | -93 at most, -100 at tt (stretch) |
| Figure of merit, estimate | on macro power | -159.0 | -158.1 | -156.9 | dBc/Hz | -157 at tt (stretch) |
| Model frequency error | held-out points, tt | | 0.25 | | % | 3 at most |

The frequency at band 3 and `vct` 0.35 V spreads from 427 to 656 MHz over
the corners, and the bands bring 500 MHz back into the tuning range at each
of them. Power above 0.8 mW at ff_hot is allowed, because the limit applies
at tt.

### Tuning gain of each band

Slope between `vct` 0.2 and 0.4 V, in MHz/V, from the tuning tables of the
same run.

| Band | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt | 412 | 350 | 302 | 263 | 232 | 207 | 185 | 167 |
| ss_cold | 303 | 264 | 230 | 205 | 180 | 161 | 146 | 132 |
| ss_cold_bcs | 407 | 358 | 307 | 269 | 238 | 214 | 192 | 175 |
| ff_hot | 565 | 481 | 411 | 357 | 308 | 271 | 242 | 216 |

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
| Ring devices | -107.6 | -108.7 | -108.5 | -106.9 |
| Current source | -105.4 | -104.3 | -107.0 | -106.9 |
| Bias and filters | -110.5 | -110.9 | -109.6 | -109.3 |
| Buffer | -175.8 | -172.9 | -178.6 | -178.0 |
| Macro noise on `vct` | -163.9 | -166.9 | -168.8 | -164.1 |
| Total | -102.6 | -102.3 | -103.4 | -102.8 |

The loop filter's resistors and the bench's drivers are not counted, because
their noise belongs to the PLL. The current source and the ring devices carry
most of the noise at every corner.

![ISF of node 1 and of the rail](isf.png)

## Start-up

![Start-up after enable](startup.png)

After `en` rises, `clk_out` first goes high while the bias and the buffer's
self-biased input settle, and the clock appears about 0.13 us after enable
at tt.
The period is within 2 % of its final value 0.31 us after enable at tt and
0.57 us at ss_cold.

## Model

`model/cartune.sv` is a timed real-number SystemVerilog model with the
macro's pins (no supplies, `vct` as a `real`). Its frequency is
f = K / (C0 + C_UNIT * band + C_var(vct)), with C_var a cubic below the
varactor knee and flat above it, and every half period carries Gaussian
jitter of half the per-period variance that the phase-noise estimate gives.
`model/cartune_params.svh` holds the values fitted to the tt tuning table of
the run named in its first line, with the run's phase noise and start-up
time. The model bench compares the model with the extracted transistors at
`vct` 0.25 and 0.45 V in every band, points that the fit did not use. In the
CI run of commit 43f4ff7 the largest error is 0.25 %.

| Model parameter | Value |
|---|---|
| Band 0 frequency above the knee (`K`) | 695.2 MHz |
| One band step (`C_UNIT`) | 0.0918 of C0 |
| Varactor knee (`KNEE`) | 0.51 V |
| Phase noise at 1 MHz (`L_DBC`) | -102.6 dBc/Hz |
| Start-up after enable (`T_START`) | 0.188 us |

## Layout

![cartune_ring layout](cartune_ring.png)

Only the ring core (cartune_ring) is drawn. It measures 113.36 um by
45.52 um, passes signoff's DRC and LVS (signoff/ring.toml), and each ring
node carries 13.7 to 14.8 fF of wiring in its extraction in the CI run of
commit 43f4ff7. The bias and the
buffer are schematics, so the whole macro has no layout yet.

## Logic

The macro has no logic. Band and enable are decoded by transistor drivers
inside the cells, so no synthesis flow, logic bench or logic fault applies.

## Limits of these figures

- The phase noise and the figure of merit are estimates, not a periodic
  noise analysis.
- The extraction holds capacitance only. Wire and contact resistance of the
  ring core is not simulated.
- The bias and buffer are simulated from their schematics, without wiring.
- The crossings of the corners (ff at 105 C and 1.08 V, ff with wcs
  passives, sf and fs) were run once by hand and are recorded in the design
  notes, not in CI.
- Mismatch was simulated at tt only, in ten samples.

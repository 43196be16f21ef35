# cartune

cartune is a ring VCO hard macro for IHP SG13G2 (sg13_lv devices, 1.2 V) that
clocks a PLL at 500 MHz in a power-management chip. Its main figure is phase
noise at 1 MHz offset. The core is a five-stage single-ended inverter ring
whose rail is starved by a PMOS cascode current source. Every ring node
carries an inversion-mode (IMOS) varactor for fine tuning by `vct`, and three
binary-weighted IMOS banks selected by `band0..band2` cover the process
spread. A beta-multiplier bias with an rsil resistor sets the 500 uA ring
current through a 2 MOhm, 20 pF filter, and an AC-coupled self-biased buffer
turns node 1 into a full-swing clock.

```
 en ──────────┬──────────────────────┬───────────────────────┐
        ┌─────┴──────┐ pgate  ┌──────┴──────────────┐  tap  ┌─┴────────────┐
        │cartune_bias├───────►│ cartune_ring (core) ├──────►│ cartune_buf  ├──► clk_out
        │ beta mult. │ pcas   │ cascode source,     │       │ cmim coupling│
        │ rsil, start├───────►│ 5 stages + varactors│       │ self-biased  │
        │ rhigh+cmim │        │ 3 banks, drivers    │       │ inverters    │
        └────────────┘        └──▲──────────▲───────┘       └──────────────┘
                           vct ──┘  band0..2┘
```

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | one supply |
| en | input | CMOS | high runs the macro, low leaves leakage only and holds `clk_out` low |
| band0..band2 | input | CMOS | binary band code, a higher code lowers the frequency |
| vct | analog input | 0 to 0.8 V | fine tuning, a higher `vct` raises the frequency |
| clk_out | output | CMOS | clock to standard-cell inputs, 50 fF at most |

The SPICE order is `vdd vss en band0 band1 band2 vct clk_out` (spice/cartune.spice).

## Results

The datasheet (doc/datasheet.md) gives every figure at the four corners, the
tuning gain of each band, the phase-noise paths, the plots and the model. The
table below comes from the clean-clone CI run (`bash .ci/run`, which runs
`signoff run` on every configuration) of commit 43f4ff7, at the four locked
corners tt (1.2 V, 27 C),
ss_cold (ss, 1.08 V, -40 C, wcs passives), ss_cold_bcs (ss, 1.08 V, -40 C,
bcs passives) and ff_hot (ff, 1.32 V, 105 C, bcs passives). Every row
simulates the drawn ring core as extracted by signoff (capacitance only) with
the bias and buffer schematics, which are not drawn. Mismatch rows use ten
fixed-seed samples at tt. The phase noise is an estimate (see below). Both
configurations end in SIGNOFF PASS, both planted circuit faults and the
planted layout fault are caught, and the whole run took 28.5 minutes on
8 cores.

| Row | Limit | tt | Worst (corner) | Status |
|---|---|---|---|---|
| Vct for 500 MHz, band chosen at each corner | 0.2 to 0.5 V | 0.256 V (band 3) | 0.256 V (tt, band 3) to 0.331 V (ff_hot, band 7) | met |
| Vct for 500 MHz, 10 mismatch samples at tt | 0.2 to 0.5 V | 0.248 to 0.373 V | 0.248 V (sample 10) | met |
| Fine tuning span, worst band | at least 10 % | 14.94 % | 13.75 % (ss_cold) | met |
| Overlap of adjacent bands, worst pair | at least 2 % | 10.01 % | 9.19 % (ss_cold) | met |
| Phase noise at 1 MHz (estimate) | at most -93 dBc/Hz | -102.6 dBc/Hz | -102.3 dBc/Hz (ss_cold) | met |
| Supply pushing, 1.08 to 1.32 V | at most 4 % | 1.58 % | 2.75 % (ss_cold_bcs) | met |
| Full swing after enable | at most 2 us | 0.188 us | 0.386 us (ss_cold) | met |
| Macro power at 500 MHz, tt | at most 0.8 mW | 0.702 mW | | met |
| Frequency at band 3, vct 0.35 V, tt | 450 to 550 MHz | 525.2 MHz | | met |
| Output swing at the load | at least 90 % of vdd | 103.3 % | 101.8 % (ff_hot) | met |
| Bias settling after a supply ramp | at most 2 us | 0 us | 1.058 us (ff_hot) | met |
| Model frequency error at held-out points, tt | at most 3 % | 0.25 % | | met |
| Bias settling at ff, 105 C, 1.08 V (own row) | at most 2 us | | 0.923 us | met |
| Supply current with en low (own row) | at most 5 uA | 0.053 uA | 2.08 uA (ff_hot) | met |
| Period within 2 % after enable (own row) | at most 2 us | 0.307 us | 0.572 us (ss_cold) | met |
| Full swing after enable, 10 samples at tt (own row) | at most 2 us | 0.186 to 0.190 us | 0.190 us (sample 4) | met |
| Period within 2 % after enable, 10 samples at tt (own row) | at most 2 us | 0.284 to 0.338 us | 0.338 us (sample 4) | met |
| Phase noise that the model holds (own row, goal within 0.5 dB of pnoise) | at most -93 dBc/Hz | -102.6 dBc/Hz | | met, difference 0 dB |
| Start-up time that the model holds (own row, goal within 10 % of startup) | at most 2 us | 0.188 us | | met, difference 0 % |
| Drawn ring alone, swing of node 1 (own row, signoff/ring.toml) | at least 0.5 V | 0.771 V | 0.644 V (ff_hot) | met |
| Phase noise at 1 MHz, tt (stretch) | at most -100 dBc/Hz | -102.6 dBc/Hz | | met (stretch) |
| Figure of merit, tt (stretch) | at most -157 dBc/Hz | -158.1 dBc/Hz | | met (stretch) |

At typical the search in `op500` finds 500 MHz in band 3 at `vct` 0.256 V,
where the macro draws 0.702 mW. The phase-noise estimate at tt splits into
-107.6 dBc/Hz from the ring devices, -105.4 dBc/Hz from the current source and
-110.5 dBc/Hz from the bias and its filters, with a tuning gain of
296 MHz/V.

Against the schematic without wire loads (`sim` bench, schematic runs made
with `signoff sim ... --schematic` on the same schematics), extraction of
the drawn ring moves the frequency at band 3 and `vct` 0.35 V as follows.

| Corner | Schematic | Extracted ring | Shift |
|---|---|---|---|
| tt | 528.7 MHz | 525.2 MHz | -0.7 % |
| ss_cold | 433.6 MHz | 426.9 MHz | -1.5 % |
| ss_cold_bcs | 562.8 MHz | 555.9 MHz | -1.2 % |
| ff_hot | 653.9 MHz | 656.3 MHz | +0.4 % |

At ff_hot the extracted ring runs 0.4 % faster than its schematic. The
cause has not been traced.

## Drawn core

![cartune_ring layout](doc/cartune_ring.png)

The ring core is drawn by `layout/ring.tcl` in Magic with the kit's device
generators and hand-placed wiring. Its five stage tiles sit in one row in the
order 1 5 2 4 3 between two dummy tiles, so that every ring connection spans
two tiles at most. The cascode source and the band drivers sit at the left
end in their own n-well at vdd. The ring PMOS share one n-well at `vrail`,
and the dummy loads' PMOS sit in a separate vdd n-well strip along the row.
A vss guard ring surrounds the core. The cell is 113.36 um by 45.52 um
(signoff counts 5170 um^2), and signoff/ring.toml finds no DRC error and a
unique LVS match.

The wiring below is summed from signoff's extraction of the ring in the CI
run of commit 43f4ff7 (build/signoff/ring/netlists/cartune_ring.spice,
capacitance only). Every ring node is within its 15 fF budget, and the five agree within
1.11 fF. doc/notes/layout-ring-first-cut.md describes the three cuts that
brought the wiring from 27 fF down.

| Node | Wiring in the extraction |
|---|---|
| tap | 14.28 fF |
| n2 | 14.76 fF |
| n3 | 13.82 fF |
| n4 | 14.78 fF |
| n5 | 13.67 fF |
| vrail | 51.91 fF |

`make layout` also prints the margins of two kit rules that the project
measures with its own script. The figures below come from `tclsh
layout/rules.tcl` run by hand on the GDS of the same commit. They gate
nothing, because signoff's DRC judges the rules.

| Rule | Worst case | Rule value | Margin |
|---|---|---|---|
| LU.b, N+ area to a substrate tie | 5.87 um | 20 um | 14.13 um |
| Metal1 space beside a wide line | 0.52 um | 0.22 um | 0.30 um |
| Metal2 space beside a wide line | 1.60 um | 0.24 um | 1.36 um |
| Metal3 space beside a wide line | 1.46 um | 0.24 um | 1.22 um |

Metal4, Metal5 and TopMetal2 carry no pair that a wide-line rule applies to.
The script counts a pair of wide lines even where other metal lies between
them, so its figure can be smaller than a shielded check's, never larger.

The macro has no logic. The band and enable pins are decoded by transistor
drivers inside the cells, so no logic bench, OpenROAD flow or logic fault
applies.

## Getting started

You need ngspice 45, xschem, Magic, Netgen, KLayout with its Python module
(`$PYTHON_EXE`, or else `python3`), tclsh 8.6 with tcllib, Icarus Verilog 13
for the model, make, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, and
`signoff`, the project's sign-off command.
Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands in `signoff/pending`.

```
make sim
make test
```

`make sim` netlists the schematics and runs the whole macro at typical (band
3, `vct` 0.35 V), printing frequency, swing, supply current and whether it
started. `make test` runs the measurement tests and then `signoff run` on every
configuration in `signoff/`.

| Command | What it does |
|---|---|
| `make sim CORNER=tt TEMP=27 VCT=0.35 BAND=3` | whole macro at one point: `freq_mhz`, `swing_pct`, `idd_ua`, `idd_off_ua`, `duty_pct`, `rise_ps`, `fall_ps`, `started` |
| `make tune CORNER=ss TEMP=-40` | every band at `vct` 0 to 0.8 V in 0.05 V steps, table in `build/tune/` as CSV |
| `make pnoise CORNER=ff TEMP=105` | phase-noise estimate at 500 MHz and its noise paths |
| `make op500`, `make startup`, `make bias_start` | the 500 MHz search, start-up from enable, bias start-up from a supply ramp |
| `make netlist` | xschem netlists of the three leaf cells into `build/netlist/` |
| `make layout` | draws the ring core (`layout/ring.tcl` in Magic) into `build/layout/cartune_ring.gds`, runs signoff's DRC on it and prints the project's own rule margins |
| `make pex` | runs signoff's LVS and extraction of the ring core into `build/extracted/cartune_ring.spice`, then `make tune` and `make pnoise` on it |
| `make plots RUN=... RUN_NAME=...` | redraws the PNG plots in `doc/` from a finished signoff run (needs gnuplot) |
| `make model RUN=folder` | fits the SystemVerilog model to the tt tables of a signoff run (default `build/signoff/cartune/spec`) and writes `model/cartune_params.svh` |

Once `make pex` has written the extracted ring, every bench run by hand uses
it in place of the ring schematic, and says so in its first lines. `make tune`
and `make pnoise` use every core unless you set `CARTUNE_JOBS`, and `make tune`
reports each band as it finishes.

`CORNER` is the process (tt, ss, ff, sf or fs), `TEMP` is -40 to 105 C and
`VDD` is 1.08 to 1.32 V (default 1.2 V). Passives follow the process (ss with
wcs, ff with bcs, others typical) unless you give `PASSIVES=typ|bcs|wcs`. A
value out of range stops the command with one line and writes nothing.

## Phase noise

ngspice has no periodic noise analysis, so the phase noise is an estimate.
The `pnoise` bench finds the impulse sensitivity function by injecting charge
into ring node 1 and into the rail at 32 phases, and weights each device's
noise from `.noise` at frozen operating points along the cycle by the ISF
difference between the held nodes it connects. The other four nodes take node
1's ISF delayed by their place in the ring. The method follows Hajimiri and
Lee, "A general theory of phase noise in electrical oscillators" (sections on
the impulse sensitivity function and on cyclostationary noise). The loop
filter's resistors are noiseless in this bench because their noise belongs to
the PLL, which gets the tuning gain (`kvco_mhz_per_v`) instead.

## Model

`model/cartune.sv` is a timed real-number model of the macro for digital
simulation. It has the macro's pins without the supplies, and `vct` is a
`real`. Its frequency follows the ring's physical form

f = K / (C0 + C_UNIT * band + C_var(vct))

where C_var is a cubic in the depth of `vct` below the varactor knee and is
zero above it. `model/cartune_params.svh` holds the fitted values and is
included by the model. `make model` writes it from the tt tables of a signoff
run, and its first line names that run. The fit sets C0 to 1, so K is the
frequency of band 0 above the knee, and it searches the knee in 10 mV steps
for the smallest largest residual. On the committed run every table point is
met within 0.26 %, and the file lists each point against the fit.

| Parameter | Meaning |
|---|---|
| `K` | frequency with C0 alone (Hz) |
| `C0`, `C_UNIT` | fixed load and one band step, as shares of C0 |
| `C_VAR1` to `C_VAR3`, `KNEE` | varactor polynomial and its knee (V) |
| `L_DBC`, `L_OFFSET`, `F0` | phase-noise estimate, its offset and its carrier |
| `T_START` | full swing after enable at tt (s) |
| `DUTY` | high share of the period, 0.5 unless you override it |
| `SEED` | jitter seed, which the plusarg `+seed=` overrides |

Each period carries Gaussian jitter of variance SIGMA^2 = L * L_OFFSET^2 /
F0^3, which gives a 1/f^2 spectrum with the committed L. The variance is split
equally over the two half periods, because applying SIGMA^2 to each half would
raise the phase noise by 3 dB. The same seed gives the same edges.

While `en` is low, `clk_out` is 0. The first rising edge comes `T_START`
after `en` rises. A `vct` outside 0 to 0.8 V is clamped with a warning, and an
unknown `band` bit (x or z) drives `clk_out` to x, as does an unknown `en`.

To run the model at one point, compile `benches/model_point.sv` with the model
(`iverilog -g2012 -I model`) and give it `+band=`, `+vct=` and `+seed=`. It
prints `freq_mhz`, the mean over 1000 periods after start-up. From Tcl,
`::cartune::model_frequency` in `scripts/model_run.tcl` does the same and
returns hertz. `::cartune::pn_from_edges` in `scripts/measure.tcl` measures L
from a list of rising-edge times, and the model tests use it on 400000 of the
model's own edges at 40 % duty, where it must agree with `L_DBC` within
0.5 dB.

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics, the Tcl and Python scripts that type out the regular ones, and the ring's size table |
| `layout/` | the ring core's Magic script, the rhigh marker step, the rule-margin script and the layout picture script |
| `spice/` | hand-written top level |
| `benches/` | ngspice testbenches, the shared bench surroundings and the model's point bench |
| `scripts/` | Tcl measurement code, the command benches (`tune`, `pnoise`), the hand-run front end, the model fit and the model runner |
| `model/` | the SystemVerilog model and its fitted parameters |
| `tests/` | tcltest cases for the measurement code, the rule-margin script, the model fit and the model (testbenches in `tests/model/`), and the planted faults (`tests/faults/`) |
| `signoff/` | sign-off configuration, the locked limits and the list of open items |
| `doc/` | design review, the notes on design failures, and the plots with their script |

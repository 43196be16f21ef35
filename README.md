# cartune

cartune is a ring VCO hard macro for IHP SG13G2 (sg13_lv devices, 1.2 V) that
clocks a PLL at 500 MHz in a power-management chip. Its main figure is phase
noise at 1 MHz offset. The core is a five-stage single-ended inverter ring
whose rail is starved by a PMOS cascode current source. Every ring node
carries an inversion-mode (IMOS) varactor for fine tuning by `vct`, and three
binary-weighted IMOS banks selected by `band0..band2` cover the process
spread. A beta-multiplier bias with an rsil resistor sets the 500 uA ring
current through a 2 MOhm, 20 pF filter, and an AC-coupled self-biased buffer
turns node 1 into a full-swing clock. The other four nodes carry dummy
copies of the buffer's load, whose coupling plates an rhigh divider holds
at half the supply, so that every device stays within the kit's 1.6 V
rating at the 500 MHz point. After enable the bias's pgate driver
brings the source gate to its final value, and only then does the bias
release the ring (`ready`), so the first clock cycle already runs at full
current.

```
 en ──────────┬──────────────────────────────────────────────┐
        ┌─────┴──────┐ pgate  ┌─────────────────────┐  tap  ┌─┴────────────┐
        │cartune_bias├───────►│ cartune_ring (core) ├──────►│ cartune_buf  ├──► clk_out
        │ beta mult. │ pcas   │ cascode source,     │       │ cmim coupling│
        │ rsil, start├───────►│ 5 stages + varactors│       │ self-biased  │
        │ rhigh+cmim │ ready  │ 3 banks, drivers    │       │ inverters    │
        │ timers     ├───────►│ (ring enable)       │       └──────────────┘
        └────────────┘        └──▲──────────▲───────┘
                           vct ──┘  band0..2┘
```

## Pins

Every pin lies on the macro's bottom edge except `clk_out`, which leaves on
the right edge. Places are the pin shapes of build/layout/cartune.lef as
`make lef` writes it at commit 4f3ff5e, in um from the macro's lower-left
corner (the macro is 453.52 um by 226.38 um).

| Pin | Direction | Range | Layer | Place (x, y) | Function |
|---|---|---|---|---|---|
| vdd | supply | 1.08 to 1.32 V | Metal3 | 337.70 to 341.93, 0 | one supply |
| vss | supply | 0 V | Metal3 | 335.10 to 337.10, 0 | ground and substrate |
| en | input | CMOS | Metal4 | 333.45 to 333.85, 0 | high runs the macro, low leaves leakage only and holds `clk_out` low |
| band0..band2 | input | CMOS | Metal4 | 343.23, 345.23, 347.23 (0.4 wide), 0 | binary band code, a higher code lowers the frequency |
| vct | analog input | 0 to 0.8 V | Metal4 | 444.03 to 444.43, 0 | fine tuning, a higher `vct` raises the frequency |
| clk_out | output | CMOS | Metal4 | 453.52, 104.90 to 105.30 | clock to standard-cell inputs, 50 fF at most |

The SPICE order is `vdd vss en band0 band1 band2 vct clk_out` (spice/cartune.spice).
The abstract obstructs every layer up to TopMetal2 over the area that the
macro draws on it, so a chip route or stripe stays off the macro.

## Results

The datasheet (doc/datasheet.md) gives every figure at the four corners, the
tuning gain of each band, the phase-noise paths, the supply ripple, the plots
and the model. The table below comes from the CI run of commit 99770a5 on a
clean clone (`.ci/run`, which runs `make test` and so `signoff run` on every
configuration), at the four locked corners tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, wcs
passives), ss_cold_bcs (ss, 1.08 V, -40 C, bcs passives) and ff_hot (ff,
1.32 V, 105 C, bcs passives). Every row simulates the drawn bias, ring and
buffer as extracted by signoff (capacitance only), with identical parallel
fingers merged into one instance, and the benches' standard-cell driver and
loads from the kit's layout. The rows of signoff/macro.toml simulate the
assembled macro extracted whole. Mismatch rows use ten fixed-seed samples at
tt. The phase noise is an estimate (see below). All five configurations
passed every row, and both circuit faults and both layout faults were
caught. The column "Before" gives the CI run of commit c8d9aee, before the
dummy loads' far plates were held at half the supply, and for the device
voltage rows the same bench run on that design (commit ac9ddd4).

| Row | Limit | tt | Worst (corner) | Before, tt / worst | Status |
|---|---|---|---|---|---|
| Vct for 500 MHz, band chosen at each corner | 0.2 to 0.5 V | 0.267 V (band 3) | 0.246 V (ff_hot, band 6) to 0.267 V (ss_cold_bcs, band 4) | 0.266 / 0.245 to 0.267 V | met |
| Vct for 500 MHz, 10 mismatch samples at tt | 0.2 to 0.5 V | 0.255 to 0.359 V | 0.255 V (sample 8) | 0.251 to 0.362 V | met |
| Fine tuning span, worst band | at least 10 % | 14.98 % | 13.76 % (ss_cold) | 14.99 / 13.76 % | met |
| Overlap of adjacent bands, worst pair | at least 2 % | 10.05 % | 9.15 % (ss_cold) | 10.06 / 9.15 % | met |
| Phase noise at 1 MHz (estimate) | at most -93 dBc/Hz | -102.7 dBc/Hz | -102.2 dBc/Hz (ss_cold) | -102.7 / -102.2 dBc/Hz | met |
| Supply pushing, 1.08 to 1.32 V | at most 4 % | 0.82 % | 2.07 % (ss_cold_bcs) | 0.84 / 2.09 % | met |
| Full swing after enable | at most 2 us | 0.595 us | 0.885 us (ss_cold) | 0.595 / 0.885 us | met |
| Macro power at 500 MHz, tt | at most 0.8 mW | 0.709 mW | | 0.707 mW | met |
| Frequency at band 3, vct 0.35 V, tt | 450 to 550 MHz | 523.5 MHz | | 523.7 MHz | met |
| Output swing at the load | at least 90 % of vdd | 103.1 % | 101.7 % (ff_hot) | 103.1 / 101.7 % | met |
| Bias settling after a supply ramp | at most 2 us | 0.015 us | 0.568 us (ff_hot) | 0.015 / 0.568 us | met |
| Model frequency error at held-out points, tt | at most 3 % | 0.30 % | | 0.26 % | met |
| Bias settling at ff, 105 C, 1.08 V (own row) | at most 2 us | | 0.840 us | 0.840 us | met |
| Supply current with en low (own row) | at most 5 uA | 0.055 uA | 2.10 uA (ff_hot) | 0.054 / 2.09 uA | met |
| Period within 2 % after enable (own row) | at most 2 us | 0.686 us | 1.072 us (ss_cold) | 0.696 / 1.069 us | met |
| Full swing after enable, 10 samples at tt (own row) | at most 2 us | 0.578 to 0.607 us | 0.607 us (sample 3) | 0.578 to 0.606 us | met |
| Period within 2 % after enable, 10 samples at tt (own row) | at most 2 us | 0.580 to 0.779 us | 0.779 us (sample 8) | 0.578 to 0.771 us | met |
| First high pulse of clk_out after enable (own row) | at most 2 ns | 0.85 ns | 0.85 ns (tt) | 0.85 / 0.85 ns | met |
| First high pulse, 10 samples at tt (own row) | at most 2 ns | 0.81 to 0.87 ns | 0.87 ns (sample 10) | 0.82 to 0.88 ns | met |
| Supply ripple, 5 mV at 5 MHz on vdd (own row) | at most 40 %/V | 4.83 %/V | 31.5 %/V (ss_cold_bcs) | 4.92 / 31.6 %/V | met, goal of 3 %/V missed at tt, ss_cold and ss_cold_bcs |
| Supply ripple at tt and ff_hot (own row) | at most 6.5 %/V | 4.83 %/V | 4.83 %/V (tt) | 4.92 / 4.92 %/V | met |
| Phase noise that the model holds (own row, goal within 0.5 dB of pnoise) | at most -93 dBc/Hz | -102.7 dBc/Hz | | -102.7 dBc/Hz | met, difference 0.001 dB |
| First edge that the model holds (own row, goal within 10 % of startup's first rise) | at most 2 us | 0.595 us | | 0.595 us | met, difference 0.03 % |
| Drawn bias alone, copy of the ring source (own row, signoff/bias.toml) | 410 to 650 uA | 505.1 uA | 431.1 (ss_cold) to 613.3 uA (ff_hot) | the same | met |
| Drawn bias alone, settling of that copy (own row, signoff/bias.toml) | at most 1.25 us | 0.840 us | 1.164 us (ss_cold) | the same | met |
| Drawn buffer alone, swing, duty and early edges (own rows, signoff/buf.toml) | at least 90 %, 45 to 55 %, none | 100 %, 48.7 %, 0 | 100 %, 46.9 % (ss_cold_bcs), 0 | the same | met |
| Drawn ring alone, swing of node 1 (own row, signoff/ring.toml) | at least 0.5 V | 0.770 V | 0.643 V (ff_hot) | 0.770 / 0.644 V | met |
| Assembled macro extracted whole, vct for 500 MHz (own row, signoff/macro.toml) | 0.2 to 0.5 V | 0.266 V | 0.246 V (ff_hot) to 0.268 V (ss_cold_bcs) | 0.266; 0.245 to 0.268 V | met |
| Assembled macro extracted whole, largest voltage between two device terminals at 500 MHz (own row, signoff/macro.toml) | at most 1.6 V | 1.247 V | 1.364 V (ff_hot) | 1.506 / 1.584 V | met |
| The same at -40 C and 1.32 V, ss and ff (own row, signoff/macro.toml) | at most 1.6 V | | 1.375 V (ff) | 1.699 V (ss) | met |
| Phase noise at 1 MHz, tt (stretch) | at most -100 dBc/Hz | -102.7 dBc/Hz | | -102.7 dBc/Hz | met (stretch) |
| Figure of merit, tt (stretch) | at most -157 dBc/Hz | -158.2 dBc/Hz | | -158.2 dBc/Hz | met (stretch) |

Start-up is slower than with the ring alone would be, on purpose. The ring
waits for the bias's pgate driver (0.48 to 0.88 us after enable over the
corners), so
that its first cycle runs at full current and the first high pulse of
`clk_out` lasts under 1 ns instead of the 3.7 to 8.2 ns of a ring that starts
on a rising current (see doc/notes/start-first-pulse.md).

At typical the search in `op500` finds 500 MHz in band 3 at `vct` 0.267 V,
where the macro draws 0.709 mW. The phase-noise estimate at tt splits into
-107.9 dBc/Hz from the ring devices, -104.5 dBc/Hz from the current source and
-116.1 dBc/Hz from the bias and its filters, with a tuning gain of
291 MHz/V.

## Supply ripple

The buck converters on the same chip leave ripple on vdd at 1 to 5 MHz and
their harmonics. The `ripple` bench puts a 5 mV peak sine on the macro's vdd
at the 500 MHz point and fits the frequency of `clk_out` to the ripple. At
5 MHz the frequency moves by 4.83 %/V at tt, 3.52 %/V at ff_hot,
10.6 %/V at ss_cold and 31.5 %/V at ss_cold_bcs (CI run of commit 99770a5).
A 10 mV peak-to-peak ripple at 5 MHz then gives sidebands of -38.4 dBc at tt
and -22.1 dBc at ss_cold_bcs. The ring source runs with 0.26 V across it at
tt, and the bias's timer keeps its gate off the filtered source gate, which
took the tt figure from 12.9 to under 5 %/V. At ss_cold_bcs the source and
its cascode share only 0.27 V at 600 uA, so neither saturates. The figure
there stays far above the 3 %/V that a PWM clock would want, and the note
doc/notes/ripple-source-gates.md records the attempts and the reason.
`make ripple` sweeps the ripple frequency from 0.1 to 10 MHz.

At ff_hot the extracted ring ran 0.4 % faster than its schematic, while it
runs 0.7 to 1.5 % slower at the other corners. The cause is traced in
doc/notes/ring-ff-hot-shift.md: the per-finger terms of the PSP model
(-9 %), the `pre_layout` parameter that the extraction turns off (+16 %) and
the wiring (-6 %) nearly cancel, and at ff the thinner oxide leaves a small
net gain. The junction areas and perimeters are not the cause.

## Layout

![cartune layout](doc/cartune.png)

The whole macro is drawn in Magic with the kit's device generators and
hand-placed wiring, one script a cell (`layout/ring.tcl`, `layout/bias.tcl`,
`layout/buf.tcl`) and one for the assembly (`layout/cartune.tcl`), which
writes build/layout/cartune.gds. `make lef` writes build/layout/cartune.lef
with Magic's `lef write -hide`. The picture comes from `layout/render.py`.

| Cell | Size | Area (signoff) | DRC and LVS |
|---|---|---|---|
| cartune_ring | 115.16 um x 50.62 um | 5839 um^2 | signoff/ring.toml, clean and matched |
| cartune_bias | 331.84 um x 226.12 um | 75086 um^2 | signoff/bias.toml, clean and matched |
| cartune_buf | 15.31 um x 43.02 um | 661 um^2 | signoff/buf.toml, clean and matched |
| cartune (macro) | 453.52 um x 226.38 um | 102668 um^2 (from the LEF size) | signoff/macro.toml, clean and matched, LEF checked |

The bias sits left of the ring's source end with its `pgate` output level
with the ring's source gates, 6 um away. `pgate` runs 12.6 um and `pcas`
26.0 um on Metal2 and Metal3 from the bias's edge into the ring, under the
ring's vdd bus and beside no switching line. The bias's vdd pin is its star
point and joins the ring's vdd bus at the source's own tie, and the computed
drop between the bias's diode and the ring's source is 0.02 mV at tt
(doc/notes/ring-vdd-feed.md). The buffer is drawn in the ring's frame above
it, with its coupling capacitor in stage 1's empty load slot, so node 1
carries the same capacitor contact and bridge as the other four nodes. A
TopMetal2 comb on the bias's quiet vdd covers the bias's filter and timer
capacitor arrays. Metal1 bridges join the three vss guard rings. The ring's
far plate divider runs in four 100 um rhigh lanes below its bottom rail, and
its low end sits on the ring's enable inverter, so it draws no current while
`en` is low. The ring's band, enable and vct inputs drop to its bottom edge
on Metal4.

The wiring below is summed from signoff's extraction of the assembled macro
(capacitance only) that the CI run of commit 99770a5 simulated in
signoff/macro.toml. Every ring node stays within its 15 fF budget, and the
five agree within 1.08 fF. In the ring alone, tap carries 14.27 fF and n5
13.66 fF; the buffer's capacitor contact and the routing above the ring add
0.62 fF and 0.23 fF.

| Node | Wiring in the macro's extraction |
|---|---|
| tap (node 1) | 14.89 fF |
| n2 | 14.75 fF |
| n3 | 13.81 fF |
| n4 | 14.77 fF |
| n5 | 13.89 fF |
| vrail | 54.48 fF |

`make layout` also prints the margins of kit rules that the project measures
with its own script (`layout/rules.tcl`). The figures below come from that
script run by hand on the GDS of commit 4f3ff5e. They gate nothing, because
signoff's DRC judges the rules. A margin of zero means that the layout sits
exactly on the rule.

| Rule | ring | bias | buffer | macro |
|---|---|---|---|---|
| LU.b, N+ area to a substrate tie (limit 20 um) | 5.87 um | 12.85 um | 4.60 um | 12.85 um |
| Metal1 space beside a wide line (rule 0.22 um) | 0.52 um | 0.52 um | 0.67 um | 0.52 um |
| Metal2 space beside a wide line (rule 0.24 um) | 0.45 um | none | none | 0.45 um |
| Metal3 space beside a wide line (rule 0.24 um) | 0.65 um | none | none | 0.60 um |
| Metal4 space beside a wide line (rule 0.24 um) | none | none | none | 0.65 um |
| Metal5 space beside a line wider than 10 um (rule 0.60 um) | none | 0.60 um | none | 0.60 um |
| TopMetal2 space beside a wide line (rule 5.0 um) | none | none | none | 5.50 um |

"none" means the cell holds no pair that the rule applies to. The Metal5
pairs at zero margin lie inside the kit generator's capacitor arrays. The
script counts a pair of wide lines even where other metal lies between them,
so its figure can be smaller than a shielded check's, never larger.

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
| `make ripple CORNER=tt TEMP=27` | a 5 mV peak sine on the macro's vdd at 0.1 to 10 MHz, at the point that the 500 MHz search finds: frequency, peak deviation, %/V and phase for each ripple frequency, table in `build/ripple/` as CSV (`CARTUNE_RIPPLE_MHZ` picks other frequencies) |
| `make coverage` | the 500 MHz search over the corner and ten mismatch samples at ss_cold and ff_hot on the drawn leaves (through `signoff sim`), then the lowest and highest band and `vct` of each corner with the margin to 0.2 and 0.5 V |
| `make pnoise CORNER=ff TEMP=105` | phase-noise estimate at 500 MHz and its noise paths |
| `make op500`, `make startup`, `make bias_start` | the 500 MHz search, start-up from enable, bias start-up from a supply ramp |
| `make netlist` | xschem netlists of the three leaf cells into `build/netlist/` |
| `make gds` | draws the three leaves and the assembled macro in Magic into `build/layout/` |
| `make layout` | draws all four cells, runs signoff's DRC on each and prints the project's own rule margins for each |
| `make pex` | runs signoff's LVS and extraction of every cell into `build/extracted/`, then `make tune` and `make pnoise` on the extracted leaves |
| `make lef` | writes the macro's abstract, `build/layout/cartune.lef` |
| `make merged` | writes each leaf's extraction with identical parallel fingers merged (`build/extracted/merged/`), which the whole-macro sign-off rows simulate |
| `make plots RUN=... RUN_NAME=...` | redraws the PNG plots in `doc/` from a finished signoff run (needs gnuplot) |
| `make ripple_plot` | redraws doc/ripple.png from the `make ripple` tables at tt and ss_cold_bcs in build/ripple/ (needs gnuplot) |
| `make model RUN=folder` | fits the SystemVerilog model to the tt tables of a signoff run (default `build/signoff/cartune/spec`) and writes `model/cartune_params.svh` |

Once `make pex` has written an extracted leaf, every bench run by hand uses
it in place of that leaf's schematic, and says which leaves it took in its
first lines. `make tune`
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
met within 0.29 %, and the file lists each point against the fit.

| Parameter | Meaning |
|---|---|
| `K` | frequency with C0 alone (Hz) |
| `C0`, `C_UNIT` | fixed load and one band step, as shares of C0 |
| `C_VAR1` to `C_VAR3`, `KNEE` | varactor polynomial and its knee (V) |
| `L_DBC`, `L_OFFSET`, `F0` | phase-noise estimate, its offset and its carrier |
| `T_START` | first rising edge of `clk_out` after `en` rises, at tt (s) |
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
| `xschem/` | leaf schematics, the Tcl scripts that type out the ring and the bias, and the ring's and the bias's device tables |
| `layout/` | the Magic scripts of the three leaves and of the assembly with their shared procs, the LEF script, the rhigh marker step, the rule-margin script and the layout picture script |
| `spice/` | hand-written top level |
| `benches/` | ngspice testbenches, the shared bench surroundings and the model's point bench |
| `scripts/` | Tcl measurement code, the command benches (`tune`, `pnoise`), the hand-run front end, the model fit, the model runner and the finger merge of the extracted leaves |
| `model/` | the SystemVerilog model and its fitted parameters |
| `tests/` | tcltest cases for the measurement code, the rule-margin script, the model fit and the model (testbenches in `tests/model/`), and the planted faults (`tests/faults/`) |
| `signoff/` | sign-off configuration, the locked limits and the list of open items |
| `doc/` | design review, the notes on design failures, and the plots with their script |

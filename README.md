# cartune

cartune is a ring VCO hard macro for IHP SG13G2 (sg13_lv devices, 1.2 V) that
clocks a PLL at 500 MHz in a power-management chip. Its main figure is phase
noise at 1 MHz offset. The core is a five-stage single-ended inverter ring
whose rail is starved by a PMOS cascode current source. Every ring node
carries an inversion-mode (IMOS) varactor for fine tuning by `vct`, and three
binary-weighted IMOS banks selected by `band0..band2` cover the process
spread. A beta-multiplier bias with an rsil resistor sets the current through
a 2 MOhm, 20 pF filter, and an AC-coupled self-biased buffer turns node 1
into a full-swing clock.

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

RESULTS_TABLE

## Getting started

You need ngspice 45, xschem, tclsh 8.6 with tcllib, make, the IHP SG13G2 kit
under `$PDK_ROOT/ihp-sg13g2`, and `signoff`, the project's sign-off command.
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
| `make sim CORNER=tt TEMP=27 VCT=0.35 BAND=3` | whole macro at one point: `freq_mhz`, `swing_pct`, `idd_ua`, `idd_off_ua`, `duty_pct`, `started` |
| `make tune CORNER=ss TEMP=-40` | every band at `vct` 0 to 0.8 V in 0.05 V steps, table in `build/tune/` as CSV |
| `make pnoise CORNER=ff TEMP=105` | phase-noise estimate at 500 MHz and its noise paths |
| `make op500`, `make startup`, `make bias_start` | the 500 MHz search, start-up from enable, bias start-up from a supply ramp |
| `make netlist` | xschem netlists of the three leaf cells into `build/netlist/` |
| `make layout`, `make pex`, `make model` | not built yet, they stop with a message |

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

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics and the Tcl and Python scripts that type out the regular ones |
| `spice/` | hand-written top level |
| `benches/` | ngspice testbenches and the shared bench surroundings |
| `scripts/` | Tcl measurement code, the command benches (`tune`, `pnoise`) and the hand-run front end |
| `tests/` | tcltest cases for the measurement code |
| `signoff/` | sign-off configuration, the locked limits and the list of open items |
| `doc/` | design review and the notes on design failures |

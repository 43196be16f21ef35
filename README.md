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

These figures come from the CI signoff run (`signoff run signoff/cartune.toml`)
on the schematics, with estimated wire loads on the ring nodes, at the four
locked corners tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, wcs passives),
ss_cold_bcs (ss, 1.08 V, -40 C, bcs passives) and ff_hot (ff, 1.32 V, 105 C,
bcs passives). No layout is extracted yet, so the rows that the specification
sets on the extracted core are met on the schematic only. The phase noise is
an estimate (see below). signoff ends in SIGNOFF OPEN, because the model row
and the parts listed in `signoff/pending` are not built yet.

| Row | Limit | Typical | Worst | Status |
|---|---|---|---|---|
| Vct for 500 MHz, band chosen at each corner | 0.2 to 0.5 V | 0.275 V | 0.275 (tt) to 0.334 (ss_cold) V | met |
| Vct for 500 MHz, 10 mismatch samples at tt | 0.2 to 0.5 V | 0.248 to 0.369 V | 0.248 V (tt sample 9) | met |
| Fine tuning span, worst band | at least 10 % | 16.06 % | 15.00 % (ss_cold) | met |
| Overlap of adjacent bands, worst pair | at least 2 % | 10.84 % | 10.13 % (ss_cold) | met |
| Phase noise at 1 MHz (estimate) | at most -93 dBc/Hz | -101.5 dBc/Hz | -101.5 dBc/Hz (tt) | met |
| Supply pushing, 1.08 to 1.32 V | at most 4 % | 1.827 % | 3.721 % (ss_cold_bcs) | met |
| Full swing after enable | at most 2 us | 0.181 us | 0.367 us (ss_cold) | met |
| Macro power at 500 MHz, tt | at most 0.8 mW | 0.643 mW | 0.643 mW (tt) | met |
| Frequency at band 3, vct 0.35 V, tt | 450 to 550 MHz | 484.1 MHz | 484.1 MHz (tt) | met |
| Output swing at the load | at least 90 % of vdd | 102.9 % | 101.8 % (ff_hot) | met |
| Bias settling after a supply ramp | at most 2 us | 0.405 us | 0.560 us (ss_cold) | met |
| Supply current with en low (own row) | at most 5 uA | 0.031 uA | 1.472 uA (ff_hot) | met |
| Period within 2 % after enable (own row) | at most 2 us | 0.302 us | 0.532 us (ss_cold) | met |
| Phase noise at 1 MHz, tt (stretch) | at most -100 dBc/Hz | -101.5 dBc/Hz | -101.5 dBc/Hz (tt) | met (stretch) |
| Figure of merit, tt (stretch) | at most -157 dBc/Hz | -157.4 dBc/Hz | -157.4 dBc/Hz (tt) | met (stretch) |
| Model frequency error against the transistors, tt | at most 3 % | | | not measured: the model is not built yet (pending) |

At typical the search in `op500` finds 500 MHz in band 2 at `vct` 0.275 V,
where the macro draws 0.643 mW. The phase-noise estimate at tt splits into
-105.1 dBc/Hz from the ring devices, -105.1 dBc/Hz from the current source and
-110.5 dBc/Hz from the bias and its filters, with a tuning gain of 322 MHz/V.
The varactor knee is 0.45 V or higher at every corner.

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

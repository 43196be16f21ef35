Design review
=============

Before design work, the architecture was checked against concrete failing
cases: headroom, range, stability and start-up at the worst corner, and the
budgets recomputed. The table keeps every finding with its fix and the run
that covers it. Rows R9 to R11 come from a second reading of the
architecture, R12 from the first phase-noise run of the whole macro, which
changed the bias block, R13 to R21 from a reading of the whole macro on
schematics and of the plan for its layout, model and mismatch runs, and R22
to R27 from a reading of the plan for the whole drawn macro, R28 from
the supply-ripple bench on the drawn macro, R29 from the device voltages
of the drawn macro, and R30 from the tuning tables. Status is as of the
last CI signoff run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The rhigh and cap_cmim filter at 200 to 400 kHz passes bias and
       rhigh noise at 1 MHz (about -95 dBc/Hz at tt, -92 at ff_hot). Its
       time constant spreads 2.84:1 over the corners and delays start-up.
     - high
     - Corner of 10 kHz or less (2 MOhm rhigh, 20 pF cap_cmim to vdd),
       fed from an output branch outside the beta multiplier's loop, with a
       bypass switch closed for a while after the bias settles.
     - ``pnoise`` prints ``pn_bias_dbc``; ``start_enable`` and
       ``start_settle`` at every corner.
   * - R2
     - Frozen-point .noise that holds node 1 and ``vrail`` counts a ring
       PMOS's channel noise with weight Gamma_1 squared, though it flows
       between two nodes whose ISFs nearly cancel (a false -101 dBc/Hz).
     - high
     - Gamma_rail is measured by injection at the same phases, each device
       is weighted by Gamma(drain) - Gamma(source), and current-source and
       bias noise is counted once, through Gamma_rail.
     - tcltest ``pn-equal-nodes`` (a source between nodes of equal ISF adds
       nothing), ``pn-white`` and ``pn-flicker`` (closed forms).
   * - R3
     - Minimum-length IMOS varactors put the knee near 0.2 V, so the
       0.2 to 0.5 V window is flat.
     - high
     - Long-channel varactors, knee of 0.42 V or more at every corner.
     - ``tune`` prints ``knee_v``; rows ``fine_span`` and ``vct_500``.
   * - R4
     - Coverage was quoted over 0.1 to 0.6 V, but ``vct_500`` allows only
       0.2 to 0.5 V. An 8 % bank unit leaves a -25 % corner at 487 MHz.
     - high
     - Bank unit of about 10 % of the band-0 capacitance.
     - ``vct_500`` at every corner; the crossings run outside CI.
   * - R5
     - Slow devices with bcs rsil at -40 C carry 33 % more bias current, so
       ``vrail`` rises and the cascode pair leaves saturation at 1.08 V.
     - high
     - A fourth corner, ss_cold_bcs, and ``vrail`` of 0.80 V at most there.
     - ``pushing`` and ``start_enable`` at ss_cold_bcs.
   * - R6
     - The current source's own drain noise is not filtered and breaks the
       -108 dBc/Hz budget shared with the bias.
     - medium
     - Ring current of 450 uA, the source budgeted alone at -105 dBc/Hz.
     - ``pnoise`` prints ``pn_source_dbc``; ``power`` at tt.
   * - R7
     - With en low, the buffer's self-biased input sits at its trip point
       and draws crowbar current.
     - medium
     - Input pull-down and en gating in the buffer (see R9).
     - ``sim`` prints ``idd_off_ua``, held by the project row ``idd_off``.
   * - R8
     - The model applied the per-period jitter variance to each half
       period, doubling its phase noise.
     - medium
     - Variance sigma_T^2/2 each half period.
     - tests/model.test measures the model's phase noise at 1 MHz from its
       own rising edges at 40 % duty, within 0.5 dB of the committed
       estimate. With sigma_T^2 on each half period the same case reads
       3 dB high and fails.
   * - R9
     - With en low, a footer on the NMOS side of the first buffer stage
       leaves a path from vdd through its PMOS and the feedback resistor to
       the input pull-down (about 12 uA), and no row limits off current.
     - medium
     - An en-driven PMOS header on the first stage, the pull-down kept, and
       the project row ``idd_off`` at every corner.
     - ``idd_off`` row; ``buf_drive`` prints ``idd_off_ua``.
   * - R10
     - With en tied high during a 20 us supply ramp, a 0.5 us RC timer
       started from en expires before the beta multiplier wakes, so
       ``pgate`` then settles through 2 MOhm and 20 pF.
     - high
     - The timer starts from a copy of the settled bias current.
       ``bias_start`` reads the current that ``pgate`` sets in a copy of
       the ring source, against its DC value.
     - ``bias_start`` row with 1 us and 20 us ramps.
   * - R11
     - 20 pF moved by 0.5 V needs 10 pC, far more than the bias delivers in
       the budgeted 0.1 us, and a swing-only start-up row hides a period
       that drifts for tens of microseconds.
     - high
     - A stronger ``pgate`` driver that works only while the bypass is
       closed, and a bypass that outlasts settling at every corner. The
       start-up period is compared with that of a run started from the DC
       operating point.
     - Project row ``start_settle`` at every corner.
   * - R12
     - The ring's source device runs near the edge of saturation, so noise
       on an unfiltered ``pcas`` moves the ring current. The beta
       multiplier's noise gave -87 dBc/Hz at tt against the -93 limit.
     - high
     - ``pcas`` is filtered like ``pgate`` (2 MOhm rhigh, about 2 pF to
       vdd) and bypassed by the same timer during start-up.
     - ``pnoise`` prints ``pn_bias_dbc``; ``bias_start`` and
       ``start_enable`` at every corner.
   * - R13
     - The ISF code took an injection's phase as the plain mean of its phase
       in the plus and the minus run. An injection next to a rising edge of
       node 1 lies just after the edge in one run and just before it in the
       other (0.01 and 0.99), so the mean placed the largest sample at phase
       0.5.
     - high
     - The two phases are averaged on the circle.
     - tcltest ``phase-mean-wrap``, ``phase-mean-wrap-unequal`` and
       ``phase-mean-straddle`` (two runs on either side of an edge);
       ``pnoise`` at tt.
   * - R14
     - At ss_cold the search needed band 0, the top band, at 0.334 V on the
       schematic. Extraction adds node capacitance (about 0.4 % of frequency
       for each femtofarad), so the drawn core could miss 500 MHz below
       0.5 V.
     - high
     - The ring current is raised to 500 uA (50 source fingers) and the
       inverter PMOS widened to 24 um, which lifts every band. The drawn
       core's wiring on each ring node is held equal across the five nodes.
     - ``vct_500`` at every corner on the extracted ring; ``tune`` on the
       extracted ring.
   * - R15
     - Supply pushing was 3.72 % at ss_cold_bcs, with ``vrail`` at 0.83 V.
       The bias current itself rose by 1.3 to 1.8 % over the supply, because
       its short sinks have a large DIBL under cascodes with 80 mV of
       headroom, and the cascode source pair ran short of headroom.
     - high
     - The bias sinks are 4 um long and its PMOS cascodes 2 um at the same
       density. The wider inverter PMOS lowers ``vrail`` at ss_cold_bcs to
       about 0.81 V.
     - ``pushing`` at every corner on the extracted ring.
   * - R16
     - ``bias_start`` at ff, 105 C, 1.08 V with the 20 us supply ramp settled
       in 4.38 us. The bypass timer ended before the ramp, with the supply at
       0.70 V, and the rest of the step crawled through the filter.
     - high
     - The bypass timer's charge current is cut to about 70 nA, so the
       bypass opens after a 20 us ramp at every corner.
     - Project row ``bias_start_fast_hot_low`` (ff_hot at 1.08 V).
   * - R17
     - The model's planted fault was to swap two bank bits in the band
       drivers, which sit in the drawn ring, where a schematic patch only
       breaks the layout match.
     - high
     - The fault goes into cartune_bias, which stays a schematic (an
       output-branch mirror drawn 20 % short). The model bench compares
       held-out points in every band.
     - The [[fault]] tests/faults/bias_output_mirror_short.patch, which
       must fail ``model_agreement``.
   * - R18
     - Committed model parameters hold the phase noise and start-up time of
       an earlier run, so a later change of 3 dB would pass every model
       check.
     - medium
     - The model bench prints the committed figures, and goals bound their
       difference from the same run's ``pnoise`` and ``startup`` figures.
     - Project rows ``model_pn_1mhz``, ``model_start`` and
       ``start_first_rise_typical`` with two goals in signoff/cartune.toml
       (0.5 dB and 10 %).
   * - R19
     - The dummy loads' PMOS have their body at vdd. Beside their stages they
       would sit in the ring's ``vrail`` well, forward-biased.
     - medium
     - A vdd n-well strip runs along the row beside the stages and holds the
       dummy PMOS.
     - LVS in signoff/ring.toml; per-node wiring in the extracted netlist.
   * - R20
     - Start-up had never run with mismatch, though the start-up circuit,
       the timers and the pgate driver all have thresholds.
     - medium
     - Project rows ``start_enable_mismatch`` and ``start_settle_mismatch``
       over ten samples at tt, in runs that end 1 us after enable and give a failing
       figure when the clock has not settled by then. Their first run found
       the pgate driver still on at the end of the run, so the period carried
       the driver's mismatch offset (2.1 % in one sample). The driver timer
       now turns the driver off about 0.46 us after enable at tt.
     - The two rows; the CI wall time is in doc/notes/cpu-budget.md.
   * - R21
     - (Wrong.) A kind analog configuration for the drawn ring was said to
       fail the lock check, because no ring limits file is locked.
     - none
     - None needed. The lock check passes and notes that the ring's limits
       are its own.
     - The lock check of signoff/ring.toml in CI.
   * - R22
     - Both circuit faults patched the bias schematic generator and rebuilt
       only the netlists. With the bias drawn, a patched schematic against an
       unpatched layout fails LVS, so neither fault would reach
       ``bias_start`` or ``model_agreement``.
     - high
     - The bias devices come from one table (xschem/bias_sizes.tcl) that the
       schematic generator and layout/bias.tcl both read. Each fault patches
       the table and builds with ``make netlist gds merged``, so the slip
       reaches the drawn bias and LVS still matches.
     - Both [[fault]] entries in signoff/cartune.toml, caught with the bias
       drawn.
   * - R23
     - Magic extracts one device per finger, so the drawn bias and the whole
       sign-off run grow in time, and three more configurations push CI past
       30 minutes.
     - medium
     - Unmatched devices in few wide fingers, except where a device copies
       another's finger width (the pgate driver, see the note on its finger
       widths). The new configurations take their rows from short benches.
       The whole-macro rows simulate the leaves' extraction with identical
       parallel fingers merged into one instance (scripts/merge_parallel.tcl),
       which halves their time.
     - The CI wall time in doc/notes/cpu-budget.md.
   * - R24
     - The ring's 500 uA source was fed through a 0.3 um Metal2 spine and one
       Via1 a row, about 5 mV below the vdd that the bias's diode sees, which
       lowers the ring current by 3.7 % at tt.
     - medium
     - A wide vdd feed with two Via1 rows and a Via2 array into each source
       row, and the bias's vdd pin taken from the source's own vdd tie by a
       2 um Metal4 line with Via3 arrays. The diode's source reaches the
       pin on a track that carries no current.
     - The computed drop in the note on the ring's vdd feed (0.02 mV
       between diode and source at tt); ``macro_vct_500`` on the extracted
       macro.
   * - R25
     - Magic's LEF obstructs only drawn layers, so a chip's TopMetal2 stripe
       could cross the 20 pF ``pgate`` array and couple supply ripple into
       ``pgate``.
     - medium
     - A TopMetal2 comb on the bias's quiet vdd covers the filter and timer
       arrays, and ``lef write -hide`` obstructs TopMetal2 over its extent.
     - signoff's lef check in signoff/macro.toml; the TopMetal2 OBS in
       build/layout/cartune.lef.
   * - R26
     - A route from ``tap`` to the buffer would load node 1 alone, about
       2 fF more than the other four nodes.
     - medium
     - The buffer is drawn in the ring's frame with its coupling capacitor in
       stage 1's empty load slot, so node 1 carries the same top-plate
       contact and bridge as the others. signoff/macro.toml runs the 500 MHz
       search on the assembled, extracted macro.
     - ``macro_vct_500`` in signoff/macro.toml at every corner; each node's
       wiring in the top's extraction (README, Layout).
   * - R27
     - At enable ``clk_out`` rose within 0.5 ns and stayed high until the ring
       ran, so a counter behind the macro saw one rising edge more than the
       model gives.
     - medium
     - The buffer pulls its self-biased input to vdd while disabled, and its
       feedback resistor is short enough that re-centring does not overshoot
       into an edge. The first cycles then still ran slowly on a rising
       current (a 3.66 ns first pulse at tt), so the bias now releases the
       ring (``ready``) only when its pgate driver has finished. The model's
       ``T_START`` is the transistors' first rise.
     - Project rows ``start_first_pulse`` (every corner) and
       ``start_first_pulse_mismatch``; ``buf_early_edges`` in
       signoff/buf.toml; the model's enable test and the goal
       ``model_first_rise_difference``.
   * - R28
     - A 5 mV sine on vdd at the buck converters' 1 to 5 MHz moved the
       frequency by 12.9 %/V at tt and 35.6 %/V at ss_cold_bcs, twice the
       static pushing. The filter capacitors hold both source gates to vdd,
       but ``pcas`` kept 7 % of the ripple against the cascode's gate
       capacitance, the bypass timer's triode sense device tied ``pgate``
       to an AC-quiet node, and the source ran at 0.16 V of Vds, close to
       triode, where both errors reach the current. At ss_cold_bcs the
       source pair has only 0.27 V for 600 uA.
     - high
     - The ``pcas`` generator's triode device MCA is 0.6 um wide instead of
       1.3 um, which gives the source 0.26 V of Vds at tt, and the bypass
       timer copies ``pdiode`` instead of ``pgate``. A larger ``pcas``
       capacitor, a regulated cascode and a long single source were tried
       and not kept (see the note on the ripple path). ss_cold_bcs stays
       headroom-limited, and 3 %/V there needs a lower ``vrail`` or a
       supply above the ring's.
     - Project rows ``ripple_5mhz`` (every corner) and
       ``ripple_5mhz_warm`` (tt and ff_hot); ``make ripple`` tables at tt
       and ss_cold_bcs in the datasheet.
   * - R29
     - Dummy-load far plates on vss swung below ground, so the load PMOS
       gates saw 1.70 V (ss, -40 C, 1.32 V), above the kit's 1.6 V.
     - high
     - An rhigh divider from vdd to ``enb`` holds them at mid-supply.
     - ``macro_terminal_voltage`` rows in signoff/macro.toml.
   * - R30
     - At ss_cold and ff_hot two codes lie nearly equally far from 500 MHz
       at 0.3 V. The slower code settles near 0.38 V, under 240 MHz/V.
     - medium
     - The datasheet gives both codes' ``vct`` and gain.
     - ``tune`` at every corner.

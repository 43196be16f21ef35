Design review
=============

Before design work, the architecture was checked against concrete failing
cases: headroom, range, stability and start-up at the worst corner, and the
budgets recomputed. The table keeps every finding with its fix and the run
that covers it. Rows R9 to R11 come from a second reading of the
architecture, and R12 from the first phase-noise run of the whole macro,
which changed the bias block. Status is as of the last CI signoff run.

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
     - Not built yet: the model is listed in signoff/pending.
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

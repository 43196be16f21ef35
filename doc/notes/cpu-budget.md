# Benches: a 60 ns whole-macro run takes longer than budgeted

The architecture budgets 5 s of one thread for a 60 ns transient of the whole macro.
On an idle machine the `sim` deck's circuit takes 6.7 s of analysis for 60 ns
at a 25 ps step (2417 time points) and 5.3 s at a 50 ps step (1462 points),
measured with ngspice's `rusage` at tt.

Cause: the macro and its bench hold about 190 PSP transistors, and the
matrix load (the OSDI device evaluation) takes over 90 % of the run time, about
3.5 us per device and iteration. The bias alone has 81 devices, most of them
in its start-up driver and timers.

Status: not fixed. CI then ran in about 22 minutes on 8 cores because the
frequency benches (`op500`, `tune`, the `pnoise` search) use a 50 ps step,
which moves the frequency by about 0.2 % against a 25 ps step. Fewer devices
in the bias's start-up path, or a shorter search in `op500`, would recover the
budget.

## CI wall time on the extracted ring

With the drawn ring extracted into every row, the clean-clone CI run of
commit afdba64 took 51.7 minutes on 8 cores (314 CPU-minutes), against an aim
of 30. The extracted ring carries 162 more capacitors, and the tuning points
take about 24 s each instead of 15 s. The longest path is the `pnoise` bench
at ss_cold, 44 minutes, of which the frozen-point .noise deck alone took 19
minutes on one core, because it runs the 32 phases and 7 noise outputs one
after another. The next longest are `pnoise` at tt (29 minutes) and `tune`
(14 minutes a corner with two simulators).

Status: not fixed. Splitting the frozen-point deck into several decks of a
few phases each, run side by side like the injection decks, would take most
of those 19 minutes off the longest path.

## Third pass on the sign-off run time

Reading where the 306 CPU-minutes went found two faults and three benches
that simulated more than their figures need.

- The deck runner counted each running deck twice (a deck and its process
  sit as a pair in one list), so every command bench ran half the simulators
  it asked for. `tune` with two jobs ran one deck at a time. The runner now
  counts decks, and tests/spice.test runs a stand-in simulator to check that
  two and four jobs give two and four runs at once.
- Every frozen-point `.noise` solves its own operating point with the ring
  nodes held off balance. Plain Newton failed at every phase and corner, and
  at ss_cold gmin stepping failed as well before source stepping found the
  point. Starting with source stepping (`optran 0 0 1`) gives the same noise
  within 0.2 % in a quarter of the time at tt and a sixth at ss_cold.
- The 500 MHz search swept all eight bands and bisected `vct` in about ten
  runs. It now walks from band 3 until 500 MHz lies between two bands and
  takes secant steps on `vct`, bisecting only when a step leaves the bracket.
  At tt it needs three runs before the two pushing runs, and finds the same
  band and `vct` within 0.1 %. Its first version bisected whenever a secant
  step landed within 5 mV of the bracket, so at ff_hot a good step of 4 mV
  was thrown away for the bracket's middle and the search took four runs
  instead of two. The step is now refused only outside the bracket.
- `tune` ran ten `vct` points in 45 ns runs. The span and overlap need only
  the ends of the 0.1 to 0.6 V window, so six points 0.1 V apart remain,
  each run for 30 ns and measured over its last 15 ns. Against the 45 ns run
  measured from 20 ns this reads 0.1 to 0.3 % higher (measured at bands 0
  and 7 at tt and ss_cold), the remains of the ring's settling from its kick.
  The model bench uses the same point deck, so the model is compared with
  runs of the same length. The knee (`knee_v`, which no row judges) is now read on the
  0.1 V grid, so ss_cold reads 0.40 V where the 0.05 V grid read 0.45 V, and
  the 0.42 V budget of the knee can no longer be judged from this bench.
  `make tune` by hand still sweeps 0 to 0.8 V in 0.05 V steps.
- The ISF injections are six cycles apart instead of eight, and each shift
  is read over three cycles instead of four. At tt this moved no ISF sample
  by more than 0.03 and the estimate by 0.002 dB. A 20 ps step in place of
  10 ps was also tried and rejected, because it misplaced the phases of
  several injections near the edges of node 1 (errors of 0.4 in the ISF).
- The ISF injection runs are split into two decks of 16 phases and the
  frozen-point noise into four decks of 8 phases, so they run side by side.
  One deck of all 32 injections, six cycles apart, was tried and rejected:
  from phase 15 on its rail ISF lost its five-stage ripple (1.07 against
  1.17 at phase 19) and the estimate at tt moved by 0.1 dB. The likely cause
  is the period's slow drift after the ring's kick, which moves the later
  injections away from their intended phases, but it has not been traced.
- Enable rises at 50 ns instead of 0.2 us in the start-up decks, because the
  disabled macro already sits at its operating point from the first step.
  `startup` ends 2 us after enable, where the row's limit lies, and the
  mismatch runs 1 us after enable.

## The whole macro drawn

Drawing the bias and the buffer put every leaf's extraction into the
whole-macro rows, and three more configurations (bias, buffer and the
assembled macro) run beside them. The first sign-off run of the drawn macro
(`make test` of commit 9a3f401) took 45.4 minutes on 8 cores and 306
CPU-minutes, against an aim of 30.

Magic writes one device line a finger. The ring's 50-finger source and
cascode alone gave 92 PSP instances, and the three leaves together 379,
where the schematics hold about 90. Over 90 % of ngspice's time goes to the
PSP evaluation. Measured at tt in `op500`, the drawn bias and buffer added
24 % to the ring-only run, and `startup_short` 10 %.

What was done:

- The unmatched bias devices were drawn in few wide fingers (review row on
  the extracted finger count). The pgate driver keeps ten fingers on each
  device, because its copies must have the finger width of the devices they
  copy (see the note on the driver's finger widths).
- `make merged` writes each leaf's extraction with identical parallel
  fingers written once with m=N (`scripts/merge_parallel.tcl`), and
  signoff/cartune.toml signs off on those netlists, which signoff checks
  against the schematics by LVS. The ring's 255 MOS lines become 86, the
  bias's 127 become 84. One `op500` run at tt took 490 CPU-seconds instead of
  968, and gave the same 500 MHz point within 0.3 % of `vct`. The merge
  is exact: without the benches' 1e12 Ohm `rshunt`, both netlists agree to
  0.5 uV on `pgate`.
- The bias, buffer and macro configurations take their rows from short
  benches (`bias_copy` 3 us, `buf_drive` 0.5 us, `macro_op500` the 500 MHz
  search alone), 4 to 30 seconds a corner for the leaves.

The sign-off run of commit 6e3719c, with the merged leaves, took
23.0 minutes on 8 cores and 164 CPU-minutes. The longest paths were the
`pnoise` bench (four corners side by side) and `startup_short` with its ten
samples.

## Ripple bench

The `ripple` bench added four runs of the 500 MHz search and 620 ns at a
20 ps step, about 4 CPU-minutes a corner. The clean-clone CI run of commit
928855c took 31.0 minutes on 8 cores and 222 CPU-minutes, against 25.6
minutes for commit db4d2fa, because the ripple runs were queued after
`pnoise` and finished beside `startup_short`'s samples. In CI the bench now
fits two ripple periods at 5 MHz instead of three (`make ripple` keeps three
from 0.5 MHz up), and `.ci/run` runs the measurement tests (about 50
seconds on one core) beside the sign-off run instead of ahead of it. The
CI run of commit c8d9aee still took 31.3 minutes and 233 CPU-minutes. The
search's two supply-pushing runs now sit in their own file, which only
`op500` includes, so `ripple` and `macro_op500` skip them.

## Device voltages and the far plate divider

The device voltage rows add two runs of `macro_op500` (ss and ff at -40 C
and 1.32 V) and, in each of its six runs, 25 ns of the assembled macro at a
20 ps step with every node saved, read back by the post step in about 3 s.
The far plate divider adds four rhigh devices and about 85 wiring
capacitors to the ring's extraction. Run alone on an idle machine at tt,
`startup` took 8 min 33 s against 8 min 20 s before the divider and `sim`
52 s against 50 s. The clean-clone CI run of commit 99770a5 took 46.4
minutes on 8 cores and 347 CPU-minutes, against 33.6 minutes and 251
CPU-minutes for commit 23d739d. In that run `startup` took 20 to 24 minutes
a corner beside the other benches, against about 8.5 minutes alone. The
runs alone put the divider's cost at about 3 %, so most of the rise in wall
and CPU time is not work that the change added, and where it came from was
not traced. The aim of 30 minutes stays missed.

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

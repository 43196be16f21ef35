# Phase noise: injection phases drifted from the reference run

The first ISF runs placed each of the 32 charge injections at a time taken
from the undisturbed reference run (5 ps step). The injection runs used a
coarser step, so their period differed by a fraction of a percent, and over
256 cycles the real injection phase slid by up to a sample or two. The node
ISF came out shifted against the frozen-point noise instants, and the ring
path read -107.6 dBc/Hz where the slow, finer run gave -105.0 (tt).

Cause: phases computed from another run's period, accumulated over many
cycles.

Fix: each injection's phase is now read from the rising edges of the plus and
minus runs around it (their mean), and the ISF is resampled from those phases
onto the even grid of the noise instants. With that, the faster settings
(10 ps step, injections eight cycles apart) give -101.9 dBc/Hz in total
against -101.5 from the slow settings without the correction, and the bench
takes about a quarter of the time. The injection decks later went back to the
common reltol of 1e-3 (see the note on cold-corner operating points), which
gives -101.5 dBc/Hz at tt in the CI signoff run.

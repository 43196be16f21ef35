# Start-up: the first clock pulse after enable

The project row `start_first_pulse` holds the first high pulse of `clk_out`
after enable to one 500 MHz period (2 ns) at every corner, and
`start_first_pulse_mismatch` does the same over ten samples at tt.

## First attempt: the buffer holds clk_out low

The first buffer held `clk_out` high from enable until the ring ran, a
131.7 ns pulse at tt. Pulling the buffer's self-biased input to vdd while
disabled keeps `clk_out` low until the input swings (see the note on the
buffer's early edge). With every leaf drawn, the sign-off run of the
assembled design then gave a first pulse of 3.66 ns at tt and 8.24 ns at
ss_cold (`startup`), and 3.58 to 3.76 ns over the ten samples
(`startup_short`).

Cause: the ring starts while the bias's pgate driver is still pulling `pgate`
down, so its first cycles run on a fraction of the final current. At tt the
first cycles lasted 5.8, 4.3, 3.5, 3.1 and 2.8 ns against 1.9 ns, and the
first high pulse is half of the first, slowest cycle. The buffer passes it
correctly, so nothing in the buffer can shorten it.

## Second attempt: the ring released late, as drawn

A diagnostic copy of the extracted `startup` deck at tt drove the ring's
`en` input from an ideal switch that closes 0.45 us after the macro's `en`,
when the pgate driver has finished. The ring ran anyway, at a 4.5 ns period
from 0.24 us on, with a first pulse of 5.45 ns. The ring's `vrail` pull-down
(1 um, sized for leakage only) cannot hold the rail against the 500 uA that
the source already carries.

## Third attempt: the bias releases the ring, with a strong pull-down

The bias now has an output `ready`, a NOR of `enb` and the driver timer's
running state (`dlive`), which rises when the pgate driver turns off. The
ring's enable input takes `ready` in place of the macro's `en`, and its
pull-down is 10 um in ten fingers, which holds `vrail` near vss against the
full source current. The macro's `en` still enables the bias and the buffer
at once. In the same diagnostic deck a 10 um pull-down gave a first pulse
of 0.65 ns and settled the period 0.63 us after enable.

With the drawn bias, ring and buffer (`signoff sim signoff/cartune.toml
startup --corner tt`, extracted):

| Figure, third attempt | tt | ss_cold | ss_cold_bcs | ff_hot |
|---|---|---|---|---|
| First rise after enable | 0.580 us | 0.855 us | 0.609 us | 0.468 us |
| Full swing after enable | 0.580 us | 0.855 us | 0.609 us | 0.468 us |
| First high pulse | 0.88 ns | 0.86 ns | 0.80 ns | 0.74 ns |
| Period within 2 % | 0.735 us | 1.048 us | 0.749 us | 0.540 us |

At tt the first attempt gave a first rise at 0.191 us, full swing at
0.223 us, a first pulse of 3.66 ns and the period within 2 % at 0.696 us.

The first clock edge now comes 0.39 us later at tt, well inside the 2 us of
the start-up row, and the model's `T_START` follows it. The ring's first
cycle runs at its full current, so the first rising edge of the model and of
the transistors start the same train of periods.

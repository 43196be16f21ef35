# Start-up: the reference period was taken from a kicked bias

The first CI run failed `start_enable` and `start_settle` at ss_cold and
ss_cold_bcs. After enable, the period settled within 1 us but stayed 6.4 %
(ss_cold) and 6.1 % (ss_cold_bcs) longer than the reference period, through
the whole 3 us run.

Cause: the reference run started the ring from its DC balance point. When the
ring broke away, the rail and the cascode source's drain moved by a few
hundred millivolts and coupled into `pcas` through the 225 um cascode's gate
capacitance. Behind its 2 MOhm filter, `pcas` sat 33 mV below its generator
for microseconds, and the source device, which runs near the edge of
saturation, gave 7 % more current. The start-up run, with the bypass still
closed, held `pcas` at its generator and was the one in the steady state. A
probe of the `sim` deck, which starts the ring with node 1 at 0 V, showed
`pcas` within 1.4 mV of its generator, so only the start-up reference was
affected.

Fix: the start-up deck starts its reference ring with node 1 at 0 V as well.
While looking into this, the pgate driver was also given its own short timer
(0.34 pF), so it turns off about 1 to 2 us after enable while the bypass is
still closed, and the exact output branch sets `pgate` before the bypass
opens. The post script now leaves `t_settle_us` out, and fails its row, when
the period never settles, instead of voiding the full-swing figure too.

cartune start-up from enable, short run for mismatch samples
.include spice/cartune.spice
.include benches/fixture.spice
.include sg13g2_stdcell.spice

.param vct_set=0.35 band=3

* stop 1 us after enable, a failing figure if the clock has not settled by then
.csparam t_stop=1.05u
.include benches/startup_run.spice
.end

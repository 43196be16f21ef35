cartune start-up from enable
.include spice/cartune.spice
.include benches/fixture.spice
.include sg13g2_stdcell.spice

.param vct_set=0.35 band=3

* stop 2 us after enable, the limit, so a clock still settling fails
.csparam t_stop=2.05u
.include benches/startup_run.spice
.end

cartune start-up from enable
.include spice/cartune.spice
.include benches/fixture.spice
.include sg13g2_stdcell.spice

.param vct_set=0.35 band=3

* stop at 3 us, 2.8 us after enable
.csparam t_stop=3u
.include benches/startup_run.spice
.end

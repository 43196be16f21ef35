cartune search for 500 MHz
.include spice/cartune.spice
.include benches/fixture.spice
.include sg13g2_stdcell.spice
.include benches/op500_run.spice
.include benches/op500_pushing.spice
.end

cartune search for 500 MHz on the assembled macro
* The macro comes from the sign-off netlist (the assembled top, extracted
* flat), so this deck includes no cell of its own and probes top nets only.
.include benches/fixture.spice
.include sg13g2_stdcell.spice
.include benches/op500_run.spice
.end

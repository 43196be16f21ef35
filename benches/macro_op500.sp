cartune 500 MHz point and terminal voltages on the assembled macro
* The macro comes from the sign-off netlist (the assembled top, extracted
* flat), so this deck includes no cell of its own. The search probes top nets
* only, and the terminal run keeps every node under its flat name.
.include benches/fixture.spice
.include sg13g2_stdcell.spice
.include benches/op500_run.spice
.include benches/terminals_run.spice
.end

* A subcircuit left open at the end of the file
.subckt pair a b vdd vss
XR1 a b vss rhigh w=0.5u l=40u

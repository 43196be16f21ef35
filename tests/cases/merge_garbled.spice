* garbled_cell
.subckt garbled_cell vdd vss in out
X0 out in vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.2u
X1 out in vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.2u
.ends garbled_cell

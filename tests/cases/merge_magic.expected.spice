* merge_cell, extracted by Magic
.subckt merge_cell vdd vss in out bias
X0 out bias vdd vdd sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=1u pre_layout=0 m=3
X2 out in vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.2u pre_layout=0 m=2
X3 vdd bias out vdd sg13_lv_pmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
X4 vss vss vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.4186n ps=1.57832m w=4u l=0.2u pre_layout=0 m=2
X5 vss far_in vss rhigh l=40u w=0.5u
X8 bias bias bias vss sg13_lv_nmos ad=0.285p pd=1.88u as=0 ps=0 w=1.5u l=2u pre_layout=0 m=2
X9 in far_in cap_cmim l=5u w=5u
Cw0 bias in 1.6601e-16
Cw1 bias vdd 8.595e-17
Cw2 in out 1.8664e-16
Cw3 out vss 4.5949e-16
Rfloat0 net_20_68_37_17 0 1e15
.ends merge_cell

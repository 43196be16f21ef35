* Two-level netlist with a parasitic capacitor, case and spacing mixed
.subckt stage in out vdd vss
XMP out in vdd vdd sg13_lv_pmos w=2u l=0.13u
XMN out in vss vss sg13_lv_nmos
+ w=1u l=0.13u
C1 out vss 1f
.ends stage

.SUBCKT pair a b vdd vss PARAMS: gain=1
X1 a mid vdd vss stage
X2 mid b vdd vss stage
XR1 mid far vss rhigh w = 0.5u l=40u
XC1 far 0 cap_cmim w=5u l=5u
.ENDS pair

.subckt spare p q
XR p q 0 rsil w=0.5u l=2u
.ends spare

Bias current copied into a ring source

* supply and enable, which rises through a standard cell at 0.2 us
Vsup vdd 0 {vdd}
Vss vss 0 0
Ven en_in 0 pwl(0 0 0.2u 0 0.2005u {vdd})
Xen en en_in vdd vss sg13g2_buf_1

.include sg13g2_stdcell.spice

* the bias alone, its supply current sensed
Vbias vdd vdd_bias 0
Xbias vdd_bias vss en pgate pcas ready cartune_bias

* copy of the ring's source and cascode, drain held near the ring's rail
Vring vdd vdd_ring 0
Xsource mid pgate vdd_ring vdd_ring sg13_lv_pmos w=250u l=1u ng=50
Xcascode vrail pcas mid vdd_ring sg13_lv_pmos w=250u l=0.3u ng=50
Xload vrail vrail vss vss sg13_lv_nmos w=10u l=1u ng=2

.option method=gear rshunt=1e12
.save i(vring) i(vbias) v(pgate) v(pcas) v(vrail)

.control
* run past the bypass timer, then read the copy at the end
echo "bias_copy: transient, enable at 0.2 us"
tran 5n 3u 0 10n
let tend = time[length(time) - 1]
if tend < 3u - 1n
  echo "bias_copy: transient stopped at $&tend"
  let i_copy_ua = -1
else
  let i_copy_ua = 1e6 * i(vring)[length(time) - 1]
end
let i_bias_ua = 1e6 * i(vbias)[length(time) - 1]
let v_rail = v(vrail)[length(time) - 1]

* the settling time comes from the written copy current (scripts/post.tcl)
set wr_singlescale
set wr_vecnames
wrdata bias_copy_wave.txt i(vring)
echo "i_copy_ua = $&i_copy_ua"
echo "i_bias_ua = $&i_bias_ua"
echo "v_rail = $&v_rail"
.endc

.end

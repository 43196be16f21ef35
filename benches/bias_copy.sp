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

* settling: the last entry of the copy into 2 % of its final value
let i_final = i(vring)[length(time) - 1]
let outside = abs(i(vring) - i_final) - 0.02 * abs(i_final)
let t_entry = -1
meas tran t_entry when outside=0 cross=LAST
if t_entry > 0.2u
  let t_settle_us = 1e6 * (t_entry - 0.2u)
else
  let t_settle_us = 999
end
meas tran i_peak max i(vring)
let i_peak_ua = 1e6 * i_peak
echo "i_copy_ua = $&i_copy_ua"
echo "t_settle_us = $&t_settle_us"
echo "i_peak_ua = $&i_peak_ua"
echo "i_bias_ua = $&i_bias_ua"
echo "v_rail = $&v_rail"
.endc

.end

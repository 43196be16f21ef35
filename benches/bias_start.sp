Bias start-up from a supply ramp with en held high
.include sg13g2_stdcell.spice

.param tramp=1u

* ramp the supply
Vsup vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
Vss vss 0 0

* hold en high from the ramping supply
Xen en vdd vdd vss sg13g2_buf_1

* sense the bias supply current
Vbias vdd vdd_bias 0
Xbias vdd_bias vss en pgate pcas ready cartune_bias

* copy the ring current source and hold its drain near 0.75 V
Vring vdd vdd_ring 0
Xsource mid pgate vdd_ring vdd_ring sg13_lv_pmos w=250u l=1u ng=50
Xcascode vrail pcas mid vdd_ring sg13_lv_pmos w=250u l=0.3u ng=50
Xload vrail vrail vss vss sg13_lv_nmos w=10u l=1u ng=2

* rshunt lets the operating point converge at the cold corners. Gear with
* reltol 1e-4 stalls on the timer latch at ss_cold, so reltol stays default.
.option method=gear rshunt=1e12
.save v(vdd) i(vring) i(vbias) v(xbias.byp)

.control
* take the reference from the operating point at full supply
echo "bias_start: operating point at full supply"
op
let vfull = v(vdd)
let i_ring_ref = i(vring)
let i_ring_ua = 1e6 * i_ring_ref
let running = (v(xbias.byp) lt 0.1 * vfull) * (i_ring_ref gt 1e-4)
print i_ring_ua running
set iref = "$&i_ring_ref"
set iref_ua = "$&i_ring_ua"
set ok = "$&running"

* run both ramps and keep the slower settling
set worst = "0"
foreach ramp 1u 20u
  echo "bias_start: transient, supply ramp $ramp"
  alterparam tramp = $ramp
  reset
  let tstop = $ramp + 30u
  tran 5n $&tstop 0 10n

  * find the last time outside 5% of the reference after the ramp
  let tr = $ramp
  let err = abs(i(vring) / $iref - 1)
  let bad = (err gt 0.05) * (time gt tr)
  let ts = 1e6 * (vecmax(time * bad) - tr)
  if ts < 0
    let ts = 0
  end
  let tend = time[length(time) - 1]
  if tend < tr + 30u - 1n
    echo "bias_start: transient stopped at $&tend"
    let ts = 999
  end
  let drift_pct = 100 * (i(vring)[length(time) - 1] / $iref - 1)
  let ibias_end = 1e6 * i(vbias)[length(time) - 1]
  print ts drift_pct ibias_end
  if ts > $worst
    set worst = "$&ts"
  end
  set ibias = "$&ibias_end"
end

* fail the row if the reference is not the running state
if $ok = 0
  echo "bias_start: operating point is not the running state"
  set worst = "999"
end

let t_settle_us = $worst
let i_ring_ua = $iref_ua
let i_bias_ua = $ibias
echo "t_settle_us = $&t_settle_us"
echo "i_ring_ua = $&i_ring_ua"
echo "i_bias_ua = $&i_bias_ua"
.endc

.end

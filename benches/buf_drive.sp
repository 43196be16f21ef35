cartune_buf drive testbench
.include sg13g2_stdcell.spice

* Set the stimulus
* The ring holds node 1 at vss for tidle after enable, as it does until it
* starts (0.13 us at tt, later at the slow corners).
.param amp=0.75 freq=500e6 tedge=200p
.param ten=20n tidle=130n ncycles={floor(200n*freq+0.5)}
.param tring={ten+tidle} toff={tring+ncycles/freq} tstop={toff+80n}
.csparam vdd={vdd} freq={freq} ten={ten} tring={tring} toff={toff} tstop={tstop}

* Power the buffer from its own source
vdd_buf vdd 0 {vdd}
vdd_load vddl 0 {vdd}
vss_tie vss 0 0

* Drive en through a standard cell, high from ten to toff
ven en_drive 0 pwl(0 0 {ten-100p} 0 {ten} {vdd} {toff-100p} {vdd} {toff} 0)
xen_buf en en_drive vddl vss sg13g2_buf_1

* Drive in like ring node 1 behind its source impedance
* Stop the trapezoid at toff, where it is at 0 V, because the ring holds the
* node at vss while disabled.
vring_pulse ring_pulse 0 pulse(0 {amp} {tring} {tedge} {tedge} {0.5/freq-tedge} {1/freq})
bring ring 0 v = v(ring_pulse) * (time < {toff} ? 1 : 0)
rring ring in 2k

xbuf vdd vss en in out cartune_buf

* Load out with four buf_4 inputs and wiring
xload1 load1 out vddl vss sg13g2_buf_4
xload2 load2 out vddl vss sg13g2_buf_4
xload3 load3 out vddl vss sg13g2_buf_4
xload4 load4 out vddl vss sg13g2_buf_4
cwire out vss 20f

.control
save v(out) v(en) i(vdd_buf) v(xbuf.gate1) v(xbuf.stage1)
tran 2p $&tstop 0 10p

let period = 1/freq
let vhalf = vdd/2

* Measure current with en high over the last 50 cycles
let t_start = toff - 50*period
let idd = -1
meas tran idd avg i(vdd_buf) from=$&t_start to=$&toff
let idd_ua = -idd*1e6

* Find the worst swing and the duty cycle over the last 20 cycles
let swing_min = 1e9
let high_time = 0
let cycle = 0
while cycle < 20
  let t_from = toff - (21 - cycle)*period
  let t_to = t_from + period
  let top = -1e9
  let bottom = 1e9
  meas tran top max v(out) from=$&t_from to=$&t_to
  meas tran bottom min v(out) from=$&t_from to=$&t_to
  if top > vdd
    let top = vdd
  end
  if bottom < 0
    let bottom = 0
  end
  let swing = top - bottom
  if swing < swing_min
    let swing_min = swing
  end
  let t_rise = -1
  let t_fall = -1
  meas tran t_rise when v(out)=$&vhalf rise=1 td=$&t_from
  meas tran t_fall when v(out)=$&vhalf fall=1 td=$&t_rise
  if t_rise > t_from and t_fall > t_rise
    let high_time = high_time + t_fall - t_rise
  end
  let cycle = cycle + 1
end
let swing_pct = 100*swing_min/vdd
let duty_pct = 100*high_time/(20*period)

* Measure idle current after en falls
let t_idle = tstop - 20n
let idd_off = -1
meas tran idd_off avg i(vdd_buf) from=$&t_idle to=$&tstop
let idd_off_ua = -idd_off*1e6

* Count rising edges of out between enable and the first input edge
* A run or measure that fails leaves the count at 999. Out sitting above
* half vdd without a rising edge counts as one edge.
let early_edges = 999
let t_en = -1
meas tran t_en when v(en)=$&vhalf rise=1
let out_peak = -1e9
meas tran out_peak max v(out) from=$&t_en to=$&tring
if t_en > ten and t_en < tring and out_peak > -1
  let edges = 0
  let t_edge = t_en
  while edges < 100
    let t_next = -1
    meas tran t_next when v(out)=$&vhalf rise=1 td=$&t_edge
    if t_next <= t_edge or t_next >= tring
      break
    end
    let edges = edges + 1
    let t_edge = t_next
  end
  if edges = 0 and out_peak > vhalf
    let edges = 1
  end
  let early_edges = edges
end

* Time the re-centring from en rising until gate1 sits within 2% of vdd of stage1
let offset = v(xbuf.gate1) - v(xbuf.stage1)
let v_settled = 0.02*vdd
let t_settled = -1
meas tran t_settled when offset=$&v_settled fall=last from=$&t_en to=$&tring
let t_recentre_ns = (t_settled - t_en)*1e9
if t_en < 0 or t_settled < t_en or t_settled > tring
  let t_recentre_ns = 999
end

echo "swing_pct = $&swing_pct"
echo "duty_pct = $&duty_pct"
echo "idd_ua = $&idd_ua"
echo "idd_off_ua = $&idd_off_ua"
echo "early_edges = $&early_edges"
echo "t_recentre_ns = $&t_recentre_ns"
.endc
.end

cartune_ring oscillation testbench

* Bias branch current stands in for the rsil bias, so scale ibias at other corners
.param ibias=10u vct_set=0.35 band_code=3
.param b0={band_code - 2*floor(band_code/2)}
.param b1={floor(band_code/2) - 2*floor(band_code/4)}
.param b2={floor(band_code/4)}

* Supply, ring current sensed through vring
vsup vdd 0 {vdd}
vring vdd vdd_ring 0

* Bias branch, one finger of each ring device in a wide-swing mirror
XMBS bias_mid pgate vdd vdd sg13_lv_pmos w=5u l=1u ng=1
XMBC pgate pcas bias_mid vdd sg13_lv_pmos w=5u l=0.3u ng=1
ibias pgate 0 {ibias}

* Hold pgate and pcas against the ring's kickback, as the bias filter will
cpgate pgate vdd 20p
cpcas pcas vdd 2p

* Cascode gate from a narrow PMOS diode, bench only
XMBD pcas pcas vdd vdd sg13_lv_pmos w=1u l=1u ng=1
ipcas pcas 0 {ibias}

* Enable rises after 0.5 ns, which also starts the ring from a known state
ven en 0 pwl(0 0 0.5n 0 0.55n {vdd})
vband0 band0 0 pwl(0 0 0.1n 0 0.15n {b0*vdd})
vband1 band1 0 pwl(0 0 0.1n 0 0.15n {b1*vdd})
vband2 band2 0 pwl(0 0 0.1n 0 0.15n {b2*vdd})

* Tuning input through the loop filter's series resistor
vtune vct_source 0 {vct_set}
rtune vct_source vct 10k
ctune vct 0 2p

xring vdd_ring 0 en vct band0 band1 band2 pgate pcas tap cartune_ring

* Copy of the buffer's input load on the tap
XCT tap tap_far cap_cmim w=5u l=5u m=1
XRT tap_far 0 0 rhigh w=0.5u l=40u m=1 b=0
XMTN 0 tap_far 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XMTP vdd tap_far vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

.save v(tap) v(xring.vrail) i(vring)
.tran 20p 45n

.control
run

* Measure rail and swing over the settled part
meas tran vrail_v avg v(xring.vrail) from=15n to=45n
meas tran tap_max max v(tap) from=15n to=45n
meas tran tap_min min v(tap) from=15n to=45n
let level = (tap_max + tap_min)/2

* Time six periods at mid swing, after 15 ns
* A ring that does not run leaves t_first or t_last unset, which voids the run
meas tran t_first when v(tap)=$&level rise=1 td=15n
meas tran t_last when v(tap)=$&level rise=7 td=15n
let freq_mhz = 6/(t_last - t_first)/1e6
meas tran ring_current avg i(vring) from=$&t_first to=$&t_last
let idd_ring_ua = ring_current*1e6
let swing_v = tap_max - tap_min

echo "freq_mhz = $&freq_mhz"
echo "idd_ring_ua = $&idd_ring_ua"
echo "vrail_v = $&vrail_v"
echo "swing_v = $&swing_v"
echo "tap_max_v = $&tap_max"
echo "tap_min_v = $&tap_min"
.endc
.end

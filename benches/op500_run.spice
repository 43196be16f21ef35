* cartune search for 500 MHz, shared by the search decks

.param vct_set=0.3 band=3
.param ripple_amp=0 ripple_freq=5e6
.param bit0={band-2*floor(band/2)} bit1={floor(band/2)-2*floor(band/4)} bit2={floor(band/4)}

vmacro vdd_macro 0 sin({vdd} {ripple_amp} {ripple_freq})
vcells vdd_cells 0 {vdd}
ven en_src 0 {vdd}
vband0 band0_src 0 {vdd*bit0}
vband1 band1_src 0 {vdd*bit1}
vband2 band2_src 0 {vdd*bit2}
vvct vct_src 0 {vct_set}

.ic v(xdut.tap)=0

.option method=gear reltol=1e-3 rshunt=1e12
.control
save v(clk_out) i(vmacro) v(vdd_macro)

* bookkeeping lives in the const plot, so every run sees it
let target = 500e6
let best_band = -1
let code = 3
let direction = 0
let f_code = 0
let f_last = 0
let low = 0
let high = 0.8
let step = 0
let vct_500_v = -1
let vct_last = 0
let vct_next = 0.3
let f_nominal = 0
let f_low = 0
let f_high = 0
let idd_found = 0
let vdd_corner = 0

* walk the bands at vct 0.3 V from the nominal code until 500 MHz lies between two
while const.best_band < 0
  set text = "$&const.code"
  alterparam band = $text
  alterparam vct_set = 0.3
  reset
  tran 50p 45n
  let tper = 0
  meas tran tper trig v(clk_out) val=0.6 rise=5 targ v(clk_out) val=0.6 rise=13
  let const.f_code = 0
  if tper > 0
    let const.f_code = 8/tper
    echo "op500: band $text at 0.3 V gives $&const.f_code Hz"
  else
    echo "op500: band $text at 0.3 V does not oscillate"
  end
  if const.direction = 0
    let const.direction = -1
    if const.f_code > const.target
      let const.direction = 1
    end
  else
    if (const.f_code - const.target)*(const.f_last - const.target) <= 0
      let const.best_band = const.code
      if abs(const.f_last - const.target) < abs(const.f_code - const.target)
        let const.best_band = const.code - const.direction
        let const.f_code = const.f_last
      end
    end
  end
  if const.best_band < 0
    if const.code + const.direction < 0 | const.code + const.direction > 7
      let const.best_band = const.code
    end
  end
  let const.f_last = const.f_code
  let const.code = const.code + const.direction
end
set text = "$&const.best_band"
alterparam band = $text

* secant steps on vct toward 500 MHz within 0.1 %, bisecting whenever a step
* leaves the bracket, because above the varactor knee the curve is flat
let const.vct_last = 0.3
let const.f_last = const.f_code
let const.vct_next = 0.3 + (const.target - const.f_code)/(0.5*const.target)
while const.step < 14
  let const.vct_500_v = const.vct_next
  if const.vct_500_v <= const.low | const.vct_500_v >= const.high
    let const.vct_500_v = (const.low + const.high)/2
  end
  set text = "$&const.vct_500_v"
  alterparam vct_set = $text
  reset
  tran 50p 45n
  let tper = 0
  meas tran tper trig v(clk_out) val=0.6 rise=5 targ v(clk_out) val=0.6 rise=13
  meas tran idd_run avg i(vmacro) from=20n to=45n
  meas tran vdd_run avg v(vdd_macro) from=20n to=45n
  let const.f_nominal = 0
  if tper > 0
    let const.f_nominal = 8/tper
  end
  let const.idd_found = idd_run
  let const.vdd_corner = vdd_run
  echo "op500: vct $text V gives $&const.f_nominal Hz"
  if abs(const.f_nominal - const.target) < 0.001*const.target
    break
  end
  if const.f_nominal < const.target
    let const.low = const.vct_500_v
  else
    let const.high = const.vct_500_v
  end
  let const.vct_next = (const.low + const.high)/2
  if const.f_nominal <> const.f_last
    let const.vct_next = const.vct_500_v - (const.f_nominal - const.target)*(const.vct_500_v - const.vct_last)/(const.f_nominal - const.f_last)
  end
  let const.vct_last = const.vct_500_v
  let const.f_last = const.f_nominal
  let const.step = const.step + 1
end

setplot const
let power_mw = -1e3*idd_found*vdd_corner
let band_500 = best_band
let f_500_mhz = f_nominal/1e6
print vct_500_v
print band_500
print f_500_mhz
print power_mw
.endc

cartune search for 500 MHz
.include spice/cartune.spice
.include benches/fixture.spice
.include sg13g2_stdcell.spice

.param vct_set=0.3 band=3
.param bit0={band-2*floor(band/2)} bit1={floor(band/2)-2*floor(band/4)} bit2={floor(band/4)}

vmacro vdd_macro 0 {vdd}
vcells vdd_cells 0 {vdd}
ven en_src 0 {vdd}
vband0 band0_src 0 {vdd*bit0}
vband1 band1_src 0 {vdd*bit1}
vband2 band2_src 0 {vdd*bit2}
vvct vct_src 0 {vct_set}

.ic v(xdut.tap)=0

.option method=gear reltol=1e-3
.control
save v(clk_out) i(vmacro) v(vdd_macro)
let target = 500e6

* read the corner's supply once
tran 5p 1n
meas tran vdd_corner avg v(vdd_macro) from=0 to=1n

* pick the band nearest 500 MHz at vct 0.3 V
let best_band = -1
let best_error = 1e12
let code = 0
while code < 8
  alterparam band = $&code
  alterparam vct_set = 0.3
  reset
  tran 5p 40n
  let tper = 0
  meas tran tper trig v(clk_out) val=0.6 rise=6 targ v(clk_out) val=0.6 rise=16
  if tper > 0
    let f = 10/tper
    echo "band $&code at 0.3 V: $&f Hz"
    if abs(f - target) < best_error
      let best_error = abs(f - target)
      let best_band = code
    end
  else
    echo "band $&code at 0.3 V: no oscillation"
  end
  let code = code + 1
end
alterparam band = $&best_band

* bisect vct to 500 MHz within 0.1 %
let low = 0
let high = 0.8
let vct_500_v = -1
let step = 0
let f = 0
while step < 14
  let middle = (low + high)/2
  alterparam vct_set = $&middle
  reset
  tran 5p 40n
  let tper = 0
  meas tran tper trig v(clk_out) val=0.6 rise=6 targ v(clk_out) val=0.6 rise=16
  meas tran idd_run avg i(vmacro) from=20n to=40n
  if tper > 0
    let f = 10/tper
  else
    let f = 0
  end
  let vct_500_v = middle
  if abs(f - target) < 0.001*target
    break
  end
  if f < target
    let low = middle
  else
    let high = middle
  end
  let step = step + 1
end
let f_nominal = f
let power_mw = -1e3*idd_run*vdd_corner
let band_500 = best_band

* supply pushing at the found point
alterparam vdd = 1.08
reset
tran 5p 40n
let tper = 0
meas tran tper trig v(clk_out) val=0.6 rise=6 targ v(clk_out) val=0.6 rise=16
let f_low = 0
if tper > 0
  let f_low = 10/tper
end
alterparam vdd = 1.32
reset
tran 5p 40n
let tper = 0
meas tran tper trig v(clk_out) val=0.6 rise=6 targ v(clk_out) val=0.6 rise=16
let f_high = 0
if tper > 0
  let f_high = 10/tper
end
let f_most = f_nominal
let f_least = f_nominal
if f_low > f_most
  let f_most = f_low
end
if f_high > f_most
  let f_most = f_high
end
if f_low < f_least
  let f_least = f_low
end
if f_high < f_least
  let f_least = f_high
end
let pushing_pct = 100*(f_most - f_least)/f_nominal

print vct_500_v
print band_500
print pushing_pct
print power_mw
.endc
.end

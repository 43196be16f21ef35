* cartune supply pushing at the point that the search found

.control
alterparam vdd = 1.08
reset
tran 50p 45n
let tper = 0
meas tran tper trig v(clk_out) val=0.6 rise=5 targ v(clk_out) val=0.6 rise=13
if tper > 0
  let const.f_low = 8/tper
end
alterparam vdd = 1.32
reset
tran 50p 45n
let tper = 0
meas tran tper trig v(clk_out) val=0.6 rise=5 targ v(clk_out) val=0.6 rise=13
if tper > 0
  let const.f_high = 8/tper
end

setplot const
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
print pushing_pct
.endc

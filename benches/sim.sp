cartune whole macro at one band and vct
.include spice/cartune.spice
.include benches/fixture.spice
.include sg13g2_stdcell.spice

.param vct_set=0.35 band=3 en_fall=1
.param bit0={band-2*floor(band/2)} bit1={floor(band/2)-2*floor(band/4)} bit2={floor(band/4)}

* supplies, the macro's apart from the cells'
vmacro vdd_macro 0 {vdd}
vcells vdd_cells 0 {vdd}

* enable from the start, dropped in the second run
ven en_src 0 pwl(0 {vdd} {en_fall} {vdd} {en_fall+50p} 0)
vband0 band0_src 0 {vdd*bit0}
vband1 band1_src 0 {vdd*bit1}
vband2 band2_src 0 {vdd*bit2}
vvct vct_src 0 {vct_set}

* start the ring off its balance point
.ic v(xdut.tap)=0

.option method=gear reltol=1e-3 rshunt=1e12
.control
save v(clk_out) v(xdut.tap) i(vmacro)
set wr_singlescale
set wr_vecnames

* running: frequency, swing, duty and supply current
tran 25p 80n
meas tran idd_run avg i(vmacro) from=40n to=80n
let idd_ua = -1e6*idd_run
print idd_ua
wrdata sim_wave.txt v(clk_out) v(xdut.tap)

* disabled: en falls at 10 ns, current read once the filters have recharged
alterparam en_fall=10n
reset
tran 1n 3u
meas tran idd_idle avg i(vmacro) from=2.5u to=3u
let idd_off_ua = -1e6*idd_idle
print idd_off_ua
.endc
.end

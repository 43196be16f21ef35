cartune whole macro at one band and vct
.include spice/cartune.spice
.include benches/fixture.spice
.include sg13g2_stdcell.spice

.param vct_set=0.35 band=3
.param bit0={band-2*floor(band/2)} bit1={floor(band/2)-2*floor(band/4)} bit2={floor(band/4)}

* supplies, the macro's apart from the cells'
vmacro vdd_macro 0 {vdd}
vcells vdd_cells 0 {vdd}

* enable from the start, dropped at 80 ns
ven en_src 0 pwl(0 {vdd} 80n {vdd} 80.05n 0)
vband0 band0_src 0 {vdd*bit0}
vband1 band1_src 0 {vdd*bit1}
vband2 band2_src 0 {vdd*bit2}
vvct vct_src 0 {vct_set}

* start the ring off its balance point
.ic v(xdut.tap)=0

.option method=gear reltol=1e-3
.control
save v(clk_out) v(xdut.tap) i(vmacro)
tran 25p 140n

* supply current, running and disabled
meas tran idd_run avg i(vmacro) from=40n to=80n
meas tran idd_idle avg i(vmacro) from=120n to=140n
let idd_ua = -1e6*idd_run
let idd_off_ua = -1e6*idd_idle
print idd_ua
print idd_off_ua

* waves for the post script
set wr_singlescale
set wr_vecnames
wrdata sim_wave.txt v(clk_out) v(xdut.tap)
.endc
.end

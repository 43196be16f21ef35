* cartune start-up from enable, shared by the start-up decks

.param en_initial=0
.param bit0={band-2*floor(band/2)} bit1={floor(band/2)-2*floor(band/4)} bit2={floor(band/4)}

vmacro vdd_macro 0 {vdd}
vcells vdd_cells 0 {vdd}

* enable rises at 50 ns, or is high throughout for the reference run
ven en_src 0 pwl(0 {vdd*en_initial} 50n {vdd*en_initial} 50.05n {vdd})
vband0 band0_src 0 {vdd*bit0}
vband1 band1_src 0 {vdd*bit1}
vband2 band2_src 0 {vdd*bit2}
vvct vct_src 0 {vct_set}

* start the reference ring off its balance point; a ring that starts from
* balance kicks pcas through the cascode's gate capacitance, and the filter
* takes microseconds to recover
.ic v(xdut.tap)=0

.option method=gear reltol=1e-3 rshunt=1e12
.control
save v(clk_out)
set wr_singlescale
set wr_vecnames

* reference period from the running operating point
alterparam en_initial=1
reset
tran 25p 60n
wrdata startup_reference.txt v(clk_out)

* start from disabled, enable at 50 ns
alterparam en_initial=0
reset
tran 50p $&t_stop
wrdata startup_wave.txt v(clk_out)
.endc

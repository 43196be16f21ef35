* cartune ring VCO macro

* The bias feeds the ring's cascode source through its filtered gate and
* releases the ring (ready) once its pgate driver has finished, so the ring
* starts at its full current. The buffer takes ring node 1 (tap). Band and
* enable are decoded inside the leaf cells by transistor-level drivers.
.subckt cartune vdd vss en band0 band1 band2 vct clk_out
xbias vdd vss en pgate pcas ready cartune_bias
xring vdd vss ready vct band0 band1 band2 pgate pcas tap cartune_ring
xbuf vdd vss en tap clk_out cartune_buf
.ends cartune

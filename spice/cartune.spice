* cartune ring VCO macro

* The bias feeds the ring's cascode source through its filtered gate, and
* the buffer takes ring node 1 (tap). Band and enable are decoded inside the
* leaf cells by transistor-level drivers.
.subckt cartune vdd vss en band0 band1 band2 vct clk_out
xbias vdd vss en pgate pcas cartune_bias
xring vdd vss en vct band0 band1 band2 pgate pcas tap cartune_ring
xbuf vdd vss en tap clk_out cartune_buf
.ends cartune

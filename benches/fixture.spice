* cartune testbench surroundings

* macro under test
xdut vdd_macro 0 en band0 band1 band2 vct clk_out cartune

* enable and band drivers, as the chip's logic would drive them
xen_drive en en_src vdd_cells 0 sg13g2_buf_1
xband0_drive band0 band0_src vdd_cells 0 sg13g2_buf_1
xband1_drive band1 band1_src vdd_cells 0 sg13g2_buf_1
xband2_drive band2 band2_src vdd_cells 0 sg13g2_buf_1

* loop-filter impedance at vct; its noise belongs to the PLL budget
rvct_series vct_src vct 10k noisy=0
cvct_pin vct 0 2p
rvct_zero vct vct_zero 10k noisy=0
cvct_zero vct_zero 0 20p

* clock load: four standard-cell inputs and wiring
xload1 load1 clk_out vdd_cells 0 sg13g2_buf_4
xload2 load2 clk_out vdd_cells 0 sg13g2_buf_4
xload3 load3 clk_out vdd_cells 0 sg13g2_buf_4
xload4 load4 clk_out vdd_cells 0 sg13g2_buf_4
cclk_wire clk_out 0 20f

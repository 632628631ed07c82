* the four column muxes of one group's deck, as the macro reads through them
* As in the macro, mux i takes column i of every group and csel0 opens all four columns of group 0 at
* once. The other groups' bitlines sit at vbl, and their csel lines are low.
rcsel1 csel1 vss 1
rcsel2 csel2 vss 1
rcsel3 csel3 vss 1

* COLUMN MUXES
xmux0 bl0 blb0 vbl vbl vbl vbl vbl vbl csel0 csel1 csel2 csel3 write_enable wd0 strobe data_out0 vdd vss column_mux
xmux1 bl1 blb1 vbl vbl vbl vbl vbl vbl csel0 csel1 csel2 csel3 write_enable wd0 strobe data_out1 vdd vss column_mux
xmux2 bl2 blb2 vbl vbl vbl vbl vbl vbl csel0 csel1 csel2 csel3 write_enable wd0 strobe data_out2 vdd vss column_mux
xmux3 bl3 blb3 vbl vbl vbl vbl vbl vbl csel0 csel1 csel2 csel3 write_enable wd0 strobe data_out3 vdd vss column_mux

* OUTPUT LOADS
* One kit gate input and 10 fF of wire on each output, the load for which the datasheet gives the timing.
xload_out0 load_out0 data_out0 vdd vss sg13g2_buf_1
xwire_out0 data_out0 vss cparasitic C=10f
xload_out1 load_out1 data_out1 vdd vss sg13g2_buf_1
xwire_out1 data_out1 vss cparasitic C=10f
xload_out2 load_out2 data_out2 vdd vss sg13g2_buf_1
xwire_out2 data_out2 vss cparasitic C=10f
xload_out3 load_out3 data_out3 vdd vss sg13g2_buf_1
xwire_out3 data_out3 vss cparasitic C=10f

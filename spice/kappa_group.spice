* kappa_group: four columns, their sense strip and the column mux of one data bit
* The strip and the mux have their own vdd pins, so that a testbench can meter them.
.subckt kappa_group
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl_bl dwl_blb
+ eq iso oc fg sepb vbl csel0 csel1 csel2 csel3 write_enable write_data strobe data_out vdd_latch vdd_mux vss
xcolumn0 bl0 blb0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl_bl dwl_blb vss cell_column
xcolumn1 bl1 blb1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl_bl dwl_blb vss cell_column
xcolumn2 bl2 blb2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl_bl dwl_blb vss cell_column
xcolumn3 bl3 blb3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl_bl dwl_blb vss cell_column
xstrip bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 eq iso oc fg sepb vbl vdd_latch vss sense_strip
xmux bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 csel0 csel1 csel2 csel3 write_enable write_data strobe data_out vdd_mux vss column_mux
.ends kappa_group


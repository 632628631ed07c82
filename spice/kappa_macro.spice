* kappa_macro: 16 x 16 array in four column groups, with its line drivers
.subckt kappa_macro
+ wl_in15 wl_in14 wl_in13 wl_in12 wl_in11 wl_in10 wl_in9 wl_in8 wl_in7 wl_in6 wl_in5 wl_in4 wl_in3 wl_in2 wl_in1 wl_in0
+ dwl_bl_in dwl_blb_in eq_in iso_in oc_in bias_in sense_in sep_in
+ csel_in3 csel_in2 csel_in1 csel_in0 write_enable_in wd_in3 wd_in2 wd_in1 wd_in0 strobe_in
+ data_out3 data_out2 data_out1 data_out0 vdd vpp vss
xcore
+ wl_in15 wl_in14 wl_in13 wl_in12 wl_in11 wl_in10 wl_in9 wl_in8 wl_in7 wl_in6 wl_in5 wl_in4 wl_in3 wl_in2 wl_in1 wl_in0
+ dwl_bl_in dwl_blb_in eq_in iso_in oc_in bias_in sense_in sep_in
+ csel_in3 csel_in2 csel_in1 csel_in0 write_enable_in wd_in3 wd_in2 wd_in1 wd_in0 strobe_in
+ data_out3 data_out2 data_out1 data_out0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vpp vpp vpp vpp vpp vpp vss kappa_core
.ends kappa_macro

* kappa_core: the macro with each block on its own supply pins, which kappa_macro ties together
.subckt kappa_core
+ wl_in15 wl_in14 wl_in13 wl_in12 wl_in11 wl_in10 wl_in9 wl_in8 wl_in7 wl_in6 wl_in5 wl_in4 wl_in3 wl_in2 wl_in1 wl_in0
+ dwl_bl_in dwl_blb_in eq_in iso_in oc_in bias_in sense_in sep_in
+ csel_in3 csel_in2 csel_in1 csel_in0 write_enable_in wd_in3 wd_in2 wd_in1 wd_in0 strobe_in
+ data_out3 data_out2 data_out1 data_out0
+ vdd_wl vdd_dwl_bl vdd_dwl_blb vdd_eq vdd_iso vdd_oc vdd_buffers vdd_footer vdd_divider vdd_latch vdd_mux
+ vpp_wl vpp_dwl_bl vpp_dwl_blb vpp_eq vpp_iso vpp_oc vss

* LINE DRIVERS
xdrivers
+ wl_in15 wl_in14 wl_in13 wl_in12 wl_in11 wl_in10 wl_in9 wl_in8 wl_in7 wl_in6 wl_in5 wl_in4 wl_in3 wl_in2 wl_in1 wl_in0
+ dwl_bl_in dwl_blb_in eq_in iso_in oc_in bias_in sense_in sep_in
+ csel_in3 csel_in2 csel_in1 csel_in0 write_enable_in wd_in3 wd_in2 wd_in1 wd_in0 strobe_in
+ wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0
+ dwl_bl dwl_blb eq iso oc fg sepb vbl csel3 csel2 csel1 csel0 write_enable wd3 wd2 wd1 wd0 strobe
+ vdd_wl vdd_dwl_bl vdd_dwl_blb vdd_eq vdd_iso vdd_oc vdd_buffers vdd_footer vdd_divider
+ vpp_wl vpp_dwl_bl vpp_dwl_blb vpp_eq vpp_iso vpp_oc vss line_drivers

* COLUMN GROUPS
xgroup0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl_bl dwl_blb eq iso oc fg sepb vbl csel0 csel1 csel2 csel3 write_enable wd0 strobe data_out0 vdd_latch vdd_mux vss kappa_group
xgroup1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl_bl dwl_blb eq iso oc fg sepb vbl csel0 csel1 csel2 csel3 write_enable wd1 strobe data_out1 vdd_latch vdd_mux vss kappa_group
xgroup2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl_bl dwl_blb eq iso oc fg sepb vbl csel0 csel1 csel2 csel3 write_enable wd2 strobe data_out2 vdd_latch vdd_mux vss kappa_group
xgroup3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl_bl dwl_blb eq iso oc fg sepb vbl csel0 csel1 csel2 csel3 write_enable wd3 strobe data_out3 vdd_latch vdd_mux vss kappa_group
.ends kappa_core

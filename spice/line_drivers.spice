* line_drivers: kit buffers for the sequencer outputs, vpp line shifters, footer driver and vbl
* Each function has its own supply pins, which kappa_macro ties to vdd and vpp, so that a testbench
* can meter them.
.subckt line_drivers
+ wl_in15 wl_in14 wl_in13 wl_in12 wl_in11 wl_in10 wl_in9 wl_in8 wl_in7 wl_in6 wl_in5 wl_in4 wl_in3 wl_in2 wl_in1 wl_in0
+ dwl_bl_in dwl_blb_in eq_in iso_in oc_in bias_in sense_in sep_in
+ csel_in3 csel_in2 csel_in1 csel_in0 write_enable_in wd_in3 wd_in2 wd_in1 wd_in0 strobe_in
+ wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0
+ dwl_bl dwl_blb eq iso oc fg sepb vbl csel3 csel2 csel1 csel0 write_enable wd3 wd2 wd1 wd0 strobe
+ vdd_wl vdd_dwl_bl vdd_dwl_blb vdd_eq vdd_iso vdd_oc vdd_buffers vdd_footer vdd_divider
+ vpp_wl vpp_dwl_bl vpp_dwl_blb vpp_eq vpp_iso vpp_oc vss

* WORD LINES
xline_wl0 wl_in0 wl0 vdd_wl vpp_wl vss vpp_line
xline_wl1 wl_in1 wl1 vdd_wl vpp_wl vss vpp_line
xline_wl2 wl_in2 wl2 vdd_wl vpp_wl vss vpp_line
xline_wl3 wl_in3 wl3 vdd_wl vpp_wl vss vpp_line
xline_wl4 wl_in4 wl4 vdd_wl vpp_wl vss vpp_line
xline_wl5 wl_in5 wl5 vdd_wl vpp_wl vss vpp_line
xline_wl6 wl_in6 wl6 vdd_wl vpp_wl vss vpp_line
xline_wl7 wl_in7 wl7 vdd_wl vpp_wl vss vpp_line
xline_wl8 wl_in8 wl8 vdd_wl vpp_wl vss vpp_line
xline_wl9 wl_in9 wl9 vdd_wl vpp_wl vss vpp_line
xline_wl10 wl_in10 wl10 vdd_wl vpp_wl vss vpp_line
xline_wl11 wl_in11 wl11 vdd_wl vpp_wl vss vpp_line
xline_wl12 wl_in12 wl12 vdd_wl vpp_wl vss vpp_line
xline_wl13 wl_in13 wl13 vdd_wl vpp_wl vss vpp_line
xline_wl14 wl_in14 wl14 vdd_wl vpp_wl vss vpp_line
xline_wl15 wl_in15 wl15 vdd_wl vpp_wl vss vpp_line

* DUMMY WORD LINES AND SWITCH LINES
xline_dwl_bl dwl_bl_in dwl_bl vdd_dwl_bl vpp_dwl_bl vss vpp_line
xline_dwl_blb dwl_blb_in dwl_blb vdd_dwl_blb vpp_dwl_blb vss vpp_line
xline_eq eq_in eq vdd_eq vpp_eq vss vpp_line
xline_iso iso_in iso vdd_iso vpp_iso vss vpp_line
xline_oc oc_in oc vdd_oc vpp_oc vss vpp_line

* CONTROL BUFFERS
xbuf_bias bias bias_in vdd_buffers vss sg13g2_buf_1
xbuf_sense sense sense_in vdd_buffers vss sg13g2_buf_1
xbuf_sep sep sep_in vdd_buffers vss sg13g2_buf_2
xinv_sep sepb sep vdd_buffers vss sg13g2_inv_8
xbuf_csel0 csel0 csel_in0 vdd_buffers vss sg13g2_buf_2
xbuf_csel1 csel1 csel_in1 vdd_buffers vss sg13g2_buf_2
xbuf_csel2 csel2 csel_in2 vdd_buffers vss sg13g2_buf_2
xbuf_csel3 csel3 csel_in3 vdd_buffers vss sg13g2_buf_2
xbuf_we write_enable write_enable_in vdd_buffers vss sg13g2_buf_2
xbuf_strobe strobe strobe_in vdd_buffers vss sg13g2_buf_2
xbuf_wd0 wd0 wd_in0 vdd_buffers vss sg13g2_buf_1
xbuf_wd1 wd1 wd_in1 vdd_buffers vss sg13g2_buf_1
xbuf_wd2 wd2 wd_in2 vdd_buffers vss sg13g2_buf_1
xbuf_wd3 wd3 wd_in3 vdd_buffers vss sg13g2_buf_1

* FOOTER LINE AND REFERENCE
xfooter bias sense fg vdd_footer vss footer_driver
xdivider vbl vdd_divider vss eq sepb vbl_divider

* LINE WIRES
xwire_wl0 wl0 vss cparasitic C=8f
xwire_wl1 wl1 vss cparasitic C=8f
xwire_wl2 wl2 vss cparasitic C=8f
xwire_wl3 wl3 vss cparasitic C=8f
xwire_wl4 wl4 vss cparasitic C=8f
xwire_wl5 wl5 vss cparasitic C=8f
xwire_wl6 wl6 vss cparasitic C=8f
xwire_wl7 wl7 vss cparasitic C=8f
xwire_wl8 wl8 vss cparasitic C=8f
xwire_wl9 wl9 vss cparasitic C=8f
xwire_wl10 wl10 vss cparasitic C=8f
xwire_wl11 wl11 vss cparasitic C=8f
xwire_wl12 wl12 vss cparasitic C=8f
xwire_wl13 wl13 vss cparasitic C=8f
xwire_wl14 wl14 vss cparasitic C=8f
xwire_wl15 wl15 vss cparasitic C=8f
xwire_dwl_bl dwl_bl vss cparasitic C=8f
xwire_dwl_blb dwl_blb vss cparasitic C=8f
xwire_eq eq vss cparasitic C=10f
xwire_iso iso vss cparasitic C=10f
xwire_oc oc vss cparasitic C=10f
xwire_fg fg vss cparasitic C=15f
xwire_sepb sepb vss cparasitic C=15f
xwire_vbl vbl vss cparasitic C=15f
.ends line_drivers

* vpp line: kit buffer and level shifter
.subckt vpp_line in out vdd vpp vss
xbuffer buffered in vdd vss sg13g2_buf_1
xshifter buffered out vdd vpp vss wl_shifter
.ends vpp_line

* line_drivers: buffers for the sequencer outputs, vpp line shifters, footer driver and vbl
.subckt line_drivers
+ wl_in15 wl_in14 wl_in13 wl_in12 wl_in11 wl_in10 wl_in9 wl_in8 wl_in7 wl_in6 wl_in5 wl_in4 wl_in3 wl_in2 wl_in1 wl_in0
+ dwl_bl_in dwl_blb_in eq_in iso_in oc_in bias_in sense_in sep_in
+ csel_in3 csel_in2 csel_in1 csel_in0 write_enable_in wd_in3 wd_in2 wd_in1 wd_in0 strobe_in
+ wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0
+ dwl_bl dwl_blb eq iso oc fg sepb vbl csel3 csel2 csel1 csel0 write_enable wd3 wd2 wd1 wd0 strobe
+ vdd vpp vss

* SEQUENCER BUFFERS
xbuf_wl0 wl_buf0 wl_in0 vdd vss sg13g2_buf_1
xbuf_wl1 wl_buf1 wl_in1 vdd vss sg13g2_buf_1
xbuf_wl2 wl_buf2 wl_in2 vdd vss sg13g2_buf_1
xbuf_wl3 wl_buf3 wl_in3 vdd vss sg13g2_buf_1
xbuf_wl4 wl_buf4 wl_in4 vdd vss sg13g2_buf_1
xbuf_wl5 wl_buf5 wl_in5 vdd vss sg13g2_buf_1
xbuf_wl6 wl_buf6 wl_in6 vdd vss sg13g2_buf_1
xbuf_wl7 wl_buf7 wl_in7 vdd vss sg13g2_buf_1
xbuf_wl8 wl_buf8 wl_in8 vdd vss sg13g2_buf_1
xbuf_wl9 wl_buf9 wl_in9 vdd vss sg13g2_buf_1
xbuf_wl10 wl_buf10 wl_in10 vdd vss sg13g2_buf_1
xbuf_wl11 wl_buf11 wl_in11 vdd vss sg13g2_buf_1
xbuf_wl12 wl_buf12 wl_in12 vdd vss sg13g2_buf_1
xbuf_wl13 wl_buf13 wl_in13 vdd vss sg13g2_buf_1
xbuf_wl14 wl_buf14 wl_in14 vdd vss sg13g2_buf_1
xbuf_wl15 wl_buf15 wl_in15 vdd vss sg13g2_buf_1
xbuf_dwl_bl dwl_bl_buf dwl_bl_in vdd vss sg13g2_buf_1
xbuf_dwl_blb dwl_blb_buf dwl_blb_in vdd vss sg13g2_buf_1
xbuf_eq eq_buf eq_in vdd vss sg13g2_buf_1
xbuf_iso iso_buf iso_in vdd vss sg13g2_buf_1
xbuf_oc oc_buf oc_in vdd vss sg13g2_buf_1
xbuf_bias bias_buf bias_in vdd vss sg13g2_buf_1
xbuf_sense sense_buf sense_in vdd vss sg13g2_buf_1
xbuf_sep sep_buf sep_in vdd vss sg13g2_buf_2
xinv_sep sepb sep_buf vdd vss sg13g2_inv_8
xbuf_csel0 csel0 csel_in0 vdd vss sg13g2_buf_2
xbuf_csel1 csel1 csel_in1 vdd vss sg13g2_buf_2
xbuf_csel2 csel2 csel_in2 vdd vss sg13g2_buf_2
xbuf_csel3 csel3 csel_in3 vdd vss sg13g2_buf_2
xbuf_we write_enable write_enable_in vdd vss sg13g2_buf_2
xbuf_strobe strobe strobe_in vdd vss sg13g2_buf_2
xbuf_wd0 wd0 wd_in0 vdd vss sg13g2_buf_1
xbuf_wd1 wd1 wd_in1 vdd vss sg13g2_buf_1
xbuf_wd2 wd2 wd_in2 vdd vss sg13g2_buf_1
xbuf_wd3 wd3 wd_in3 vdd vss sg13g2_buf_1

* VPP LINE DRIVERS
xshift_wl0 wl_buf0 wl0 vdd vpp vss wl_shifter
xshift_wl1 wl_buf1 wl1 vdd vpp vss wl_shifter
xshift_wl2 wl_buf2 wl2 vdd vpp vss wl_shifter
xshift_wl3 wl_buf3 wl3 vdd vpp vss wl_shifter
xshift_wl4 wl_buf4 wl4 vdd vpp vss wl_shifter
xshift_wl5 wl_buf5 wl5 vdd vpp vss wl_shifter
xshift_wl6 wl_buf6 wl6 vdd vpp vss wl_shifter
xshift_wl7 wl_buf7 wl7 vdd vpp vss wl_shifter
xshift_wl8 wl_buf8 wl8 vdd vpp vss wl_shifter
xshift_wl9 wl_buf9 wl9 vdd vpp vss wl_shifter
xshift_wl10 wl_buf10 wl10 vdd vpp vss wl_shifter
xshift_wl11 wl_buf11 wl11 vdd vpp vss wl_shifter
xshift_wl12 wl_buf12 wl12 vdd vpp vss wl_shifter
xshift_wl13 wl_buf13 wl13 vdd vpp vss wl_shifter
xshift_wl14 wl_buf14 wl14 vdd vpp vss wl_shifter
xshift_wl15 wl_buf15 wl15 vdd vpp vss wl_shifter
xshift_dwl_bl dwl_bl_buf dwl_bl vdd vpp vss wl_shifter
xshift_dwl_blb dwl_blb_buf dwl_blb vdd vpp vss wl_shifter
xshift_eq eq_buf eq vdd vpp vss wl_shifter
xshift_iso iso_buf iso vdd vpp vss wl_shifter
xshift_oc oc_buf oc vdd vpp vss wl_shifter

* FOOTER LINE AND REFERENCE
xfooter bias_buf sense_buf fg vdd vss footer_driver
xdivider vbl vdd vss vbl_divider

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

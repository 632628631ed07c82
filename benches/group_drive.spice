* the macro's line drivers for one column group
* The group's lines are wl0 to wl15, dwl_bl, dwl_blb, eq_line, iso, oc, fg, sepb, vbl, csel0 to csel3,
* write_enable, wd0, strobe and data_out. The deck drives eq_in, iso_in, oc_in, bias_in, sense_in and
* sep_in (benches/group_phases.spice), drives each row that it reads through row_drive, ties rows 0, 2,
* 4 and 5 that it does not read, and drives dwl_bl_in, dwl_blb_in, csel_in0, write_enable_in, wd_in0
* and strobe_in.

vvdd vdd 0 {vdd}
vvpp vpp 0 {vpp}
vvss vss 0 0

* LINE DRIVERS
* The macro's driver chain for the lines that these benches use. A row that a deck does not read is
* held low at the group, so its shifter is left out to keep the runs short.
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
xbuf_we write_enable write_enable_in vdd vss sg13g2_buf_2
xbuf_strobe strobe strobe_in vdd vss sg13g2_buf_2
xbuf_wd0 wd0 wd_in0 vdd vss sg13g2_buf_1
xshift_dwl_bl dwl_bl_buf dwl_bl vdd vpp vss wl_shifter
xshift_dwl_blb dwl_blb_buf dwl_blb vdd vpp vss wl_shifter
xshift_eq eq_buf eq_line vdd vpp vss wl_shifter
xshift_iso iso_buf iso vdd vpp vss wl_shifter
xshift_oc oc_buf oc vdd vpp vss wl_shifter
xfooter bias_buf sense_buf fg vdd vss footer_driver
* The divider's charge return is sized for the 16 latches of the macro, so sepb is held high here.
xdivider vbl vdd vss eq_line vdd vbl_divider
rcsel1 csel1 vss 1
rcsel2 csel2 vss 1
rcsel3 csel3 vss 1
rwl1 wl1 vss 1
rwl3 wl3 vss 1
rwl6 wl6 vss 1
rwl7 wl7 vss 1
rwl8 wl8 vss 1
rwl9 wl9 vss 1
rwl10 wl10 vss 1
rwl11 wl11 vss 1
rwl12 wl12 vss 1
rwl13 wl13 vss 1
rwl14 wl14 vss 1
rwl15 wl15 vss 1

* LINE WIRES
xwire_dwl_bl dwl_bl vss cparasitic C=8f
xwire_dwl_blb dwl_blb vss cparasitic C=8f
xwire_eq eq_line vss cparasitic C=10f
xwire_iso iso vss cparasitic C=10f
xwire_oc oc vss cparasitic C=10f
xwire_fg fg vss cparasitic C=15f
xwire_sepb sepb vss cparasitic C=15f
xwire_vbl vbl vss cparasitic C=15f

* LOAD OF THE OTHER THREE GROUPS
* Gate and junction load that the twelve absent columns put on each shared line, estimated.
xload_dwl_bl dwl_bl vss cparasitic C=12f
xload_dwl_blb dwl_blb vss cparasitic C=12f
xload_eq eq_line vss cparasitic C=60f
xload_iso iso vss cparasitic C=24f
xload_oc oc vss cparasitic C=24f
xload_fg fg vss cparasitic C=180f
xload_sepb sepb vss cparasitic C=48f
xload_strobe strobe vss cparasitic C=15f
xload_csel0 csel0 vss cparasitic C=15f
xload_out load_out data_out vdd vss sg13g2_inv_1

* ROW DRIVER
* Kit buffer and shifter as in the macro, with the row's own wire and the gate load of the other twelve
* columns.
.subckt row_drive in wl vdd vpp vss
xbuf buffered in vdd vss sg13g2_buf_1
xshift buffered wl vdd vpp vss wl_shifter
xwire wl vss cparasitic C=8f
xload wl vss cparasitic C=12f
.ends row_drive

* the macro's line drivers for one column group
* The group's lines are eq_line, iso, oc, fx, dwl_bl, dwl_blb, fg, sepb, vbl, csel0, write_enable,
* wd0 and strobe, which the column muxes (benches/group_mux.spice or benches/group_read.spice) or the
* deck's own muxes take. The deck drives eq_in, iso_in, oc_in, fx_in, bias_in, sense_in and sep_in
* (benches/group_phases.spice), drives each row that it reads through row_drive, ties the row lines
* that it does not read to vpp, and drives dwl_bl_in, dwl_blb_in, csel_in0, write_enable_in, wd_in0
* and strobe_in.

vvdd vdd 0 {vdd}
vvpp vpp 0 {vpp}
vvss vss 0 0

* LINE DRIVERS
* The macro's drivers of one group. The other groups are idle, so none of these lines carries their load.
xlines eq_in iso_in oc_in fx_in dwl_bl_in dwl_blb_in bias_in sense_in sep_in csel_in0
+ eq_line iso oc fx dwl_bl dwl_blb fg sepb csel0 vdd vdd vdd_footer vpp vpp vpp vpp vpp vss group_lines
vmeter_footer vdd vdd_footer 0
xbuf_we write_enable write_enable_in vdd vss sg13g2_buf_2
xbuf_strobe strobe strobe_in vdd vss sg13g2_buf_2
xbuf_wd0 wd0 wd_in0 vdd vss sg13g2_buf_1
xdivider vbl vdd vss vbl_divider
xwire_vbl vbl vss cparasitic C=15f

* ROW DRIVER
* Global row line as in the macro, with the gate load of the other three groups' sub-word drivers.
.subckt row_drive in row_b vdd vpp vss
xline in row_b vdd vpp vss row_line
xload row_b vss cparasitic C=5f
.ends row_drive

.include spice/group_lines.spice
.include spice/line_drivers.spice

* model reference: row 4 of one group read at known levels, held 5 us with eq on, then read again
.param t2=5020n

* CELL LEVELS
* Columns 0 and 1 hold a weak one and a weak zero, which the first read restores. Columns 2 and 3
* give the two points of the transfer fit.
.param one_start={0.75*vdd} zero_start={0.25*vdd} high_start={0.9*vdd} low_start={0.1*vdd}

* PHASES
* The group phase sources with the same levels, edges and 50 ohm source, for an access at 0 and
* another at t2, idle in between (eq and iso on, oc, bias, sense and sep off).
veq eq_source 0 pwl(0 {vdd} 3.25n {vdd} 3.3n 0 19.25n 0 19.3n {vdd}
+ {t2+3.25n} {vdd} {t2+3.3n} 0 {t2+19.25n} 0 {t2+19.3n} {vdd})
req eq_source eq_in 50
viso iso_source 0 pwl(0 {vdd} 3.25n {vdd} 3.3n 0 9.25n 0 9.3n {vdd}
+ {t2+3.25n} {vdd} {t2+3.3n} 0 {t2+9.25n} 0 {t2+9.3n} {vdd})
riso iso_source iso_in 50
voc oc_source 0 pwl(0 0 4.25n 0 4.3n {vdd} 8.25n {vdd} 8.3n 0
+ {t2+4.25n} 0 {t2+4.3n} {vdd} {t2+8.25n} {vdd} {t2+8.3n} 0)
roc oc_source oc_in 50
vbias bias_source 0 pwl(0 0 4.25n 0 4.3n {vdd} 8.25n {vdd} 8.3n 0
+ {t2+4.25n} 0 {t2+4.3n} {vdd} {t2+8.25n} {vdd} {t2+8.3n} 0)
rbias bias_source bias_in 50
vsense sense_source 0 pwl(0 0 12.25n 0 12.3n {vdd} 18.25n {vdd} 18.3n 0
+ {t2+12.25n} 0 {t2+12.3n} {vdd} {t2+18.25n} {vdd} {t2+18.3n} 0)
rsense sense_source sense_in 50
vsep sep_source 0 pwl(0 0 13.25n 0 13.3n {vdd} 17.25n {vdd} 17.3n 0
+ {t2+13.25n} 0 {t2+13.3n} {vdd} {t2+17.25n} {vdd} {t2+17.3n} 0)
rsep sep_source sep_in 50

* ROW 4 AND DUMMY WORD LINES
* Row 4 is even, so dwl_blb rises with fx as the reference line's dummy.
vwl4 wl4_source 0 pwl(0 0 8.25n 0 8.3n {vdd} 16.25n {vdd} 16.3n 0
+ {t2+8.25n} 0 {t2+8.3n} {vdd} {t2+16.25n} {vdd} {t2+16.3n} 0)
rwl4 wl4_source wl_in4 50
xrow4 wl_in4 row_b4 vdd vpp vss row_drive
vfx fx_source 0 pwl(0 0 10.25n 0 10.3n {vdd} 16.25n {vdd} 16.3n 0
+ {t2+10.25n} 0 {t2+10.3n} {vdd} {t2+16.25n} {vdd} {t2+16.3n} 0)
rfx fx_source fx_in 50
vdwl_bl dwl_bl_source 0 pwl(0 {vdd} 8.25n {vdd} 8.3n 0 16.25n 0 16.3n {vdd}
+ {t2+8.25n} {vdd} {t2+8.3n} 0 {t2+16.25n} 0 {t2+16.3n} {vdd})
rdwl_bl dwl_bl_source dwl_bl_in 50
vdwl_blb dwl_blb_source 0 pwl(0 {vdd} 8.25n {vdd} 8.3n 0 10.25n 0 10.3n {vdd}
+ {t2+8.25n} {vdd} {t2+8.3n} 0 {t2+10.25n} 0 {t2+10.3n} {vdd})
rdwl_blb dwl_blb_source dwl_blb_in 50
rrow_b0 row_b0 vpp 1
rrow_b1 row_b1 vpp 1
rrow_b2 row_b2 vpp 1
rrow_b3 row_b3 vpp 1
rrow_b5 row_b5 vpp 1
rrow_b6 row_b6 vpp 1
rrow_b7 row_b7 vpp 1
rrow_b8 row_b8 vpp 1
rrow_b9 row_b9 vpp 1
rrow_b10 row_b10 vpp 1
rrow_b11 row_b11 vpp 1
rrow_b12 row_b12 vpp 1
rrow_b13 row_b13 vpp 1
rrow_b14 row_b14 vpp 1
rrow_b15 row_b15 vpp 1
rcsel0 csel_in0 vss 50
rwe write_enable_in vss 50
rwd wd_in0 vss 50
rstrobe strobe_in vss 50

.include benches/group_drive.spice
.include benches/group_mux.spice

* GROUP
xgroup row_b0 row_b1 row_b2 row_b3 row_b4 row_b5 row_b6 row_b7 row_b8 row_b9 row_b10 row_b11 row_b12
+ row_b13 row_b14 row_b15 fx eq_line iso oc dwl_bl dwl_blb fg sepb vbl bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3
+ vdd vdd vpp vss kappa_group
.include spice/kappa_group.spice

.ic v(xgroup.xcolumn0.s4)={one_start} v(xgroup.xcolumn1.s4)={zero_start}
+ v(xgroup.xcolumn2.s4)={high_start} v(xgroup.xcolumn3.s4)={low_start}

.control
save v(bl0) v(blb0) v(bl1) v(blb1) v(bl2) v(blb2)
+ v(bl3) v(blb3) v(xgroup.xcolumn0.s4) v(xgroup.xcolumn1.s4) v(xgroup.xcolumn2.s4)
+ v(xgroup.xcolumn3.s4) v(vbl) v(xgroup.wl4)
* The 1 ns step limit holds through the hold, and every phase edge is a breakpoint of its source.
tran 20p 5038n 0 1n
set wr_singlescale
set wr_vecnames
wrdata group.txt v(bl0) v(blb0) v(bl1) v(blb1) v(bl2)
+ v(blb2) v(bl3) v(blb3) v(xgroup.xcolumn0.s4) v(xgroup.xcolumn1.s4)
+ v(xgroup.xcolumn2.s4) v(xgroup.xcolumn3.s4) v(vbl) v(xgroup.wl4)
.endc

* model read: row 0 of group 0 read as the macro reads it, held 5 us with eq on, then read again
* KLU takes a fifth less CPU time than the default solver and moves model_margin by under 0.2 mV.
.option klu
.param t1=404n t2={t1+5020n}

* CELL LEVELS
* As in the retention bench: columns 0 and 1 hold a weak one and a weak zero, which the first read
* restores, and the other cells start where the operating point leaves them. The first read's two
* signals also give the transfer fit.
.param one_start={0.75*vdd} zero_start={0.25*vdd}

* PHASES
* The sequencer's lines of one group for an access at t1 and another at t2, idle before and between
* (eq and iso on, oc, bias, sense, sep and csel off). As in the retention bench, the first access
* comes 404 ns after the start. Every edge lands 0.25 ns after its clock edge, and the
* lines that the retention bench makes late (row line, fx, eq, oc, bias and csel) a further 0.25 ns,
* the whole output spread of the routed sequencer. That order shortens word line to sense.
veq eq_source 0 pwl(0 {vdd} {t1+3.5n} {vdd} {t1+3.55n} 0 {t1+19.5n} 0 {t1+19.55n} {vdd}
+ {t2+3.5n} {vdd} {t2+3.55n} 0 {t2+19.5n} 0 {t2+19.55n} {vdd})
req eq_source eq_in 50
viso iso_source 0 pwl(0 {vdd} {t1+3.25n} {vdd} {t1+3.3n} 0 {t1+9.25n} 0 {t1+9.3n} {vdd}
+ {t2+3.25n} {vdd} {t2+3.3n} 0 {t2+9.25n} 0 {t2+9.3n} {vdd})
riso iso_source iso_in 50
voc oc_source 0 pwl(0 0 {t1+4.5n} 0 {t1+4.55n} {vdd} {t1+8.5n} {vdd} {t1+8.55n} 0
+ {t2+4.5n} 0 {t2+4.55n} {vdd} {t2+8.5n} {vdd} {t2+8.55n} 0)
roc oc_source oc_in 50
vbias bias_source 0 pwl(0 0 {t1+4.5n} 0 {t1+4.55n} {vdd} {t1+8.5n} {vdd} {t1+8.55n} 0
+ {t2+4.5n} 0 {t2+4.55n} {vdd} {t2+8.5n} {vdd} {t2+8.55n} 0)
rbias bias_source bias_in 50
vsense sense_source 0 pwl(0 0 {t1+12.25n} 0 {t1+12.3n} {vdd} {t1+18.25n} {vdd} {t1+18.3n} 0
+ {t2+12.25n} 0 {t2+12.3n} {vdd} {t2+18.25n} {vdd} {t2+18.3n} 0)
rsense sense_source sense_in 50
vsep sep_source 0 pwl(0 0 {t1+13.25n} 0 {t1+13.3n} {vdd} {t1+17.25n} {vdd} {t1+17.3n} 0
+ {t2+13.25n} 0 {t2+13.3n} {vdd} {t2+17.25n} {vdd} {t2+17.3n} 0)
rsep sep_source sep_in 50
* csel opens the columns onto their data lines, precharged to vdd, while the latches restore.
vcsel csel_source 0 pwl(0 0 {t1+13.5n} 0 {t1+13.55n} {vdd} {t1+17.5n} {vdd} {t1+17.55n} 0
+ {t2+13.5n} 0 {t2+13.55n} {vdd} {t2+17.5n} {vdd} {t2+17.55n} 0)
rcsel csel_source csel_in0 50
vstrobe strobe_source 0 pwl(0 0 {t1+14.25n} 0 {t1+14.3n} {vdd} {t1+16.25n} {vdd} {t1+16.3n} 0
+ {t2+14.25n} 0 {t2+14.3n} {vdd} {t2+16.25n} {vdd} {t2+16.3n} 0)
rstrobe strobe_source strobe_in 50
rwe write_enable_in vss 50
rwd wd_in0 vss 50

* ROW 0 AND DUMMY WORD LINES
* Row 0 is even, so dwl_blb rises with fx as the reference line's dummy.
vwl0 wl0_source 0 pwl(0 0 {t1+8.5n} 0 {t1+8.55n} {vdd} {t1+16.5n} {vdd} {t1+16.55n} 0
+ {t2+8.5n} 0 {t2+8.55n} {vdd} {t2+16.5n} {vdd} {t2+16.55n} 0)
rwl0 wl0_source wl_in0 50
xrow0 wl_in0 row_b0 vdd vpp vss row_drive
vfx fx_source 0 pwl(0 0 {t1+10.5n} 0 {t1+10.55n} {vdd} {t1+16.5n} {vdd} {t1+16.55n} 0
+ {t2+10.5n} 0 {t2+10.55n} {vdd} {t2+16.5n} {vdd} {t2+16.55n} 0)
rfx fx_source fx_in 50
vdwl_bl dwl_bl_source 0 pwl(0 {vdd} {t1+8.25n} {vdd} {t1+8.3n} 0 {t1+16.25n} 0 {t1+16.3n} {vdd}
+ {t2+8.25n} {vdd} {t2+8.3n} 0 {t2+16.25n} 0 {t2+16.3n} {vdd})
rdwl_bl dwl_bl_source dwl_bl_in 50
vdwl_blb dwl_blb_source 0 pwl(0 {vdd} {t1+8.25n} {vdd} {t1+8.3n} 0 {t1+10.25n} 0 {t1+10.3n} {vdd}
+ {t2+8.25n} {vdd} {t2+8.3n} 0 {t2+10.25n} 0 {t2+10.3n} {vdd})
rdwl_blb dwl_blb_source dwl_blb_in 50
rrow_b1 row_b1 vpp 1
rrow_b2 row_b2 vpp 1
rrow_b3 row_b3 vpp 1
rrow_b4 row_b4 vpp 1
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

.include benches/group_drive.spice

* GROUP
xgroup row_b0 row_b1 row_b2 row_b3 row_b4 row_b5 row_b6 row_b7 row_b8 row_b9 row_b10 row_b11 row_b12
+ row_b13 row_b14 row_b15 fx eq_line iso oc dwl_bl dwl_blb fg sepb vbl bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3
+ vdd vdd vpp vss kappa_group
.include spice/kappa_group.spice

* COLUMN MUXES
* As in the macro: mux i takes column i of every group, and csel0 opens all four columns of group 0
* onto their data lines at once. Each data_out drives one kit inverter, as in the macro benches.
rcsel1 csel1 vss 1
rcsel2 csel2 vss 1
rcsel3 csel3 vss 1
rwd1 wd1 vss 1
rwd2 wd2 vss 1
rwd3 wd3 vss 1
xmux0 bl0 blb0 ibl4 iblb4 ibl8 iblb8 ibl12 iblb12 csel0 csel1 csel2 csel3 write_enable wd0 strobe data_out0 vdd vss column_mux
xmux1 bl1 blb1 ibl5 iblb5 ibl9 iblb9 ibl13 iblb13 csel0 csel1 csel2 csel3 write_enable wd1 strobe data_out1 vdd vss column_mux
xmux2 bl2 blb2 ibl6 iblb6 ibl10 iblb10 ibl14 iblb14 csel0 csel1 csel2 csel3 write_enable wd2 strobe data_out2 vdd vss column_mux
xmux3 bl3 blb3 ibl7 iblb7 ibl11 iblb11 ibl15 iblb15 csel0 csel1 csel2 csel3 write_enable wd3 strobe data_out3 vdd vss column_mux
xload0 load0 data_out0 vdd vss sg13g2_inv_1
xload1 load1 data_out1 vdd vss sg13g2_inv_1
xload2 load2 data_out2 vdd vss sg13g2_inv_1
xload3 load3 data_out3 vdd vss sg13g2_inv_1

* IDLE GROUPS
* The macro's other three groups share vbl. Idle, each equalizes its eight bitlines and its charge
* return's bucket to vbl, with its lines held where their drivers hold them between accesses.
vidle_vpp idle_vpp 0 {vpp}
vidle_sepb idle_sepb 0 {vdd}
xidle1 vpp vpp vpp vpp vpp vpp vpp vpp vpp vpp vpp vpp vpp vpp vpp vpp vss idle_vpp idle_vpp vss idle_vpp
+ idle_vpp vss idle_sepb vbl ibl4 iblb4 ibl5 iblb5 ibl6 iblb6 ibl7 iblb7 vdd vdd vpp vss kappa_group
xidle2 vpp vpp vpp vpp vpp vpp vpp vpp vpp vpp vpp vpp vpp vpp vpp vpp vss idle_vpp idle_vpp vss idle_vpp
+ idle_vpp vss idle_sepb vbl ibl8 iblb8 ibl9 iblb9 ibl10 iblb10 ibl11 iblb11 vdd vdd vpp vss kappa_group
xidle3 vpp vpp vpp vpp vpp vpp vpp vpp vpp vpp vpp vpp vpp vpp vpp vpp vss idle_vpp idle_vpp vss idle_vpp
+ idle_vpp vss idle_sepb vbl ibl12 iblb12 ibl13 iblb13 ibl14 iblb14 ibl15 iblb15 vdd vdd vpp vss kappa_group

* SETTLED REFERENCE
* The operating point finds the idle level of vbl, the bitlines, the latch nodes and the buckets, from
* vdd/2 as its first guess. The retention bench, which starts them at vdd/2, comes within 2 mV of
* that level before its first read (fs_hot).
.ic v(xgroup.xcolumn0.s0)={one_start} v(xgroup.xcolumn1.s0)={zero_start}
.nodeset v(vbl)={vdd/2} v(bl0)={vdd/2} v(blb0)={vdd/2} v(bl1)={vdd/2} v(blb1)={vdd/2}
+ v(bl2)={vdd/2} v(blb2)={vdd/2} v(bl3)={vdd/2} v(blb3)={vdd/2}
+ v(ibl4)={vdd/2} v(iblb4)={vdd/2} v(ibl5)={vdd/2} v(iblb5)={vdd/2}
+ v(ibl6)={vdd/2} v(iblb6)={vdd/2} v(ibl7)={vdd/2} v(iblb7)={vdd/2}
+ v(ibl8)={vdd/2} v(iblb8)={vdd/2} v(ibl9)={vdd/2} v(iblb9)={vdd/2}
+ v(ibl10)={vdd/2} v(iblb10)={vdd/2} v(ibl11)={vdd/2} v(iblb11)={vdd/2}
+ v(ibl12)={vdd/2} v(iblb12)={vdd/2} v(ibl13)={vdd/2} v(iblb13)={vdd/2}
+ v(ibl14)={vdd/2} v(iblb14)={vdd/2} v(ibl15)={vdd/2} v(iblb15)={vdd/2}
+ v(xgroup.xstrip.san0)={vdd/2} v(xgroup.xstrip.san1)={vdd/2} v(xgroup.xstrip.san2)={vdd/2}
+ v(xgroup.xstrip.san3)={vdd/2} v(xgroup.xstrip.sap0)={vdd/2} v(xgroup.xstrip.sap1)={vdd/2}
+ v(xgroup.xstrip.sap2)={vdd/2} v(xgroup.xstrip.sap3)={vdd/2} v(xgroup.xreturn.bucket)={vdd/2}
+ v(xidle1.xstrip.san0)={vdd/2} v(xidle1.xstrip.san1)={vdd/2} v(xidle1.xstrip.san2)={vdd/2}
+ v(xidle1.xstrip.san3)={vdd/2} v(xidle1.xstrip.sap0)={vdd/2} v(xidle1.xstrip.sap1)={vdd/2}
+ v(xidle1.xstrip.sap2)={vdd/2} v(xidle1.xstrip.sap3)={vdd/2} v(xidle1.xreturn.bucket)={vdd/2}
+ v(xidle2.xstrip.san0)={vdd/2} v(xidle2.xstrip.san1)={vdd/2} v(xidle2.xstrip.san2)={vdd/2}
+ v(xidle2.xstrip.san3)={vdd/2} v(xidle2.xstrip.sap0)={vdd/2} v(xidle2.xstrip.sap1)={vdd/2}
+ v(xidle2.xstrip.sap2)={vdd/2} v(xidle2.xstrip.sap3)={vdd/2} v(xidle2.xreturn.bucket)={vdd/2}
+ v(xidle3.xstrip.san0)={vdd/2} v(xidle3.xstrip.san1)={vdd/2} v(xidle3.xstrip.san2)={vdd/2}
+ v(xidle3.xstrip.san3)={vdd/2} v(xidle3.xstrip.sap0)={vdd/2} v(xidle3.xstrip.sap1)={vdd/2}
+ v(xidle3.xstrip.sap2)={vdd/2} v(xidle3.xstrip.sap3)={vdd/2} v(xidle3.xreturn.bucket)={vdd/2}

.control
save v(bl0) v(blb0) v(bl1) v(blb1) v(xgroup.xcolumn0.s0) v(xgroup.xcolumn1.s0)
* The 1 ns step limit holds through the hold, and every phase edge is a breakpoint of its source.
tran 20p 5442n 0 1n
set wr_singlescale
set wr_vecnames
wrdata read.txt v(bl0) v(blb0) v(bl1) v(blb1) v(xgroup.xcolumn0.s0) v(xgroup.xcolumn1.s0)
.endc

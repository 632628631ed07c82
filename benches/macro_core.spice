* kappa_macro with its supply meters, settled reference and output load
* The deck drives vdd, vpp, vss and reset_n, and instances the sequencer, which drives the lines s_*.

* MACRO
* kappa_core is kappa_macro with each block on its own supply pins. The 0 V sources tie them to
* vdd and vpp and meter each block's current for the power bench.
xmacro
+ s_wl15 s_wl14 s_wl13 s_wl12 s_wl11 s_wl10 s_wl9 s_wl8 s_wl7 s_wl6 s_wl5 s_wl4 s_wl3 s_wl2 s_wl1
+ s_wl0 s_eq3 s_eq2 s_eq1 s_eq0 s_iso3 s_iso2 s_iso1 s_iso0 s_oc3 s_oc2 s_oc1 s_oc0 s_fx3 s_fx2
+ s_fx1 s_fx0 s_dwl_bl3 s_dwl_bl2 s_dwl_bl1 s_dwl_bl0 s_dwl_blb3 s_dwl_blb2 s_dwl_blb1 s_dwl_blb0
+ s_bias3 s_bias2 s_bias1 s_bias0 s_sense3 s_sense2 s_sense1 s_sense0 s_sep3 s_sep2 s_sep1 s_sep0
+ s_csel3 s_csel2 s_csel1 s_csel0 s_write_enable s_wd3 s_wd2 s_wd1 s_wd0 s_strobe
+ data_out3 data_out2 data_out1 data_out0
+ vdd_shifters vdd_buffers vdd_footer vdd_divider vdd_return vdd_latch vdd_mux vpp_row vpp_eq vpp_iso vpp_oc vpp_fx vpp_dwl vss kappa_core

* SUPPLY METERS
vmeter_vdd_shifters vdd vdd_shifters 0
vmeter_vdd_buffers vdd vdd_buffers 0
vmeter_vdd_footer vdd vdd_footer 0
vmeter_vdd_divider vdd vdd_divider 0
vmeter_vdd_return vdd vdd_return 0
vmeter_vdd_latch vdd vdd_latch 0
vmeter_vdd_mux vdd vdd_mux 0
vmeter_vpp_row vpp vpp_row 0
vmeter_vpp_eq vpp vpp_eq 0
vmeter_vpp_iso vpp vpp_iso 0
vmeter_vpp_oc vpp vpp_oc 0
vmeter_vpp_fx vpp vpp_fx 0
vmeter_vpp_dwl vpp vpp_dwl 0

* SETTLED REFERENCE
* The macro starts as it stands once vbl has settled after power-up with reset held (see the
* datasheet's power-up wait): every bitline, latch node and charge-return bucket at vbl. Without this,
* the operating point leaves them at vss, and equalize would drag vbl far down for microseconds.
.ic v(xmacro.bl0)={vdd/2} v(xmacro.bl1)={vdd/2} v(xmacro.bl2)={vdd/2} v(xmacro.bl3)={vdd/2}
+ v(xmacro.bl4)={vdd/2} v(xmacro.bl5)={vdd/2} v(xmacro.bl6)={vdd/2} v(xmacro.bl7)={vdd/2}
+ v(xmacro.bl8)={vdd/2} v(xmacro.bl9)={vdd/2} v(xmacro.bl10)={vdd/2} v(xmacro.bl11)={vdd/2}
+ v(xmacro.bl12)={vdd/2} v(xmacro.bl13)={vdd/2} v(xmacro.bl14)={vdd/2} v(xmacro.bl15)={vdd/2}
+ v(xmacro.blb0)={vdd/2} v(xmacro.blb1)={vdd/2} v(xmacro.blb2)={vdd/2} v(xmacro.blb3)={vdd/2}
+ v(xmacro.blb4)={vdd/2} v(xmacro.blb5)={vdd/2} v(xmacro.blb6)={vdd/2} v(xmacro.blb7)={vdd/2}
+ v(xmacro.blb8)={vdd/2} v(xmacro.blb9)={vdd/2} v(xmacro.blb10)={vdd/2} v(xmacro.blb11)={vdd/2}
+ v(xmacro.blb12)={vdd/2} v(xmacro.blb13)={vdd/2} v(xmacro.blb14)={vdd/2} v(xmacro.blb15)={vdd/2}
+ v(xmacro.xgroup0.xstrip.san0)={vdd/2} v(xmacro.xgroup0.xstrip.san1)={vdd/2}
+ v(xmacro.xgroup0.xstrip.san2)={vdd/2} v(xmacro.xgroup0.xstrip.san3)={vdd/2}
+ v(xmacro.xgroup0.xstrip.sap0)={vdd/2} v(xmacro.xgroup0.xstrip.sap1)={vdd/2}
+ v(xmacro.xgroup0.xstrip.sap2)={vdd/2} v(xmacro.xgroup0.xstrip.sap3)={vdd/2}
+ v(xmacro.xgroup1.xstrip.san0)={vdd/2} v(xmacro.xgroup1.xstrip.san1)={vdd/2}
+ v(xmacro.xgroup1.xstrip.san2)={vdd/2} v(xmacro.xgroup1.xstrip.san3)={vdd/2}
+ v(xmacro.xgroup1.xstrip.sap0)={vdd/2} v(xmacro.xgroup1.xstrip.sap1)={vdd/2}
+ v(xmacro.xgroup1.xstrip.sap2)={vdd/2} v(xmacro.xgroup1.xstrip.sap3)={vdd/2}
+ v(xmacro.xgroup2.xstrip.san0)={vdd/2} v(xmacro.xgroup2.xstrip.san1)={vdd/2}
+ v(xmacro.xgroup2.xstrip.san2)={vdd/2} v(xmacro.xgroup2.xstrip.san3)={vdd/2}
+ v(xmacro.xgroup2.xstrip.sap0)={vdd/2} v(xmacro.xgroup2.xstrip.sap1)={vdd/2}
+ v(xmacro.xgroup2.xstrip.sap2)={vdd/2} v(xmacro.xgroup2.xstrip.sap3)={vdd/2}
+ v(xmacro.xgroup3.xstrip.san0)={vdd/2} v(xmacro.xgroup3.xstrip.san1)={vdd/2}
+ v(xmacro.xgroup3.xstrip.san2)={vdd/2} v(xmacro.xgroup3.xstrip.san3)={vdd/2}
+ v(xmacro.xgroup3.xstrip.sap0)={vdd/2} v(xmacro.xgroup3.xstrip.sap1)={vdd/2}
+ v(xmacro.xgroup3.xstrip.sap2)={vdd/2} v(xmacro.xgroup3.xstrip.sap3)={vdd/2}
+ v(xmacro.xgroup0.xreturn.bucket)={vdd/2} v(xmacro.xgroup1.xreturn.bucket)={vdd/2}
+ v(xmacro.xgroup2.xreturn.bucket)={vdd/2} v(xmacro.xgroup3.xreturn.bucket)={vdd/2}
+ v(xmacro.vbl)={vdd/2}

* OUTPUT LOAD
xload0 load0 data_out0 vdd vss sg13g2_inv_1
xload1 load1 data_out1 vdd vss sg13g2_inv_1
xload2 load2 data_out2 vdd vss sg13g2_inv_1
xload3 load3 data_out3 vdd vss sg13g2_inv_1

.include spice/kappa_macro.spice
.include spice/line_drivers.spice
.include spice/kappa_group.spice
.include spice/group_lines.spice
.include spice/sense_strip.spice

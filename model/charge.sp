* model charge steps: cell, bitline and latch node capacitance, and the stored part of a threshold difference
* KLU, as in the read deck (model/read.sp)
.option klu
.param unc=0 spread=0

* COMPENSATION
* One access of a whole group up to the word line, laid out flat so that a source can sit in series
* with the gate of one driver. Row 4 stays low.
.include benches/group_phases.spice
vdwl_bl dwl_bl_source 0 pwl(0 {vdd} 8.25n {vdd} 8.3n 0)
rdwl_bl dwl_bl_source dwl_bl_in 50
vdwl_blb dwl_blb_source 0 pwl(0 {vdd} 8.25n {vdd} 8.3n 0)
rdwl_blb dwl_blb_source dwl_blb_in 50
rtie_wl0 wl0 vss 1
rtie_wl2 wl2 vss 1
rtie_wl4 wl4 vss 1
rtie_wl5 wl5 vss 1
rtie_wl1 wl1 vss 1
rtie_wl3 wl3 vss 1
rtie_wl6 wl6 vss 1
rtie_wl7 wl7 vss 1
rtie_wl8 wl8 vss 1
rtie_wl9 wl9 vss 1
rtie_wl10 wl10 vss 1
rtie_wl11 wl11 vss 1
rtie_wl12 wl12 vss 1
rtie_wl13 wl13 vss 1
rtie_wl14 wl14 vss 1
rtie_wl15 wl15 vss 1
rcsel0 csel_in0 vss 50
rwe write_enable_in vss 50
rwd wd_in0 vss 50
rstrobe strobe_in vss 50
.include benches/group_drive.spice
.include benches/group_mux.spice
xcolumn0 bl0 blb0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl_bl dwl_blb vss cell_column
xcolumn1 bl1 blb1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl_bl dwl_blb vss cell_column
xcolumn2 bl2 blb2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl_bl dwl_blb vss cell_column
xcolumn3 bl3 blb3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl_bl dwl_blb vss cell_column
xlatch0 iso oc fg sepb bl0 blb0 san0 sap0 vdd vss gate0 shifted_latch
xlatch1 iso oc fg sepb bl1 blb1 san1 sap1 vdd vss comp_latch
xlatch2 iso oc fg sepb bl2 blb2 san2 sap2 vdd vss comp_latch
xlatch3 iso oc fg sepb bl3 blb3 san3 sap3 vdd vss gate3 shifted_latch
xequalizer0 eq_line bl0 blb0 san0 sap0 vbl vss bitline_eq
xequalizer1 eq_line bl1 blb1 san1 sap1 vbl vss bitline_eq
xequalizer2 eq_line bl2 blb2 san2 sap2 vbl vss bitline_eq
xequalizer3 eq_line bl3 blb3 san3 sap3 vbl vss bitline_eq
xreturn vbl eq_line sepb vdd vss charge_return

* THRESHOLD SHIFT
* A source in series with the gate of the bl driver raises its threshold by threshold_shift on latch
* 0 and lowers it on latch 3. It is a stimulus of this deck only.
vshift0 bl0 gate0 {threshold_shift}
vshift3 bl3 gate3 {-threshold_shift}
LATCH_COPY

* BITLINE LOAD
* Two strips with static lines, each loaded by a column and a mux, one with iso on and one with
* both switches open. The difference of their bitline capacitance is the latch node.
vstatic_eq static_eq_source 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
rstatic_eq static_eq_source static_eq_in 50
xstatic_eq static_eq_in static_eq vdd vpp vss wl_shifter
rstatic_high static_high vpp 50
rstatic_low static_low vss 50
rstatic_sepb static_sepb vdd 50
xclosed_column closed_bl closed_blb vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ static_high static_high vss cell_column
xclosed_strip closed_bl closed_blb closed_bl1 closed_blb1 closed_bl2 closed_blb2 closed_bl3 closed_blb3
+ static_eq static_high static_low static_low static_sepb vbl vdd vss sense_strip
xclosed_mux closed_bl closed_blb closed_bl1 closed_blb1 closed_bl2 closed_blb2 closed_bl3 closed_blb3
+ static_low static_low static_low static_low static_low static_low static_low closed_out vdd vss column_mux
xopen_column open_bl open_blb vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ static_high static_high vss cell_column
xopen_strip open_bl open_blb open_bl1 open_blb1 open_bl2 open_blb2 open_bl3 open_blb3
+ static_eq static_low static_low static_low static_sepb vbl vdd vss sense_strip
xopen_mux open_bl open_blb open_bl1 open_blb1 open_bl2 open_blb2 open_bl3 open_blb3
+ static_low static_low static_low static_low static_low static_low static_low open_out vdd vss column_mux
iclosed vss closed_bl pwl(0 0 2n 0 2.05n {i_line} 2.45n {i_line} 2.5n 0)
iopen vss open_bl pwl(0 0 2n 0 2.05n {i_line} 2.45n {i_line} 2.5n 0)

* STORAGE NODE
* The cell's own storage devices, copied from the cell_column netlist, with the word line low.
CELL_DEVICES
istorage vss storage pwl(0 0 2n 0 2.05n {i_storage} 2.45n {i_storage} 2.5n 0)

.control
save v(bl0) v(blb0) v(bl3) v(blb3) v(closed_bl) v(open_bl) v(storage)
tran 10p 10.3n 0 50p
set wr_singlescale
set wr_vecnames
wrdata charge.txt v(bl0) v(blb0) v(bl3) v(blb3) v(closed_bl) v(open_bl) v(storage)
.endc

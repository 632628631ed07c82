* offset: input-referred offset of one compensating latch, by bisection on the cell level, then uncompensated
* The signal is the change in pair difference from just before the word line rises to just before sense.
* Sub-millivolt signals need the tighter tolerance.
.option reltol=1e-4
.param unc=0 vcell=0.5

* ROW 0, READ WITHOUT COLUMN SELECT
vwl0 wl0_source 0 pulse(0 {vdd} 10.25n 50p 50p 5.95n 20n)
rwl0 wl0_source wl_in0 50
rwl_in2 wl_in2 vss 50
rwl_in4 wl_in4 vss 50
rwl_in5 wl_in5 vss 50
rcsel0 csel_in0 vss 50
rwe write_enable_in vss 50
rwd wd_in0 vss 50
rstrobe strobe_in vss 50

* DUMMY WORD LINES
* Row 0 is even, so dwl_blb is the reference line's dummy.
vdwl_bl dwl_bl_source 0 pulse({vdd} 0 8.25n 50p 50p 7.95n 20n)
rdwl_bl dwl_bl_source dwl_bl_in 50
vdwl_blb dwl_blb_source 0 pulse({vdd} 0 8.25n 50p 50p 1.95n 20n)
rdwl_blb dwl_blb_source dwl_blb_in 50

.include benches/group_drive.spice

* COLUMNS, LATCHES AND THEIR MUX
* The group is laid out flat here, so that the latch under test is instantiated by this deck.
xcolumn0 bl0 blb0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl_bl dwl_blb vss cell_column
xcolumn1 bl1 blb1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl_bl dwl_blb vss cell_column
xcolumn2 bl2 blb2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl_bl dwl_blb vss cell_column
xcolumn3 bl3 blb3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl_bl dwl_blb vss cell_column
xlatch0 iso oc fg sepb bl0 blb0 san0 sap0 vdd vss comp_latch
xlatch1 iso oc fg sepb bl1 blb1 san1 sap1 vdd vss comp_latch
xlatch2 iso oc fg sepb bl2 blb2 san2 sap2 vdd vss comp_latch
xlatch3 iso oc fg sepb bl3 blb3 san3 sap3 vdd vss comp_latch
xequalizer0 eq_line bl0 blb0 san0 sap0 vbl vss bitline_eq
xequalizer1 eq_line bl1 blb1 san1 sap1 vbl vss bitline_eq
xequalizer2 eq_line bl2 blb2 san2 sap2 vbl vss bitline_eq
xequalizer3 eq_line bl3 blb3 san3 sap3 vbl vss bitline_eq
xmux bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 csel0 csel1 csel2 csel3 write_enable wd0 strobe data_out vdd vss column_mux


.ic v(xcolumn0.s0)={vcell}

.control
save v(bl0) v(blb0) v(vbl)
let mode = 0
while mode lt 2
  alterparam unc = $&mode
  let low = 0.23
  let high = 0.73
  let step = 0
  while step lt 9
    let middle = (low + high)/2
    alterparam vcell = $&middle
    reset
    tran 50p 15n
    let pair = v(bl0) - v(blb0)
    meas tran before_wl find pair at=10.2n
    meas tran before_sense find pair at=12.25n
    meas tran at_sep find pair at=14.25n
    meas tran decided find pair at=14.9n
    if decided gt 0
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let offset_mv = (before_sense - before_wl)*1000
  let split_at_sep_mv = abs(at_sep)*1000
  meas tran bl_compensated find v(bl0) at=10.2n
  meas tran vbl_level find v(vbl) at=10.2n
  let bl_minus_vbl_mv = (bl_compensated - vbl_level)*1000
  if mode = 0
    let compensated_mv = offset_mv
    let compensated_split_mv = split_at_sep_mv
    let compensated_stored_mv = before_wl*1000
    print compensated_mv compensated_split_mv compensated_stored_mv bl_minus_vbl_mv
  else
    let uncompensated_mv = offset_mv
    let uncompensated_split_mv = split_at_sep_mv
    print uncompensated_mv uncompensated_split_mv
  end
  let mode = mode + 1
end
.endc

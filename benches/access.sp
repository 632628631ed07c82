* access: word line to valid output, reading a zero and a one from column 0 of one group
* Rows 2 and 4 start with a weak zero and a weak one and are read once each, so the counted reads at
* 40 and 60 ns find them at the levels that this corner restores. The output spread runs the way that
* lengthens word line to output: iso, sense, sep, strobe and both dummy word lines switch 0.25 ns
* after the row line, fx, eq, oc, bias and csel.
.param unc=0 spread=0.25n
* KLU takes the same times in less CPU time than the default solver.
.option klu

* ROWS 2 AND 4, COLUMN 0, READS
vwl2 wl2_source 0 pwl(0 0 8.25n 0 8.3n {vdd} 16.25n {vdd} 16.3n 0 48.25n 0 48.3n {vdd} 56.25n {vdd} 56.3n 0)
rwl2 wl2_source wl_in2 50
vwl4 wl4_source 0 pwl(0 0 28.25n 0 28.3n {vdd} 36.25n {vdd} 36.3n 0 68.25n 0 68.3n {vdd} 76.25n {vdd} 76.3n 0)
rwl4 wl4_source wl_in4 50
xrow2 wl_in2 row_b2 vdd vpp vss row_drive
xrow4 wl_in4 row_b4 vdd vpp vss row_drive
rrow_b0 row_b0 vpp 1
rrow_b1 row_b1 vpp 1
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
vcsel0 csel0_source 0 pulse(0 {vdd} 13.25n 50p 50p 3.95n 20n)
rcsel0 csel0_source csel_in0 50
vstrobe strobe_source 0 pulse(0 {vdd} {14.25n+spread} 50p 50p 1.95n 20n)
rstrobe strobe_source strobe_in 50
rwe write_enable_in vss 50
rwd wd_in0 vss 50

* DUMMY WORD LINES
* Even rows only, so dwl_blb is the reference line's dummy.
vdwl_bl dwl_bl_source 0 pulse({vdd} 0 {8.25n+spread} 50p 50p 7.95n 20n)
rdwl_bl dwl_bl_source dwl_bl_in 50
vdwl_blb dwl_blb_source 0 pulse({vdd} 0 {8.25n+spread} 50p 50p 1.95n 20n)
rdwl_blb dwl_blb_source dwl_blb_in 50

.include benches/group_phases.spice
.include benches/group_drive.spice
.include benches/group_read.spice

* GROUP
xgroup row_b0 row_b1 row_b2 row_b3 row_b4 row_b5 row_b6 row_b7 row_b8 row_b9 row_b10 row_b11 row_b12
+ row_b13 row_b14 row_b15 fx eq_line iso oc dwl_bl dwl_blb fg sepb vbl bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3
+ vdd vdd vpp vss kappa_group
.include spice/kappa_group.spice
.include spice/sense_strip.spice

* CELLS
* The other three columns hold the opposite value in turn.
.ic v(xgroup.xcolumn0.s2)={0.25*vdd} v(xgroup.xcolumn1.s2)={0.75*vdd} v(xgroup.xcolumn2.s2)={0.25*vdd}
+ v(xgroup.xcolumn3.s2)={0.75*vdd}
.ic v(xgroup.xcolumn0.s4)={0.75*vdd} v(xgroup.xcolumn1.s4)={0.25*vdd} v(xgroup.xcolumn2.s4)={0.75*vdd}
+ v(xgroup.xcolumn3.s4)={0.25*vdd}

.control
save v(xgroup.wl2) v(xgroup.wl4) v(row_b2) v(row_b4) v(fx) v(data_out0) v(bl0) v(vbl) v(vpp) v(vdd) v(fg)
+ i(vmeter_footer)
tran 50p 80n
let half_vpp = v(vpp)[0]/2
let half_vdd = v(vdd)[0]/2
let zero_read = 40e-9
let one_read = 60e-9
meas tran wl_zero when v(xgroup.wl2)=half_vpp rise=1 from=$&zero_read
meas tran out_zero when v(data_out0)=half_vdd fall=1 from=$&zero_read
meas tran wl_one when v(xgroup.wl4)=half_vpp rise=1 from=$&one_read
meas tran out_one when v(data_out0)=half_vdd rise=1 from=$&one_read
let zero_ns = (out_zero - wl_zero)*1e9
let one_ns = (out_one - wl_one)*1e9
let wl_to_dout_ns = zero_ns
if one_ns gt zero_ns
  let wl_to_dout_ns = one_ns
end
meas tran bl_compensated find v(bl0) at=30.2n
meas tran vbl_level find v(vbl) at=30.2n
let bl_minus_vbl_mv = (bl_compensated - vbl_level)*1000

* GLOBAL TO LOCAL
* The sub-word driver's own delay, from the later of its two inputs to the local word line.
meas tran row_zero when v(row_b2)=half_vpp fall=1 from=$&zero_read
meas tran fx_zero when v(fx)=half_vpp rise=1 from=$&zero_read
meas tran row_one when v(row_b4)=half_vpp fall=1 from=$&one_read
meas tran fx_one when v(fx)=half_vpp rise=1 from=$&one_read
let input_zero = fx_zero
if row_zero gt fx_zero
  let input_zero = row_zero
end
let input_one = fx_one
if row_one gt fx_one
  let input_one = row_one
end
let global_to_local_ns = (wl_zero - input_zero)*1e9
if (wl_one - input_one)*1e9 gt global_to_local_ns
  let global_to_local_ns = (wl_one - input_one)*1e9
end
let zero_read_ns = zero_read*1e9
let one_read_ns = one_read*1e9
print wl_to_dout_ns zero_ns one_ns zero_read_ns one_read_ns bl_minus_vbl_mv global_to_local_ns

* VBL AT THE LAST ACCESS
meas tran vbl_last_v find v(vbl) at=70.2n
let vbl_error_mv = (vbl_last_v - half_vdd)*1000
print vbl_last_v vbl_error_mv

* FOOTER LINE SETTLING
* The last time point outside 10 mV of the level at 7.9 ns, counted from the bias edge of the first access.
meas tran fg_bias_v find v(fg) at=7.9n
let outside = (time ge 4.25e-9)*(time le 7.9e-9)*(abs(v(fg) - fg_bias_v) gt 0.01)
let fg_settle_ns = (vecmax(outside*time) - 4.25e-9)*1e9
if fg_settle_ns le 0
  echo "footer line never left vss"
  quit 1
end

* FOOTER DRIVER ENERGY
meas tran footer_charge integ i(vmeter_footer) from=20n to=40n
let footer_energy_pj = footer_charge*v(vdd)[0]*1e12
print fg_settle_ns fg_bias_v footer_energy_pj
.endc

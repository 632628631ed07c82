* access: word line to valid output, reading a one, a zero and a one from column 0 of one group
.param unc=0

* ROWS 0, 2 AND 4, COLUMN 0, READS
vwl0 wl0_source 0 pwl(0 0 10.25n 0 10.3n {vdd} 16.25n {vdd} 16.3n 0)
rwl0 wl0_source wl_in0 50
vwl2 wl2_source 0 pwl(0 0 30.25n 0 30.3n {vdd} 36.25n {vdd} 36.3n 0)
rwl2 wl2_source wl_in2 50
vwl4 wl4_source 0 pwl(0 0 50.25n 0 50.3n {vdd} 56.25n {vdd} 56.3n 0)
rwl4 wl4_source wl_in4 50
xrow0 wl_in0 wl0 vdd vpp vss row_drive
xrow2 wl_in2 wl2 vdd vpp vss row_drive
xrow4 wl_in4 wl4 vdd vpp vss row_drive
rtie_wl5 wl5 vss 1
vcsel0 csel0_source 0 pulse(0 {vdd} 14.25n 50p 50p 3.95n 20n)
rcsel0 csel0_source csel_in0 50
vstrobe strobe_source 0 pulse(0 {vdd} 15.25n 50p 50p 1.95n 20n)
rstrobe strobe_source strobe_in 50
rwe write_enable_in vss 50
rwd wd_in0 vss 50

* DUMMY WORD LINES
* Even rows only, so dwl_blb is the reference line's dummy.
vdwl_bl dwl_bl_source 0 pulse({vdd} 0 8.25n 50p 50p 7.95n 20n)
rdwl_bl dwl_bl_source dwl_bl_in 50
vdwl_blb dwl_blb_source 0 pulse({vdd} 0 8.25n 50p 50p 1.95n 20n)
rdwl_blb dwl_blb_source dwl_blb_in 50

.include benches/group_phases.spice
.include benches/group_drive.spice

* GROUP
xgroup wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl_bl dwl_blb
+ eq_line iso oc fg sepb vbl csel0 csel1 csel2 csel3 write_enable wd0 strobe data_out vdd vdd vss kappa_group
.include spice/kappa_group.spice
.include spice/sense_strip.spice

.ic v(xgroup.xcolumn0.s0)={vdd} v(xgroup.xcolumn0.s2)=0 v(xgroup.xcolumn0.s4)={vdd}

.control
save v(wl2) v(wl4) v(data_out) v(xgroup.bl0) v(vbl) v(vpp) v(vdd)
tran 50p 60n
let half_vpp = v(vpp)[0]/2
let half_vdd = v(vdd)[0]/2
meas tran wl_zero when v(wl2)=half_vpp rise=1
meas tran out_zero when v(data_out)=half_vdd fall=1 from=30n
meas tran wl_one when v(wl4)=half_vpp rise=1
meas tran out_one when v(data_out)=half_vdd rise=1 from=50n
let zero_ns = (out_zero - wl_zero)*1e9
let one_ns = (out_one - wl_one)*1e9
let wl_to_dout_ns = zero_ns
if one_ns gt zero_ns
  let wl_to_dout_ns = one_ns
end
meas tran bl_compensated find v(xgroup.bl0) at=30.2n
meas tran vbl_level find v(vbl) at=30.2n
let bl_minus_vbl_mv = (bl_compensated - vbl_level)*1000
print wl_to_dout_ns zero_ns one_ns bl_minus_vbl_mv
.endc

* sensitivity: a 25 mV signal of either polarity on every latch of one strip, compensated
* Pass 1 reads rows 0 and 2 with known cell levels to find each column's transfer ratio and residual
* word-line coupling. Pass 2 sets rows 4 and 6 for +25 mV and -25 mV of pair difference between
* the word-line edge and sense, in alternating order, so every latch sees both polarities. Pass 3
* repeats pass 2 with each cell's level corrected once, and only pass 3 is counted.
.param unc=0 pass=1
.param high_level=0.62 low_level=0.32
.param c0_r4=0.5 c1_r4=0.5 c2_r4=0.5 c3_r4=0.5 c0_r6=0.5 c1_r6=0.5 c2_r6=0.5 c3_r6=0.5

* ROWS 0 AND 2 IN PASS 1, ROWS 4 AND 6 IN PASS 2
vwl0 wl0_source 0 pwl(0 0 10.25n 0 10.3n {vdd*(2-pass)} 16.25n {vdd*(2-pass)} 16.3n 0)
rwl0 wl0_source wl_in0 50
vwl2 wl2_source 0 pwl(0 0 30.25n 0 30.3n {vdd*(2-pass)} 36.25n {vdd*(2-pass)} 36.3n 0)
rwl2 wl2_source wl_in2 50
vwl4 wl4_source 0 pwl(0 0 10.25n 0 10.3n {vdd*(pass-1)} 16.25n {vdd*(pass-1)} 16.3n 0)
rwl4 wl4_source wl_in4 50
vwl6 wl6_source 0 pwl(0 0 30.25n 0 30.3n {vdd*(pass-1)} 36.25n {vdd*(pass-1)} 36.3n 0)
rwl6 wl6_source wl_in6 50
rcsel0 csel_in0 vss 50
rwe write_enable_in vss 50
rwd wd_in0 vss 50
rstrobe strobe_in vss 50

* pass 1 levels as nodes, so the control block can read them
vhigh_ref high_ref 0 {high_level}
vlow_ref low_ref 0 {low_level}

.include benches/group_drive.spice

* GROUP
xgroup wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl_bl dwl_blb
+ eq_line iso oc fg sepb vbl csel0 csel1 csel2 csel3 write_enable wd0 strobe data_out vdd vss kappa_group
.include spice/kappa_group.spice
.include spice/sense_strip.spice


.ic v(xgroup.xcolumn0.s0)={high_level} v(xgroup.xcolumn1.s0)={high_level}
+ v(xgroup.xcolumn2.s0)={high_level} v(xgroup.xcolumn3.s0)={high_level}
+ v(xgroup.xcolumn0.s2)={low_level} v(xgroup.xcolumn1.s2)={low_level}
+ v(xgroup.xcolumn2.s2)={low_level} v(xgroup.xcolumn3.s2)={low_level}
+ v(xgroup.xcolumn0.s4)={c0_r4} v(xgroup.xcolumn1.s4)={c1_r4}
+ v(xgroup.xcolumn2.s4)={c2_r4} v(xgroup.xcolumn3.s4)={c3_r4}
+ v(xgroup.xcolumn0.s6)={c0_r6} v(xgroup.xcolumn1.s6)={c1_r6}
+ v(xgroup.xcolumn2.s6)={c2_r6} v(xgroup.xcolumn3.s6)={c3_r6}

.control
save v(xgroup.bl0) v(xgroup.blb0) v(xgroup.bl1) v(xgroup.blb1) v(xgroup.bl2) v(xgroup.blb2)
+ v(xgroup.bl3) v(xgroup.blb3) v(vbl) v(high_ref) v(low_ref)
let before_wl = vector(8)
let before_sense = vector(8)
let reference = vector(8)
let decided = vector(8)

* PASS 1
tran 20p 32.5n
let access = 0
while access lt 2
  let column = 0
  while column lt 4
    let slot = 4*access + column
    let t_wl = 20n*access + 10.2n
    let t_sense = 20n*access + 12.25n
    meas tran bl_wl find v(xgroup.bl$&column) at=$&t_wl
    meas tran blb_wl find v(xgroup.blb$&column) at=$&t_wl
    meas tran bl_sense find v(xgroup.bl$&column) at=$&t_sense
    meas tran blb_sense find v(xgroup.blb$&column) at=$&t_sense
    let before_wl[slot] = bl_wl - blb_wl
    let before_sense[slot] = bl_sense - blb_sense
    let reference[slot] = bl_wl
    let column = column + 1
  end
  let access = access + 1
end
meas tran vbl_level find v(vbl) at=10.2n
let bl_minus_vbl_mv = (reference[0] - vbl_level)*1000

* CELL LEVELS FOR PASS 2
let high_level = v(high_ref)[0]
let low_level = v(low_ref)[0]
let target = 0.025
let coupling = vector(4)
let level_r4 = vector(4)
let level_r6 = vector(4)
let ratio_column = vector(4)
let column = 0
while column lt 4
  let signal_high = before_sense[column] - before_wl[column]
  let signal_low = before_sense[column + 4] - before_wl[column + 4]
  let ratio = (signal_high - signal_low)/(high_level - reference[column] - low_level + reference[column + 4])
  let ratio_column[column] = ratio
  let coupling[column] = signal_high - ratio*(high_level - reference[column])
  let sign = 1 - 2*(column - 2*floor(column/2))
  let level_r4[column] = reference[column] + (sign*target - coupling[column])/ratio
  let level_r6[column] = reference[column + 4] + (-sign*target - coupling[column])/ratio
  let column = column + 1
end
let level = level_r4[0]
alterparam c0_r4 = $&level
let level = level_r4[1]
alterparam c1_r4 = $&level
let level = level_r4[2]
alterparam c2_r4 = $&level
let level = level_r4[3]
alterparam c3_r4 = $&level
let level = level_r6[0]
alterparam c0_r6 = $&level
let level = level_r6[1]
alterparam c1_r6 = $&level
let level = level_r6[2]
alterparam c2_r6 = $&level
let level = level_r6[3]
alterparam c3_r6 = $&level
let coupling_mv = maximum(abs(coupling))*1000
print coupling_mv bl_minus_vbl_mv

* PASS 2
* The cells of rows 4 and 6 carry their own mismatch, so the first setting misses by a few tenths
* of a millivolt to 2 mV. Pass 2 measures what each cell gives, and pass 3 corrects each level once.
alterparam pass = 2
reset
tran 20p 36n
let target = 0.025
let measured = vector(8)
let access = 0
while access lt 2
  let column = 0
  while column lt 4
    let t_wl = 20n*access + 10.2n
    let t_sense = 20n*access + 12.25n
    meas tran bl_wl find v(xgroup.bl$&column) at=$&t_wl
    meas tran blb_wl find v(xgroup.blb$&column) at=$&t_wl
    meas tran bl_sense find v(xgroup.bl$&column) at=$&t_sense
    meas tran blb_sense find v(xgroup.blb$&column) at=$&t_sense
    let measured[4*access + column] = (bl_sense - blb_sense) - (bl_wl - blb_wl)
    let column = column + 1
  end
  let access = access + 1
end
let level_r4 = vector(4)
let level_r6 = vector(4)
let column = 0
while column lt 4
  let sign = 1 - 2*(column - 2*floor(column/2))
  let level_r4[column] = tran1.level_r4[column] + (sign*target - measured[column])/tran1.ratio_column[column]
  let level_r6[column] = tran1.level_r6[column] + (-sign*target - measured[column + 4])/tran1.ratio_column[column]
  let column = column + 1
end
let level = level_r4[0]
alterparam c0_r4 = $&level
let level = level_r4[1]
alterparam c1_r4 = $&level
let level = level_r4[2]
alterparam c2_r4 = $&level
let level = level_r4[3]
alterparam c3_r4 = $&level
let level = level_r6[0]
alterparam c0_r6 = $&level
let level = level_r6[1]
alterparam c1_r6 = $&level
let level = level_r6[2]
alterparam c2_r6 = $&level
let level = level_r6[3]
alterparam c3_r6 = $&level

* PASS 3
reset
tran 20p 36n
let errors = 0
let signal_min_mv = 1000
let signal_max_mv = 0
let access = 0
while access lt 2
  let column = 0
  while column lt 4
    let t_wl = 20n*access + 10.2n
    let t_sense = 20n*access + 12.25n
    let t_done = 20n*access + 15.9n
    meas tran bl_wl find v(xgroup.bl$&column) at=$&t_wl
    meas tran blb_wl find v(xgroup.blb$&column) at=$&t_wl
    meas tran bl_sense find v(xgroup.bl$&column) at=$&t_sense
    meas tran blb_sense find v(xgroup.blb$&column) at=$&t_sense
    meas tran bl_done find v(xgroup.bl$&column) at=$&t_done
    meas tran blb_done find v(xgroup.blb$&column) at=$&t_done
    let signal = (bl_sense - blb_sense) - (bl_wl - blb_wl)
    let magnitude = abs(signal)*1000
    if magnitude lt signal_min_mv
      let signal_min_mv = magnitude
    end
    if magnitude gt signal_max_mv
      let signal_max_mv = magnitude
    end
    if signal*(bl_done - blb_done) le 0
      let errors = errors + 1
    end
    let column = column + 1
  end
  let access = access + 1
end
print errors signal_min_mv signal_max_mv
.endc

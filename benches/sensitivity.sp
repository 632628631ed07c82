* sensitivity: a 25 mV signal of either polarity on every latch of one strip, compensated
* Pass 1 reads row 0 once with known cell levels to find each column's transfer ratio, reference level
* and word-line coupling. Pass 2 sets even row 4 and odd row 5 for +25 mV and -25 mV of pair difference
* between the word-line edge and sense, so every latch sees both polarities, one with its cell on bl and
* the other with its cell on blb. Pass 3 repeats pass 2 with each cell's level corrected once, and
* only pass 3 is counted.
.param unc=0 pass=1
.param high_level=0.62 low_level=0.32
.param c0_r4=0.5 c1_r4=0.5 c2_r4=0.5 c3_r4=0.5 c0_r5=0.5 c1_r5=0.5 c2_r5=0.5 c3_r5=0.5

* ROW 0 IN PASS 1, ROWS 4 AND 5 IN PASSES 2 AND 3
vwl0 wl0_source 0 pwl(0 0 10.25n 0 10.3n {vdd*(2-pass)*(3-pass)/2} 16.25n {vdd*(2-pass)*(3-pass)/2} 16.3n 0)
rwl0 wl0_source wl_in0 50
rwl2 wl_in2 vss 50
vwl4 wl4_source 0 pwl(0 0 10.25n 0 10.3n {vdd*min(pass-1,1)} 16.25n {vdd*min(pass-1,1)} 16.3n 0)
rwl4 wl4_source wl_in4 50
vwl5 wl5_source 0 pwl(0 0 30.25n 0 30.3n {vdd*min(pass-1,1)} 36.25n {vdd*min(pass-1,1)} 36.3n 0)
rwl5 wl5_source wl_in5 50
rcsel0 csel_in0 vss 50
rwe write_enable_in vss 50
rwd wd_in0 vss 50
rstrobe strobe_in vss 50

* DUMMY WORD LINES
* The first access reads an even row, so dwl_blb rises with its word line. The second reads an odd
* row, so dwl_bl does.
vdwl_bl dwl_bl_source 0 pwl(0 {vdd} 8.25n {vdd} 8.3n 0 16.25n 0 16.3n {vdd}
+ 28.25n {vdd} 28.3n 0 30.25n 0 30.3n {vdd})
rdwl_bl dwl_bl_source dwl_bl_in 50
vdwl_blb dwl_blb_source 0 pwl(0 {vdd} 8.25n {vdd} 8.3n 0 10.25n 0 10.3n {vdd}
+ 28.25n {vdd} 28.3n 0 36.25n 0 36.3n {vdd})
rdwl_blb dwl_blb_source dwl_blb_in 50

* pass 1 levels as nodes, so the control block can read them
vhigh_ref high_ref 0 {high_level}
vlow_ref low_ref 0 {low_level}

.include benches/group_drive.spice

* GROUP
xgroup wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl_bl dwl_blb
+ eq_line iso oc fg sepb vbl csel0 csel1 csel2 csel3 write_enable wd0 strobe data_out vdd vss kappa_group
.include spice/kappa_group.spice
.include spice/sense_strip.spice

.ic v(xgroup.xcolumn0.s0)={high_level} v(xgroup.xcolumn1.s0)={low_level}
+ v(xgroup.xcolumn2.s0)={high_level} v(xgroup.xcolumn3.s0)={low_level}
+ v(xgroup.xcolumn0.s4)={c0_r4} v(xgroup.xcolumn1.s4)={c1_r4}
+ v(xgroup.xcolumn2.s4)={c2_r4} v(xgroup.xcolumn3.s4)={c3_r4}
+ v(xgroup.xcolumn0.s5)={c0_r5} v(xgroup.xcolumn1.s5)={c1_r5}
+ v(xgroup.xcolumn2.s5)={c2_r5} v(xgroup.xcolumn3.s5)={c3_r5}

.control
save v(xgroup.bl0) v(xgroup.blb0) v(xgroup.bl1) v(xgroup.blb1) v(xgroup.bl2) v(xgroup.blb2)
+ v(xgroup.bl3) v(xgroup.blb3) v(vbl) v(vdd) v(high_ref) v(low_ref)

* PASS 1
tran 20p 12.4n
let bl_ref = vector(4)
let blb_ref = vector(4)
let signal = vector(4)
let column = 0
while column lt 4
  meas tran bl_wl find v(xgroup.bl$&column) at=10.2n
  meas tran blb_wl find v(xgroup.blb$&column) at=10.2n
  meas tran bl_sense find v(xgroup.bl$&column) at=12.25n
  meas tran blb_sense find v(xgroup.blb$&column) at=12.25n
  let bl_ref[column] = bl_wl
  let blb_ref[column] = blb_wl
  let signal[column] = (bl_sense - blb_sense) - (bl_wl - blb_wl)
  let column = column + 1
end
meas tran vbl_level find v(vbl) at=10.2n
let bl_minus_vbl_mv = (bl_ref[0] - vbl_level)*1000
print bl_minus_vbl_mv

* TRANSFER RATIO AND COUPLING
* Columns 0 and 2 hold the high level and 1 and 3 the low one, so each neighbouring pair of
* columns gives one ratio. Each column's coupling follows from its own reading.
let high_level = v(high_ref)[0]
let low_level = v(low_ref)[0]
let level = vector(4)
let level[0] = high_level
let level[1] = low_level
let level[2] = high_level
let level[3] = low_level
let ratio = vector(4)
let coupling = vector(4)
let column = 0
while column lt 4
  let first = 2*floor(column/2)
  let ratio[column] = (signal[first] - signal[first + 1])/(level[first] - bl_ref[first] - level[first + 1] + bl_ref[first + 1])
  let coupling[column] = signal[column] - ratio[column]*(level[column] - bl_ref[column])
  let column = column + 1
end

* CELL LEVELS FOR PASS 2
* Row 4 takes +25 mV on columns 0 and 2 and -25 mV on 1 and 3, row 5 the opposite. A cell on blb moves
* the pair the other way, so its level is mirrored about blb's reference.
let target = 0.025
let sign = vector(8)
let cell_level = vector(8)
let column = 0
while column lt 4
  let sign[column] = 1 - 2*(column - 2*floor(column/2))
  let sign[column + 4] = -sign[column]
  let cell_level[column] = bl_ref[column] + (sign[column]*target - coupling[column])/ratio[column]
  let cell_level[column + 4] = blb_ref[column] + (-sign[column + 4]*target - coupling[column])/ratio[column]
  let column = column + 1
end
let level = cell_level[0]
alterparam c0_r4 = $&level
let level = cell_level[1]
alterparam c1_r4 = $&level
let level = cell_level[2]
alterparam c2_r4 = $&level
let level = cell_level[3]
alterparam c3_r4 = $&level
let level = cell_level[4]
alterparam c0_r5 = $&level
let level = cell_level[5]
alterparam c1_r5 = $&level
let level = cell_level[6]
alterparam c2_r5 = $&level
let level = cell_level[7]
alterparam c3_r5 = $&level

* PASS 2
* The cells of rows 4 and 5 carry their own mismatch, and the odd row's coupling comes through the
* other dummy cell, so the first setting misses by up to a few millivolts. Pass 3 corrects each level
* once from what this pass measures.
alterparam pass = 2
reset
tran 20p 32.4n
let target = 0.025
let measured = vector(8)
let cell_coupling = vector(8)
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
    let measured[slot] = (bl_sense - blb_sense) - (bl_wl - blb_wl)
    let cell_reference = bl_wl
    let cell_sign = 1
    if access eq 1
      let cell_reference = blb_wl
      let cell_sign = -1
    end
    let cell_coupling[slot] = measured[slot] - cell_sign*tran1.ratio[column]*(tran1.cell_level[slot] - cell_reference)
    let column = column + 1
  end
  let access = access + 1
end
let coupling_mv = maximum(abs(cell_coupling))*1000
print coupling_mv

let cell_level = vector(8)
let slot = 0
while slot lt 8
  let column = slot - 4*floor(slot/4)
  let cell_sign = 1 - 2*floor(slot/4)
  let cell_level[slot] = tran1.cell_level[slot] + cell_sign*(tran1.sign[slot]*target - measured[slot])/tran1.ratio[column]
  let slot = slot + 1
end
let level = cell_level[0]
alterparam c0_r4 = $&level
let level = cell_level[1]
alterparam c1_r4 = $&level
let level = cell_level[2]
alterparam c2_r4 = $&level
let level = cell_level[3]
alterparam c3_r4 = $&level
let level = cell_level[4]
alterparam c0_r5 = $&level
let level = cell_level[5]
alterparam c1_r5 = $&level
let level = cell_level[6]
alterparam c2_r5 = $&level
let level = cell_level[7]
alterparam c3_r5 = $&level

* PASS 3
* Resolve time runs from the sense edge until the pair has split by half of vdd.
alterparam pass = 3
reset
tran 20p 36n
let half_vdd = v(vdd)[0]/2
let errors = 0
let signal_min_mv = 1000
let signal_max_mv = 0
let resolve_ns = 0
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
    let split = abs(v(xgroup.bl$&column) - v(xgroup.blb$&column))
    meas tran t_split when split=$&half_vdd rise=1 from=$&t_sense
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
    let resolve = (t_split - t_sense)*1e9
    if resolve gt resolve_ns
      let resolve_ns = resolve
    end
    let column = column + 1
  end
  let access = access + 1
end
print errors signal_min_mv signal_max_mv resolve_ns
.endc

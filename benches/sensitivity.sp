* sensitivity: a 25 mV signal of either polarity on every latch of one strip, compensated, read
* through the column muxes to data_out
* Even row 4 and odd row 5 are read in every pass, so every latch sees both polarities, one with its
* cell on bl and the other with its cell on blb. Pass 1 reads them at known levels, pass 2 at levels
* set for +25 mV and -25 mV of pair difference between the word-line edge and sense, and pass 3 at
* levels corrected along each cell's own slope. Only pass 3 is counted, at steps of up to 20 ps.
* Pass 1 takes steps of up to 100 ps and pass 2 of up to 50 ps. Pass 3 starts from the readings of
* pass 2, so it lands within about 0.5 mV of 25 mV instead of 0.2 mV, and a sample takes about 15 %
* less CPU time than with pass 2 at 20 ps.
.param unc=0 spread=0
* KLU reads as the default solver does, with signals within 0.01 mV, in 13 % less CPU time.
.option klu
* cell levels of rows 4 and 5, set by the control block before each pass
.param c0_r4=0 c1_r4=0 c2_r4=0 c3_r4=0 c0_r5=0 c1_r5=0 c2_r5=0 c3_r5=0

* ROWS 4 AND 5
vwl4 wl4_source 0 pwl(0 0 8.25n 0 8.3n {vdd} 16.25n {vdd} 16.3n 0)
rwl4 wl4_source wl_in4 50
vwl5 wl5_source 0 pwl(0 0 28.25n 0 28.3n {vdd} 36.25n {vdd} 36.3n 0)
rwl5 wl5_source wl_in5 50
xrow4 wl_in4 row_b4 vdd vpp vss row_drive
xrow5 wl_in5 row_b5 vdd vpp vss row_drive
rrow_b0 row_b0 vpp 1
rrow_b1 row_b1 vpp 1
rrow_b2 row_b2 vpp 1
rrow_b3 row_b3 vpp 1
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
* The first access reads an even row, so dwl_blb rises with its word line. The second reads an odd
* row, so dwl_bl does.
vdwl_bl dwl_bl_source 0 pwl(0 {vdd} 8.25n {vdd} 8.3n 0 16.25n 0 16.3n {vdd}
+ 28.25n {vdd} 28.3n 0 30.25n 0 30.3n {vdd})
rdwl_bl dwl_bl_source dwl_bl_in 50
vdwl_blb dwl_blb_source 0 pwl(0 {vdd} 8.25n {vdd} 8.3n 0 10.25n 0 10.3n {vdd}
+ 28.25n {vdd} 28.3n 0 36.25n 0 36.3n {vdd})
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

.ic v(xgroup.xcolumn0.s4)={c0_r4} v(xgroup.xcolumn1.s4)={c1_r4}
+ v(xgroup.xcolumn2.s4)={c2_r4} v(xgroup.xcolumn3.s4)={c3_r4}
+ v(xgroup.xcolumn0.s5)={c0_r5} v(xgroup.xcolumn1.s5)={c1_r5}
+ v(xgroup.xcolumn2.s5)={c2_r5} v(xgroup.xcolumn3.s5)={c3_r5}

.control
save v(bl0) v(blb0) v(bl1) v(blb1) v(bl2) v(blb2)
+ v(bl3) v(blb3) v(vbl) v(vdd) v(data_out0) v(data_out1) v(data_out2) v(data_out3)
let target = 0.025
let sign = vector(8)
let slot = 0
while slot lt 8
  let column = slot - 4*floor(slot/4)
  let sign[slot] = (1 - 2*(column - 2*floor(column/2)))*(1 - 2*floor(slot/4))
  let slot = slot + 1
end
let level = vector(8)
let level[0] = 0.6
let level[1] = 0.38
let level[2] = 0.6
let level[3] = 0.38
let level[4] = 0.6
let level[5] = 0.38
let level[6] = 0.6
let level[7] = 0.38

* PASS 1
* Known levels near the settings, high and low on neighbouring columns. The odd row's cell lies on blb
* and takes the opposite polarity, so it takes the same level as the even row's cell of its column.
* Each pair of neighbouring cells gives the slope for both of them.
source $ROOT/benches/cell_levels.ngs
reset
tran 100p 32.4n
source $ROOT/benches/pair_signal.ngs
meas tran vbl_level find v(vbl) at=10.2n
let bl_minus_vbl_mv = (reference[0] - vbl_level)*1000
print bl_minus_vbl_mv
let first_signal = signal
let first_level = level
let slope = vector(8)
let slot = 0
while slot lt 8
  let neighbour = slot + 1 - 2*(slot - 2*floor(slot/2))
  let slope[slot] = (signal[slot] - signal[neighbour])/(level[slot] - level[neighbour])
  let slot = slot + 1
end

* PASS 2
* Row 4 takes +25 mV on columns 0 and 2 and -25 mV on 1 and 3, row 5 the opposite.
let slot = 0
while slot lt 8
  let level[slot] = first_level[slot] + (sign[slot]*target - first_signal[slot])/slope[slot]
  let slot = slot + 1
end
source $ROOT/benches/cell_levels.ngs
reset
tran 50p 32.4n
source $ROOT/benches/pair_signal.ngs

* PASS 3
* The secant through each cell's two readings sets its last level, and also gives its coupling,
* the pair change with the cell at its line's compensated level. Where the known level already lay
* within 50 mV of the setting, the secant is ill-conditioned and the neighbours' slope serves.
let coupling = vector(8)
let slot = 0
while slot lt 8
  let cell_slope = tran1.slope[slot]
  let step = tran1.level[slot] - tran1.first_level[slot]
  if abs(step) gt 0.05
    let cell_slope = (tran2.signal[slot] - tran1.first_signal[slot])/step
  end
  let coupling[slot] = tran2.signal[slot] - cell_slope*(tran1.level[slot] - tran2.reference[slot])
  let level[slot] = tran1.level[slot] + (tran1.sign[slot]*tran1.target - tran2.signal[slot])/cell_slope
  let slot = slot + 1
end
let coupling_mv = maximum(abs(coupling))*1000
print coupling_mv
source $ROOT/benches/cell_levels.ngs
reset
tran 20p 38.2n
source $ROOT/benches/pair_signal.ngs

* COUNTED READS
* A read counts as an error when data_out, latched at the fall of strobe, disagrees with the sign of
* the signal. pair_errors counts the pairs that disagree at 15.9 ns. Resolve time runs from the sense
* edge until the pair has split by half of vdd. A pair that has not split that far when sense ends
* at 18 ns is given the whole 5.75 ns.
let half_vdd = v(vdd)[0]/2
let errors = 0
let pair_errors = 0
let signal_min_mv = 1000*minimum(abs(signal))
let signal_max_mv = 1000*maximum(abs(signal))
let resolve_ns = 0
let slot = 0
while slot lt 8
  let access = floor(slot/4)
  let column = slot - 4*access
  let t_sense = 20n*access + 12.25n
  let t_done = 20n*access + 15.9n
  let t_out = 20n*access + 18n
  let t_end = 20n*access + 18n
  meas tran bl_done find v(bl$&column) at=$&t_done
  meas tran blb_done find v(blb$&column) at=$&t_done
  meas tran out find v(data_out$&column) at=$&t_out
  let split = abs(v(bl$&column) - v(blb$&column))
  let t_split = 20n*access + 18n
  meas tran t_split when split=$&half_vdd rise=1 from=$&t_sense to=$&t_end
  if signal[slot]*(bl_done - blb_done) le 0
    let pair_errors = pair_errors + 1
  end
  if signal[slot]*(out - half_vdd) le 0
    let errors = errors + 1
  end
  let resolve = (t_split - t_sense)*1e9
  if resolve gt resolve_ns
    let resolve_ns = resolve
  end
  let slot = slot + 1
end
print errors pair_errors signal_min_mv signal_max_mv resolve_ns
.endc

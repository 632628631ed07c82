* startup: the macro at power-up with the sequencer outputs held at their reset levels
* Four cases: vpp before vdd and vdd before vpp, each with a 1 us and a 10 ns ramp. The second supply
* starts half a ramp after the first is up, and reset ends about one ramp plus 20 ns after the second is up.
* Local word lines and oc must stay low, and the fx lines are printed. Global row lines, dummy word lines,
* eq and iso idle high, so their level at the end of reset is printed.
* Gear integration stalled at ss_cold with 'timestep too small' on a kit buffer's input during the
* vpp ramp, with vdd still off. Trapezoidal integration runs through it.
.option method=trap
* KLU gives the same levels in about a fifth less CPU time than the default solver.
.option klu
.param ramp=1u vpp_first=1
.param first_up={1.5*ramp}
.param vpp_start={(1-vpp_first)*first_up}
.param vdd_start={vpp_first*first_up}

vvdd vdd 0 pwl(0 0 {vdd_start+1n} 0 {vdd_start+1n+ramp} {vdd})
vvpp vpp 0 pwl(0 0 {vpp_start+1n} 0 {vpp_start+1n+ramp} {vpp})
vvss vss 0 0

* SEQUENCER OUTPUTS AT RESET
* A kit buffer's output resistance, about 1 kOhm, to the rail of its reset level.
rwl_in15 wl_in15 vss 1k
rwl_in14 wl_in14 vss 1k
rwl_in13 wl_in13 vss 1k
rwl_in12 wl_in12 vss 1k
rwl_in11 wl_in11 vss 1k
rwl_in10 wl_in10 vss 1k
rwl_in9 wl_in9 vss 1k
rwl_in8 wl_in8 vss 1k
rwl_in7 wl_in7 vss 1k
rwl_in6 wl_in6 vss 1k
rwl_in5 wl_in5 vss 1k
rwl_in4 wl_in4 vss 1k
rwl_in3 wl_in3 vss 1k
rwl_in2 wl_in2 vss 1k
rwl_in1 wl_in1 vss 1k
rwl_in0 wl_in0 vss 1k
req_in3 eq_in3 vdd 1k
req_in2 eq_in2 vdd 1k
req_in1 eq_in1 vdd 1k
req_in0 eq_in0 vdd 1k
riso_in3 iso_in3 vdd 1k
riso_in2 iso_in2 vdd 1k
riso_in1 iso_in1 vdd 1k
riso_in0 iso_in0 vdd 1k
roc_in3 oc_in3 vss 1k
roc_in2 oc_in2 vss 1k
roc_in1 oc_in1 vss 1k
roc_in0 oc_in0 vss 1k
rfx_in3 fx_in3 vss 1k
rfx_in2 fx_in2 vss 1k
rfx_in1 fx_in1 vss 1k
rfx_in0 fx_in0 vss 1k
rdwl_bl_in3 dwl_bl_in3 vdd 1k
rdwl_bl_in2 dwl_bl_in2 vdd 1k
rdwl_bl_in1 dwl_bl_in1 vdd 1k
rdwl_bl_in0 dwl_bl_in0 vdd 1k
rdwl_blb_in3 dwl_blb_in3 vdd 1k
rdwl_blb_in2 dwl_blb_in2 vdd 1k
rdwl_blb_in1 dwl_blb_in1 vdd 1k
rdwl_blb_in0 dwl_blb_in0 vdd 1k
rbias_in3 bias_in3 vss 1k
rbias_in2 bias_in2 vss 1k
rbias_in1 bias_in1 vss 1k
rbias_in0 bias_in0 vss 1k
rsense_in3 sense_in3 vss 1k
rsense_in2 sense_in2 vss 1k
rsense_in1 sense_in1 vss 1k
rsense_in0 sense_in0 vss 1k
rsep_in3 sep_in3 vss 1k
rsep_in2 sep_in2 vss 1k
rsep_in1 sep_in1 vss 1k
rsep_in0 sep_in0 vss 1k
rcsel_in3 csel_in3 vss 1k
rcsel_in2 csel_in2 vss 1k
rcsel_in1 csel_in1 vss 1k
rcsel_in0 csel_in0 vss 1k
rwrite_enable_in write_enable_in vss 1k
rwd_in3 wd_in3 vss 1k
rwd_in2 wd_in2 vss 1k
rwd_in1 wd_in1 vss 1k
rwd_in0 wd_in0 vss 1k
rstrobe_in strobe_in vss 1k

* MACRO
xmacro
+ wl_in15 wl_in14 wl_in13 wl_in12 wl_in11 wl_in10 wl_in9 wl_in8 wl_in7 wl_in6 wl_in5 wl_in4 wl_in3
+ wl_in2 wl_in1 wl_in0 eq_in3 eq_in2 eq_in1 eq_in0 iso_in3 iso_in2 iso_in1 iso_in0 oc_in3 oc_in2
+ oc_in1 oc_in0 fx_in3 fx_in2 fx_in1 fx_in0 dwl_bl_in3 dwl_bl_in2 dwl_bl_in1 dwl_bl_in0 dwl_blb_in3
+ dwl_blb_in2 dwl_blb_in1 dwl_blb_in0 bias_in3 bias_in2 bias_in1 bias_in0 sense_in3 sense_in2
+ sense_in1 sense_in0 sep_in3 sep_in2 sep_in1 sep_in0 csel_in3 csel_in2 csel_in1 csel_in0
+ write_enable_in wd_in3 wd_in2 wd_in1 wd_in0 strobe_in
+ data_out3 data_out2 data_out1 data_out0
+ vdd vdd vdd vdd vdd vdd vdd vpp vpp vpp vpp vpp vpp vss kappa_core
.include spice/kappa_macro.spice
.include spice/line_drivers.spice
.include spice/group_lines.spice
.include spice/kappa_group.spice
.include spice/sense_strip.spice

.control
save v(vdd) v(vpp)
save v(xmacro.xgroup0.wl0) v(xmacro.xgroup0.wl1) v(xmacro.xgroup0.wl2) v(xmacro.xgroup0.wl3)
save v(xmacro.xgroup0.wl4) v(xmacro.xgroup0.wl5) v(xmacro.xgroup0.wl6) v(xmacro.xgroup0.wl7)
save v(xmacro.xgroup0.wl8) v(xmacro.xgroup0.wl9) v(xmacro.xgroup0.wl10) v(xmacro.xgroup0.wl11)
save v(xmacro.xgroup0.wl12) v(xmacro.xgroup0.wl13) v(xmacro.xgroup0.wl14) v(xmacro.xgroup0.wl15)
save v(xmacro.xgroup1.wl0) v(xmacro.xgroup1.wl1) v(xmacro.xgroup1.wl2) v(xmacro.xgroup1.wl3)
save v(xmacro.xgroup1.wl4) v(xmacro.xgroup1.wl5) v(xmacro.xgroup1.wl6) v(xmacro.xgroup1.wl7)
save v(xmacro.xgroup1.wl8) v(xmacro.xgroup1.wl9) v(xmacro.xgroup1.wl10) v(xmacro.xgroup1.wl11)
save v(xmacro.xgroup1.wl12) v(xmacro.xgroup1.wl13) v(xmacro.xgroup1.wl14) v(xmacro.xgroup1.wl15)
save v(xmacro.xgroup2.wl0) v(xmacro.xgroup2.wl1) v(xmacro.xgroup2.wl2) v(xmacro.xgroup2.wl3)
save v(xmacro.xgroup2.wl4) v(xmacro.xgroup2.wl5) v(xmacro.xgroup2.wl6) v(xmacro.xgroup2.wl7)
save v(xmacro.xgroup2.wl8) v(xmacro.xgroup2.wl9) v(xmacro.xgroup2.wl10) v(xmacro.xgroup2.wl11)
save v(xmacro.xgroup2.wl12) v(xmacro.xgroup2.wl13) v(xmacro.xgroup2.wl14) v(xmacro.xgroup2.wl15)
save v(xmacro.xgroup3.wl0) v(xmacro.xgroup3.wl1) v(xmacro.xgroup3.wl2) v(xmacro.xgroup3.wl3)
save v(xmacro.xgroup3.wl4) v(xmacro.xgroup3.wl5) v(xmacro.xgroup3.wl6) v(xmacro.xgroup3.wl7)
save v(xmacro.xgroup3.wl8) v(xmacro.xgroup3.wl9) v(xmacro.xgroup3.wl10) v(xmacro.xgroup3.wl11)
save v(xmacro.xgroup3.wl12) v(xmacro.xgroup3.wl13) v(xmacro.xgroup3.wl14) v(xmacro.xgroup3.wl15)
save v(xmacro.fx0) v(xmacro.fx1) v(xmacro.fx2) v(xmacro.fx3) v(xmacro.oc0) v(xmacro.oc1)
save v(xmacro.oc2) v(xmacro.oc3)
save v(xmacro.row_b0) v(xmacro.row_b1) v(xmacro.row_b2) v(xmacro.row_b3) v(xmacro.row_b4)
save v(xmacro.row_b5) v(xmacro.row_b6) v(xmacro.row_b7) v(xmacro.row_b8) v(xmacro.row_b9)
save v(xmacro.row_b10) v(xmacro.row_b11) v(xmacro.row_b12) v(xmacro.row_b13) v(xmacro.row_b14)
save v(xmacro.row_b15) v(xmacro.dwl_bl0) v(xmacro.dwl_bl1) v(xmacro.dwl_bl2) v(xmacro.dwl_bl3)
save v(xmacro.dwl_blb0) v(xmacro.dwl_blb1) v(xmacro.dwl_blb2) v(xmacro.dwl_blb3) v(xmacro.eq0)
save v(xmacro.eq1) v(xmacro.eq2) v(xmacro.eq3) v(xmacro.iso0) v(xmacro.iso1) v(xmacro.iso2)
save v(xmacro.iso3)
compose orders values 1 1 0 0
compose ramps values 1u 10n 1u 10n
* Vectors made before the first analysis stay visible in every later plot.
let low_lines_max_v = 0
let high_lines_min_v = 10
let fx_max_v = 0
foreach index 0 1 2 3
  let low_lines_max_{$index} = 0
  let high_lines_min_{$index} = 0
end
foreach index 0 1 2 3
  let order = orders[$index]
  let slope = ramps[$index]
  alterparam vpp_first = $&order
  alterparam ramp = $&slope
  reset
  let stop = 3.5*slope + 20n
  let step = slope/100
  tran $&step $&stop 0 $&step

  * LINES THAT STAY LOW
  let case_low = 0
  let group = 0
  while group lt 4
    set node = "xmacro.xgroup$&group"
    let row = 0
    while row lt 16
      let level = vecmax(v({$node}.wl$&row))
      if level > case_low
        let case_low = level
      end
      let row = row + 1
    end
    let group = group + 1
  end
  foreach line oc0 oc1 oc2 oc3
    let level = vecmax(v(xmacro.$line))
    if level > case_low
      let case_low = level
    end
  end

  * FX LINES
  * fx only feeds the sub-word drivers' PMOS sources, which stay off while the row lines rise with
  * vpp, so its level is printed apart from the word lines.
  foreach line fx0 fx1 fx2 fx3
    let level = vecmax(v(xmacro.$line))
    if level > fx_max_v
      let fx_max_v = level
    end
  end

  * LINES THAT IDLE HIGH
  let case_high = 10
  let last = length(v(vpp)) - 1
  let row = 0
  while row lt 16
    let level = v(xmacro.row_b$&row)[last]
    if level < case_high
      let case_high = level
    end
    let row = row + 1
  end
  foreach line dwl_bl0 dwl_bl1 dwl_bl2 dwl_bl3 dwl_blb0 dwl_blb1 dwl_blb2 dwl_blb3 eq0 eq1 eq2 eq3 iso0 iso1 iso2 iso3
    let level = v(xmacro.$line)[last]
    if level < case_high
      let case_high = level
    end
  end

  let low_lines_max_{$index} = case_low
  let high_lines_min_{$index} = case_high
  if case_low > low_lines_max_v
    let low_lines_max_v = case_low
  end
  if case_high < high_lines_min_v
    let high_lines_min_v = case_high
  end
end
* Cases 0 to 3: vpp first 1 us, vpp first 10 ns, vdd first 1 us, vdd first 10 ns.
print low_lines_max_0 low_lines_max_1 low_lines_max_2 low_lines_max_3
print high_lines_min_0 high_lines_min_1 high_lines_min_2 high_lines_min_3
print low_lines_max_v high_lines_min_v fx_max_v
.endc

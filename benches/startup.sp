* startup: line drivers at power-up with the sequencer outputs held at their reset levels
* Four cases: vpp before vdd and vdd before vpp, each with a 1 us and a 10 ns ramp. The second supply
* starts half a ramp after the first is up, and reset ends about one ramp plus 20 ns after the second is up.
* Word lines and oc must stay low. Dummy word lines, eq and iso idle high, so their level at the end of
* reset is printed.
.param ramp=1u vpp_first=1
.param first_up={1.5*ramp}
.param vpp_start={(1-vpp_first)*first_up}
.param vdd_start={vpp_first*first_up}

vvdd vdd 0 pwl(0 0 {vdd_start+1n} 0 {vdd_start+1n+ramp} {vdd})
vvpp vpp 0 pwl(0 0 {vpp_start+1n} 0 {vpp_start+1n+ramp} {vpp})
vvss vss 0 0

* SEQUENCER OUTPUTS AT RESET
* A kit buffer's output resistance, about 1 kOhm, to the rail of its reset level.
rwl_in0 wl_in0 vss 1k
rwl_in1 wl_in1 vss 1k
rwl_in2 wl_in2 vss 1k
rwl_in3 wl_in3 vss 1k
rwl_in4 wl_in4 vss 1k
rwl_in5 wl_in5 vss 1k
rwl_in6 wl_in6 vss 1k
rwl_in7 wl_in7 vss 1k
rwl_in8 wl_in8 vss 1k
rwl_in9 wl_in9 vss 1k
rwl_in10 wl_in10 vss 1k
rwl_in11 wl_in11 vss 1k
rwl_in12 wl_in12 vss 1k
rwl_in13 wl_in13 vss 1k
rwl_in14 wl_in14 vss 1k
rwl_in15 wl_in15 vss 1k
rdwl_bl_in dwl_bl_in vdd 1k
rdwl_blb_in dwl_blb_in vdd 1k
req_in eq_in vdd 1k
riso_in iso_in vdd 1k
roc_in oc_in vss 1k
rbias_in bias_in vss 1k
rsense_in sense_in vss 1k
rsep_in sep_in vss 1k
rcsel_in0 csel_in0 vss 1k
rcsel_in1 csel_in1 vss 1k
rcsel_in2 csel_in2 vss 1k
rcsel_in3 csel_in3 vss 1k
rwrite_enable_in write_enable_in vss 1k
rwd_in0 wd_in0 vss 1k
rwd_in1 wd_in1 vss 1k
rwd_in2 wd_in2 vss 1k
rwd_in3 wd_in3 vss 1k
rstrobe_in strobe_in vss 1k

* LINE DRIVERS
xdrivers
+ wl_in15 wl_in14 wl_in13 wl_in12 wl_in11 wl_in10 wl_in9 wl_in8 wl_in7 wl_in6 wl_in5 wl_in4 wl_in3 wl_in2 wl_in1 wl_in0
+ dwl_bl_in dwl_blb_in eq_in iso_in oc_in bias_in sense_in sep_in
+ csel_in3 csel_in2 csel_in1 csel_in0 write_enable_in wd_in3 wd_in2 wd_in1 wd_in0 strobe_in
+ wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0
+ dwl_bl dwl_blb eq_line iso oc fg sepb vbl csel3 csel2 csel1 csel0 write_enable wd3 wd2 wd1 wd0 strobe
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vpp vpp vpp vpp vpp vpp vss line_drivers
.include spice/line_drivers.spice

* GATE LOAD OF THE FOUR GROUPS
* About 1 fF for each gate that a line drives: 16 cells on a word line or a dummy word line, two
* switches a latch on iso and oc, five equalizer devices a pair on eq.
xgates_wl0 wl0 vss cparasitic C=16f
xgates_wl1 wl1 vss cparasitic C=16f
xgates_wl2 wl2 vss cparasitic C=16f
xgates_wl3 wl3 vss cparasitic C=16f
xgates_wl4 wl4 vss cparasitic C=16f
xgates_wl5 wl5 vss cparasitic C=16f
xgates_wl6 wl6 vss cparasitic C=16f
xgates_wl7 wl7 vss cparasitic C=16f
xgates_wl8 wl8 vss cparasitic C=16f
xgates_wl9 wl9 vss cparasitic C=16f
xgates_wl10 wl10 vss cparasitic C=16f
xgates_wl11 wl11 vss cparasitic C=16f
xgates_wl12 wl12 vss cparasitic C=16f
xgates_wl13 wl13 vss cparasitic C=16f
xgates_wl14 wl14 vss cparasitic C=16f
xgates_wl15 wl15 vss cparasitic C=16f
xgates_dwl_bl dwl_bl vss cparasitic C=16f
xgates_dwl_blb dwl_blb vss cparasitic C=16f
xgates_eq eq_line vss cparasitic C=80f
xgates_iso iso vss cparasitic C=32f
xgates_oc oc vss cparasitic C=32f

.control
save v(vdd) v(vpp) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9)
+ v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15) v(oc) v(dwl_bl) v(dwl_blb) v(eq_line) v(iso)
compose orders values 1 1 0 0
compose ramps values 1u 10n 1u 10n
* Vectors made before the first analysis stay visible in every later plot.
let low_lines_max_v = 0
let high_lines_min_v = 10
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
  foreach line wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 oc
    let level = vecmax(v($line))
    if level > case_low
      let case_low = level
    end
  end

  * LINES THAT IDLE HIGH
  let case_high = 10
  let last = length(v(vpp)) - 1
  foreach line dwl_bl dwl_blb eq_line iso
    let level = v($line)[last]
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
print low_lines_max_v high_lines_min_v
.endc

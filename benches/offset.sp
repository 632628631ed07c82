* offset: input-referred offset of one compensating latch, by a bracketed secant search on the cell level, then uncompensated
* The signal is the change in pair difference from just before the word line rises to just before sense.
* Sub-millivolt signals need the tighter tolerance.
.option reltol=1e-4
* KLU takes the same offsets in less CPU time than the default solver.
.option klu
.param unc=0 spread=0 vcell=0.5

* ROW 0, READ WITHOUT COLUMN SELECT
vwl0 wl0_source 0 pulse(0 {vdd} 8.25n 50p 50p 7.95n 20n)
rwl0 wl0_source wl_in0 50
xrow0 wl_in0 row_b0 vdd vpp vss row_drive
xdriver0 row_b0 fx eq_line wl0 vpp vss subword_driver
xwire_wl0 wl0 vss cparasitic C=2f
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

* DUMMY WORD LINES
* Row 0 is even, so dwl_blb is the reference line's dummy.
vdwl_bl dwl_bl_source 0 pulse({vdd} 0 8.25n 50p 50p 7.95n 20n)
rdwl_bl dwl_bl_source dwl_bl_in 50
vdwl_blb dwl_blb_source 0 pulse({vdd} 0 8.25n 50p 50p 1.95n 20n)
rdwl_blb dwl_blb_source dwl_blb_in 50

.include benches/group_phases.spice
.include benches/group_drive.spice
.include benches/group_mux.spice

* COLUMNS, LATCHES, EQUALIZERS AND CHARGE RETURN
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
xreturn vbl eq_line sepb vdd vss charge_return


.ic v(xcolumn0.s0)={vcell}

.control
save v(bl0) v(blb0) v(vbl)
let modes = 2

* Vectors made before the first transient live in the constant plot and stay visible in later ones.
let mode = 0
let signal_low = 0
let split_low = 0
let stored_low = 0
let level_low = 0
let signal_high = 0
let split_high = 0
let stored_high = 0
let level_high = 0
while mode lt modes
  alterparam unc = $&mode

  * SEARCH
  * The pair difference at 14.9 ns grows smoothly with the signal for about 10 mV either side of the
  * threshold, so a secant on it lands close to the threshold. Each step lands 0.29 mV past the
  * estimate, so that the next run is likely to close the bracket. The search ends when two runs
  * with opposite decisions are no more than 0.977 mV of cell level apart, the final bracket of a
  * nine-step bisection over 0.23 to 0.73 V. The first run starts near the threshold of its mode at
  * tt: the compensated line sits near 0.5 V and the uncompensated one at vdd/2, and the
  * uncompensated threshold lay at 0.536 to 0.560 V in four samples.
  let resolution = 0.5/512
  let middle = 0.48 + 0.07*mode
  let gain = 10
  let slope = 0.3
  let have_low = 0
  let have_high = 0
  let low = 0
  let high = 0
  let decided_low = 0
  let decided_high = 0
  let last_level = 0
  let last_decided = 0
  let last_signal = 0
  let runs = 0
  let searching = 1
  while searching = 1
    alterparam vcell = $&middle
    reset
    tran 50p 15n
    let pair = v(bl0) - v(blb0)
    meas tran before_wl find pair at=10.2n
    meas tran before_sense find pair at=12.25n
    meas tran at_sep find pair at=13.25n
    meas tran decided find pair at=14.9n
    meas tran bl_compensated find v(bl0) at=10.2n
    meas tran vbl_level find v(vbl) at=10.2n
    let signal = before_sense - before_wl
    let runs = runs + 1

    * slopes from the last two runs
    if runs gt 1
      if abs(middle - last_level) gt 1e-6
        let slope = (signal - last_signal)/(middle - last_level)
        if abs(decided) lt 0.45
          if abs(last_decided) lt 0.45
            if abs(decided - last_decided) gt 1e-4
              let gain = (decided - last_decided)/(middle - last_level)
            end
          end
        end
      end
    end

    * figures of each end of the bracket
    if decided gt 0
      let have_high = 1
      let high = middle
      let decided_high = decided
      let signal_high = signal
      let split_high = abs(at_sep)
      let stored_high = before_wl
      let level_high = bl_compensated - vbl_level
    else
      let have_low = 1
      let low = middle
      let decided_low = decided
      let signal_low = signal
      let split_low = abs(at_sep)
      let stored_low = before_wl
      let level_low = bl_compensated - vbl_level
    end
    let last_level = middle
    let last_decided = decided
    let last_signal = signal

    * next cell level
    if abs(decided) lt 0.45
      let estimate = middle - decided/gain
    else
      let estimate = middle + 0.006/slope
      if decided gt 0
        let estimate = middle - 0.006/slope
      end
      if runs = 1
        let estimate = middle - signal/slope
      end
    end
    let push = 0.3*resolution
    if estimate lt middle
      let push = -push
    end
    let estimate = estimate + push
    if have_low*have_high = 1
      if high - low le resolution
        let searching = 0
      end
      let estimate = low - decided_low*(high - low)/(decided_high - decided_low)
      if estimate - low lt high - estimate
        let estimate = estimate + 0.3*resolution
      else
        let estimate = estimate - 0.3*resolution
      end
      if estimate le low + 0.1*resolution
        let estimate = (low + high)/2
      end
      if estimate ge high - 0.1*resolution
        let estimate = (low + high)/2
      end
    end
    if runs ge 12
      let searching = 0
    end
    let middle = estimate
  end

  * FIGURES
  * The signal at the threshold is interpolated between the two ends of the final bracket, and the
  * other figures are those of the end nearer to it.
  if have_low*have_high = 0
    echo "offset search found no bracket"
    quit 1
  end
  if high - low gt resolution
    echo "offset search did not converge"
    quit 1
  end
  let share = -decided_low/(decided_high - decided_low)
  let offset_mv = (signal_low + share*(signal_high - signal_low))*1000
  if share lt 0.5
    let split_at_sep_mv = split_low*1000
    let stored_mv = stored_low*1000
    let bl_minus_vbl_mv = level_low*1000
  else
    let split_at_sep_mv = split_high*1000
    let stored_mv = stored_high*1000
    let bl_minus_vbl_mv = level_high*1000
  end
  if mode = 0
    let compensated_mv = offset_mv
    let compensated_split_mv = split_at_sep_mv
    let compensated_stored_mv = stored_mv
    let compensated_runs = runs
    print compensated_mv compensated_split_mv compensated_stored_mv bl_minus_vbl_mv compensated_runs
  else
    let uncompensated_mv = offset_mv
    let uncompensated_split_mv = split_at_sep_mv
    let uncompensated_runs = runs
    print uncompensated_mv uncompensated_split_mv uncompensated_runs
  end
  let mode = mode + 1
end
.endc

Design review
=============

The plan was reviewed before design work by reading and hand calculation. Each finding below was
worked as a failing case and the plan was changed for it. A second reading of the plan and the
specification added cases S1 to S5. The last column names the run or test that covers each case.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - ID
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - R1
     - serious
     - With the footer at vss during compensation, sense restarts at the same gate drive. The
       drivers carry only the end-of-compensation current, the time constant is about 2 ns, and
       the uncompensated restore pair decides. Compensated sigma would be 5 to 6.7 mV.
     - One footer per latch, biased from footer_driver during compensation and taken to vdd for
       sense. sep and csel come 2 ns after the sense edge.
     - offset bench (split at the sep edge), offset_sigma, offset_uncompensated, access_time
   * - R2
     - serious
     - The access device puts 1.2 to 1.5 fC on the cell's line as the word line rises, so a zero
       loses 27 to 43 mV.
     - A dummy word line per line of the pair rises with the selected row. In this design the
       dummies are dummy cells, because shorted dummies left a 25 to 45 mV capacitance offset
       (see the design notes).
     - sensitivity bench prints the residual coupling; model rows (not built)
   * - R3
     - serious
     - With san at vss during compensation the reference is the driver's absolute threshold,
       about 0.2 V lower at ff_hot than at ss_cold.
     - Current-limited compensation keeps the bitlines 100 to 150 mV below vbl.
     - every reading bench prints the bitline level against vbl; retention_zero
   * - R4
     - serious
     - A whole-array checkerboard in one run exceeds the run limit, and the CPU table was
       undercounted.
     - Four rows a run, eight runs. One access was timed first and the CPU table corrected.
     - README CPU table, CI stage times
   * - R5
     - minor
     - Several outputs changed on both clock edges, each needing a gate joining two registers.
     - Every output is one register on one edge; falling-edge registers only re-time values
       computed on the rising edge.
     - sequencer_bench; flow rows (not built)
   * - R6
     - serious
     - Setting the cell to reference plus 25 mV over the transfer ratio leaves out the coupling, so
       the sensitivity bench tests nothing or fails everywhere.
     - Two-pass sensitivity bench: pass 1 finds each column's transfer ratio and coupling, pass 2
       sets each cell for a net 25 mV.
     - sense_25mv, sensitivity_signal_low, sensitivity_signal_high
   * - R7
     - minor
     - A 20 ns access is four ripple periods, so back-to-back accesses see one ripple phase.
     - Accesses in the ripple bench are spaced by one idle cycle.
     - ripple_rows
   * - R8
     - minor
     - Unequal san and sap charge pumps vbl at every equalize.
     - Equal restore drive and a lower divider impedance; the rows bench prints vbl. The pumping
       is not removed (see the design notes).
     - rows bench vbl figure
   * - R9
     - minor
     - With the bitlines low and sap at vbl, the restore pair conducts during compensation.
     - Removed by R1 and R3, because the bitlines stay within 150 mV of vbl.
     - offset bench at tt
   * - R10
     - serious
     - A weak compensation current leaves a large share of the threshold difference.
     - Compensation current sized for a descent of about 120 mV in 4 ns.
     - offset_sigma; bitline level printed by every reading bench
   * - R11
     - serious
     - Data lines precharged to vdd either lift the pair or stay off when csel opens.
     - Transmission-gate mux with equal widths, so the dump is common mode; csel opens 2 ns after
       sense.
     - access_time, corner_rows

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - ID
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - S1
     - serious
     - A sensitivity check that holds the pair difference just before sense at 25 mV cancels the
       threshold difference that compensation stored, and passes with compensation dead.
     - The signal is the change in pair difference from just before the word line rises to just
       before sense, in the sensitivity and offset benches alike.
     - sensitivity_signal_low, sensitivity_signal_high
   * - S2
     - serious
     - If only data_in is registered, an address or mode change after the accepting edge moves
       the access.
     - address, write, data_in and uncompensated are all registered on the accepting edge.
     - sequencer_bench, whose testbench changes every input right after that edge
   * - S3
     - serious
     - Unbounded skew between sequencer outputs can start sense before the signal develops, or
       overlap iso and oc.
     - The flow's constraints hold every output between 0.2 and 0.8 ns after its launching edge
       at the slow and fast libraries, and the outputs of one library corner within 0.25 ns of
       each other, which the flow bench takes from the routed arrival times. The rows and
       retention benches delay the word lines, eq, oc, the footer bias, csel, write_enable and
       the write data 0.25 ns more than the other lines at every corner, which shortens charge
       sharing, the oc-to-iso gap and the csel-to-strobe gap by the whole bound. The
       checkerboard, ripple and power benches keep the lines aligned, because the skew nearly
       doubles an access's CPU time.
     - sequencer_setup, sequencer_hold (the window), sequencer_output_spread (the bound);
       corner_rows, retention_one, retention_zero, held_one_signal and held_zero_signal under
       the skew
   * - S4
     - serious
     - One signal polarity per latch lets a latch that misreads the other polarity pass.
     - The sensitivity bench gives every latch both polarities, in two accesses with the order
       reversed.
     - sense_25mv
   * - S5
     - serious
     - Ripple in phase on vdd and vss leaves vdd - vss nearly constant and tests almost nothing.
     - vss ripple in antiphase. The bench prints the vdd - vss ripple at the pins and gives no
       figure below 60 mV.
     - ripple_rows, ripple_at_pins

Review of the first whole-macro circuit
---------------------------------------

The landed circuit was read again as netlists and waveforms, with the offset bench rerun one device
group at a time. The cases and what was done for each:

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - ID
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - L1
     - serious
     - Compensation ends on a ramp, 70 to 255 mV below vbl over the corners, so a held zero's
       signal could fall under the model's 40 mV at the low end.
     - Not settled. The held one's and zero's signals are now measured on transistors after the
       5 us hold at every corner and bounded by own rows at the plan's budget (one at least 100 mV,
       zero at least 60 mV). The level itself still runs outside 100 to 150 mV and is printed.
     - held_one_signal, held_zero_signal (retention bench); bl_minus_vbl_mv of every reading bench
   * - L2
     - serious
     - The restore pair takes part in the decision and compensation stores about two thirds of the
       drivers' threshold difference.
     - Contributor table (design notes). The restore pair, the largest group, became 2u/0.26u and
       the drivers 2u/1u. A sap hold device was tried and removed, because it pumped vbl. The
       stored share is not raised.
     - offset_sigma, offset_ratio; ``make offset-table``
   * - L3
     - serious
     - read_power 249 uW against 150 uW, vdd share not broken down.
     - The power bench meters every block. Shifter output stages resized, a charge return added.
       An lv equalizer failed at ss_cold. The row stays pending with its attempts.
     - read_power and its breakdown printed by the power bench; signoff/pending
   * - L4
     - minor
     - Residual word-line coupling after the dummy cells up to 9.7 mV against a 5 mV budget.
     - Not fixed. The sensitivity bench now measures each counted cell's own coupling (4.4 to 6.4
       mV at the crossings). Its cause was not established. One candidate, not tested, is that the
       dummy cells are isolated at 8 ns, before the oc and iso edges move the lines. The held
       signals already include the coupling, and their rows hold.
     - coupling_mv of the sensitivity bench; held_zero_signal
   * - L5
     - minor
     - vbl up to 80 mV below vdd/2 after back-to-back accesses.
     - san takes more charge from vbl at equalize than sap returns. A switched 70 fF charge return
       in vbl_divider gives it back.
     - vbl_v of the rows bench
   * - L6
     - serious
     - CI took 468.5 CPU-minutes, 61 minutes on 8 cores.
     - The offset search became a bracketed secant (8.7 transients a sample against 18). The
       sensitivity bench reads its counted cells in every pass and ends its calibration passes at
       the sense edge. The drawn strip then made every access dearer, and CI took 496 CPU-minutes,
       65 minutes on 8 cores. The macro benches now take the sequencer's clock as a digital event
       list, whose edges do not cut the time step, and the strip benches leave out the shifters of
       rows that they do not read. CI then took 333 CPU-minutes, 44 minutes on 8 cores, with the
       same accesses. The sensitivity bench (114 CPU-minutes) keeps its three passes, because pass 2
       alone misses 25 mV by up to 2.7 mV.
     - CI stage times; README CPU table
   * - L7
     - minor
     - The strip benches read even rows only.
     - The sensitivity bench reads even row 4 and odd row 5 in every pass, with opposite
       polarities, so both dummy cells serve as reference with mismatch on.
     - sense_25mv, strip_25mv
   * - L8
     - minor
     - Word line to output is set by the strobe at 15 ns, with 0.47 ns left for the drawn strip's
       wiring.
     - Strobe kept. The first extraction took 0.88 ns at ss_cold and missed, so the layout was
       balanced and the drivers widened (design notes). The CI run gave 4.57 ns at sf_cold.
     - access_time on the extracted strip
   * - L9
     - minor
     - ``make test`` on a fresh machine stops with no pytest.
     - The test target installs tests/requirements.txt first, and CI calls that target.
     - .ci/run in a fresh clone
   * - L10
     - minor
     - No bench shows the shifters' start-up.
     - Start-up bench: vpp before and after vdd, 1 us and 10 ns ramps, highest level of any word
       line or oc before reset ends. A planted fault (kick capacitor on the wrong node) must fail it.
     - startup_lines_low; fault kick_cap_on_b

Review of the drawn strip and of group activation
--------------------------------------------------

The landed circuit was read again as netlists, waveforms and a layout picture, with the power,
access and offset benches rerun and one wl_shifter simulated alone. Read power led to group
activation, which was read against the specification before it was built. Figures below are from
the CI run at 6003ebf unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - ID
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - D1
     - serious
     - Read power 271.6 uW against 150 uW, because every access restored 16 latches and switched
       six macro-wide vpp lines to deliver four bits.
     - Group activation: the addressed group alone opens its row through its sub-word drivers,
       compensates, senses and restores. Every group has its own eq, iso, oc, fx and dummy word
       lines, footer line, sepb and charge return. Read power is 120.5 uW at tt.
     - read_power; the power bench's budget items; doc/energy.rst
   * - D2
     - serious
     - One wl_shifter took 0.12 pJ of its own from vpp a cycle at any load.
     - A 7-transistor shifter whose second pull-down is driven from its source, with a limiter on
       one latch side and the kick capacitor between the input and the latch. It takes 0.076 pJ a
       cycle into 1 fF at tt, which misses the 0.05 pJ of the own row after the attempts in the
       design notes. Its output inverter alone takes about 26 fJ, because it must drive 20 fF
       within 0.5 ns at fs_hot. Edges into 20 fF are at most 0.469 ns at every corner.
     - shifter bench, shifter_energy (pending), shifter_rise, shifter_fall; startup_lines_low and
       the fault kick_cap_on_b
   * - D3
     - serious
     - The footer driver's replica diode sat on fg, so fg reached its bias level only 2.2 ns into
       the 4 ns compensation and the drivers' stored share was 54 %.
     - The replica is sized for four footers and a switch takes it off fg during sense. A kick
       capacitor on the replica node lands fg on its level. fg settles within 0.31 ns of the bias
       edge at tt (1.1 to 1.4 ns at the cold corners). The drivers' stored share stays near 53 %,
       because it is lost when iso closes, not in the compensation window (design notes).
     - access bench (fg_settle_ns); ``make offset-table``; offset_sigma and offset_ratio
   * - D4
     - serious
     - When sepb fell at 14.25 ns both restore PMOS turned on hard, the low line jumped back by
       0.3 V and the split fell from 243 to 206 mV.
     - sep rises at 13 ns, half a cycle after sense, and sepb falls through about 36 kOhm, so the
       headers open over about 1 ns. A tristate kit buffer lifts sepb at once when sep ends. The
       split no longer falls after sep, and the restore pair's group is 0.88 mV.
     - offset contributor table; access_time
   * - D5
     - minor
     - The divider drew 4.6 uA from vdd for a job that the charge returns do.
     - Each leg is three times longer (396 kOhm at tt), 1.5 uA. vbl then needs about 3.2 us to
       settle after power-up, which the datasheet states, and the benches start from that settled
       state. Raising it further let the idle footers' leakage at 105 C pull vbl down by more than
       50 mV.
     - the power bench's reference item; vbl printed by the rows bench at every corner
   * - D6
     - serious
     - With per-group eq and sepb, a single charge return has no line to switch it.
     - A charge return in every group on its own eq and sepb. The quarter of the old bucket lifted
       vbl by 10 mV an access on the strip bench, so each bucket is 54 fF. The rows bench reads
       every group back to back and ends with vbl within 29 mV of vdd/2 at every corner.
     - corner_rows and vbl_v of the rows bench
   * - D7
     - serious
     - Group activation adds about 500 devices, so the macro benches grow by about 40 %.
     - The shifter went from 13 to 7 transistors, so the macro holds 1580 devices on its schematic
       instead of 1820. The CI run at 6003ebf took 57.6 minutes on 8 cores and about 428
       CPU-minutes of benches, because only the addressed group switches and a macro access costs
       about what it did. The sensitivity bench's second pass now keeps 20 ps steps (98.5
       CPU-minutes against 91.4), after one sample landed 1.05 mV off 25 mV. The 60 CPU-minutes
       planned out of the other benches were not taken, and the sensitivity calibration was not
       brought to one pass.
     - CI stage times; the README's CPU table
   * - D8
     - minor
     - The sub-word driver delays the local word line, which takes from the charge sharing before
       sense.
     - The global row line rises at 8 ns, a cycle before fx, so the local line follows fx alone.
       The access bench counts from the local word line and prints the sub-word driver's own delay,
       0.18 to 0.30 ns.
     - access_time; global_to_local_ns of the access bench; sense_25mv at ss_cold

Review of group activation as landed, and of the self-timed step
----------------------------------------------------------------

Group activation was read again as netlists and waveforms, and the sequencer was synthesized and
its power taken from the kit's typical Liberty. The 500 MHz sequencer draws 2.7 to 4.2 mW, so the
third architecture step times an access from a delay chain that one clock edge starts. Of its cases,
only the chain and its replica are built in the tree. The whole step was integrated once (commit
ec9a3b2) and taken out again, for the reasons in the design notes (self-timed access, first
integration). E2, E4, E5, E9, E10 and E12 to E15 stay open with it.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - ID
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - E1
     - serious
     - read_power counted the analog part alone. With the routed sequencer in kit cells it is 2.49 mW.
     - 78 flip-flops and buf_2 clock leaves give 1.74 mW. The limit needs the self-timed access.
     - read_power (pending), power_read_errors
   * - E16
     - serious
     - The model's held zero came from a group read in which csel never opens, 30 % above the
       macro's read at fs_hot.
     - The model reads as the macro does (model/read.sp): 1.2 % at fs_hot, 4.0 % at worst.
     - model_signal, model_margin
   * - E17
     - serious
     - With strobe's group 0.25 ns late and restored cells, word line to output was 5.06 ns at
       ss_cold.
     - csel opens with sep at 13 ns and strobe at 14 ns: 4.32 ns.
     - access_time (access bench)
   * - E18
     - serious
     - Read through the column mux at ff_hot, 16 of 40 samples read a 25 mV signal wrong. Only dl
       carried the output latch's gates.
     - Dummy gates on dlb: 0 wrong reads.
     - sense_25mv, strip_25mv (sensitivity bench)
   * - E11
     - serious
     - hv word-line devices do not track lv inverters at the cold corners, so one chain factor for
       every interval would lose the charge sharing at ss_cold.
     - Sense comes from a replica sub-word driver on the group's own fx line into a dummy local
       line with a real line's load, followed by a short stretch of the chain. The chain bench gives
       k of 0.895 to 1.335 and the replica word line to sense 1.07 to 1.60 ns over the corners.
     - chain_k and chain_wl_to_sense at every corner

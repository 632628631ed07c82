Design notes
============

Each entry is a failure met while building kappa-sense, with its cause and the fix that went in.

Operating point with floating storage nodes
-------------------------------------------

The first column bench lost every ``.ic`` on a storage node. The DC operating point did not
converge (gmin and source stepping both failed), so ngspice fell back to a transient operating
point and dropped the initial conditions. Each storage node sees only an off hv access device and
its cap_cmim, so the DC matrix is close to singular, most of all at ff_hot.

We added ``rshunt=1e11`` to the simulator options of every bench. It puts 100 Gohm from every node
to ground, which is 11 pA at 1.1 V and moves a stored one by about 5 mV in the 5 us hold, so the
retention figure is slightly pessimistic for a one. ``1e12`` was not enough at ff_hot.

Cell-side capacitance with shorted dummy devices
------------------------------------------------

With the planned shorted dummy devices on the reference line, the offset bench on one column gave
a systematic input-referred offset of -45 mV uncompensated and -25 mV compensated (tt, six seeds,
spread under 3 mV). Once the word line is up, the cell side carries C_B + C_S and the reference
side only C_B. Both lines fall together when sense starts, and the lighter reference line falls
about 35 % faster, so the latch favours the cell side by that share of the common-mode drop. The
plan had counted this imbalance at about 8 mV.

The dummies became dummy cells, each an access device with a cap_cmim equal to the storage cap.
Both dummy word lines are high from the end of one access until the end of compensation, so each
dummy cell follows its line through equalize and compensation and ends at that line's compensated
level. Both fall at 8 ns, and only the reference line's dummy rises again with the word line. The
reference line then takes the same word-line charge and the same capacitance as the cell side.
The same six seeds gave offsets of -5 to +3 mV in both modes.

Equalize level pumped down by a slow restore
--------------------------------------------

The first macro run at tt (eight accesses) showed vbl settling at 0.49 V instead of 0.60 V. The
cell-side dummy reconnects at 16 ns, when its line is already restored, and pulls that line by
about 150 mV. A low line is pulled back at once by the NMOS drivers, but a high line was pulled back
only through the 1u/0.5u restore PMOS and was still 20 mV short of vdd at 18 ns. Every access
then returned a little less charge than vdd/2 to vbl at equalize, and the 130 kohm divider let
vbl walk down.

The restore pair was shortened to 0.13 um, which makes it about four times stronger. It still acts
only after the split is decided, because sep comes 2 ns after the sense edge.

Control-language comparisons
----------------------------

In an ngspice control block ``let x = a > b`` redirects the output of ``let`` to a file named
``b`` and sets x to a. The first checkerboard run counted reads with this and reported nothing
useful. Every comparison in the benches now uses ``gt``, ``lt``, ``ge``, ``le`` and ``ne``.

Word line too slow for sense at 11 ns
-------------------------------------

At ss_cold the sensitivity bench found almost no cell signal on the pair at the sense edge: the
pair difference moved by -4 mV for a cell 170 mV above the reference. The word line leaves its
shifter about 0.9 ns after the 10 ns edge at ss_cold, and the access device opens only once the word
line is a threshold above the cell, near 1.5 V. With sense at 11 ns there was no time left for
charge sharing.

Sense now starts at 12 ns, on the rising edge, so charge sharing has 2 ns. sep, csel and
write_enable follow 2 ns later at 14 ns, and strobe moved to the falling edge at 15 ns. sense, sep
and csel end at 18 ns, 1 ns before equalize, so the footer is off before san is tied to vbl. Every
output still changes on one clock edge only. Word line to valid output is 4.46 ns at ss_cold on the
group bench, inside the 5 ns of the specification.

Sensitivity signal off by up to 2.3 mV with mismatch
----------------------------------------------------

The two-pass sensitivity bench set the cells of rows 4 and 6 from the transfer ratio and coupling
measured on rows 0 and 2. Without mismatch the applied signal was 24.6 to 25.3 mV at every corner
we ran, but with mismatch samples at ff_hot it ranged from 22.7 to 26.3 mV, outside 25 +- 1 mV. Each
cell's access device and capacitor carry their own mismatch, so the coupling measured on one row
does not hold for another.

The bench now measures what each cell of rows 4 and 6 gives with its first setting and corrects each
level once before the counted pass. The first two ff_hot samples then gave 24.95 to 25.01 mV.

Zero lost on the first read after power-up
------------------------------------------

The retention bench at ss_cold restored a weak zero to 0.53 V and held 0.87 V after 5 us. Its first
read came 4 ns after power-up. In the DC operating point the sequencer's d_cosim outputs are still
low, so eq is off and the bitlines float. When reset then raised eq, the 32 floating lines dragged
vbl down to 0.32 V, and the first access sensed against that level.

The retention bench now starts its first read 400 ns after power-up, about six time constants of the
divider and its capacitor. It then gave 0.058 V restored and -0.038 V after the hold at ss_cold. A
real macro needs the same wait after power-up with reset asserted, which the datasheet must state.

Read power over the limit
-------------------------

The power bench gave 249.3 uW at tt against 150 uW (vpp 121 uW, vdd 128 uW). The first word-line
shifter drew about 0.63 pJ of its own per rise and fall, four times the line it drives, mostly
crowbar in its cross-coupled stage. Split-input limiters and a tapered output brought it to about
0.25 pJ, and 249.3 uW is with that shifter (attempt 1).

The power bench now meters every block's supply pins (kappa_core carries one vdd or vpp pin per
function, and the bench ties each through a 0 V source), so each attempt below has a breakdown.
All figures are from the power bench at tt.

- Attempt 2, the equalizer on lv NMOS (0.6u/0.13u) with a vdd-level eq line from a kit buffer:
  226.8 uW, but the equalizer did not work. At ss_cold an lv device with its gate at vdd and its
  source at vbl passes about 20 nA, so bl0 stayed 280 mV above vbl and the access bench found no
  output edge. The equalizer stays on hv devices and a vpp line.
- Attempt 3, the shifter's pre-driver and output stage halved: 226.5 uW.
- Attempt 4, the shifter's output stage sized for the heaviest line (M10 1.5u, M11 0.6u, M6 0.6u,
  kick capacitor about 2 fF): 214.3 uW on the schematic strip. The vpp share fell from 2.42 to
  1.72 pJ an access.
- Attempts 5 and 6 added the vbl charge return described below (216.7 and 215.7 uW).

The later changes for sense speed, matching and signal raised it again. With the strip extracted
from its layout, 2u/1u drivers, a 2u/0.26u restore pair, 3.4 um cells and the larger charge return,
the power bench gives 271.6 uW at tt (vpp 1.97 pJ, vdd 3.46 pJ an access).

The largest items left are the footer driver (0.87 pJ, because its replica diode of 16 um2 sits
on the footer line and doubles its gate load), the latches and their restore, and the eq, iso
and oc lines. The drawn strip adds its wiring to the latch and line loads. The row stays pending
with these records.

Sensitivity calibration from one row
------------------------------------

With odd rows in the bench, we first calibrated from a single access of row 0 and took the slope
from neighbouring columns. The odd row's cells then missed their first setting by up to 7 mV,
because their coupling comes through the other dummy cell and carries its own mismatch, and the
slope from row 0 was 5 % off the local slope of the odd cells. The counted signal came out at
24.61 mV at ss_cold (two samples), too close to the 24 mV bound of the own row.

Every pass now reads the counted cells themselves (rows 4 and 5). Pass 1 reads them at known
levels, pass 2 at the levels that the slope of neighbouring cells gives, and pass 3 corrects each
cell along the secant through its own two readings. Two samples each at ss_cold and fs_hot then gave
24.95 to 25.06 mV.

Equalize level pumped down by san
---------------------------------

With the restore fixed, vbl still sat up to 80 mV below vdd/2 after back-to-back accesses. Current
probes on the equalizer of pair 0 at tt showed san (about 17 fF, discharged to vss by sense) taking
9.6 fC from vbl at every equalize while sap (about 7 fF, at vdd) returned only 4.2 fC. The pairs
are far stiffer than the divider, so a lower divider impedance would have cost power for little
gain.

vbl_divider now has a charge return: a 70 fF cap_cmim is filled from vdd while sepb is low and
emptied into vbl while eq is high. The san excess and the return both scale with vdd, so one size
serves every corner. A first size of 160 fF lifted vbl 32 mV above vdd/2 at tt. With 70 fF the rows
bench ended at vdd/2 + 6 mV at ss_cold and vdd/2 - 7 mV at ff_hot, on the schematic strip.

The drawn strip and the 2u drivers added about 10 fF of wiring and junction to every san, and the
rows bench ended 58 mV (ss_cold) and 70 mV (fs_hot, tt) below vdd/2 again. The return grew to about
340 fF (cap_cmim 15 um square) with its switches doubled. After the eight reads of the power bench,
vbl then sat 1 mV above vdd/2 at tt, 10 mV above at ss_cold and 12 mV below at ff_hot (165 fF had
left it 42 mV low at tt).

Holding sap on san until sep
----------------------------

To keep the restore pair out of the decision, an lv NMOS (MS, 0.3u/0.13u) held sap on san until
sep. When sense and sep end together, sap then discharges through MS and the footer, so both san
and sap take charge from vbl at equalize. The rows bench at ss_cold ended with vbl at 0.301 V, and
a ten-access run at tt at 0.449 V against 0.592 V without MS. Its offset benefit was within the
sampling noise (restore-pair sigma 2.16 to 2.04 mV over 20 samples), because the restore pair acts
mostly after sep, when the split is still only a few millivolts at the threshold.

MS was removed. The restore pair became 2u/0.26u, the same W/L with four times the area, which
halves its threshold difference. Its contribution fell from 2.16 to 0.97 mV (20 samples at tt).

Offset contributors
-------------------

``make offset-table`` reruns the offset bench at tt in compensated mode with mismatch left on one
device group at a time (the kit's mm_ok=0 on every other device, in copies of the netlists under
build/), 20 samples a group with the seeds 1 to 20. It prints each group's offset sigma beside the
sigma of the stored pair difference just before the word line rises. The first table was made on
the circuit with 1u/1u drivers and the 1u/0.13u restore pair, the second on the circuit as it
stands (2u/1u drivers, 2u/0.26u restore pair, 3.4 um cells), all in mV:

.. list-table::
   :header-rows: 1

   * - Group
     - Offset sigma, first
     - Stored sigma, first
     - Offset sigma, now
     - Stored sigma, now
   * - drivers
     - 1.32
     - 2.96
     - 1.18
     - 2.10
   * - iso switches
     - 0.39
     - 0.41
     - 0.54
     - 0.42
   * - oc switches
     - 0.62
     - 0.62
     - 0.50
     - 0.50
   * - equalizer
     - 0.06
     - 0.06
     - 0.07
     - 0.07
   * - restore pair
     - 2.16
     - 0.02
     - 0.69
     - 0.02
   * - header and footer
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - cells and dummy cells
     - 0.43
     - 0.35
     - 0.41
     - 0.25

The drivers' stored sigma is about 54 % of their threshold difference in both tables (5.5 mV sigma
for 1u/1u and 3.9 mV for 2u/1u in the kit's mismatch model), so compensation holds only half of it
in the 4 ns window. The restore pair stores nothing before the word line but adds its share after
sep, where the split at the threshold is still only a few millivolts. Its group fell from 2.16 to
0.69 mV with the larger pair. The groups of the second table add up to 1.60 mV (root sum of
squares), against 2.03 mV for the whole in the 40-sample offset bench of the CI run at commit
6fb3477, which gave 4.58 mV uncompensated, a ratio of 2.25 against the stretch 2.5. The CI run at
commit 0a8e5bb, whose offset bench leaves out three unread row shifters and so draws different
mismatch, gave 1.79 mV and 3.73 mV, a ratio of 2.09. The two runs differ by one to two times the
sampling error of a sigma from 40 samples (11 %).

What stands between the circuit and the stretch ratio is the drivers' stored share. Compensation
settles only over its last 2 ns, because the footer line reaches its bias level near 6 ns and the
lines are still moving at 8 ns. More current or time would deepen the descent, which already reaches
about 157 mV below vbl at ff_hot. The restore pair, the iso and the oc switches come next, at about
0.5 to 0.7 mV each. The difference between the sum of the groups and the whole is either sampling
error at 20 samples or devices in no group (mux, footer driver, shifters), and was not measured.

Slow sense at ss_cold on the drawn strip
----------------------------------------

The first extraction of the strip (152 fF of wiring, 12 fF on each bitline, 11.5 fF on san, and 9.4
against 6.7 fF on the inner nodes d1 and d2) gave 5.34 ns from word line to output for a zero at
ss_cold, against 4.46 ns on the schematic. After sense the drivers, 1u/1u with about 0.4 V of gate
drive, barely moved the pair: the split grew from 84 to 87 mV in the first 1.5 ns, and the data
lines opened onto an undecided pair.

The layout was redrawn with both sides of each latch routed alike (d1 and d2 within 0.15 fF, bl and
blb within 0.14 fF) and with shorter bitline stubs, which brought the wiring to 140 fF. The drivers
became 2u/1u, which doubles their gain at the same gate drive and halves their threshold
difference. On the first extraction this alone gave 4.90 ns at ss_cold.

Layout traps in the strip script
--------------------------------

- ptap1 takes its x length as w, so the first ties stood upright into the n-well (NW.c, NW.f).
- Each PCell draws its own pSD, and the mirrored restore PMOS came 0.14 um apart (pSD.b). One pSD
  box now covers each PMOS row.
- A via stack from Metal1 to Metal3 left a 0.29 um Metal2 pad (M2.d). Pads are now at least 0.5 um.
- Short Metal2 lanes centred between grid points ended off the 5 nm grid. Lane ends are snapped.
- A script that raises SystemExit with a message still leaves ``klayout -zz`` with exit status 0.
  The script prints its error and calls ``sys.exit(1)``, and make checks that the GDS was written.
- In strip.toml, listing the schematic-only blocks among the cells made the row fail for want of
  their layouts. Only comp_latch, bitline_eq and sense_strip are listed, and the other netlists
  come in through the spice includes.

Ill-conditioned secant in the sensitivity bench
-----------------------------------------------

At ff with slow passives and vdd 1.32 V (a crossing run), the known level of 0.62 V already gave
+24.6 mV on one cell, so its second setting moved by less than a millivolt and the secant through
the two readings was mostly noise. The counted signal came out at 23.53 mV and the printed coupling
at 63.7 mV. Where the two settings lie within 50 mV of each other the bench now uses the slope of
the neighbouring cells, and the same corner gave 24.97 to 25.09 mV with a coupling of 6.4 mV.

Odd-row known levels on the far side of their settings
------------------------------------------------------

Pass 1 of the sensitivity bench gave the odd row the opposite levels of the even row (0.32 V where
the even row had 0.62 V). The odd row's cell lies on blb and already takes the opposite polarity,
so its known level landed on the far side of its setting, up to 0.21 V away. The slope of the
neighbouring cells is a few percent off each cell's own slope, and over that distance pass 2
missed by up to 9.7 mV (21.7 to 34.7 mV in ```signoff sim``` of the sensitivity bench, ten samples at
each corner, extracted strip). Pass 3 still brought every counted signal to 24.78 to 25.12 mV, so
no row was wrong.

Both rows now take 0.6 V and 0.38 V by column, near the settings of every corner. Pass 2 then lies
within 23.9 to 27.7 mV and the counted signals within 24.78 to 25.21 mV in the same kind of run.
The CI run at commit 0a8e5bb gave 24.80 to 25.36 mV over its 200 runs.

CI over its time limit with the drawn strip
-------------------------------------------

With the extracted strip in every bench, CI took 496 CPU-minutes and 65 minutes on 8 cores. The
macro benches spent about 33 s of one thread on an access. The clock was an analog pulse into the
sequencer's input bridge, and each of its four corners a cycle was a breakpoint that cut the time
step, although no analog node sees the clock. In the power bench at tt on one thread, 7474 time
points and 278.6 s went to 6685 and 220.9 s with the clock as a d_source event list, and read
power stayed at 271.6 uW.

The first event list put its first edge at 26 ps. d_source schedules every entry 0.1 ns early, so
that entry never fired, the clock stayed unknown and the sequencer never left reset (read power
came out at 5.6 uW). The list now starts high at 0 ns and changes on every whole ns after it.

The macro benches now take the clock from ``build/cosim/sequencer_clock.txt``, which make writes.
The retention bench keeps its gated pulse list and bridges it to the digital node. The strip
benches also left out the shifters of the rows that they do not read. The next CI run (commit
0a8e5bb) took 333 CPU-minutes and 44 minutes, with the same accesses, and every figure of the macro
benches that we compared (read power, retention, read errors) stayed where it was.

Sequencer outputs past the late end of their window
---------------------------------------------------

The first routed sequencer missed the 0.8 ns late bound on iso by 30 ps at the slow library with
the 5 % derate. Its path was 0.38 ns of clock tree, 0.29 ns from the flip-flop's clock to Q, an
inverter and an output buffer of 0.11 ns that the flow's port buffering had placed. We kept the
input buffers and turned off the output buffers (``BUFFER_PORTS_ARGS = -inputs``), since each output
drives a single kit buffer in the macro. The worst setup slack is now 0.087 ns on iso, and the
outputs switch 0.24 to 0.71 ns after their edges.

The first constraint file also took its output load from ``load_of``, which the flow's synthesis
step cannot read. The load is now a number, one sg13g2_buf_1 input and its wire (5 fF).

Model residual from a decaying injected difference
--------------------------------------------------

The model's first compensated offset came from charge injected on one bitline of a latch before oc
rose, with the residual taken as the part of that difference left when oc fell. It gave 60 to 93 %
left, so the model put the compensated offset (3.8 to 5.1 mV) above the uncompensated one, against
1.79 and 3.73 mV from the offset bench at tt. Near the end of compensation the drivers run close to
subthreshold, and a difference of tens of millivolts decays slowly and nonlinearly there, which says
little about a threshold difference of a few millivolts.

The model now sets a threshold difference of plus and minus 5 mV on one driver of two latches, with a
DC source in series with its gate in a copy of comp_latch, and reads the stored pair difference where
the signal starts (10.2 ns). The compensated offset is the unstored part times the sigma of the
threshold difference, which gives 1.65 mV at tt. The same figure from 2 and 10 mV steps differs by
under 0.1 %.

Weak compensation at the cold corners
-------------------------------------

The stored fraction of a threshold difference is 0.58 at tt, 0.66 at ff_hot and 0.55 at fs_hot, but
0.05 at ss_cold and 0.19 at sf_cold (model bench, one run a corner, schematic latch). There the
model's compensated offset is 3.7 and 3.2 mV, close to the uncompensated 4.2 and 4.1 mV. The footer
bias does not follow the NMOS threshold: at ss_cold fg reaches only 0.38 V by 8 ns, and oc reaches
vpp near 5.8 ns, so san falls late and the drivers conduct for only the last half nanosecond of
compensation. Every row is still met, because the offset row is taken at tt and a 4 mV offset is far
below the 25 mV signal, but the technique gives little at cold. A bias that tracks the threshold (a
replica NMOS) or an earlier oc and bias edge is the fix, and it has not been tried yet.

The reference instant of the signal (10.2 ns) also lies on the edge of iso at the latches, which
reaches half swing near 10.2 ns at tt. The stored difference keeps leaking after that (0.63 of a
threshold difference at 10.0 ns, 0.41 at 10.5 ns, 0.34 at 12.25 ns), so the offset and sensitivity
benches, which read at the same instant, move with the iso shifter's delay at each corner.

Output skew and the macro benches' CPU time
-------------------------------------------

With the worst output skew in every macro bench, a checkerboard run took 20 to 21.5 minutes against
11 before, and a rows run 8 to 11 minutes against 5 to 6 (CI run at 9b6500b, and rows at ss_cold and
sf_cold alone). The late lines switch 0.6 ns after the others, so each access has about six more
edges, and every edge cuts the time step. CI would have taken over 70 minutes.

The skew is now chosen by the deck (``output_skew``). The rows and retention benches carry it at
every corner, since they judge reads and the held signal, where the shortened charge sharing and
switch gaps matter. The checkerboard, ripple and power benches keep every line at the d_cosim delay.

Held one signal under the output skew
-------------------------------------

With the worst skew of the routed output window in the retention bench (the word line 0.6 ns late
and sense on time), the held one gave 86.2 mV at fs_hot against the 100 mV of held_one_signal, and
the held zero 80.6 mV (CI run at 310bd2a). With the lines aligned they were 130.1 and 93.7 mV (CI run
at cde9bc3). The other corners stay above 120 mV for the one, and every read of the rows bench under
the same skew is correct at every corner. The word line now has 1.4 ns before sense instead of 2.0,
and at fs_hot (vpp 2.3 V, vdd 1.08 V, 105 C) the access device passes a one slowly.

The skew applied was the late end at the slow library against the early end at the fast library,
which no single die sees. The routed outputs switch 0.56 to 0.71 ns after their edges at the slow
library and 0.24 to 0.30 ns at the fast one (flow bench of the same run). A retention run at fs_hot
with the late lines 0.15 ns late instead of 0.6, the spread of the routed outputs at the slow
library, gave 129.7 mV for the held one and 96.4 mV for the held zero (```signoff sim``` of the
retention bench on a copy of 75afe70 with only the late buffers' delay changed).

Attempt 1: the constraints now also bound the spread between the outputs at one library corner to
0.25 ns (``output_spread`` in flow/constraint.sdc). SDC has no command for the spread between
unrelated outputs, so the flow bench takes it from the routed arrival times, the latest max path
(late derate) against the earliest min path (early derate) at the same corner, and prints it for the
own row sequencer_output_spread: 0.152 ns at the slow library and 0.066 ns at the fast one
(```signoff sim``` of the flow bench). The rows and retention benches now delay the word lines, eq, oc,
the footer bias, csel and the write lines 0.25 ns against the other lines at every corner, the whole
of that bound. A retention run at fs_hot (```signoff sim``` with the sense strip's schematic) gave
127.6 mV for the held one and 95.7 mV for the held zero, with retention_one at 0.991 V. The CI run
at bb10fc2, with the strip extracted, gave the same figures at fs_hot (127.56 and 95.65 mV), the
five corners 127.6 to 184.0 mV for the one, and every read of the rows bench correct at every
corner. The row met, and it left signoff/pending.

CI at 64 minutes after the output skew
--------------------------------------

The CI run at 310bd2a took 64 minutes on 8 cores, over its 60. The benches took about 470
CPU-minutes; the sensitivity bench alone took 150 and the offset bench 34, and the skew added about
35 to the rows and retention benches. On the machine of that run every bench that had not changed
ran about 35 % slower than at cde9bc3.

Each transient of the sensitivity bench runs at its 20 ps step limit nearly everywhere (1725 time
points for the 32.4 ns of a calibration pass), so its time goes with the simulated time. Its first
two passes only set the cell levels of the third, which is the counted one. They now take steps of
up to 100 ps: at nominal tt their signals moved by under 0.1 mV, and the counted pass, which keeps
20 ps, landed within 0.15 mV of 25 mV (```signoff sim``` with and without the change, same deck
otherwise). Over the 200 runs of the CI run at bb10fc2 the counted signal spanned 24.62 to 25.57 mV
(ff_hot), against 24.80 to 25.36 mV with 20 ps calibration passes in the CI run at 310bd2a. A
landing within 1 mV in two passes was tried first: a first transient to the first word line takes
each line's compensated level, the second reads the cells a typical setting away from their lines,
and the counted pass corrects along each access's slope. It landed within 0.69 mV in 20 samples over
the five corners, against 0.22 mV for three passes at 20 ps in six samples, because the two latches
of a neighbouring pair differ in coupling by a few millivolts, so a slope from a pair misses a
cell's own slope by up to 12 %. With the own rows at 24 and 26 mV that was too close, and it saved 5
s a sample more than the coarse passes.

The offset bench's uncompensated search started at 0.48 V, about 25 mV of signal from its threshold
at 0.536 to 0.560 V, and spent one or two transients coming back. It now starts at 0.55 V, and eight
samples gave the same offsets to 1 uV with 17 % less CPU.

The CI run at bb10fc2 took 57 minutes and about 420 CPU-minutes of benches (sensitivity 94, offset
25). The checkerboard, rows and ripple benches take 278 of them, and about half of their time points
come from the 50 ps step limit and half from the edges; their accesses are those that their rows
name. A leaner word-line shifter, which takes device evaluations out of every macro access, is the
next cut.

Read power under group activation
---------------------------------

Group activation opens the addressed group alone: the global row line selects a row in every
group, but only the addressed group's fx line reaches its local word line through the sub-word
driver, and only that group compensates, senses and restores. Every group has its own eq, iso, oc,
fx and dummy word lines, footer line, sepb and charge return. All figures are from the power bench
at tt, which reads rows 0 to 7 in groups 0 to 3 in turn.

- Attempt 1 under group activation, with the 13-transistor shifter and the footer driver of the
  whole-row read: 171.3 uW (3.43 pJ an access). The shifters' own energy was 0.82 pJ and the footer
  driver 0.68 pJ.
- Attempt 2, the 7-transistor shifter below: 150.5 uW.
- Attempt 3, the footer driver with its replica off fg, the per-group charge returns and the
  divider three times longer: 120.6 uW (2.41 pJ). The power bench now averages four reads, one in
  each group, and gave 119.8 uW. The CI run at 6003ebf gave 120.5 uW, and read_power left
  signoff/pending.

Lean word-line shifter
----------------------

The shifter's own energy, what it draws from vpp over a rise and a fall less its load's C times
vpp squared, was 0.12 pJ at any load. The new cell has 7 transistors: a source-driven pull-down
(gate at vdd, source on the input) replaces the input inverter, a PMOS gated by the input limits
the pull-up that the other pull-down must beat, and C1 sits between the input and the latch node
that it holds low at power-up. It takes 0.076 pJ a cycle into 1 fF at tt (shifter bench), against
the 0.05 pJ of its own row, which stays pending. What was tried, all at tt on the shifter bench:

- A plain cross-coupled latch of 6 to 8 transistors took 0.12 to 0.16 pJ and did not switch at
  ss_cold or sf_cold, where the hv NMOS with vdd on its gate gives about 35 uA/um against 140 to
  170 uA/um from the hv PMOS with vpp on its gate.
- A pre-driver stage (8 to 9 transistors) took 70 to 90 fJ: its own gate charge and crowbar
  current cost more than it saves.
- Limiters on both latch sides (10 transistors) took 0.056 pJ without C1, too little for three
  more devices.
- The kick capacitor from vpp to the output stage's gate, as in the old cell, cost about 18 fJ,
  and the planted slip lifted the output by only 0.15 to 0.36 V. Between the input and the latch
  node it costs 6 to 12 fJ, and the slip drives every line to 2.2 V.
- With C1's series-resistor terminal on the latch node, the start-up bench stopped at sf_cold
  with "timestep too small" during the flip as vdd ramped. The terminal now sits on the input.

The output inverter alone takes about 26 fJ into 1 fF with ideal edges on its gate, because it
must drive 20 fF within 0.5 ns at fs_hot, and a latch without a static path adds about 30 fJ. The
0.05 pJ of the plan's budget is not reached with these devices and that edge. The old C1 (1.1 um
square) also broke the MIM width and area rules; the new one is 1.15 um square.

Word lines at power-up
----------------------

The global row lines are active low, so at power-up, with vpp before vdd, every row would be
selected while the shifters hold their outputs low. The first sub-word drivers then left every
local word line floating, and the start-up bench found them at up to 0.13 V. A row_driver inverter
after each row shifter holds every row line at vpp, and every local line low through its NMOS,
from the start of the vpp ramp: the local lines then stay below 0.11 V at every corner.

The fx lines still rise to 0.40 to 0.55 V during a 10 ns vpp ramp, coupled from the row lines and
the n-well through the 16 sub-word PMOS, before the fx shifter's pull-down has gate drive. fx
only feeds those PMOS sources, whose gates are at vpp by then, so no local line follows. The
start-up bench prints fx_max_v beside the word lines' figure.

In an access, the addressed row's local line floats from the global row line's edge at 8 ns until
fx rises at 10 ns, since neither of its pull-downs is on. The row line's falling edge couples it
to about -0.1 V (read waveforms of the access bench at tt, CI run at 6003ebf), which only turns its
access devices further off.

Sequencer under group activation
--------------------------------

- Verilator orders the generated model's ports by storage width and keeps the declared order only
  within one width, so the four output vectors came out as control_out, wl_out, strip_out and
  switch_out. The cosim rule checks that order in outputs.h, and the SPICE hookup lists the
  outputs in it.
- The sequencer grew from about 51 to 92 flip-flops, and the clock tree from 8 to 16 leaves. The
  flow builds every tree buffer from the root's type, and sixteen buf_16 leaves took setup to
  -0.004 ns on eq and iso at the slow library. flow/clock_leaves.tcl resizes the leaves to buf_8
  after clock-tree synthesis (+0.042 ns). The root still drives 16 leaves against the library's
  fanout limit of 8, which the flow's finish report lists and no row checks.
- The testbench's array model let a strip sense at the instant its word line opened, so a late fx
  still read back. It now requires the row to open before sense.

Footer line settling
--------------------

The replica diode (32u/0.5u) of the footer driver sat on fg. fg is now driven through a switch
gated by sense: the replica, sized for the four footers of a group, joins fg during compensation
and idle and is cut off at sense, so vdd never charges its gate. A kick capacitor on the replica
node lands fg on its bias level at the bias edge. At tt fg settles within 0.31 ns, and the driver
takes 0.17 pJ an access (access bench). At the cold corners the level is higher than the kick,
and the replica current finishes the rise in 1.1 to 1.4 ns.

- A switch gated by bias left the replica node at -0.27 V after the kick's falling edge, so the
  first access landed differently from the later ones.
- A MOS capacitor on the replica node only slowed the tail (0.36 ns grew to 0.76 to 2.5 ns at tt).
- A replica held between accesses by a drain switch lost its level to fg at the bias edge.

The drivers' stored share of their threshold difference stays near 53 % (offset-table drivers
group: 1.05 mV offset, 2.07 mV stored, against 1.18 and 2.10 mV before). With a fixed 5 mV step on
one driver, the stored share reaches 0.78 at 9.5 ns at tt and falls to 0.57 by 10.2 ns while iso
closes, which looks like charge sharing between the inner nodes and the bitlines inside
comp_latch and the drawn strip. That step, not the footer driver, now stands between the circuit
and the stretch ratio of 2.5. A 1.6 times larger compensation current raised the tt share to 0.68,
but took the ff_hot bitlines 255 mV below vbl, and was not kept.

``make offset-table`` on this step (20 samples a group at tt, schematic latch, seeds 1 to 20), in mV:

.. list-table::
   :header-rows: 1

   * - Group
     - Offset sigma
     - Stored sigma
   * - drivers
     - 1.10
     - 2.00
   * - iso switches
     - 0.53
     - 0.55
   * - oc switches
     - 0.53
     - 0.53
   * - equalizer
     - 0.03
     - 0.03
   * - restore pair
     - 0.88
     - 0.02
   * - header and footer
     - 0.00
     - 0.00
   * - cells and dummy cells
     - 0.31
     - 0.30

The groups add up to 1.63 mV (root sum of squares). The drivers' stored sigma is 51 % of their 3.9
mV threshold difference, and the restore pair's group stays under 1 mV with the slower restore.

Restore earlier and gently
--------------------------

sep now rises at 13 ns on a falling edge and ends at 17 ns, and sepb falls through about 36 kOhm
of rhigh, so the headers open over about 1 ns. A tristate kit buffer, enabled while sep is low,
lifts sepb at once when sep ends. The split at sep at tt is 153 mV and no longer falls after it
(231 mV dropping to 154 mV before).

- sep at 13 ns with a plain inv_1 raised the restore pair's offset group to 1.48 mV. The slow
  edge brought it to 1.04 mV with 8 um of rhigh and 0.70 mV with 12 um.
- An RC on both sepb edges left sepb at 0.43 to 0.86 V when eq rose, so the headers and the
  charge return's fill switch were still on into vbl.
- A weak inverter with sep kept at 14 ns still let the split fall to 144 mV, because both lines
  are already low by then.

Word line to output grew from 4.50 to 4.82 ns at ss_cold (access bench), with the slower restore
before csel.

Charge returns and divider
--------------------------

Each group's charge return fills from vdd while its own sepb is low and empties into vbl while its
own eq is high. The quarter of the old 340 fF bucket lifted vbl by about 10 mV an access on the
strip bench, so each bucket is 54 fF.

The divider's legs are three times longer (396 kOhm at tt, 1.5 uA). At 105 C the idle footers of
the 16 latches leak about 0.4 uA from vbl through san, and with four times longer legs vbl sat 60
to 67 mV low when idle at the hot corners, against 46 to 51 mV with three. With three, vbl needs
3.2 us at ss_cold and 1.5 us at tt to come within 10 mV of vdd/2 after power-up with
reset held, and at ff_hot and fs_hot it rests 32 and 44 mV below vdd/2 when idle (the retention
bench on a copy with no accesses and without the settled start below, ```signoff sim``` at every
corner). The first macro runs of the longer divider started from the
operating point, where every bitline is at vss, and the retention bench's first read at 404 ns
found vbl at 0.35 V at ss_cold and restored the zero to 0.48 V. The macro benches now start from
the state after that wait, with every bitline, latch node and bucket at vdd/2, and the datasheet
states the wait.

Data lines across the groups
----------------------------

Each data line now runs past the column switches of all four groups. A first estimate of 20 fF a
line took word line to output at ss_cold to 5.001 ns (access bench), over the 5 ns limit, because
the output latch resolves a smaller split at the strobe. The wire is about 60 um of Metal2 at
about 0.2 fF/um, 12 fF, and the switches of the other groups are already in the mux's netlist.
With 12 fF the access bench gives 4.85 ns at ss_cold.

Sensitivity landing under group activation
-------------------------------------------

The CI run at 6003ebf read every 25 mV signal right, but one sample at sf_cold (sample 27) landed
at 23.97 and 26.05 mV, outside the own rows' 24 to 26 mV. Rerun alone with the pass signals
printed, its second pass had landed within 0.4 mV at steps of up to 100 ps, and the counted pass at
20 ps read the second access's four cells about 0.9 mV lower at nearly the same levels. The counted
pass starts from the second pass's readings, so the step difference went straight into it.

The second pass now keeps the 20 ps of the counted pass, and only the first pass, which gives the
slopes, takes 100 ps steps. The same sample then landed at 24.96 to 25.02 mV (50 ps steps gave
24.62 to 25.39 mV). ```signoff sim``` of the changed bench at every corner, 40 samples each,
gave 0 errors in 200 runs and signals of 24.83 to 25.15 mV, in 98.5 CPU-minutes against 91.4 in
the CI run.

CI time under group activation
------------------------------

Group activation added 64 sub-word drivers, 16 row drivers, 19 shifters with their kit buffers,
three footer drivers and three charge returns. The shifter went from 13 to 7 transistors, so the
macro holds 1580 devices on its schematic against 1253 before (plus the extracted strips' extra
fingers in both). The CI run at 6003ebf took 57.6 minutes on 8 cores and about 428 CPU-minutes of
benches: checkerboard 136.5, sensitivity 91.4, rows 87.0, ripple 53.4, offset 23.1, retention 14.2,
start-up 6.8, power 2.9 and the rest under 3 each. A macro access costs about the same as before
the change (a checkerboard run took 16.7 to 17.4 minutes against 16.8 to 18.5), because only the
addressed group switches and its time steps come from its own edges, and the power bench simulates five
accesses instead of eight. The start-up bench now holds the whole macro, so it took 6.8
CPU-minutes instead of 1.5. The finer second pass of the sensitivity bench adds about 7 CPU-minutes.


Chain factor over 1.4 with NMOS tap stages
------------------------------------------

The first phase chain built every interval from a weak, long NMOS inverter followed by a fast
inverter. Its tap 4 came out 1.45 times slower at fs_hot than at tt, over the 1.4 that the plan's
word line to output allows. The weak NMOS slows most at fs_hot. The interval from start to tap 2 now
comes from a 0.3 um wide, long PMOS stage with a keeper, which slows least there, and the chain bench
gives k = 1.335 at fs_hot and 0.895 at ff_hot (```signoff sim``` of the chain bench at every corner,
schematic). The tap 9 stage, on which k does not rest, uses the same kind of PMOS at minimum width
(0.15/8.05 um) to save its gate charge. A minimum-width tap 2 PMOS was tried as well and took k to
1.44, so it stays 0.3 um wide.

The first replica had a kit buffer, a wl_shifter and an 8.4 fF stand-in for the fx line's load of
its own, and the chain and the replica then took 0.388 and 0.188 pJ an access at tt. The replica's
sub-word driver now hangs on the group's own fx line, so it sees the real fx edge and needs no
shifter. The chain takes 0.361 pJ an access at tt, against the 0.15 pJ that the plan's energy
budget gives the chain and the replica together, so that item is not met yet. Most of it is the
gate charge of the long weak devices and the crowbar current of the fast inverters behind them.

Self-timed access, first integration
------------------------------------

The phase chain (xschem/phase_chain.sch) and its replica word line (spice/group_timing.spice) are
built and hold their own rows on the chain bench at every corner: k of 0.895 (ff_hot) to 1.335
(fs_hot), the replica word line to sense 1.07 ns (sf_cold) to 1.60 ns (fs_hot), and every tap low
within 1.24 ns of start falling (ss_cold). The chain takes 0.361 pJ an access at tt. The replica's
sub-word driver hangs on the group's own fx line, so it needs no shifter of its own.

A whole integration of the self-timed access was run once in CI at ec9a3b2 on a copy of the tree:
the sequencer with four start flip-flops and ten request latches, every line set by one tap and
cleared by a later one, the macro benches clocked at each corner's own pace from ready, a two-step
sepb and the taps after sense retimed for the restore. It was not kept, for these reasons:

- The ripple bench at ff_hot read 10 bits wrong, with the smallest split at sep at -215 mV, while
  tt and fs_hot read back clean (ss_cold and sf_cold had not finished when the run was stopped).
- One of the ten rows runs (ff_hot, pattern 0) stopped with "timestep too small" in its 14th access,
  so corner_rows had no figure there. The other nine rows runs, all eight checkerboard runs and the
  retention bench read back without error, and the retention bench restored a weak zero to -5 to
  -3 mV. The sensitivity, offset and access benches, still on their pulse timing, passed with the
  two-step sepb (0 errors in 200 runs, 1.76 mV compensated sigma, 4.70 ns at worst).
- A macro access cost about 50 CPU-seconds at 17.4 ns against 39 CPU-seconds at 20 ns before. The
  run was stopped after 106 minutes on 8 cores with the planted faults and the strip's own
  configuration still to run, against the 60 minutes that CI must keep to. Other simulations shared
  the cores for part of that time.
- The routed sequencer's lines spread by 0.720 ns at the slow library against the 0.25 ns of
  sequencer_output_spread. Three restructurings of the line logic gave 0.627, 0.488 and 0.477 ns.
- With the taps retimed for the restore, word line to strobe is 4.0 ns at tt, and the access bench
  on the chain gave 5.65 ns at fs_hot against the 5 ns of access_time.
- The strip benches on the chain cost three to five times their CPU, and the cosim model keeps its
  outputs across ngspice's reset.

The restore of a zero at fs_hot, the first thing that the chain's intervals must serve, was worked
on a scratch access bench with the self-timed intervals. With the plan's taps (sep 0.5 ns and word
line close 2.5 ns after sense at tt, scaled by the chain) and today's sepb, the low line was 186 mV
above vss at the close and a weak zero was restored to 0.143 V at fs_hot. Later taps alone gave 172
mV, a slower footer pull-up 235 mV, a diode-limited first sepb step with the full step at csel 250
mV, a current-limited footer step 95 to 110 mV, and a first step through 12 kOhm onto a PMOS diode
with the full step 0.4 ns after sep and the close 3.5 and 4.0 ns after sense 44 and 21 mV. With the
close 3.8 ns after sense the zero was at 11 mV at the close and -2 mV after it at fs_hot, but ff_hot
still closed with the low line 55 to 70 mV above vss, and csel opened with the low line at 0.37 to
0.54 V.

Read power with the sequencer in cells
--------------------------------------

The power bench metered only the analog blocks, while the sequencer ran in d_cosim, which draws
nothing. It now runs the routed sequencer as kit standard cells on transistors, on the macro's vdd
and in the same run as the analog part. ``make cells`` runs the flow, and flow/spice_netlist.py
turns its final netlist into a subcircuit with the routed capacitance of every net from the flow's
SPEF and 2.7 fF of wire on every output. The bench reads three known words and checks them.

The first cut of the bench raised enable 0.5 ns before the first accepting edge, as the d_cosim
benches do. The routed sequencer takes its inputs only up to 0.6 ns after an edge, so its busy
and phase registers caught that edge while its request registers did not. The first read then
opened no group (100 flip-flops) or the wrong one (78), and 18 and 2 of 20 bits read wrong. The
bench now releases reset before the 2 ns edge with enable low and changes every request input
0.5 ns after an edge. When the bench was cut to three reads, its address bit 3 was tied to vss by
mistake, so the third read opened row 0 of group 2 and read 0000 where its word was 0101; the
sequencer's cells alone, with the bit driven, raised row line 2 on time.

With the sequencer as it stood, 100 flip-flops on the free-running 500 MHz clock behind a buf_16
root and sixteen buf_8 leaves, the bench gave 2486 uW at tt, 47.3 pJ of it an access in the
sequencer. A scratch deck outside the tree, with the sequencer's cells alone, each output into one
sg13g2_buf_1 and the clock buffers, the flip-flops and the logic on separate supplies, split
47.5 pJ into 23.3 pJ in the clock tree (the flip-flops' clock pins included), 21.0 pJ inside the
flip-flops and 3.2 pJ in the logic. Every flip-flop and clock buffer takes its energy on both
edges of each of the ten cycles, whether its state changes or not. The attempts, with the
scratch deck's energy an access at tt and the flow's figures at the slow library:

- Attempt 1, fewer registers, with every line still driven by a register of its own. The row is
  kept encoded and decoded into the row lines' registers (4 flip-flops instead of 16 and the
  odd-row bit), and the falling-edge lines share one early register a window instead of one a
  group (4 instead of 13). 78 flip-flops, 40.6 pJ (21.0 clock tree, 17.1 flip-flops), setup
  0.057 ns, spread 0.160 ns. A first version that decoded the falling-edge windows from the
  registered phase put 0.75 ns of logic into the half-cycle path and missed setup by 0.21 ns.
- Attempt 2, a lighter clock tree on attempt 1. CTS inserts no dummy loads and
  flow/clock_leaves.tcl sets the sixteen leaves to buf_2, which gives 32.5 pJ (12.2 clock tree).
  buf_4 leaves gave 34.5 pJ, a buf_8 root with buf_2 leaves 31.9 pJ with 0.032 ns of setup slack,
  and a tree of buf_4 throughout missed setup by 0.061 ns. This one is kept: setup 0.065 ns, hold
  0.034 ns, spread 0.171 ns, and the power bench gives 1739 uW at tt, 32.3 pJ an access in the
  sequencer.
- Attempt 3, one register a line shared by the four groups, each line one gate from that register
  and the decoded row or group: 37 flip-flops and 22.2 pJ with the stock tree. The gate puts the
  lines past the 0.8 ns end of their window. Over four placements (a register for each quarter of
  the row lines, registers holding the inverted level so that a line is one NAND or NOR, early
  registers for the falling-edge lines, the lighter tree) setup missed by 31 to 58 ps and the
  spread came to 0.27 to 0.31 ns against 0.25 ns. A clock gated by accept for the request
  registers made CTS balance the gated branch, which put 0.62 ns of clock tree in front of every
  line (setup -0.34 ns). Not kept.

read_power stays pending. A synchronous sequencer with a 1 ns grid clocks its phase state in
every cycle: the 37 flip-flops of attempt 3 still take 22 pJ an access, against the 0.6 pJ that
the limit leaves beside the analog part's 2.4 pJ. The self-timed access is the way to the limit.

The 78-flip-flop sequencer moved the window decode by six lines, and the planted fault
late_word_line was re-based in a working copy but committed at its old place. Its hunk did not
apply, so the fault check of the CI run at 97fe682 failed. The committed patch now stands on the
window block as it is, and the RTL bench gives 6213 failures in 28062 checks with it.

signoff starts the benches in the order of the specification's rows, so the power bench, on
read_power, started after the macro benches and ran alone for most of its 17.7 minutes at the end of
the CI run at 79c2d2d. It now meters the second of two reads, row 1 of group 1, and checks both
words: 1738 uW at tt (``signoff sim`` at 6f145f3), against 1739 uW as the average of the second and
third reads. Its first cut still saved bl8, the bitline that the third read measured, and the
measure of bl4 that replaced it stopped the run with "no such vector".

Model read as the macro makes it
--------------------------------

The model bench took the model's held levels and reference from a read of one group in which csel
never opened, and compared the model with the read after the hold in that same deck, so
model_signal was met (4.2 % at fs_hot). In the macro, csel opens the four columns onto their data
lines, precharged to vdd, while the latches restore, and the low bitline takes part of that charge.
At fs_hot the group read restored a weak zero to 0.066 V, where the retention bench's macro leaves
0.116 V after the hold, and the model's held zero's signal of 91.7 mV stood 30 % above the
retention bench's 70.6 mV.

model/read.sp is the read as the macro makes it: row 0 of one group with four column muxes as in the
macro, the other three groups equalized onto the same vbl, and the row line, fx, eq, oc, bias and
csel 0.25 ns after the other lines, as the retention bench skews them. Its read after the hold
became the bench's transistor figure first, with the model's inputs left on the old read, and
model_signal came to 26.5 % at fs_hot and 12.0 % at ff_hot (``signoff sim`` of the model bench at
7561b79). Two conditions moved its figures before it matched the macro. Started with vbl and every
bitline at vdd/2, as the macro benches start them, vbl stood 18 mV above the macro's at the first
read (0.507 against 0.489 V); the operating point now sets them, from vdd/2 as a first guess. With
columns 2 and 3 at 0.9 and 0.1 of vdd for the transfer fit, the neighbouring line coupled 7 mV more
into the zero's reference line before sense; those cells now start where the operating point leaves
them, as in the retention bench, and the fit comes from the weak one and zero of the first read. The
zero was restored to 0.102 V before both changes, 0.104 V after the first and 0.112 V after both,
against 0.117 V in the retention bench. At fs_hot the deck then gave 72.5 and 144.6 mV for the held
zero and one, against 70.6 and 143.5 mV from the retention bench (``signoff sim`` at 79c2d2d).

The model now takes its fit, restored levels and reference from that deck's first read, and
model_signal is 1.2 % at fs_hot and 4.0 % at worst (sf_cold); model_margin is 71.6 mV at fs_hot
(``signoff sim`` of the model bench at e0296f0).

Access time under the output spread
-----------------------------------

The access bench drove every line 0.25 ns after its clock edge, set its cells to vdd and 0 V, and
loaded data_out with one inverter. The rows and retention benches apply the output spread only in
the direction that delays fx, which shortens word line to output. With the other group late
instead (iso, sense, sep, strobe and both dummy word lines 0.25 ns after the row line, fx, eq, oc,
bias and csel), the cells read once so that they hold the levels that the corner restores, and
data_out driving one sg13g2_buf_1 input and 10 fF of wire, the bench gave 5.055 ns at ss_cold
against the 5 ns of access_time (``signoff sim`` of the access bench at f1a20a5, 4.885 to 5.055 ns
over the corners).

At ss_cold the latch splits the pair slowly, and csel at 14 ns dumped each data line's vdd
precharge onto its bitline. The zero's bitline rose from 0.28 to 0.44 V, and its data line was
still at 0.47 V when strobe opened the output latch at 15.5 ns. strobe sat 5 ns after fx, so the
output could not be much earlier than 5 ns after the word line whatever the data line did.

Scratch copies of the access deck at ss_cold, with the same spread and load, gave:

- strobe at 14 ns alone, 5.039 ns (the data line still crossed the latch's threshold late);
- csel at 13 ns alone, 4.962 ns (strobe then set the time);
- both, 4.28 ns for the zero and 4.32 ns for the one.

csel now opens with sep on the falling edge at 13 ns and closes with it at 17 ns, and strobe rises
at 14 ns and falls at 16 ns. The latch then restores the data line's charge together with the
bitline, and the output follows the data line as it settles. Synthesis takes csel from sep's
registers, so the sequencer holds 73 flip-flops instead of 78. The access bench gives 4.319 ns at
ss_cold and 3.943 to 4.319 ns over the corners (``signoff sim`` of the access bench on the tree
that became commit 9d6c7fa).

The zero's pair split is smaller when csel opens, 76 to 161 mV over the corners against 115 to
849 mV, and the data line's charge takes it down to 44 mV at ff_hot before the latch pulls it apart
again (scratch runs of the access deck, no mismatch). The restore gains from the earlier start: the
scratch runs restored a weak zero to 0.060 V at ss_cold against 0.085 V. The retention bench gives
retention_one 0.990 V (fs_hot), retention_zero 0.124 V (fs_hot) and held signals of 137.4 and
68.6 mV, and the model bench gives model_signal 4.03 % (sf_cold) and model_margin 68.4 mV (fs_hot)
(``signoff sim`` of both benches at every corner on the same tree). The routed sequencer has
0.0445 ns of setup slack, 0.0356 ns of hold slack and 0.191 ns of output spread (flow/run.sh).

The offset, sensitivity and charge decks share the group's mux deck, so they took the new load on
data_out too. Its devices moved the fixed-seed mismatch draws of the offset bench: 1.8325 mV
compensated and 3.1836 mV uncompensated (ratio 1.737) in the CI run at 51ab717, against 1.8445 and
3.3428 mV (ratio 1.812) from ``signoff sim`` of the offset bench on the same tree with the old
inverter load.

25 mV read through the column mux
---------------------------------

The sensitivity bench decided on the bitlines with csel and strobe held low, so no run with
mismatch read through the column mux, and the macro benches read through it without mismatch. The
bench now reads as the macro does: the four muxes of group 0, csel opening at 13 ns and strobe high
from 14 to 16 ns, the data lines precharged to vdd, and each data_out into one sg13g2_buf_1 input
and 10 fF. At ff_hot it read a 25 mV signal wrong in 16 of 40 samples, 17 reads in all, each one a
negative signal read as a one, and the pair itself had flipped in every case (``signoff sim`` of the
sensitivity bench at b78e0eb).

csel opens 1 ns after sense, while a 25 mV signal has split the pair by only a few tens of mV, and
the charge of both data lines lands on the bitlines. The data line dl carries the gates of the
output latch's sample stage (MINP and MINN, 2.3 um of gate), but dlb carried none, so bl took more
charge than blb and every read leaned towards a one.

dlb now carries MINPB and MINNB, dummies of the sample stage with their drains and sources on the
rails, so both data lines load their bitlines alike. The bench then read every 25 mV signal right
in 40 samples at each corner, with signals of 24.81 to 25.18 mV, and the pairs at ff_hot split by
half of vdd within 3.14 to 3.65 ns of sense, where the failing run left some unsplit at 18 ns. Word
line to output stays at 4.29 ns at ss_cold (3.96 to 4.29 ns over the corners) with the access bench
now reading through the four muxes (``signoff sim`` of both benches at every corner, on the commit
that adds the dummies).

The offset bench keeps one mux across the group's four columns with csel low, as before, and the
sensitivity and access benches take the four muxes (benches/group_read.spice). The two dummies of
each mux moved the offset bench's fixed-seed draws, which now give 1.775 mV compensated and 3.513 mV
uncompensated (``signoff sim`` of the offset bench at tt on the same commit).

CPU time of the read through the muxes
--------------------------------------

The four muxes add 252 devices to the 484 of the sensitivity deck. One sample at tt took 110 s
against 74 s with the single mux, run side by side, and device evaluation took most of it. The deck
now sets ``.option klu``, which took the same sample to 96 s. Over the 40 samples at ss_cold, KLU
and the default solver gave the same reads, and the signals differed by at most 0.01 mV (``signoff
sim`` of the sensitivity bench with each solver). The macro decks keep the default solver, because
with KLU the retention deck at tt failed every stepping method of its operating point, and the
transient operating point that ngspice then takes drops the initial conditions.

CI over its hard limit on a slower machine
------------------------------------------

The CI run of 7bdc00f took 112.2 minutes here, and on the machine that ran it at landing it did not
finish within its 120: the kappa spec stage alone took 6984 s there against 5969 s here. signoff
starts the benches in the order of the specification's rows, so the single power run (15.7 minutes)
started after the last macro run and ran nearly alone for its last 9 minutes, and the planted faults
then took 9.2 minutes on 5 of the 8 cores.

A macro access spends its time evaluating devices. Two accesses of the rows deck at tt took 1862 time
points, 6313 Newton iterations and 10397 equations, 97 s of loading against 33 s of factoring and
solving. ngspice's itl4 (up to 100) and maxord (3 and 4) did not change a single time point, and
neither did the dac_bridge edges at 100 ps or the request inputs without their address edges. With
KLU the operating point of every macro deck fails: the PSP103 noise nodes carry no DC conductance, and
after gmin and source stepping ngspice falls back to a transient operating point that ran for minutes.

These changes cut CPU time without removing an access or a sample:

- The direct Newton iteration of every operating point failed on those noise nodes and spent about
  100 iterations before gmin stepping took over. The options now skip it (``noopiter``). The power
  deck's operating point took 38.8 s instead of 50.6 s, and every node voltage agreed to within
  0.1 uV.
- The startup, offset, access and model decks, which hold no XSPICE device, now use KLU. The startup
  deck at tt took 141 s against 179 s with the same printed levels, and the model's read deck 169 s
  against 210 s. The offset bench gave the same sigmas (1.7747 and 3.5132 mV at tt) and the access
  bench the same times at every corner. The model figures moved most at ff_hot, where a zero's level
  after the hold went from 86.4 to 85.6 mV and model_margin from 88.38 to 88.56 mV (``signoff sim``
  of each bench against the CI run of 7bdc00f).
- The sensitivity bench's pass 2 takes steps of up to 50 ps instead of 20 ps. Sample 27 at sf_cold,
  the worst landing we know of, took 84.9 s against 100.4 s, and its counted signals landed at 24.57
  to 25.37 mV instead of 24.89 to 25.02 mV. The counted pass keeps its 20 ps.
- The power bench accepts its first read at 2 ns instead of 4 ns, with reset released at 0.25 ns
  and enable raised at 0.5 ns, as after an edge at 0 ns.
- .ci/run starts the strip's configuration when the kappa run starts its power bench.

The first CI run of these changes (d9cf75d) was stopped after its checkerboard runs reached their
30-minute time-out: on the machine of that run the sensitivity bench took 247.1 CPU-minutes against
224.1, although its second pass now takes 15 % less, and the offset and access benches took 37 and
4 CPU-minutes against 27.4 and 3.1. The macro benches' time-outs are now at least twice their
longest run in the CI run at 7bdc00f (checkerboard 60 minutes, rows and ripple 40). In the CI run at
a2df14b the checkerboard runs, whose deck did not change, took 30.4 to 32.1 minutes, about a third
longer than at 7bdc00f, and read 0 bits wrong. At that pace the whole run takes about 140 minutes,
so on such a machine these changes do not bring CI under its hard limit.

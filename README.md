# kappa-sense

kappa-sense is a 256-bit one-transistor, one-capacitor eDRAM macro on IHP SG13G2, a scratchpad for
an accelerator chip. It has 16 word lines and 16 folded bitline pairs, and a 4:1 column mux gives a
4-bit word, so it holds 64 words. Every sense amplifier cancels the threshold difference of its own
driver pair before the word line rises, so a 25 mV bitline signal reads correctly without trim. The
core runs from vdd (1.08 to 1.32 V) and the word lines and switches from a boosted rail vpp (2.3 to
2.5 V), over -40 to 105 C. The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the pins,
timing, every row of the specification with its figure and the main curves.

```
            address, write, data_in, uncompensated, clk, reset_n
                                 |
                        +--------v---------+
                        |    sequencer     |   SystemVerilog, in ngspice through d_cosim
                        +--------+---------+   (routed kit cells in the power bench)
                                 |  kit buffers
          +----------------------+----------------------------------+
          |                                                         |
   +------v--------+                                +---------------v----------------+
   | 16 x row_line |  row_b[15:0], active low       | group_lines, one a group:      |
   | wl_shifter,   |  to all four groups            | 6 x wl_shifter (eq, iso, oc,   |
   | row_driver    |                                | fx, dwl_bl, dwl_blb),          |
   +------+--------+                                | footer_driver, sepb, csel      |
          |                                         +---------------+----------------+
          |                                                         |
   +------v---------------------------------------------------------v------+
   |  group 0 .. 3:  16 x subword_driver (local word lines from fx)        |
   |                 4 x cell_column (16 cells + 2 dummy cells)           |
   |                 sense_strip (4 x comp_latch, 4 x bitline_eq)          |
   |                 charge_return                     vbl_divider -> vbl  |
   +------+----------------------------------------------------------------+
          |  column i of every group
   +------v-----------------------------------+
   | 4 x column_mux (csel[g] selects group g, |---> data_out[3:0]
   | write driver, output latch)              |
   +------------------------------------------+
```

## Sensing

The equalizer sets each pair, its latch's common source san and its restore node sap to vbl (vdd/2).
The isolation switches then open, the offset switches diode-connect each NMOS driver to its own
bitline, and the footer sinks a few microamps for 4 ns. Both bitlines fall 50 to 160 mV over the
corners, and each ends near its own driver's threshold above san, so the pair holds most of the
drivers' threshold difference. The flip-flop is closed again before the word line rises, and at
sense the footer gate goes to vdd, so both drivers gain the same overdrive at once. The pin
uncompensated holds the isolation switches on and skips compensation, which gives a conventional
latch on the same devices for comparison. Two dummy cells per column, one on each line, take the
same word-line charge and capacitance on the reference line as the selected cell on the other.

An access opens only the addressed group of four columns. The global row line selects a row in
every group, and the addressed group's sub-word driver passes its fx line to the local word line.
The other three groups stay idle with equalize on and every local word line held low, and data bit
i of the word is column i of the addressed group.

At every equalize san takes more charge from vbl than sap gives back. A switched capacitor in each
group, filled from vdd while that group's sepb is low and emptied into vbl while its eq is high,
returns it. vbl_divider only sets the DC level, so after power-up reset_n must stay low for 3.5 us
while vbl settles (the datasheet's operating conditions).

## Ports

| Port | Direction | Level | Meaning |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | core supply and ground |
| vpp | supply | 2.3 to 2.5 V | boosted rail for word lines and switches |
| clk | input | vdd | 500 MHz sequencer clock |
| reset_n | input | vdd | asynchronous reset, all lines idle |
| enable | input | vdd | starts an access at the next rising edge where ready is high |
| write | input | vdd | 1 writes data_in, 0 reads; registered on the accepting edge |
| address[5:0] | input | vdd | row[3:0] and group[1:0]; registered on the accepting edge |
| data_in[3:0] | input | vdd | write data; registered on the accepting edge |
| uncompensated | input | vdd | 1 holds iso on and skips compensation; registered on the accepting edge |
| data_out[3:0] | output | vdd | read data, held until the next read |
| ready | output | vdd | high when an access may start |

An access takes 10 cycles (20 ns, so 50 MHz), and accesses can run back to back. Every input may
change right after the edge that accepts the access. Each line changes on one clock edge only.

| Time (ns) | Edge | Event |
|---|---|---|
| 0 | rising | access accepted, request registered |
| 3 | falling | eq off, iso off |
| 4 | rising | oc on, footer line to its bias level (compensation) |
| 8 | rising | oc off, footer line to vss, both dummy word lines off, global row line on |
| 9 | falling | iso on |
| 10 | rising | fx on, so the local word line rises, and the reference line's dummy on |
| 12 | rising | footer line to vdd (sense) |
| 13 | falling | sep on, csel on |
| 14 | rising | write_enable on in a write, strobe on in a read |
| 16 | rising | fx and the global row line off, both dummy word lines on, write_enable and strobe off |
| 17 | falling | sep and csel off |
| 18 | rising | sense off |
| 19 | falling | eq on |

With uncompensated high, iso stays on, oc stays off and the footer line stays at vss from 4 to 8 ns.

## Results

Every figure below comes from one run of `bash .ci/run` in a fresh clone of commit 7bdc00f (`signoff
run` on signoff/kappa.toml and signoff/strip.toml), except the sensitivity bench's, which come from
the CI run at a2df14b, whose second calibration pass takes 50 ps steps (see CPU time). The sense
strip is drawn by layout/sense_strip.py and simulated from its capacitance-only extraction wherever
it appears, in the strip benches and in the whole macro alike. Every other block is simulated from
its schematic with estimated wire loads, and the power bench runs the routed sequencer as kit cells.
The worst value over the corners and samples of each row is given. The datasheet carries the table
of the CI run at 7bdc00f as signoff printed it.

| Row | Limit | Figure | Worst at | Source | Bench |
|---|---|---|---|---|---|
| sense_25mv | 0 errors, 40 samples, every corner | 0 reads in error in 200 runs, read as the macro reads through the four column muxes to data_out (csel from 13 ns, strobe from 14 to 16 ns, data lines precharged to vdd), signal 24.57 to 25.37 mV | every corner | extracted strip | sensitivity |
| offset_sigma | at most 5 mV | 1.77 mV sigma | tt, 40 samples | schematic latch | offset |
| offset_uncompensated (stretch) | ratio at least 2.5 | 3.51 mV sigma, ratio 1.98 (not met) | tt, 40 samples | schematic latch | offset |
| access_time | at most 5 ns | 4.29 ns from the local word line (3.96 to 4.29 ns over the corners), with sense, sep, iso, strobe and the dummy word lines 0.25 ns late, cells at the levels that the corner restores, data_out into one sg13g2_buf_1 input and 10 fF | ss_cold | extracted strip | access |
| checkerboard_typical | 0 bits | 0 bits, 8 runs, all 64 words | tt | macro, extracted strip | checkerboard |
| corner_rows | 0 bits | 0 bits, 10 runs, every group, under the bounded output skew | every corner | macro, extracted strip | rows |
| ripple_rows | 0 bits | 0 bits | every corner | macro, extracted strip | ripple |
| retention_one | at least 0.85 V | 0.985 V | fs_hot | macro, extracted strip | retention |
| retention_zero | at most 0.2 V | 0.106 V | fs_hot | macro, extracted strip | retention |
| read_power | at most 150 uW | 1645 uW, 1524 uW of it in the sequencer (missed, pending) | tt | macro, extracted strip, sequencer in kit cells | power |
| model_signal | at most 10 % | 4.00 % (1.10 % at fs_hot) | sf_cold | model against the read after the hold as the macro makes it | model |
| model_margin | at least 40 mV | 73.0 mV, the held zero | fs_hot | model | model |
| sequencer_bench, sequencer_checks | 0 failures, at least 64 checks | 0 failures in 25710 checks | | RTL in Icarus | logic |
| sequencer_reset | 0 unknown outputs | 0 | | RTL in Icarus | reset |
| sequencer_setup | at least 0 ns | 0.045 ns (slow library) | | routed sequencer | flow |
| sequencer_hold | at least 0 ns | 0.036 ns (fast library) | | routed sequencer | flow |
| sequencer_route | 0 | 0 | | routed sequencer | flow |

The project's own rows:

| Row | Limit | Figure | Worst at | Bench |
|---|---|---|---|---|
| sensitivity_signal_low, _high | 24 to 26 mV | 24.57 to 25.37 mV | sf_cold, sf_cold | sensitivity |
| ripple_at_pins | at least 60 mV | 261.6 mV | ss_cold | ripple |
| held_one_signal | at least 100 mV | 137.1 mV under the bounded output skew | ss_cold | retention |
| held_zero_signal | at least 60 mV | 73.2 mV under the bounded output skew | fs_hot | retention |
| power_read_errors | 0 bits | 0 bits in two words | tt | power |
| startup_lines_low | at most 0.3 V | 0.116 V (local word lines and oc; fx up to 0.549 V) | ss_cold | startup |
| shifter_energy | at most 0.05 pJ | 0.076 pJ (missed, pending) | tt | shifter |
| shifter_rise, shifter_fall | at most 0.5 ns into 20 fF | 0.465 and 0.469 ns | fs_hot | shifter |
| sequencer_output_spread | at most 0.25 ns | 0.191 ns (slow library) | | flow |
| chain_k | at most 1.4 | 1.335 (schematic) | fs_hot | chain |
| chain_wl_to_sense | at least 1.0 ns | 1.07 ns (schematic) | sf_cold | chain |
| chain_empty | at most 1.5 ns | 1.24 ns (schematic) | ss_cold | chain |
| strip_25mv (strip.toml) | 0 errors | 0, no mismatch | every corner | sensitivity |
| strip_tie_distance (strip.toml) | at most 20 um | 10.66 um | | rules |
| strip_wide_spacing (strip.toml) | 0 | 0 | | rules |

The planted faults of that run were caught: kick_cap_on_b takes startup_lines_low to 2.38 V
(sf_cold), late_word_line gives the RTL bench 6213 failures, and small_storage_cap takes
model_margin to 20.2 mV (ff_hot).

The routed sequencer's outputs switch 0.24 to 0.76 ns after their clock edges, inside the 0.2 to
0.8 ns window of its constraints, and within 0.191 ns of each other at the slow library, against
the 0.25 ns that the constraints allow at one library corner (flow bench of the same run). The
rows and retention benches apply that bound at every corner in one direction only (the global row
lines, fx, eq, oc, the footer bias, csel and the write lines 0.25 ns after the others), which
shortens word line to sense. The access bench applies it in the other direction (sense, sep, iso,
strobe and the dummy word lines 0.25 ns late), which lengthens word line to output. The
checkerboard and ripple benches keep every line 0.2 ns after its edge, and the power bench runs
the routed cells themselves.

The model bench prints, at every corner, the model's and the transistors' signal after the hold (the
model within 1.1 to 4.0 %), C_S of 16.4 to 19.8 fF, C_B of 55 to 68 fF,
the stored fraction of a threshold difference (0.32 at ss_cold to 0.63 at ff_hot), the compensated
and uncompensated offsets (1.79 and 4.20 mV at tt against 1.77 and 3.51 mV from the offset bench),
the kT/C noise of the pair as an estimate from .noise (434 to 635 uV) and the failure probability of
a read. Its transistor signal is the read after the hold as the macro makes it, csel opening the
columns onto the data lines, the other groups on vbl and the retention bench's output skew
(datasheet, Model). doc/model_sweep.rst gives the model over supply and temperature (make
model-sweep, run at db923f8).

The held signals are the change in pair difference on the stored cell's own column, from just
before the word line rises to just before sense, in the read after the 5 us hold. The same run
printed, without a row on them:
- vbl at the last access of the rows bench, which reads every group in turn, 12 to 32 mV below
  vdd/2 (ff_hot the worst);
- an idle group's cells on the row that the retention bench reads twice, which lose at most 9 mV of
  a one and keep a zero under 5 mV after the 5 us hold at every corner;
- the sub-word driver's own delay, from the later of the global row line and fx to the local word
  line, 0.17 to 0.30 ns, and the footer line settled at its bias level 0.31 ns after the bias edge at
  tt (0.52 to 1.39 ns at the other corners);
- the energy of every vpp line and every budget item of the power bench in doc/energy.rst.

All four planted faults were caught: kick_cap_on_b (the shifter's kick capacitor on the wrong node)
fails startup_lines_low, header_source_open (a header source strap short of the vdd rail) fails
LVS of the strip, small_storage_cap (every storage capacitor a quarter of its area) fails
model_margin, and late_word_line (fx one cycle late) fails sequencer_bench. doc/crossings.rst gives
the crossing runs outside CI, which were not rerun on group activation.

The phase chain of the self-timed access (xschem/phase_chain.sch, with its replica word line in
spice/group_timing.spice) is built and holds its own rows on the chain bench, but the macro does not
use it yet: the sequencer above still runs ten cycles of its 500 MHz clock. The chain rows' figures
come from `signoff sim` of the chain bench at every corner on the schematic, not from the CI run
above, and the design notes give what kept the rest of the step out.

## Sense strip layout

![sense strip](doc/sense_strip.png)

layout/sense_strip.py draws the four latches and equalizers of a group at a 3.6 um column-pair
pitch (14.4 x 45.75 um, 779 um2). In each slice, from the bottom: the footer, the two drivers as
six fingers in the order dummy A B B A dummy, a substrate tie row, the thick-oxide switches (iso,
oc, equalizer), a second tie row, the restore pair and the header, and the n-well tie. Both sides of
every latch are routed alike, so d1 and d2 differ by at most 0.15 fF and bl and blb by at most
0.14 fF of extracted wiring. bl and blb run through each slice on Metal3 so the cell columns can
abut. The strip passes the kit's DRC deck with zero errors and matches its schematic in LVS.

## Power

The power bench runs the routed sequencer as kit standard cells on transistors (`make cells`
converts the flow's final netlist, clock tree and routed wire capacitance with flow/spice_netlist.py)
on the macro's vdd, in the same run as the analog part. It meters every block's supply pins
(kappa_core gives each function its own vdd or vpp pin, and kappa_macro ties them) and the charge
that each vpp line's driver delivers. It reads row 0 of group 0 and then row 1 of group 1, checks
both words, and meters the second read; the first starts from the settled reference. Energy of one
read at tt, 50 MHz, from the power bench of the CI run at 7bdc00f:

| Item | pJ an access |
|---|---|
| sequencer in kit cells, with its clock tree and routed wires | 30.47 |
| vpp lines' own load (floors of the row, eq, iso, oc, fx and dummy lines) | 0.631 |
| shifters' own energy from vpp (7 shifter cycles) | 0.506 |
| latches and restore (4 pairs) | 0.369 |
| footer driver | 0.171 |
| divider and charge returns | 0.078 |
| kit buffers, column muxes, shifters' vdd, data lines | 0.670 |
| bench's output load | 0.005 |
| total | 32.90 (1645 uW) |

read_power is missed: 1645 uW against the 150 uW of the specification, and it stays in
signoff/pending. The analog part alone takes 121.5 uW. The sequencer runs ten cycles of its 500 MHz
clock an access, and its 73 flip-flops and its clock tree take their energy at every edge whether
a line changes or not. The flip-flops that the sequencer had before (100, with buf_8 clock leaves)
took 2486 uW on the bench as it stood then, which averaged two of three reads. doc/design_notes.rst gives the attempts, and the self-timed
access, which times an access from a delay chain that one clock edge starts, is what meets the
limit. doc/energy.rst gives each vpp line's load, its floor (C times vpp squared), its measured
energy and its shifters' share. The shifters' own energy (0.076 pJ a cycle at tt into 1 fF on the
shifter bench) is over the 0.05 pJ that the budget assumed, and its row stays pending with the
attempts in doc/design_notes.rst.

## Sign-off

The project needs the `signoff` command, which holds every figure to the specification. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is
on the list in signoff/pending, which CI prints.

## Use

On a fresh machine with the IHP SG13G2 kit under $PDK_ROOT, from the root of a clone:

```
make checkerboard       # build, then the whole-macro checkerboard at tt (8 runs)
make test               # build, then the unit tests
make logic              # the sequencer's self-checking testbench in Icarus
make reset              # the sequencer's reset test in Icarus
make flow               # the sequencer through the kit's stock OpenROAD flow, slack and violations
make cells              # the routed sequencer as kit cells for the power bench (runs the flow)
make sequencer-picture  # doc/sequencer_clock_tree.png, the routed clock nets that make cells draws
make model-sweep        # failure probability over supply and temperature, doc/model_sweep.rst
make plots RUN=DIR      # the datasheet's plots from a signoff run folder
make layout             # the sense strip's GDS in build/layout
make picture            # doc/sense_strip.png from that GDS
```

`bash .ci/run` installs what it needs, builds everything from source, runs the unit tests and
`signoff run` on each configuration in signoff/, and prints signoff/pending.

## CPU time

Each run is one ngspice thread. The table gives every bench's runs and CPU time in the CI run at
7bdc00f, taken from each run folder's times (a run's wall time with every core busy, which is close
to its CPU time).

| Bench | Runs | Accesses a run | CPU each | CPU in all |
|---|---|---|---|---|
| sensitivity, one group with its four column muxes, 40 samples at 5 corners | 200 | 6 (three passes of two; the first at steps of up to 100 ps) | 52 to 94 s | 224.1 min |
| checkerboard, tt | 8 | 32 (16 words written, 16 read) | 23.1 to 23.8 min | 188.0 min |
| rows, 5 corners, 2 patterns, bounded output skew | 10 | 16 | 12.9 to 15.0 min | 138.5 min |
| ripple, 5 corners | 5 | 16, spaced by an idle cycle | 15.3 to 16.2 min | 79.7 min |
| offset, secant search in both modes, 40 samples | 40 | 5 to 9 transients of 15 ns | 23 to 61 s | 27.4 min |
| retention, 5 corners, bounded output skew | 5 | 2 and a 5 us hold | 4.1 to 4.8 min | 22.2 min |
| power, tt, sequencer in kit cells | 1 | 2 | 15.7 min | 15.7 min |
| model, 5 corners | 5 | 2 reads of one group with the macro's four muxes and the other three groups on vbl, a 5 us hold between, and three short decks | 2.8 to 2.9 min | 14.2 min |
| startup, 5 corners, whole macro | 5 | none | 1.9 to 2.2 min | 10.3 min |
| access, one group with its four column muxes, 5 corners, output spread | 5 | 4 (two to restore the cells, two counted) | 32 to 43 s | 3.1 min |
| chain, 5 corners | 5 | two starts of one chain and its replica | 19 to 22 s | 1.7 min |
| shifter, 5 corners | 5 | none | 3 to 5 s | 0.3 min |
| flow, routed sequencer (2 cores) | 1 | none | | within the sign-off |
| build, the flow again for the power bench's cells (2 cores, `make cells`) | 1 | none | | within the build's 109 s |
| logic and reset, Icarus | 2 | checkerboard, its inverse and 400 random accesses; 144 resets | | within the sign-off |
| planted faults (startup, model and logic rows again) | 3 | as their benches | | 9.2 min (wall) |

The benches took about 725 CPU-minutes, and the whole run took 112.2 minutes on 8 cores (build 109
s, unit tests 22 s, sign-off 110 minutes): over the 60 minutes that CI must keep to, and within 7.8
minutes of its hard limit of 120. The sensitivity bench took 224.1 CPU-minutes against 152.2 in the
CI run at 51ab717, because it now reads through the group's four column muxes, which add 252 devices
to its 484. Its deck uses KLU, which reads as the default solver does and took 13 to 16 % less CPU
than it on the same samples run side by side. Benches whose decks did not change ran up to 1.2 times
longer than in the CI run at 51ab717 (ripple 79.7 CPU-minutes against 66.4, startup 10.3 against
9.1), and the planted faults took 550 s against 397 s. The three whole-macro rows that the
specification locks take 406 CPU-minutes, and every access in them writes or reads a word that its
row asks for: the checkerboard writes and reads all 64 words at tt, and rows 0 and 15 are written
and read at every corner, with and without ripple. signoff starts the benches in the order of the
specification's rows, so the single power run started after the macro benches and ran alone for
about its last 9 minutes. It meters one read after one unmetered read. The model bench's read holds
the macro's four muxes and idle groups, and runs again in its planted fault.

On the machine that ran it at landing, the CI run of 7bdc00f passed its 120 minutes (its kappa spec
stage took 6984 s against 5969 s here). The tree at a2df14b saves CPU time without removing an
access or a sample: every operating point starts with gmin stepping (the direct iteration always
failed), the startup, offset, access and model decks use KLU, the sensitivity bench's second pass
takes 50 ps steps, the power bench accepts its first read at 2 ns instead of 4 ns, and .ci/run
starts the strip's configuration when the kappa run starts its power bench. Run side by side, these
took the startup deck at tt from 179 to 141 s, the model's read deck from 210 to 169 s and sample 27
of the sensitivity bench at sf_cold from 100.4 to 84.9 s (doc/design_notes.rst, "CI over its hard
limit on a slower machine"). The machine of the CI run at a2df14b was about a third slower than that
of 7bdc00f: its checkerboard runs, whose deck did not change, took 30.4 to 32.1 minutes (249.4
CPU-minutes against 188.0), its sensitivity bench 256.6 CPU-minutes (56 to 92 s a run) and its
offset bench 34.4, against 224.1 and 27.4. That run was still in its rows bench when these figures
were taken, and at that pace the whole run would take about 140 minutes, over the hard limit of 120.
Its benches met every row that they had finished: sense_25mv with 0 wrong reads in 200 runs,
offset_sigma 1.77 mV, access_time 4.29 ns and checkerboard_typical with 0 bits.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and the xschemrc that points at the kit |
| spice/ | sense_strip, kappa_group, group_lines, line_drivers, kappa_macro and the sequencer's d_cosim hookup |
| rtl/ | sequencer and its cosim wrapper |
| layout/ | the KLayout script of the sense strip, its picture script and the project's own rule measurement |
| benches/ | one ngspice deck a bench, with its shared fixtures and the read-back script |
| model/ | the Python model of the macro's errors and noise, its bench and its sweep |
| flow/ | the sequencer's configuration, constraints and timing script for the kit's stock OpenROAD flow, and the converter of its routed netlist into kit cells for the power bench |
| tb/ | the sequencer's testbench and reset test, with the behavioural array, the timing table checker and their run script |
| tests/ | pytest tests, with faults/ for planted faults |
| signoff/ | kappa.toml, the locked kappa.limits.toml, strip.toml for the drawn strip, and pending |
| doc/ | the datasheet, design_review.rst, design_notes.rst, crossings.rst, the model sweep, the energy and results tables, the plots and their scripts |
| crossings/ | the configuration of the crossing runs, outside CI |

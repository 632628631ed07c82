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
                        +--------+---------+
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

At every equalize san takes more charge from vbl than sap gives back. A switched capacitor in
vbl_divider, filled from vdd during sep and emptied into vbl during equalize, returns it.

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
| 13 | falling | sep on |
| 14 | rising | csel on, write_enable on in a write |
| 15 | falling | strobe on in a read |
| 16 | rising | fx and the global row line off, both dummy word lines on, write_enable off |
| 17 | falling | sep and strobe off |
| 18 | rising | sense and csel off |
| 19 | falling | eq on |

With uncompensated high, iso stays on, oc stays off and the footer line stays at vss from 4 to 8 ns.

## Results

Every figure below comes from one run of `bash .ci/run` in a fresh clone of commit bb10fc2 (`signoff
run` on signoff/kappa.toml and signoff/strip.toml). The sense strip is drawn by layout/sense_strip.py and
simulated from its capacitance-only extraction wherever it appears, in the strip benches and in the
whole macro alike. Every other block is simulated from its schematic with estimated wire loads.
The worst value over the corners and samples of each row is given. The datasheet carries the same
run's table as signoff printed it.

| Row | Limit | Figure | Worst at | Source | Bench |
|---|---|---|---|---|---|
| sense_25mv | 0 errors, 40 samples, every corner | 0 reads in error in 200 runs, signal 24.62 to 25.57 mV | every corner | extracted strip | sensitivity |
| offset_sigma | at most 5 mV | 1.79 mV sigma | tt, 40 samples | schematic latch | offset |
| offset_uncompensated (stretch) | ratio at least 2.5 | 3.73 mV sigma, ratio 2.09 (not met) | tt, 40 samples | schematic latch | offset |
| access_time | at most 5 ns | 4.57 ns | sf_cold | extracted strip | access |
| checkerboard_typical | 0 bits | 0 bits, 8 runs | tt | macro, extracted strip | checkerboard |
| corner_rows | 0 bits | 0 bits, 10 runs, under the bounded output skew | every corner | macro, extracted strip | rows |
| ripple_rows | 0 bits | 0 bits | every corner | macro, extracted strip | ripple |
| retention_one | at least 0.85 V | 0.991 V | fs_hot | macro, extracted strip | retention |
| retention_zero | at most 0.2 V | 0.037 V | sf_cold | macro, extracted strip | retention |
| read_power | at most 150 uW | 271.6 uW (missed, pending) | tt | macro, extracted strip | power |
| model_signal | at most 10 % | 6.07 % | fs_hot | model against the transistors | model |
| model_margin | at least 40 mV | 103.7 mV (the zero) | fs_hot | model | model |
| sequencer_bench, sequencer_checks | 0 failures, at least 64 checks | 0 failures in 23352 checks | | RTL in Icarus | logic |
| sequencer_reset | 0 unknown outputs | 0 | | RTL in Icarus | reset |
| sequencer_setup | at least 0 ns | 0.087 ns (iso, slow library) | | routed sequencer | flow |
| sequencer_hold | at least 0 ns | 0.036 ns | | routed sequencer | flow |
| sequencer_route | 0 | 0 | | routed sequencer | flow |

The project's own rows:

| Row | Limit | Figure | Worst at | Bench |
|---|---|---|---|---|
| sensitivity_signal_low, _high | 24 to 26 mV | 24.62 to 25.57 mV | ff_hot | sensitivity |
| ripple_at_pins | at least 60 mV | 270.2 mV | fs_hot | ripple |
| held_one_signal | at least 100 mV | 127.6 mV under the bounded output skew | fs_hot | retention |
| held_zero_signal | at least 60 mV | 95.7 mV under the bounded output skew | fs_hot | retention |
| startup_lines_low | at most 0.3 V | 0.026 V | sf_cold | startup |
| sequencer_output_spread | at most 0.25 ns | 0.152 ns (slow library) | | flow |
| strip_25mv (strip.toml) | 0 errors | 0, no mismatch | every corner | sensitivity |
| strip_tie_distance (strip.toml) | at most 20 um | 10.66 um | | rules |
| strip_wide_spacing (strip.toml) | 0 | 0 | | rules |

The routed sequencer's outputs switch 0.24 to 0.71 ns after their clock edges, inside the 0.2 to
0.8 ns window of its constraints, and within 0.152 ns of each other at the slow library and 0.066 ns
at the fast one, against the 0.25 ns that the constraints allow at one library corner. The rows and
retention benches apply that bound at every corner (the word lines, eq, oc, the footer bias, csel
and the write lines 0.25 ns after the others), and the checkerboard, ripple and power benches keep
every line 0.2 ns after its edge. Under the skew the held one is 127.6 mV at fs_hot, against 130.1 mV
with the lines aligned and 86.2 mV under the whole window's 0.6 ns (design notes, held one signal
under the output skew).

The model bench prints, at every corner, the model's and the transistors' signal after the hold (the
model within 3.8 to 6.1 %), C_S of 16.4 to 19.8 fF, C_B of 53 to 61 fF, the stored fraction of a
threshold difference, the compensated and uncompensated offsets (1.65 and 4.12 mV at tt against
1.79 and 3.73 mV from the offset bench), the kT/C noise of the pair as an estimate from .noise
(434 to 634 uV) and the failure probability of a read. The stored fraction is 0.05 at ss_cold and
0.19 at sf_cold, so compensation does little at cold (design notes, weak compensation at the cold
corners). doc/model_sweep.rst gives the model over supply and temperature (make model-sweep, run
at 457ac80).

The held signals are the change in pair difference on the stored cell's own column, from just
before the word line rises to just before sense, in the read after the 5 us hold. The same run
printed, without a row on them:
- residual word-line coupling of each counted cell, 1.8 to 9.9 mV (fs_hot the worst), against 5 mV
  in the budget;
- bitlines 45 to 155 mV below vbl after compensation (ss_cold to ff_hot), against a planned 100 to
  150 mV;
- vbl at the last access of the rows bench within 20 mV of vdd/2 at every corner (ff_hot the worst);
- the pair split by half of vdd 3.1 to 3.8 ns after the sense edge at 25 mV.

All four planted faults were caught: kick_cap_on_b (the shifter's kick capacitor on the wrong node)
fails startup_lines_low, and header_source_open (a header source strap short of the vdd rail) fails
LVS of the strip, small_storage_cap (every storage capacitor a quarter of its area) fails
model_margin, and late_word_line fails sequencer_bench. doc/crossings.rst gives the crossing runs outside CI.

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

The power bench meters every block's supply pins (kappa_core gives each function its own vdd or
vpp pin, and kappa_macro ties them). Energy of one read at tt, 50 MHz, from the CI run:

| Block | vpp (pJ) | vdd (pJ) |
|---|---|---|
| eq line and its shifter | 0.605 | 0.031 |
| iso line and its shifter | 0.342 | 0.031 |
| oc line and its shifter | 0.348 | 0.031 |
| word line and its shifter | 0.237 | 0.031 |
| dwl_bl and its shifter | 0.217 | 0.031 |
| dwl_blb and its shifter | 0.226 | 0.031 |
| latches and restore (16) | | 1.454 |
| footer driver | | 0.868 |
| divider with its charge return | | 0.338 |
| kit buffers of the vdd lines | | 0.305 |
| column muxes and output latches | | 0.298 |
| total | 1.976 | 3.456 |

That is 271.6 uW against the 150 uW of the specification. The row stays pending with its attempts
in doc/design_notes.rst.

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
make model-sweep        # failure probability over supply and temperature, doc/model_sweep.rst
make plots RUN=DIR      # the datasheet's plots from a signoff run folder
make layout             # the sense strip's GDS in build/layout
make picture            # doc/sense_strip.png from that GDS
```

`bash .ci/run` installs what it needs, builds everything from source, runs the unit tests and
`signoff run` on each configuration in signoff/, and prints signoff/pending.

## CPU time

Each run is one ngspice thread. The table gives every bench's runs and CPU time in the CI run at
bb10fc2, taken from each run folder's times (a run's wall time with every core busy, which is close
to its CPU time). One aligned macro access costs about 32 s of one thread at tt on that machine.

| Bench | Runs | Accesses a run | CPU each | CPU in all |
|---|---|---|---|---|
| sensitivity, one group, 40 samples at 5 corners | 200 | 6 (three passes of two; the first two at steps of up to 100 ps) | 22 to 40 s | 94 min |
| checkerboard, tt | 8 | 32 | 16.8 to 18.5 min | 140 min |
| rows, 5 corners, 2 patterns, bounded output skew | 10 | 16 | 7.7 to 10.2 min | 94 min |
| ripple, 5 corners | 5 | 16, spaced by an idle cycle | 7.8 to 9.4 min | 44 min |
| offset, secant search in both modes, 40 samples | 40 | 5 to 9 transients of 15 ns | 26 to 52 s | 25 min |
| retention, 5 corners, bounded output skew | 5 | 2 and a 5 us hold | 2.3 to 2.5 min | 12 min |
| power, tt | 1 | 8 | 3.8 min | 3.8 min |
| model, 5 corners | 5 | 2 group reads and a 5 us hold, with four short decks | 37 to 42 s | 3.3 min |
| startup, 5 corners | 5 | none | 17 to 20 s | 1.5 min |
| access, one group, 5 corners | 5 | 3 | 15 to 21 s | 1.4 min |
| flow, routed sequencer (2 cores) | 1 | none | 69 s | 1.2 min (wall) |
| logic and reset, Icarus | 2 | checkerboard, its inverse and 400 random accesses; 144 resets | 4 to 5 s | 0.1 min |
| planted faults (startup, model and logic rows again) | 3 | as their benches | | 1.6 min (wall) |

The benches took about 420 CPU-minutes, and `signoff run` on both configurations took 3386 s wall
and 425.6 CPU-minutes. With the build (12 s) and the unit tests (8 s) the whole run took 57 minutes
on 8 cores, within the 60 minutes that CI must keep to but above the 50 that leave room for a slower
machine of the same kind. The run before (310bd2a) took 64 minutes: the sensitivity bench's two
calibration passes now take steps of up to 100 ps while the counted pass keeps 20 ps (150 to 94
CPU-minutes, with the machine's speed in it), and the uncompensated offset search starts near its
own threshold (34 to 25 CPU-minutes, the same offsets). The macro benches (checkerboard, rows,
ripple) are 278 of the 420 CPU-minutes; about half of their time points come from the 50 ps step
limit and half from the edges. The cut that is planned next is a leaner word-line shifter, which
takes device evaluations out of every macro access.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and the xschemrc that points at the kit |
| spice/ | sense_strip, kappa_group, line_drivers, kappa_macro and the sequencer's d_cosim hookup |
| rtl/ | sequencer and its cosim wrapper |
| layout/ | the KLayout script of the sense strip, its picture script and the project's own rule measurement |
| benches/ | one ngspice deck a bench, with its shared fixtures and the read-back script |
| model/ | the Python model of the macro's errors and noise, its bench and its sweep |
| flow/ | the sequencer's configuration, constraints and timing script for the kit's stock OpenROAD flow |
| tb/ | the sequencer's testbench and reset test, with the behavioural array, the timing table checker and their run script |
| tests/ | pytest tests, with faults/ for planted faults |
| signoff/ | kappa.toml, the locked kappa.limits.toml, strip.toml for the drawn strip, and pending |
| doc/ | the datasheet, design_review.rst, design_notes.rst, crossings.rst, the model sweep, the plots and their script |
| crossings/ | the configuration of the crossing runs, outside CI |

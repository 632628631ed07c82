# kappa-sense

kappa-sense is a 256-bit one-transistor, one-capacitor eDRAM macro on IHP SG13G2, a scratchpad for
an accelerator chip. It has 16 word lines and 16 folded bitline pairs, and a 4:1 column mux gives a
4-bit word, so it holds 64 words. Every sense amplifier cancels the threshold difference of its own
driver pair before the word line rises, so a 25 mV bitline signal reads correctly without trim. The
core runs from vdd (1.08 to 1.32 V) and the word lines and switches from a boosted rail vpp (2.3 to
2.5 V), over -40 to 105 C.

```
            address, write, data_in, uncompensated, clk, reset_n
                                 |
                        +--------v---------+
                        |    sequencer     |   SystemVerilog, in ngspice through d_cosim
                        +--------+---------+
                                 |  kit buffers
          +----------------------+--------------------------+
          |                      |                          |
   +------v------+        +------v-------+           +------v------+
   | 21 x        |  wl,   | footer_driver|  fg       | vbl_divider |  vbl
   | wl_shifter  |  dwl,  +------+-------+           +------+------+
   | (vdd->vpp)  |  eq,          |                          |
   +------+------+  iso, oc      |                          |
          |                      |                          |
   +------v----------------------v--------------------------v------+
   |  group 0 .. 3:  4 x cell_column (16 cells + 2 dummy cells)    |
   |                 sense_strip (4 x comp_latch, 4 x bitline_eq)  |
   |                 column_mux (4:1, write driver, output latch)  |---> data_out[3:0]
   +---------------------------------------------------------------+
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
| address[5:0] | input | vdd | row[3:0] and column[1:0]; registered on the accepting edge |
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
| 8 | rising | oc off, footer line to vss, both dummy word lines off |
| 9 | falling | iso on |
| 10 | rising | word line and the reference line's dummy on |
| 12 | rising | footer line to vdd (sense) |
| 14 | rising | sep and csel on, write_enable on in a write |
| 15 | falling | strobe on in a read |
| 16 | rising | word line off, both dummy word lines on, write_enable off |
| 17 | falling | strobe off |
| 18 | rising | sense, sep and csel off |
| 19 | falling | eq on |

With uncompensated high, iso stays on, oc stays off and the footer line stays at vss from 4 to 8 ns.

## Results

All figures are from the schematic (no layout is drawn yet), simulated in ngspice with the kit's
models through `signoff run` and `signoff sim` on signoff/kappa.toml. The worst value over the
corners and samples of the row is given. The model rows are not built yet.

| Row | Limit | Figure | Worst at | Source | Run |
|---|---|---|---|---|---|
| sense_25mv | 0 errors, 40 samples, every corner | 0 reads in error, signal 24.95 to 25.03 mV | all 200 runs | schematic strip | sensitivity |
| offset_sigma | at most 5 mV | 3.16 mV sigma | tt, 40 samples | schematic | offset |
| offset_uncompensated (stretch) | ratio at least 2.5 | 5.08 mV sigma, ratio 1.61 | tt, 40 samples | schematic | offset |
| access_time | at most 5 ns | 4.53 ns | sf_cold | schematic strip | access |
| checkerboard_typical | 0 bits | 0 bits, 8 runs | tt | schematic macro | checkerboard |
| corner_rows | 0 bits | 0 bits, 10 runs | every corner | schematic macro | rows |
| ripple_rows | 0 bits | 0 bits | every corner | schematic macro | ripple |
| retention_one | at least 0.85 V | 1.024 V | fs_hot | schematic macro | retention |
| retention_zero | at most 0.2 V | -0.027 V | ff_hot | schematic macro | retention |
| read_power | at most 150 uW | 249.3 uW (missed) | tt | schematic macro | power |
| model_signal, model_margin | 10 %, 40 mV | not built | | model | |
| sequencer rows | | not built | | RTL and flow | |

The project's own rows hold the sensitivity bench's applied signal to 25 +- 1 mV and the vdd - vss
ripple at the macro pins to at least 60 mV (270.8 mV at fs_hot, because the package LC rings).
The residual word-line coupling on the pair after the dummy cells reaches 9.7 mV over the
sensitivity runs, against 5 mV in the budget, and the bitlines sit 70 to 255 mV below vbl after
compensation against a planned 100 to 150 mV. vbl itself sits up to 80 mV below vdd/2 after back-to-back accesses. These
are printed by every reading bench and are open design points.
The noise of the clocked latch has not been estimated yet (it will come from .noise, as an estimate).

## Sign-off

The project needs the `signoff` command, which holds every figure to the specification. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is
on the list in signoff/pending, which CI prints.

## Use

On a fresh machine with the IHP SG13G2 kit under $PDK_ROOT, from the root of a clone:

```
make checkerboard       # build, then the whole-macro checkerboard at tt (8 runs)
make test               # build, then the unit tests
make layout             # the sense strip's GDS in build/layout
make picture            # doc/sense_strip.png from that GDS
```

`bash .ci/run` installs what it needs, builds everything from source, runs the unit tests and
`signoff run` on each configuration in signoff/, and prints signoff/pending.

## CPU time

One access of the whole macro (about 1,250 PSP devices) takes 33 s of one thread at tt with the
default tolerance, and 57 s with reltol=1e-4, which only the offset bench keeps. The plan counted 10
to 17 s. Each run is one thread. The figures below are from one sign-off of the strip and macro
benches on 8 cores; the checkerboard figure is from its own run.

| Bench | Runs | CPU each | CPU in all |
|---|---|---|---|
| checkerboard, 32 accesses, tt | 8 | 17 min | 135 min |
| rows, 16 accesses, 5 corners, 2 patterns | 10 | 9 to 11 min | about 100 min |
| ripple, 16 accesses spaced by an idle cycle, 5 corners | 5 | about 12 min | about 60 min |
| retention, 2 accesses and a 5 us hold, 5 corners | 5 | 2 min | 10 min |
| power, 8 reads, tt | 1 | 5 min | 5 min |
| access, one group, 5 corners | 5 | 15 s | 1 min |
| sensitivity, one group, 3 passes, 40 samples at 5 corners | 200 | 40 s | about 130 min |
| offset, bisection in both modes, 40 samples | 40 | 100 s | about 65 min |

The whole `signoff run` in CI took 468.5 CPU-minutes and 61 minutes on 8 cores, against the 30
minutes that CI aims at and inside its 120 minute limit. Build and unit tests take under 15 s.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and the xschemrc that points at the kit |
| spice/ | sense_strip, kappa_group, line_drivers, kappa_macro and the sequencer's d_cosim hookup |
| rtl/ | sequencer and its cosim wrapper |
| layout/ | the KLayout script of the sense strip, its picture script and the project's own rule measurement |
| benches/ | one ngspice deck a bench, with two shared fixtures and the read-back script |
| tests/ | pytest tests, with cases/ for inputs written here and faults/ for planted faults |
| signoff/ | kappa.toml, the locked kappa.limits.toml, strip.toml for the drawn strip, and pending |
| doc/ | design_review.rst and design_notes.rst |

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
bitline, and the footer sinks a few microamps for 4 ns. Both bitlines fall about 120 mV, and each
settles at its own driver's threshold above san, so the pair holds the drivers' threshold
difference. The flip-flop is closed again before the word line rises, and at sense the footer gate
goes to vdd, so both drivers gain the same overdrive at once. The pin uncompensated holds the
isolation switches on and skips compensation, which gives a conventional latch on the same
devices for comparison. Two dummy cells per column, one on each line, take the same word-line charge
and capacitance on the reference line as the selected cell on the other.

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
change right after the edge that accepts the access.

## Results

RESULTS_TABLE

## Sign-off

The project needs the `signoff` command, which holds every figure to the specification. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is
on the list in signoff/pending, which CI prints.

## Use

On a fresh machine with the IHP SG13G2 kit under $PDK_ROOT, from the root of a clone:

```
make checkerboard       # build, then the whole-macro checkerboard at tt (8 runs)
make test               # build, then the unit tests
```

`bash .ci/run` installs what it needs, builds everything from source, runs the unit tests and
`signoff run` on each configuration in signoff/, and prints signoff/pending.

CPU_TABLE

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and the xschemrc that points at the kit |
| spice/ | sense_strip, kappa_group, line_drivers, kappa_macro and the sequencer's d_cosim hookup |
| rtl/ | sequencer and its cosim wrapper |
| benches/ | one ngspice deck a bench, with two shared fixtures and the read-back script |
| tests/ | pytest tests, with cases/ for inputs written here |
| signoff/ | kappa.toml, the locked kappa.limits.toml and pending |
| doc/ | design_review.rst and design_notes.rst |

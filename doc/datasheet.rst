kappa-sense datasheet
=====================

kappa-sense is a 256-bit one-transistor, one-capacitor eDRAM macro on IHP SG13G2, made as a
scratchpad for an accelerator chip. It has 16 word lines and 16 folded bitline pairs, and a 4:1
column mux gives a 4-bit word, so it holds 64 words. Each cell is an sg13_hv_nmos access device with
a cap_cmim storage capacitor. Every sense amplifier cancels the threshold difference of its own
driver pair before the word line rises, so a 25 mV bitline signal reads correctly at every corner
without trim.

The equalizer sets each pair to vbl (half of vdd). The isolation switches then open and the offset
switches diode-connect each NMOS driver to its own bitline, while the footer sinks a few microamps.
Each bitline settles near its own driver's threshold above the common source, so the pair stores
the drivers' threshold difference. The flip-flop is closed again before the word line rises, and
the footer line steps to vdd at sense, so both drivers gain the same overdrive at once. The pin
uncompensated holds the isolation switches on and skips compensation, which gives a conventional
latch on the same devices for comparison. The technique follows "A Threshold Difference Compensating
Sense Amplifier for High Density Dynamic MOS RAM's" (Furuyama, Saito and Fujii), in which the
sense nodes are precharged through the drivers.

Block diagram
-------------

::

              address, write, data_in, uncompensated, enable, clk, reset_n
                                   |
                          +--------v---------+
                          |    sequencer     |   SystemVerilog, routed in the kit's stock flow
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

An access opens only the addressed group. The global row line selects row r in every group, and
the sub-word driver of the addressed group passes its fx line to the local word line. That group
compensates, senses and restores, while the other three hold their idle state (eq and iso on, oc
off, fg at vss, sepb high, dummy word lines on, every local word line low). Data bit i of the word
is column i of the addressed group, so a write writes all four columns of the group.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
     - core supply and ground
   * - vpp
     - supply
     - 2.3 to 2.5 V
     - boosted rail for word lines and switches
   * - clk
     - input
     - vdd
     - 500 MHz sequencer clock
   * - reset_n
     - input
     - vdd
     - asynchronous reset, all lines idle
   * - enable
     - input
     - vdd
     - starts an access at the next rising edge where ready is high
   * - write
     - input
     - vdd
     - 1 writes data_in, 0 reads
   * - address[5:0]
     - input
     - vdd
     - row[3:0] and group[1:0]
   * - data_in[3:0]
     - input
     - vdd
     - write data
   * - uncompensated
     - input
     - vdd
     - 1 holds iso on and skips compensation
   * - data_out[3:0]
     - output
     - vdd
     - read data, held until the next read
   * - ready
     - output
     - vdd
     - high when an access may start

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Minimum
     - Typical
     - Maximum
   * - vdd
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - vpp
     - 2.3 V
     - 2.4 V
     - 2.5 V
   * - junction temperature
     - -40 C
     - 27 C
     - 105 C
   * - clk frequency
     -
     - 500 MHz
     - 500 MHz
   * - access rate
     -
     - 50 MHz
     - 50 MHz

The signed-off corners are tt (1.2 V, 27 C, vpp 2.4 V), ss_cold (1.08 V, -40 C, vpp 2.3 V, slow
passives), ff_hot (1.32 V, 105 C, vpp 2.5 V, fast passives), sf_cold (1.08 V, -40 C, vpp 2.5 V) and
fs_hot (1.08 V, 105 C, vpp 2.3 V).

After power-up, reset_n must stay low for at least 3.5 us once both supplies are up. vbl comes from
a high-resistance divider, and every bitline starts at vss, so vbl takes up to 3.2 us (ss_cold) to
come within 10 mV of vdd/2 (the retention bench with its accesses removed and without the settled
start, ```signoff sim``` at every corner on a copy of the tree that became commit 6003ebf). The
benches start from that settled state.

Timing
------

An access takes 10 cycles (20 ns), and accesses can run back to back. address, write, data_in and
uncompensated are registered on the rising edge that accepts the access, so they may change right
after it. Each line changes on one clock edge only.

.. list-table::
   :header-rows: 1

   * - Time (ns)
     - Edge
     - Event
   * - 0
     - rising
     - access accepted, request registered
   * - 3
     - falling
     - eq off, iso off
   * - 4
     - rising
     - oc on, footer line to its bias level (compensation)
   * - 8
     - rising
     - oc off, footer line to vss, both dummy word lines off, global row line on
   * - 9
     - falling
     - iso on
   * - 10
     - rising
     - fx on, so the local word line rises, and the reference line's dummy on
   * - 12
     - rising
     - footer line to vdd (sense)
   * - 13
     - falling
     - sep on, csel on
   * - 14
     - rising
     - write_enable on in a write, strobe on in a read
   * - 16
     - rising
     - fx and the global row line off, both dummy word lines on, write_enable and strobe off
   * - 17
     - falling
     - sep and csel off
   * - 18
     - rising
     - sense off
   * - 19
     - falling
     - eq on

With uncompensated high, iso stays on, oc stays off and the footer line stays at vss from 4 to 8 ns.

::

    ns        0   2   4   6   8   10  12  14  16  18  20
    clk       --\_/-\_/-\_/-\_/-\_/-\_/-\_/-\_/-\_/-\_/-
    eq        ------\_______________________________/---
    iso       ------\___________/-----------------------
    oc        ________/-------\_________________________
    fg        ________/=======\_______/-----------\_____
    row_b     ----------------\_______________/---------
    fx, wl    ____________________/-----------\_________
    sep       __________________________/-------\_______
    csel      __________________________/-------\_______
    strobe    ____________________________/---\_________
    data_out  xxxxxxxxxxxxxxxxxxxxxxxxxxxxxxx====valid====

The footer line fg sits at its bias level (=) during compensation. Every edge is drawn on its clock
edge, without the sequencer's output delay.

strobe makes the output latch transparent from 14 to 16 ns, so data_out follows the data line as it
settles and holds the read data from the falling strobe until the next read. The timing holds with
data_out driving one sg13g2_buf_1 input and 10 fF of wire, the load of the access bench, and word
line to valid output grows with a larger load.

The routed sequencer bounds every output between 0.2 and 0.8 ns after its clock edge, and the
outputs of one library corner within 0.25 ns of each other. The benches apply that bound in both
directions. In the rows and retention benches the global row lines, fx, eq, oc, the footer bias,
csel, write_enable and the write data switch 0.25 ns later than sense, sep, iso, strobe and the
dummy word lines. That shortens the charge sharing before sense to 1.75 ns, the gap between oc off
and iso on to 0.75 ns, and the time from csel on to strobe off to 2.75 ns. The access bench delays
the other group instead (sense, sep, iso, strobe and the dummy word lines), which lengthens word
line to output, and reads cells at the levels that the corner restores.

Sequencer
---------

The sequencer (rtl/sequencer.sv) is routed by flow/run.sh through the kit's stock OpenROAD flow and
timed with the RCX parasitics of the routed result at the slow (1.08 V, 125 C) and fast (1.32 V,
-40 C) libraries, with a 5 % derate. Its self-checking testbench and reset test run in Icarus with a
behavioural array. The figures are in the results table below (sequencer rows). It holds 73
flip-flops, and its clock tree is a buf_16 root with sixteen buf_2 leaves. The power bench runs
the routed netlist as kit cells on transistors, and its energy is in the README (Power).

.. figure:: sequencer_clock_tree.png

   Routed clock nets of the sequencer, root at the centre and sixteen leaves, drawn by the flow
   (make sequencer-picture).

Model
-----

model/ holds a model of the macro's errors and noise. It takes its parameters at each corner from
block simulations in the same run (model/bench.py):

- the bitline signal of a stored one and zero, k (V_held - V_ref) + V_coupling, with the transfer
  ratio k and the residual word-line coupling fitted from the first read of a weak one and a weak
  zero, the held levels from a cell column held 5 us from the levels that read restored, and the
  compensated bitline level V_ref before the next read;
- the compensated offset, (1 - s) sigma_dVT, with s the measured stored fraction of a threshold
  difference, and the uncompensated offset, k ((C_B + C_N)/C_S + 1) sigma_dVT after "A Threshold
  Difference Compensating Sense Amplifier for High Density Dynamic MOS RAM's" (the conventional
  amplifier's sensitivity), with sigma_dVT from the kit's matching coefficient and the driver size;
- a kT/C noise figure estimated from .noise of the pair with the access switch on (ngspice has no
  periodic noise analysis, so this is an estimate);
- the failure probability of a read from the smaller signal over the combined offset and noise.

The model is held to the transistors on the signal after the hold (model_signal) and to a 40 mV
margin (model_margin) at every corner. Its reads (model/read.sp) are those of the macro: row 0 of
one group with csel opening the four columns onto their data lines while the latches restore, the
other three groups on vbl, and the retention bench's output skew (row line, fx, eq, oc, bias and
csel 0.25 ns late). The transistor signal is the read after the hold in the same deck. At fs_hot it
comes within 0.6 mV of the whole macro: 73.8 mV for the held zero and 142.5 mV for the held one,
against 73.2 and 142.2 mV from the retention bench. The figures below are from the model bench of
the CI run at 7bdc00f, with the sense strip extracted and the stored fraction from the schematic
latch.

.. list-table::
   :header-rows: 1

   * - Corner
     - One, model / transistors (mV)
     - Zero, model / transistors (mV)
     - Error (%)
     - C_S (fF)
     - C_B (fF)
     - k
     - Stored fraction
     - Offset comp. / uncomp. (mV)
     - Noise (uV, estimate)
     - log10 P(fail)
   * - tt
     - 164.5 / 169.9
     - 112.3 / 111.3
     - 3.210
     - 18.11
     - 58.29
     - 0.2556
     - 0.5414
     - 1.789 / 4.205
     - 502.4
     - -796
   * - ss_cold
     - 137.1 / 139.3
     - 114.5 / 115.3
     - 1.571
     - 19.85
     - 68.22
     - 0.2598
     - 0.3206
     - 2.649 / 4.496
     - 433.9
     - -396.8
   * - ff_hot
     - 191.5 / 192.3
     - 88.38 / 86.48
     - 2.193
     - 16.38
     - 54.91
     - 0.2408
     - 0.6266
     - 1.456 / 4.087
     - 635
     - -674.2
   * - sf_cold
     - 140.4 / 146.3
     - 109.4 / 109.5
     - 4.002
     - 18.11
     - 61.83
     - 0.2475
     - 0.4661
     - 2.082 / 4.261
     - 440.6
     - -575.4
   * - fs_hot
     - 141.9 / 142.5
     - 72.96 / 73.77
     - 1.097
     - 18.12
     - 63.03
     - 0.2455
     - 0.477
     - 2.04 / 4.29
     - 611.8
     - -256.8

The compensated offset at tt (1.79 mV) sits near the offset bench's 1.77 mV, and the model's
uncompensated offset (4.20 mV) above the bench's 3.51 mV. With the footer line settled early, the
pair stores 32 % of a threshold difference at ss_cold and 47 % at sf_cold, against 5 and 19 % before
group activation. The failure probability is so small because the smallest signal (73 mV, the held
zero at fs_hot) is many times the combined sigma of offset and noise. doc/model_sweep.rst gives the
same figures over supply and temperature at tt (make model-sweep, run at db923f8).

Results
-------

.. include:: results.rst

signoff prints "on the schematic" for every row of this configuration, which judges a transistor-level
macro without a Liberty view. The sense strip in it is the capacitance-only extraction of its drawn
layout wherever it appears, as each run's cells.spice shows, and the other blocks are schematics
with estimated wire loads; the power bench runs the routed sequencer as kit cells on the macro's
vdd. sense_25mv and strip_25mv are read as the macro reads, through the four column muxes of the
group to data_out, with csel opening at 13 ns, strobe high from 14 to 16 ns and the data lines
precharged to vdd. read_power is missed at 1645 uW, 1524 uW of it in the sequencer, and it stays
pending (README, Power); the analog part alone takes 121.5 uW. The own row shifter_energy is missed (0.076 pJ
against 0.05 pJ) and stays pending with its attempts.

Figures
-------

.. figure:: offset_histogram.png

   Input-referred offset of the compensated and the uncompensated latch, 40 mismatch samples at tt,
   schematic latch (offset bench of the CI run at 7bdc00f).

.. figure:: model_signal.png

   Bitline signal of a held one and zero after 5 us over supply and temperature at tt process,
   model as lines and transistor points as markers (make model-sweep, the run at db923f8).

.. figure:: read_waveforms.png

   The counted read of a one at tt under the access bench's output spread, re-simulated from its
   deck of the CI run at 7bdc00f (extracted strip).

.. figure:: power_breakdown.png

   Energy of one read at tt by supply pin, with the sequencer in kit cells (power bench of the CI
   run at 7bdc00f, extracted strip).

.. figure:: sense_strip.png

   Layout of the sense strip of one group, drawn by layout/sense_strip.py (14.4 x 45.75 um).

"""Routed sequencer netlist as a SPICE subcircuit of kit cells, with the routed wire of every net."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "spice_netlist")
SCRIPT = os.path.join(ROOT, "flow", "spice_netlist.py")


def convert(tmp_path, verilog="final.v", spef="final.spef", extra=()):
    out = tmp_path / "cells.spice"
    result = subprocess.run([sys.executable, SCRIPT, os.path.join(CASE, verilog), os.path.join(CASE, spef),
                             os.path.join(CASE, "cells.spice"), str(out), *extra],
                            capture_output=True, text=True)
    return result.returncode, out.read_text() if result.returncode == 0 else result.stderr


def lines_of(text, prefix):
    return sorted(line for line in text.splitlines() if line.startswith(prefix))


def test_cells_take_the_library_pin_order(tmp_path):
    code, text = convert(tmp_path)
    assert code == 0, text
    assert lines_of(text, "xphase") == ["xphase_0___DFF_PN0_ phase_0_ clk _001_ reset_n vdd vss sg13g2_dfrbpq_1"]
    assert "x_002_ _001_ phase_0_ vdd vss sg13g2_inv_1" in text
    # a port keeps the macro's pin name
    assert "x_003_ ready _001_ vdd vss sg13g2_inv_1" in text
    # the clock tree's dummy load has no output net
    assert "xclkload0 open_clkload0_Y clk vdd vss sg13g2_inv_1" in text


def test_assigned_port_is_tied_through_zero_volts(tmp_path):
    code, text = convert(tmp_path)
    assert code == 0, text
    assert lines_of(text, "valias") == ["valias0 oc0 bias0 0"]


def test_subcircuit_pins_follow_the_macro(tmp_path):
    code, text = convert(tmp_path)
    assert code == 0, text
    header = lines_of(text, ".subckt")[0].split()
    assert header[1:6] == ["sequencer_cells", "clk", "reset_n", "enable", "write"]
    assert header[6:12] == ["addr5", "addr4", "addr3", "addr2", "addr1", "addr0"]
    assert header[-4:] == ["strobe", "ready", "vdd", "vss"]


@pytest.mark.parametrize("spef", ["final.spef", "final_ff.spef"])
def test_wire_capacitance_in_femtofarads(tmp_path, spef):
    code, text = convert(tmp_path, spef=spef)
    assert code == 0, text
    assert lines_of(text, "xwire_") == [
        "xwire__001_ _001_ vss cparasitic C=1.500f",
        "xwire_clk clk vss cparasitic C=10.000f",
        "xwire_phase_0_ phase_0_ vss cparasitic C=0.250f",
    ]


def test_output_wire_on_every_output(tmp_path):
    code, text = convert(tmp_path, extra=["--output-wire", "2.7e-15"])
    assert code == 0, text
    outputs = lines_of(text, "xwire_out_")
    assert len(outputs) == 16 + 10 * 4 + 1 + 4 + 2
    assert "xwire_out_ready ready vss cparasitic C=2.700f" in outputs
    assert not any(line.startswith("xwire_out_clk") for line in outputs)


def test_spef_without_nets_fails(tmp_path):
    code, message = convert(tmp_path, spef="garbled.spef")
    assert code != 0
    assert "D_NET" in message


def convert_edited(tmp_path, old, new):
    """The case's netlist with one edit, converted."""
    verilog = tmp_path / "edited.v"
    text = open(os.path.join(CASE, "final.v")).read()
    assert old in text
    verilog.write_text(text.replace(old, new))
    return convert(tmp_path, verilog=str(verilog))


def test_unknown_cell_fails(tmp_path):
    code, message = convert_edited(tmp_path, "sg13g2_inv_1 _002_", "sg13g2_nokit_1 _002_")
    assert code != 0
    assert "sg13g2_nokit_1" in message


def test_unconnected_input_fails(tmp_path):
    code, message = convert_edited(tmp_path, "    .D(_001_),\n", "")
    assert code != 0
    assert "pin D" in message

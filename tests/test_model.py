import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import equations  # noqa: E402
import netlist  # noqa: E402

# WORKED EXAMPLE
# "A Threshold Difference Compensating Sense Amplifier for High Density Dynamic MOS RAM's", the
# section on the compensating amplifier: C_S, C_N and C_B of 40, 50 and 250 fF give a sensitivity of
# 2.25 times the threshold difference compensated and 8.5 times conventional.
C_S, C_N, C_B = 40e-15, 50e-15, 250e-15


def test_compensated_sensitivity_of_the_paper():
    assert equations.compensated_sensitivity(C_N, C_S) == pytest.approx(2.25)


def test_conventional_sensitivity_of_the_paper():
    assert equations.conventional_sensitivity(C_B, C_N, C_S) == pytest.approx(8.5)


def test_offsets_referred_to_the_bitline():
    k = equations.charge_ratio(C_S, C_B)
    sigma = 0.010
    assert equations.redistribution_offset(k, C_N, C_S, sigma) == pytest.approx(2.25 * sigma * 40 / 290)
    assert equations.uncompensated_offset(k, C_B, C_N, C_S, sigma) == pytest.approx(8.5 * sigma * 40 / 290)


# STORED THRESHOLD DIFFERENCE
def test_stored_fraction_of_opposite_shifts():
    assert equations.stored_fraction(0.0058, 0.010) == pytest.approx(0.58)
    assert equations.stored_fraction(-0.0058, 0.010) == pytest.approx(-0.58)


def test_unstored_part_is_the_compensated_offset():
    assert equations.compensated_offset(0.58, 0.0039) == pytest.approx(0.42 * 0.0039)
    assert equations.compensated_offset(1.0, 0.0039) == 0.0
    assert equations.compensated_offset(0.0, 0.0039) == pytest.approx(0.0039)


def test_storing_too_much_leaves_the_same_offset_as_too_little():
    assert equations.compensated_offset(1.2, 0.0039) == pytest.approx(equations.compensated_offset(0.8, 0.0039))


# SIGNAL
def test_transfer_fit_recovers_ratio_and_coupling():
    k, coupling = 0.26, 0.002
    high, low = 0.57, -0.39
    fit = equations.transfer_fit(high, k * high + coupling, low, k * low + coupling)
    assert fit == pytest.approx((k, coupling))


def test_signal_of_a_cell_at_the_reference_is_the_coupling():
    assert equations.bitline_signal(0.26, 0.51, 0.51, 0.003) == pytest.approx(0.003)


def test_capacitance_from_a_step():
    assert equations.capacitance_from_step(1.8e-15, 0.1) == pytest.approx(18e-15)
    with pytest.raises(ValueError):
        equations.capacitance_from_step(1.8e-15, -0.1)


# MISMATCH AND NOISE
def test_pelgrom_pair_sigma():
    assert equations.pelgrom_sigma(0.0039, 2.0, 1.0) == pytest.approx(0.0039)
    assert equations.pelgrom_sigma(0.0039, 0.5, 1.0) == pytest.approx(0.0078)


def test_kt_over_c_of_one_picofarad():
    assert equations.kt_over_c(27.0, 1e-12) == pytest.approx(64.4e-6, rel=1e-3)


def test_gaussian_tail():
    assert equations.log10_tail(3.0, 1.0) == pytest.approx(-2.8697, abs=1e-3)
    assert equations.log10_tail(6.0, 1.0) == pytest.approx(-9.0059, abs=1e-3)


def test_gaussian_tail_past_the_underflow_is_continuous():
    assert equations.log10_tail(37.5, 1.0) == pytest.approx(equations.log10_tail(37.0, 1.0) - 8.1, abs=0.2)
    assert equations.log10_tail(50.0, 1.0) < equations.log10_tail(40.0, 1.0)


# NETLIST
def test_driver_size_from_a_latch(tmp_path):
    path = tmp_path / "latch.spice"
    path.write_text(".subckt comp_latch iso oc fg sepb bl blb san sap vdd vss\n"
                    "XMN1 d1 bl san vss sg13_lv_nmos w=2u l=1u ng=1 m=1\n"
                    "XMN2 d2 blb san vss sg13_lv_nmos w=2u l=1u ng=1 m=1\n"
                    "XMF san fg vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1\n.ends\n")
    assert netlist.driver_size(str(path)) == (2.0, 1.0)


def test_no_driver_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(netlist.NetlistError):
        netlist.driver_size(str(path))


# LATCH COPY
LATCH = (".subckt comp_latch iso oc fg sepb bl blb san sap vdd vss\n"
         "XMN1 d1 bl san vss sg13_lv_nmos w=2u l=1u ng=1 m=1\n"
         "XMN2 d2 blb san vss sg13_lv_nmos w=2u l=1u ng=1 m=1\n"
         "XMO1 d1 oc bl vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1\n.ends\n")


def test_shifted_latch_takes_one_gate_off_its_line(tmp_path):
    path = tmp_path / "latch.spice"
    path.write_text(LATCH)
    assert netlist.shifted_latch(str(path)) == [
        ".subckt shifted_latch iso oc fg sepb bl blb san sap vdd vss driver_gate",
        "XMN1 d1 driver_gate san vss sg13_lv_nmos w=2u l=1u ng=1 m=1",
        "XMN2 d2 blb san vss sg13_lv_nmos w=2u l=1u ng=1 m=1",
        "XMO1 d1 oc bl vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1",
        ".ends shifted_latch"]


@pytest.mark.parametrize("text", [
    LATCH.replace("XMN1", "XMN3"),
    LATCH.replace(".ends", "XMN1 d3 bl san vss sg13_lv_nmos w=2u l=1u ng=1 m=1\n.ends"),
    LATCH.replace("XMN2 d2 blb", "XMN2 d2 bl"),
    LATCH.replace("comp_latch", "other_latch"),
])
def test_shifted_latch_needs_one_driver_pair(tmp_path, text):
    path = tmp_path / "latch.spice"
    path.write_text(text)
    with pytest.raises(netlist.NetlistError):
        netlist.shifted_latch(str(path))

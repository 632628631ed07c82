import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import waveforms  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def bitlines():
    return waveforms.read_table(os.path.join(CASES, "model_bitlines.txt"), ["v(bl)", "v(blb)"])


# BITLINE SIGNAL
# bl rises 100 mV and blb falls 20 mV between 10 and 12 ns, so the pair opens by 120 mV from 10 mV.
def test_level_between_samples():
    assert waveforms.value_at(bitlines(), "v(bl)", 10.5e-9) == pytest.approx(0.535, abs=1e-9)


def test_pair_signal_known_answer():
    assert waveforms.pair_signal(bitlines(), "v(bl)", "v(blb)", 10e-9, 12e-9) == pytest.approx(0.120, abs=1e-9)


def test_swapped_edges_reverse_the_sign():
    assert waveforms.pair_signal(bitlines(), "v(bl)", "v(blb)", 12e-9, 10e-9) == pytest.approx(-0.120, abs=1e-9)


def test_swapped_lines_reverse_the_sign():
    assert waveforms.pair_signal(bitlines(), "v(blb)", "v(bl)", 10e-9, 12e-9) == pytest.approx(-0.120, abs=1e-9)


def test_change_of_one_line():
    assert waveforms.change(bitlines(), "v(bl)", 10e-9, 12e-9) == pytest.approx(0.100, abs=1e-9)


def test_time_outside_the_run_fails():
    with pytest.raises(waveforms.WaveformError):
        waveforms.value_at(bitlines(), "v(bl)", 20e-9)


# NOISE
def test_white_density_integrates_to_its_band():
    table = {"frequency": np.linspace(0.0, 1e9, 101), "density": np.full(101, 1e-8)}
    assert waveforms.integrated_rms(table, "density") == pytest.approx(1e-8 * 1e9 ** 0.5, rel=1e-9)


def test_negative_density_fails():
    table = {"frequency": np.array([1.0, 2.0]), "density": np.array([1e-9, -1e-9])}
    with pytest.raises(waveforms.WaveformError):
        waveforms.integrated_rms(table, "density")


# WORST OF
@pytest.mark.parametrize("errors", [{"one": 0.012, "zero": 0.037}, {"one": 0.037, "zero": 0.012}])
def test_worst_is_the_larger_in_either_order(errors):
    assert waveforms.worst(errors)[1] == 0.037


@pytest.mark.parametrize("signals", [{"one": 0.168, "zero": 0.104}, {"one": 0.104, "zero": 0.168}])
def test_smallest_in_either_order(signals):
    assert waveforms.worst(signals, largest=False)[1] == 0.104


def test_worst_of_nothing_fails():
    with pytest.raises(waveforms.WaveformError):
        waveforms.worst({})


def test_worst_of_nan_fails():
    with pytest.raises(waveforms.WaveformError):
        waveforms.worst({"one": float("nan"), "zero": 0.1})


# BAD INPUT
def test_missing_file_fails():
    with pytest.raises(waveforms.WaveformError):
        waveforms.read_table(os.path.join(CASES, "model_absent.txt"), ["v(bl)"])


def test_missing_column_fails():
    with pytest.raises(waveforms.WaveformError):
        waveforms.read_table(os.path.join(CASES, "model_bitlines.txt"), ["v(bl)", "v(xgroup.bl0)"])


def test_garbled_value_fails():
    with pytest.raises(waveforms.WaveformError):
        waveforms.read_table(os.path.join(CASES, "model_garbled.txt"), ["v(bl)", "v(blb)"])


def test_time_running_backwards_fails():
    with pytest.raises(waveforms.WaveformError):
        waveforms.read_table(os.path.join(CASES, "model_backwards.txt"), ["v(bl)", "v(blb)"])

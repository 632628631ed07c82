import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc"))

import plots  # noqa: E402


# OFFSET
def test_offset_samples_are_read_in_order():
    folders, compensated, uncompensated = plots.offset_samples(CASES / "plots_run")
    assert [folder.name for folder in folders] == ["tt_sample_1", "tt_sample_2", "tt_sample_3"]
    assert compensated == [0.5, -1.0, 1.5]
    assert uncompensated == [2.0, -4.0, 5.0]


def test_sigma_is_the_sample_deviation():
    assert plots.sigma([0.5, -1.0, 1.5]) == pytest.approx(math.sqrt(19 / 12))


def test_repeated_measures_do_not_disturb_a_figure():
    log = CASES / "plots_run" / "spec" / "offset" / "tt_sample_1" / "run.log"
    assert plots.printed_figures(log, ["compensated_mv"]) == {"compensated_mv": 0.5}
    with pytest.raises(plots.PlotError, match="printed twice"):
        plots.printed_figures(log, ["decided"])


def test_garbled_offset_fails():
    with pytest.raises(plots.PlotError, match="compensated_mv"):
        plots.offset_samples(CASES / "plots_garbled")


def test_missing_sample_fails(tmp_path):
    shutil.copytree(CASES / "plots_run", tmp_path / "run")
    shutil.rmtree(tmp_path / "run" / "spec" / "offset" / "tt_sample_2")
    with pytest.raises(plots.PlotError, match=r"samples \[2\] missing"):
        plots.offset_samples(tmp_path / "run")


def test_missing_figure_fails(tmp_path):
    shutil.copytree(CASES / "plots_run", tmp_path / "run")
    log = tmp_path / "run" / "spec" / "offset" / "tt_sample_3" / "run.log"
    log.write_text(log.read_text().replace("uncompensated_mv", "uncompensated_run"))
    with pytest.raises(plots.PlotError, match="uncompensated_mv not printed"):
        plots.offset_samples(tmp_path / "run")


def test_missing_log_fails(tmp_path):
    shutil.copytree(CASES / "plots_run", tmp_path / "run")
    (tmp_path / "run" / "spec" / "offset" / "tt_sample_1" / "run.log").unlink()
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.offset_samples(tmp_path / "run")


# POWER
def test_energy_items():
    items, total_pj, total_uw = plots.energy_items(CASES / "plots_run" / "spec" / "power" / "tt" / "run.log")
    assert items == {
        "wl": {"vpp": 2.0, "vdd": 1.0},
        "eq": {"vpp": 1.0},
        "latch": {"vdd": 3.0},
        "mux": {"vdd": 2.5},
        "load": {"vdd": 0.5},
        "unmetered": {"vdd": 0.0},
    }
    assert total_pj == 10.0
    assert total_uw == 500.0


def test_lost_energy_item_fails():
    with pytest.raises(plots.PlotError, match="add up"):
        plots.energy_items(CASES / "plots_power_short" / "spec" / "power" / "tt" / "run.log")


def test_cell_sources():
    assert plots.netlist_source(CASES / "plots_run" / "spec" / "offset" / "tt_sample_1") == "schematic"
    assert plots.netlist_source(CASES / "plots_run" / "spec" / "power" / "tt") == (
        "sense_strip extracted by Magic, other cells schematic")


# READ WAVEFORMS
def test_wrdata_columns():
    data = plots.read_wrdata(CASES / "plots_waveforms.txt", ["wl2", "data_out"])
    assert data["time"] == [0.0, 1e-9, 2e-9]
    assert data["v(wl2)"] == [0.0, 1.2, 2.4]
    assert data["v(data_out)"] == [1.2, 1.2, 0.0]


def test_wrdata_missing_column_fails():
    with pytest.raises(plots.PlotError, match=r"no column v\(strobe\)"):
        plots.read_wrdata(CASES / "plots_waveforms.txt", ["wl2", "strobe"])


def test_wrdata_short_row_fails():
    with pytest.raises(plots.PlotError, match="fields"):
        plots.read_wrdata(CASES / "plots_waveforms_short_row.txt", ["wl2"])


def test_crossing_interpolates():
    data = plots.read_wrdata(CASES / "plots_waveforms.txt", ["wl2", "data_out"])
    assert plots.crossing(data["time"], data["v(wl2)"], 1.8, True, 0.0) == pytest.approx(1.5e-9)
    assert plots.crossing(data["time"], data["v(data_out)"], 0.6, False, 0.0) == pytest.approx(1.5e-9)
    with pytest.raises(plots.PlotError):
        plots.crossing(data["time"], data["v(wl2)"], 3.0, True, 0.0)


def test_waveform_deck_writes_after_the_transient():
    deck = ".control\nsave v(wl2)\ntran 50p 60n\nprint x\n.endc\n"
    lines = plots.waveform_deck(deck, ["wl2", "xgroup.bl0"], "waves.txt").splitlines()
    assert lines[2:5] == ["save v(wl2) v(xgroup.bl0)", "tran 50p 60n", "set wr_singlescale"]
    assert lines[6] == "wrdata waves.txt v(wl2) v(xgroup.bl0)"
    assert lines[7] == "print x"
    with pytest.raises(plots.PlotError, match="2 tran lines"):
        plots.waveform_deck(deck.replace("print x", "tran 50p 10n"), ["wl2"], "waves.txt")


# WHOLE SCRIPT
def test_missing_folder_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["plots.py", str(tmp_path / "absent"), "--out", str(tmp_path)])
    assert plots.main() == 1
    assert "no spec/" in capsys.readouterr().err


def test_run_without_access_bench_fails_after_two_plots(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["plots.py", str(CASES / "plots_run"), "--out", str(tmp_path)])
    assert plots.main() == 1
    assert "access" in capsys.readouterr().err
    for name in ["offset_histogram.png", "power_breakdown.png"]:
        assert 0 < (tmp_path / name).stat().st_size < plots.MAX_PNG_BYTES
    assert not (tmp_path / "read_waveforms.png").exists()

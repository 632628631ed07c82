import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"

# kit layer numbers, written out here so that a wrong reading of the layer file shows
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
TOPMETAL2 = (134, 0)

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def draw(path, boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, (x1, y1, x2, y2) in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def measure(path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True, cwd=ROOT)
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    return result, figures


def tie(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1, y1, x2, y2))]


def n_plus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


# LU.B
def test_tie_distance_to_far_edge(tmp_path):
    gds = draw(tmp_path / "near.gds", tie(0, 0, 1, 1) + n_plus(11, 0, 12, 1))
    result, figures = measure(gds)
    assert result.returncode == 0, result.stderr
    assert figures["lu_b_max_um"] == pytest.approx(11.0, abs=0.005)


def test_tie_distance_over_limit(tmp_path):
    gds = draw(tmp_path / "far.gds", tie(0, 0, 1, 1) + n_plus(25, 0, 26, 1))
    result, figures = measure(gds)
    assert result.returncode == 0, result.stderr
    assert figures["lu_b_max_um"] == pytest.approx(25.0, abs=0.005)
    assert figures["lu_b_max_um"] > 20


def test_tie_distance_diagonal_corner(tmp_path):
    gds = draw(tmp_path / "diagonal.gds", tie(0, 0, 1, 1) + n_plus(4, 4, 5, 5))
    _, figures = measure(gds)
    assert figures["lu_b_max_um"] == pytest.approx(32 ** 0.5, abs=0.005)


def test_nearest_of_two_ties(tmp_path):
    # the farthest point lies between the ties, not at a corner of the N+ area
    gds = draw(tmp_path / "two.gds", tie(0, 0, 1, 1) + tie(30, 0, 31, 1) + n_plus(14, 0, 18, 1))
    _, figures = measure(gds)
    assert figures["lu_b_max_um"] == pytest.approx(14.5, abs=0.005)


def test_well_areas_are_no_ties_and_no_n_plus(tmp_path):
    boxes = tie(0, 0, 1, 1) + n_plus(11, 0, 12, 1)
    boxes += tie(13, 0, 14, 1) + [(NWELL, (12.6, -1, 15, 2))]   # P+ in the well
    boxes += n_plus(40, 0, 41, 1) + [(NWELL, (39, -1, 42, 2))]  # N+ in the well
    _, figures = measure(draw(tmp_path / "well.gds", boxes))
    assert figures["lu_b_max_um"] == pytest.approx(11.0, abs=0.005)


def test_n_plus_without_tie_fails(tmp_path):
    result, figures = measure(draw(tmp_path / "untied.gds", n_plus(0, 0, 1, 1)))
    assert result.returncode != 0
    assert "lu_b_max_um" not in figures


# WIDE LINES
def beside(layer, width, gap, run, length=5.0, neighbour=0.16):
    return [(layer, (0, 0, length, width)), (layer, (0, width + gap, run, width + gap + neighbour))]


@pytest.mark.parametrize("gap, violations", [(0.20, 1), (0.23, 0)])
def test_metal1_beside_wide_line(tmp_path, gap, violations):
    _, figures = measure(draw(tmp_path / "m1.gds", beside(METAL1, 0.5, gap, 3.0)))
    assert figures["wide_space_violations"] == violations
    assert figures["wide_space_min_um"] == pytest.approx(gap, abs=0.001)


@pytest.mark.parametrize("width, violations", [(0.30, 0), (0.32, 1)])
def test_metal1_width_threshold(tmp_path, width, violations):
    _, figures = measure(draw(tmp_path / "m1w.gds", beside(METAL1, width, 0.20, 3.0)))
    assert figures["wide_space_violations"] == violations


@pytest.mark.parametrize("run, violations", [(0.9, 0), (1.2, 1)])
def test_metal1_run_threshold(tmp_path, run, violations):
    _, figures = measure(draw(tmp_path / "m1r.gds", beside(METAL1, 0.5, 0.20, run)))
    assert figures["wide_space_violations"] == violations


@pytest.mark.parametrize("gap, violations", [(0.23, 1), (0.25, 0)])
def test_metal2_beside_wide_line(tmp_path, gap, violations):
    _, figures = measure(draw(tmp_path / "m2.gds", beside(METAL2, 0.5, gap, 3.0, neighbour=0.2)))
    assert figures["wide_space_violations"] == violations


def test_metal2_width_threshold(tmp_path):
    _, figures = measure(draw(tmp_path / "m2w.gds", beside(METAL2, 0.38, 0.22, 3.0, neighbour=0.2)))
    assert figures["wide_space_violations"] == 0


@pytest.mark.parametrize("gap, violations", [(0.5, 1), (0.65, 0)])
def test_very_wide_metal1(tmp_path, gap, violations):
    _, figures = measure(draw(tmp_path / "m1f.gds", beside(METAL1, 12, gap, 12, length=12, neighbour=0.5)))
    assert figures["wide_space_violations"] == violations


@pytest.mark.parametrize("gap, violations", [(4.0, 1), (5.2, 0)])
def test_topmetal2_beside_wide_line(tmp_path, gap, violations):
    boxes = beside(TOPMETAL2, 6, gap, 55, length=60, neighbour=2)
    _, figures = measure(draw(tmp_path / "tm2.gds", boxes))
    assert figures["wide_space_violations"] == violations
    assert figures["wide_space_min_um"] == pytest.approx(gap, abs=0.001)


def test_topmetal2_short_run(tmp_path):
    boxes = beside(TOPMETAL2, 6, 4.0, 40, length=60, neighbour=2)
    _, figures = measure(draw(tmp_path / "tm2r.gds", boxes))
    assert figures["wide_space_violations"] == 0


# UNREADABLE INPUT
def test_missing_gds_fails(tmp_path):
    result, figures = measure(tmp_path / "none.gds")
    assert result.returncode != 0
    assert figures == {}


def test_unreadable_gds_fails(tmp_path):
    path = tmp_path / "broken.gds"
    path.write_bytes(b"\x00\x06\x00\x02not a stream file")
    result, figures = measure(path)
    assert result.returncode != 0
    assert figures == {}


def test_netlist_of_another_cell_fails(tmp_path):
    gds = draw(tmp_path / "cell.gds", tie(0, 0, 1, 1) + n_plus(2, 0, 3, 1))
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other a b\n.ends\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(gds), "--netlist", str(netlist)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert FIGURE.findall(result.stdout) == []
    netlist.write_text(".subckt top a b\n.ends\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(gds), "--netlist", str(netlist)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr

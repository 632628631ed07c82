import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/sequencer.sv", "tests/cases/sequencer_timing_tb.sv"]
TOP = "sequencer_timing_tb"
SUMMARY = re.compile(r"^sequencer timing: (\d+) checks, (\d+) failures$", re.MULTILINE)

# Edges of the five planned accesses plus the two idle checks after reset
MINIMUM_CHECKS = 129


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} not found on PATH")

    build = tmp_path_factory.mktemp("sequencer_timing")
    output = build / f"{TOP}.vvp"
    result = subprocess.run(
        ["iverilog", "-g2012", "-s", TOP, "-o", str(output), *SOURCES],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )
    if result.returncode != 0 or not output.is_file():
        pytest.fail(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return output


def simulate(image, *plusargs):
    result = subprocess.run(
        ["vvp", "-n", str(image), *plusargs],
        cwd=image.parent, capture_output=True, text=True, timeout=60,
    )
    log = result.stdout + result.stderr
    if result.returncode != 0:
        pytest.fail(f"vvp exited with {result.returncode}:\n{log}")

    match = SUMMARY.search(result.stdout)
    if match is None:
        pytest.fail(f"no summary line in the simulation output:\n{log}")
    mismatches = [line for line in result.stdout.splitlines() if line.startswith("mismatch:")]
    return int(match.group(1)), int(match.group(2)), mismatches


def test_timing_table(image):
    checks, failures, mismatches = simulate(image)

    assert failures == 0, "\n".join(mismatches)
    assert len(mismatches) == 0
    assert checks >= MINIMUM_CHECKS


def test_planted_late_word_line_is_caught(image):
    checks, failures, mismatches = simulate(image, "+plant_late_word_line")

    # The first word line is expected at 22 ns but rises at 20 ns
    assert failures > 0
    assert len(mismatches) == failures
    assert all(line.startswith("mismatch: wl ") for line in mismatches), "\n".join(mismatches)
    assert checks >= MINIMUM_CHECKS

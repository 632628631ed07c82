import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+) = (\d+)$", re.MULTILINE)


def run_bench(bench, folder):
    result = subprocess.run(
        ["bash", "tb/run.sh", bench],
        cwd=ROOT, capture_output=True, text=True, timeout=120,
        env={**os.environ, "SIGNOFF_DIR": str(folder)},
    )
    log = result.stdout + result.stderr
    if result.returncode != 0:
        pytest.fail(f"tb/run.sh {bench} exited with {result.returncode}:\n{log}")
    return {name: int(value) for name, value in FIGURE.findall(result.stdout)}, log


def test_logic_bench(tmp_path):
    figures, log = run_bench("logic", tmp_path)

    assert figures["failures"] == 0, log
    assert figures["checks"] >= 64


def test_reset_bench(tmp_path):
    figures, log = run_bench("reset", tmp_path)

    assert figures["unknown_outputs"] == 0, log
    assert figures["checks"] >= 64

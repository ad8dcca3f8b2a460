import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def run_logic(tree):
    result = subprocess.run(["make", "-s", "logic"], cwd=tree, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return result.stdout


def count(text, name):
    found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
    assert len(found) == 1, text
    return int(found[0])


@pytest.fixture(scope="module")
def clean_output():
    return run_logic(ROOT)


def test_every_bench_prints_its_line(clean_output):
    figures = [line for line in clean_output.splitlines() if not line.startswith("#")]
    assert len(figures) == 3
    count(clean_output, "failures")
    count(clean_output, "unknown_outputs")
    count(clean_output, "start_failures")


def test_missing_parameter_file_fails():
    result = subprocess.run(["vvp", "-n", str(ROOT / "build" / "logic.vvp")], capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "failures" not in result.stdout

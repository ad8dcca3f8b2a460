import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import bitmeas  # noqa: E402
from bitwaves import SYMBOLS, bit_wave  # noqa: E402

# symbols 0 to 5 are: 0 from idle, then the pairs 00, 01, 11, 10 and 01
LATENCIES = {0: 3.0e-9, 1: 2.0e-9, 2: 4.0e-9, 3: 2.5e-9, 4: 3.5e-9, 5: 4.5e-9}


def figures(text, tmp_path):
    wave = tmp_path / "bit.txt"
    wave.write_text(text)
    return bitmeas.measure(bitmeas.read_wave(wave))


def test_sequence_matches_the_islands():
    source = (ROOT / "tb" / "bit_islands.sv").read_text()
    bits = re.search(r"SEQUENCE = \d+'b([01]+);", source).group(1)
    assert tuple(int(bit) for bit in bits) == bitmeas.SYMBOLS == SYMBOLS


def test_each_pair_known(tmp_path):
    result = figures(bit_wave(latency=LATENCIES), tmp_path)
    assert result["errors"] == 0
    assert result["lat_first_ns"] == pytest.approx(3.0, abs=0.02)
    assert result["lat_00_ns"] == pytest.approx(2.0, abs=0.02)
    assert result["lat_01_ns"] == pytest.approx(4.5, abs=0.02)
    assert result["lat_11_ns"] == pytest.approx(2.5, abs=0.02)
    assert result["lat_10_ns"] == pytest.approx(3.5, abs=0.02)
    assert result["latency_ns"] == pytest.approx(4.5, abs=0.02)


@pytest.mark.parametrize("early,late", [(5.0e-9, 4.2e-9), (4.2e-9, 5.0e-9)])
def test_worst_of_a_repeated_pair_in_both_orders(tmp_path, early, late):
    result = figures(bit_wave(latency={2: early, 5: late}), tmp_path)
    assert result["lat_01_ns"] == pytest.approx(5.0, abs=0.02)


def test_worst_pair_is_not_the_first_symbol(tmp_path):
    result = figures(bit_wave(latency={0: 9.0e-9, 4: 6.0e-9}), tmp_path)
    assert result["lat_first_ns"] == pytest.approx(9.0, abs=0.02)
    assert result["latency_ns"] == pytest.approx(6.0, abs=0.02)


def test_latency_counts_from_presentation_not_request(tmp_path):
    result = figures(bit_wave(latency=LATENCIES, setup=1.0e-9), tmp_path)
    assert result["lat_01_ns"] == pytest.approx(4.5, abs=0.02)
    assert result["lat_00_ns"] == pytest.approx(2.0 - 0.7, abs=0.02)


def test_late_data_out_sets_a_one(tmp_path):
    result = figures(bit_wave(data_late={3: 6.0e-9}), tmp_path)
    assert result["lat_11_ns"] == pytest.approx(6.0, abs=0.02)


def test_zero_ignores_data_out(tmp_path):
    result = figures(bit_wave(latency={1: 2.0e-9}), tmp_path)
    assert result["lat_00_ns"] == pytest.approx(2.0, abs=0.02)


def test_wrong_symbol(tmp_path):
    result = figures(bit_wave(wrong={4}), tmp_path)
    assert result["errors"] == 1
    assert "latency_ns" not in result


def test_lost_symbol(tmp_path):
    assert figures(bit_wave(lost={2}), tmp_path)["errors"] >= 1


def test_extra_symbol(tmp_path):
    assert figures(bit_wave(extra={1}), tmp_path)["errors"] >= 1


def test_hang_counts_every_symbol(tmp_path):
    result = figures(bit_wave(stop=0), tmp_path)
    assert result["errors"] == len(SYMBOLS)
    assert "latency_ns" not in result


def run_script(tmp_path, text):
    wave = tmp_path / "bit.txt"
    wave.write_text(text)
    return subprocess.run([sys.executable, str(ROOT / "bench" / "bitmeas.py"), str(wave)],
                          capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    out = run_script(tmp_path, bit_wave(latency=LATENCIES))
    assert out.returncode == 0
    assert "latency_ns = 4.5" in out.stdout


def test_garbled_file_fails(tmp_path):
    lines = bit_wave().splitlines()
    lines[5] = lines[5].replace(" ", " x", 1)
    text = "\n".join(lines) + "\n"
    assert run_script(tmp_path, text).returncode != 0


def test_missing_column_fails(tmp_path):
    lines = bit_wave().splitlines()
    text = "\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n"
    assert run_script(tmp_path, text).returncode != 0


def test_missing_file_fails(tmp_path):
    out = subprocess.run([sys.executable, str(ROOT / "bench" / "bitmeas.py"), str(tmp_path / "none.txt")],
                         capture_output=True, text=True)
    assert out.returncode != 0

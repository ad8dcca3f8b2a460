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


def excursions(text, tmp_path):
    wave = tmp_path / "bit.txt"
    wave.write_text(text)
    return bitmeas.excursions(bitmeas.read_wave(wave))


def test_excursions_known(tmp_path):
    # symbols 2, 3 and 5 are ones, 0, 1 and 4 zeros
    result = excursions(bit_wave(overshoot={2: 0.3, 3: 0.1, 5: 0.05, 1: 0.2, 4: 0.45}), tmp_path)
    assert result["one_excursion_pct"] == pytest.approx(30.0, abs=0.1)
    assert result["zero_excursion_pct"] == pytest.approx(45.0, abs=0.1)


@pytest.mark.parametrize("first,second", [(0.4, 0.15), (0.15, 0.4)])
def test_excursion_worst_in_both_orders(tmp_path, first, second):
    result = excursions(bit_wave(overshoot={2: first, 5: second, 1: first, 4: second}), tmp_path)
    assert result["one_excursion_pct"] == pytest.approx(40.0, abs=0.1)
    assert result["zero_excursion_pct"] == pytest.approx(40.0, abs=0.1)


def test_excursion_in_slow_range_units(tmp_path):
    result = excursions(bit_wave(inom=12e-6, overshoot={3: 0.25, 0: 0.1}), tmp_path)
    assert result["one_excursion_pct"] == pytest.approx(25.0, abs=0.1)
    assert result["zero_excursion_pct"] == pytest.approx(10.0, abs=0.1)


def test_excursion_ignores_the_return_to_idle(tmp_path):
    # each return to idle rings 3I past idle after the request falls
    result = excursions(bit_wave(), tmp_path)
    assert result["one_excursion_pct"] == pytest.approx(0.0, abs=0.1)
    assert result["zero_excursion_pct"] == pytest.approx(0.0, abs=0.1)


def test_cycle_known(tmp_path):
    assert excursions(bit_wave(period=12e-9), tmp_path)["cycle_ns"] == pytest.approx(12.0, abs=0.02)


def test_hang_leaves_no_cycle(tmp_path):
    assert "cycle_ns" not in excursions(bit_wave(stop=3), tmp_path)


def test_zero_nominal_current_fails(tmp_path):
    assert run_script(tmp_path, bit_wave(inom=0.0)).returncode != 0


def test_missing_current_fails(tmp_path):
    lines = bit_wave().splitlines()
    text = "\n".join(" ".join(line.split()[:-2] + line.split()[-1:]) for line in lines) + "\n"
    assert run_script(tmp_path, text).returncode != 0


def run_script(tmp_path, text):
    wave = tmp_path / "bit.txt"
    wave.write_text(text)
    return subprocess.run([sys.executable, str(ROOT / "bench" / "bitmeas.py"), str(wave)],
                          capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    out = run_script(tmp_path, bit_wave(latency=LATENCIES))
    assert out.returncode == 0
    assert "latency_ns = 4.5" in out.stdout
    assert "cycle_ns = 10" in out.stdout
    assert "one_excursion_pct = 0" in out.stdout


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

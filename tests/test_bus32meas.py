import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import bus32meas  # noqa: E402
from bus32waves import WORDS, bus_wave  # noqa: E402

SCRIPT = ROOT / "bench" / "bus32meas.py"


def figures(text, tmp_path):
    wave = tmp_path / "bus32.txt"
    wave.write_text(text)
    return bus32meas.measure(bus32meas.read_wave(wave))


def run_script(tmp_path, text):
    wave = tmp_path / "bus32.txt"
    wave.write_text(text)
    return subprocess.run([sys.executable, str(SCRIPT), str(wave)], capture_output=True, text=True)


def changes(words, bit):
    levels = [word >> bit & 1 for word in words]
    return set(zip(levels, levels[1:]))


def test_case_words_are_the_bench_words():
    assert bus32meas.WORDS == WORDS


def test_islands_send_the_bench_words():
    text = (ROOT / "tb" / "bus32_islands.sv").read_text()
    digits = re.search(r"WORDS = 256'h([0-9a-fA-F_]+);", text).group(1).split("_")
    assert [int(word, 16) for word in digits] == bus32meas.WORDS


@pytest.mark.parametrize("bit", range(32))
def test_every_bit_sees_every_change(bit):
    assert changes(bus32meas.WORDS, bit) == {(0, 0), (0, 1), (1, 0), (1, 1)}


def test_no_two_bits_share_a_sequence():
    sequences = {tuple(word >> bit & 1 for word in bus32meas.WORDS) for bit in range(32)}
    assert len(sequences) == 32


def test_clean_run(tmp_path):
    result = figures(bus_wave(), tmp_path)
    assert result["errors"] == 0
    assert result["glitches"] == 0
    assert result["latency_ns"] == pytest.approx(2.0, abs=0.02)
    assert result["cycle_ns"] == pytest.approx(12.0, abs=0.02)


def test_latency_counts_from_presentation_not_request(tmp_path):
    result = figures(bus_wave(setup=1.0e-9), tmp_path)
    assert result["latency_ns"] == pytest.approx(2.0, abs=0.02)


@pytest.mark.parametrize("first,second", [(4.1e-9, 3.3e-9), (3.3e-9, 4.1e-9)])
def test_worst_word_in_both_orders(tmp_path, first, second):
    result = figures(bus_wave(latency={1: (5, first), 6: (30, second)}), tmp_path)
    assert result["latency_ns"] == pytest.approx(4.1, abs=0.02)


def test_high_bit_counts(tmp_path):
    result = figures(bus_wave(latency={3: (31, 5.0e-9)}), tmp_path)
    assert result["latency_ns"] == pytest.approx(5.0, abs=0.02)


def test_wrong_high_bit(tmp_path):
    assert figures(bus_wave(wrong={4: 1 << 31}), tmp_path)["errors"] == 1


def test_lost_word(tmp_path):
    assert figures(bus_wave(lost={2}), tmp_path)["errors"] >= 1


def test_extra_word(tmp_path):
    assert figures(bus_wave(extra={5}), tmp_path)["errors"] >= 1


def test_hang_from_start_counts_every_word(tmp_path):
    result = figures(bus_wave(stop=0), tmp_path)
    assert result["errors"] == 8
    assert "latency_ns" not in result


def test_script_prints_figures(tmp_path):
    out = run_script(tmp_path, bus_wave())
    assert out.returncode == 0
    assert "errors = 0" in out.stdout
    assert "latency_ns = 2" in out.stdout


def test_garbled_file_fails(tmp_path):
    lines = bus_wave().splitlines()
    lines[5] = lines[5].replace("e-", "x-", 1)
    assert run_script(tmp_path, "\n".join(lines) + "\n").returncode != 0


def test_short_row_fails(tmp_path):
    lines = bus_wave().splitlines()
    lines[5] = " ".join(lines[5].split()[:-1])
    assert run_script(tmp_path, "\n".join(lines) + "\n").returncode != 0


def test_missing_bit_column_fails(tmp_path):
    rows = [line.split() for line in bus_wave().splitlines()]
    drop = rows[0].index("dq31")
    text = "\n".join(" ".join(row[:drop] + row[drop + 1:]) for row in rows) + "\n"
    assert run_script(tmp_path, text).returncode != 0


def test_empty_file_fails(tmp_path):
    assert run_script(tmp_path, "").returncode != 0


def test_missing_file_fails(tmp_path):
    out = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.txt")],
                         capture_output=True, text=True)
    assert out.returncode != 0

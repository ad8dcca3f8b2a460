import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import rangemeas  # noqa: E402
from rangewaves import GROUP, SETTLE, SYMBOLS, range_wave  # noqa: E402

PEAKS = {"to_fast": [(40e-9, 1.18), (250e-9, 0.93)], "to_slow": [(60e-9, 0.82), (300e-9, 1.04)]}


def figures(text, tmp_path):
    wave = tmp_path / "rangeswitch.txt"
    wave.write_text(text)
    return rangemeas.measure(rangemeas.read_wave(wave))


def run_script(tmp_path, text):
    wave = tmp_path / "rangeswitch.txt"
    wave.write_text(text)
    return subprocess.run([sys.executable, str(ROOT / "bench" / "rangemeas.py"), str(wave)],
                          capture_output=True, text=True)


def test_sequence_matches_the_islands():
    source = (ROOT / "tb" / "rangeswitch_islands.sv").read_text()
    bits = re.search(r"SEQUENCE = \d+'b([01]+);", source).group(1)
    group = int(re.search(r"GROUP = (\d+);", source).group(1))
    settle = float(re.search(r"T_SETTLE = ([\d.]+);", source).group(1))
    assert tuple(int(bit) for bit in bits) == rangemeas.SYMBOLS == SYMBOLS
    assert group == GROUP
    assert settle * 1e-9 == pytest.approx(SETTLE)


def test_ramp_ratios_known(tmp_path):
    result = figures(range_wave(peaks=PEAKS), tmp_path)
    assert result["errors"] == 0
    assert result["ratio_max_to_fast"] == pytest.approx(1.18, abs=1e-3)
    assert result["ratio_min_to_fast"] == pytest.approx(0.93, abs=1e-3)
    assert result["ratio_max_to_slow"] == pytest.approx(1.04, abs=1e-3)
    assert result["ratio_min_to_slow"] == pytest.approx(0.82, abs=1e-3)
    assert result["ratio_release"] == pytest.approx(1.0, abs=1e-3)
    assert result["t_settle_ns"] == pytest.approx(500.0, abs=0.5)


def test_release_ratio_read_before_a_sink_pulse(tmp_path):
    result = figures(range_wave(peaks=PEAKS, sink_dip=True), tmp_path)
    assert result["errors"] == 0
    assert result["ratio_release"] == pytest.approx(1.0, abs=1e-3)


@pytest.mark.parametrize("fast,slow", [(1.3, 1.1), (1.1, 1.3)])
def test_worst_peak_in_either_ramp(tmp_path, fast, slow):
    peaks = {"to_fast": [(50e-9, fast)], "to_slow": [(50e-9, slow)]}
    assert figures(range_wave(peaks=peaks), tmp_path)["ratio_max"] == pytest.approx(1.3, abs=1e-3)


@pytest.mark.parametrize("fast,slow", [(0.7, 0.9), (0.9, 0.7)])
def test_worst_dip_in_either_ramp(tmp_path, fast, slow):
    peaks = {"to_fast": [(50e-9, fast)], "to_slow": [(50e-9, slow)]}
    assert figures(range_wave(peaks=peaks), tmp_path)["ratio_min"] == pytest.approx(0.7, abs=1e-3)


def test_ratio_outside_the_ramps_ignored(tmp_path):
    # a spike before each edge, and a one right after the change to fast (wire at twice the threshold)
    result = figures(range_wave(peaks=PEAKS, before={"to_fast": 1.6, "to_slow": 0.4}), tmp_path)
    assert SYMBOLS[GROUP] == 1
    assert result["ratio_max"] == pytest.approx(1.18, abs=1e-3)
    assert result["ratio_min"] == pytest.approx(0.82, abs=1e-3)


def test_wrong_symbol(tmp_path):
    assert figures(range_wave(wrong={4}), tmp_path)["errors"] == 1


def test_lost_symbol(tmp_path):
    assert figures(range_wave(lost={3}), tmp_path)["errors"] >= 1


def test_extra_symbol(tmp_path):
    assert figures(range_wave(extra={6}), tmp_path)["errors"] >= 1


def test_done_before_release_ignored(tmp_path):
    assert figures(range_wave(early_done=200e-9), tmp_path)["errors"] == 0


def test_done_held_through_release_counts(tmp_path):
    assert figures(range_wave(early_done=200e-9, held_done=True), tmp_path)["errors"] >= 1


def test_hang_after_the_change_to_fast(tmp_path):
    result = figures(range_wave(peaks=PEAKS, stop=GROUP + 1), tmp_path)
    assert result["errors"] == len(SYMBOLS) - GROUP - 1
    assert result["ratio_max"] == pytest.approx(1.18, abs=1e-3)
    assert "ratio_max_to_slow" not in result


def test_hang_before_any_change(tmp_path):
    result = figures(range_wave(stop=GROUP - 1), tmp_path)
    assert result["errors"] == len(SYMBOLS) - GROUP + 1
    assert "ratio_max" not in result


@pytest.mark.parametrize("sign", ["leg_sign", "wire_sign"])
def test_reversed_ammeter_fails(tmp_path, sign):
    out = run_script(tmp_path, range_wave(peaks=PEAKS, **{sign: -1.0}))
    assert out.returncode != 0
    assert "ratio" not in out.stdout


def test_script_prints_figures(tmp_path):
    out = run_script(tmp_path, range_wave(peaks=PEAKS))
    assert out.returncode == 0
    assert "errors = 0" in out.stdout
    assert "ratio_max = 1.18" in out.stdout


def test_garbled_file_fails(tmp_path):
    lines = range_wave().splitlines()
    lines[7] = lines[7].replace(" ", " x", 1)
    out = run_script(tmp_path, "\n".join(lines) + "\n")
    assert out.returncode != 0
    assert out.stdout == ""


def test_missing_leg_column_fails(tmp_path):
    lines = range_wave().splitlines()
    out = run_script(tmp_path, "\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    assert out.returncode != 0
    assert out.stdout == ""


def test_swapped_range_pins_fail(tmp_path):
    lines = range_wave().splitlines()
    header = lines[0].replace("v(range_slow)", "swap").replace("v(range_fast)", "v(range_slow)")
    out = run_script(tmp_path, "\n".join([header.replace("swap", "v(range_fast)")] + lines[1:]) + "\n")
    assert out.returncode != 0
    assert out.stdout == ""


def test_missing_file_fails(tmp_path):
    out = subprocess.run([sys.executable, str(ROOT / "bench" / "rangemeas.py"), str(tmp_path / "none.txt")],
                         capture_output=True, text=True)
    assert out.returncode != 0

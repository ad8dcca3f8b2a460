import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import couplemeas  # noqa: E402
from linkmeas import MeasureError  # noqa: E402

VRX = 1.2
STEP = 50e-12
START = 30e-9
PERIOD = 18e-9


def pulse(when, width, height):
    return lambda t: height if when <= t < when + width else 0.0


def coupling_wave(pulses=8, glitches=(), dip=0.02, end=200e-9, names=("time", "v(vrx)", "v(rq3)", "v(dq3)", "w3_local", "v(agg_tx)")):
    """glitches: (trace, when, width, height) added to rq3 or dq3; the input node dips by dip after each aggressor edge."""
    edges = [START + k * PERIOD / 2 for k in range(2 * pulses)]
    rows = [" ".join(names)]
    for index in range(int(end / STEP) + 1):
        t = index * STEP
        aggressor = VRX if any(START + k * PERIOD <= t < START + (k + 0.5) * PERIOD for k in range(pulses)) else 0.0
        outputs = {"rq3": 0.0, "dq3": 0.0}
        for trace, when, width, height in glitches:
            outputs[trace] += pulse(when, width, height)(t)
        wire = 0.6 - sum(dip for when in edges if when <= t < when + 1e-9)
        values = (t, VRX, outputs["rq3"], outputs["dq3"], wire, aggressor)
        rows.append(" ".join(f"{value:.6e}" for value in values))
    return "\n".join(rows) + "\n"


def figures(text, tmp_path):
    wave = tmp_path / "coupling.txt"
    wave.write_text(text)
    return couplemeas.measure(couplemeas.read_wave(wave))


def test_quiet_bit(tmp_path):
    result = figures(coupling_wave(), tmp_path)
    assert result["false_edges"] == 0
    assert result["wire_swing_mv"] == pytest.approx(20.0, abs=0.1)


@pytest.mark.parametrize("trace", ["rq3", "dq3"])
def test_one_glitch_is_two_edges(tmp_path, trace):
    result = figures(coupling_wave(glitches=[(trace, 50e-9, 1e-9, VRX)]), tmp_path)
    assert result["false_edges"] == 2


def test_glitches_on_both_outputs_add(tmp_path):
    glitches = [("rq3", 50e-9, 1e-9, VRX), ("dq3", 90e-9, 1e-9, VRX), ("rq3", 120e-9, 1e-9, VRX)]
    assert figures(coupling_wave(glitches=glitches), tmp_path)["false_edges"] == 6


def test_bit_left_high_counts_one_edge(tmp_path):
    assert figures(coupling_wave(glitches=[("rq3", 60e-9, 1.0, VRX)]), tmp_path)["false_edges"] == 1


def test_ripple_inside_the_hysteresis_is_not_an_edge(tmp_path):
    assert figures(coupling_wave(glitches=[("rq3", 60e-9, 1e-9, 0.55 * VRX)]), tmp_path)["false_edges"] == 0


def test_glitch_before_the_far_end_crosses_counts(tmp_path):
    assert figures(coupling_wave(glitches=[("rq3", START - 1e-9, 2e-9, VRX)]), tmp_path)["false_edges"] == 2


def test_settling_before_the_aggressor_is_not_counted(tmp_path):
    assert figures(coupling_wave(glitches=[("dq3", 5e-9, 2e-9, VRX)]), tmp_path)["false_edges"] == 0


@pytest.mark.parametrize("pulses", [0, 7, 9])
def test_wrong_aggressor_count_fails(tmp_path, pulses):
    with pytest.raises(MeasureError, match="aggressor"):
        figures(coupling_wave(pulses=pulses), tmp_path)


def test_bit_not_idle_fails(tmp_path):
    with pytest.raises(MeasureError, match="idle"):
        figures(coupling_wave(glitches=[("rq3", 20e-9, 1.0, VRX)]), tmp_path)


def test_missing_column_fails(tmp_path):
    names = ("time", "v(vrx)", "v(rq3)", "v(dq3)", "w3_local", "v(agg)")
    with pytest.raises(MeasureError, match="agg_tx"):
        figures(coupling_wave(names=names), tmp_path)


def test_input_node_against_the_ideal_ground_fails(tmp_path):
    names = ("time", "v(vrx)", "v(rq3)", "v(dq3)", "v(w3)", "v(agg_tx)")
    with pytest.raises(MeasureError, match="w3_local"):
        figures(coupling_wave(names=names), tmp_path)


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("1.200000e+00", "1.2e+0x", 1),
    lambda text: "\n".join(line.rsplit(" ", 1)[0] if k == 40 else line for k, line in enumerate(text.splitlines())),
    lambda text: text.splitlines()[0] + "\n",
    lambda text: "",
])
def test_garbled_file_fails(tmp_path, damage):
    with pytest.raises(MeasureError):
        figures(damage(coupling_wave()), tmp_path)


def test_script_prints_no_figure_without_a_file(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "bench" / "couplemeas.py"), str(tmp_path / "none.txt")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "false_edges" not in result.stdout


def test_script_prints_the_figures(tmp_path):
    wave = tmp_path / "coupling.txt"
    wave.write_text(coupling_wave(glitches=[("dq3", 50e-9, 1e-9, VRX)]))
    result = subprocess.run([sys.executable, str(ROOT / "bench" / "couplemeas.py"), str(wave)],
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert "false_edges = 2" in result.stdout

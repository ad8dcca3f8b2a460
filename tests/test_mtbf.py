import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import mtbf  # noqa: E402
import mtbflog  # noqa: E402

# boundary, t0, tau, nominal clock-to-Q, in s
SLOW = (40e-12, -360e-12, 25e-12, 260e-12)
FAST = (35e-12, -300e-12, 22e-12, 240e-12)


def test_fit_gives_tau_and_t0():
    runs = mtbf.parse(mtbflog.log([SLOW, FAST]))
    t0, tau = mtbf.fit(runs[0]["points"])
    assert tau == pytest.approx(25e-12, rel=1e-3)
    assert t0 == pytest.approx(-360e-12, abs=0.05e-12)


def test_known_mtbf():
    runs = mtbf.parse(mtbflog.log([SLOW, SLOW]))
    figures = mtbf.synchroniser(runs[0]["boundary"], runs[0]["points"])
    assert figures["clk_to_q"] == pytest.approx(260e-12, rel=1e-6)
    # 1.1 x 260 ps = 286 ps lies between 315.12 ps at 3 ps and 282.98 ps at 10 ps past the
    # boundary, 0.906 of the way in ln(delta), so 8.93 ps past the 40 ps boundary
    assert figures["setup"] == pytest.approx(48.93e-12, abs=0.02e-12)
    window = 2 * math.exp((-360 - 260) / 25)
    resolution = 2000e-12 - 260e-12 - 48.93e-12
    expected = math.exp(resolution / 25e-12) / (window * 500e6 * 2 / 11.60e-9)
    assert figures["window"] == pytest.approx(window, rel=1e-3)
    assert figures["mtbf"] == pytest.approx(expected, rel=0.01)
    assert "tau_ps = 25.000" in mtbf.report(figures)


@pytest.mark.parametrize("order", [(SLOW, FAST), (FAST, SLOW)])
def test_worst_level_is_taken_in_either_order(order):
    figures = mtbf.worst(mtbf.parse(mtbflog.log(order)))
    assert figures["tau"] == pytest.approx(25e-12, rel=1e-3)


def test_missing_point_fails():
    text = mtbflog.log([SLOW, FAST])
    lines = [line for line in text.splitlines() if not line.startswith("point level=1 delta=1e-14 ")]
    with pytest.raises(mtbf.MeasureError, match="no point"):
        mtbf.parse("\n".join(lines))


def test_garbled_value_fails():
    text = mtbflog.log([SLOW, FAST]).replace("delta=1e-13 qend=1 clk_to_q=", "delta=1e-13 qend=1 clk_to_q=x", 1)
    with pytest.raises(mtbf.MeasureError, match="not a number"):
        mtbf.parse(text)


def test_unresolved_point_fails():
    text = mtbflog.log([SLOW, FAST]).replace("delta=1e-15 qend=1", "delta=1e-15 qend=0", 1)
    with pytest.raises(mtbf.MeasureError, match="did not take"):
        mtbf.parse(text)


def test_missing_boundary_fails():
    text = "\n".join(line for line in mtbflog.log([SLOW, FAST]).splitlines() if not line.startswith("boundary level=0"))
    with pytest.raises(mtbf.MeasureError, match="no boundary"):
        mtbf.parse(text)


def test_bad_bracket_fails():
    text = mtbflog.log([SLOW, FAST]).replace("bracket level=1 early=1 late=0", "bracket level=1 early=1 late=1")
    with pytest.raises(mtbf.MeasureError, match="bracket"):
        mtbf.parse(text)


def test_empty_output_fails():
    with pytest.raises(mtbf.MeasureError):
        mtbf.parse("")


def test_flat_delay_fails():
    runs = mtbf.parse(mtbflog.log([SLOW, FAST]))
    flat = {delta: 260e-12 for delta in runs[0]["points"]}
    with pytest.raises(mtbf.MeasureError, match="does not grow"):
        mtbf.fit(flat)

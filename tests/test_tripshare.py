import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

import tripshare  # noqa: E402

NETLIST = """
.subckt tl_dmir w ref ca cb pa pb vrx vss
xin1 w w vss vss sg13_lv_nmos w=10u l=1u ng=2
xin2 w w vss vss sg13_lv_nmos w=10u l=1u ng=2
xin3 w w vss vss sg13_lv_nmos w=10u l=1u ng=2
xin4 w w vss vss sg13_lv_nmos w=10u l=1u ng=2
xcb1 cb w vss vss sg13_lv_nmos w=10u l=1u ng=2
xpb1 pb ref vrx vrx sg13_lv_pmos w=16u l=4u ng=2
.ends
.subckt tl_rxbias wbias vcn
xgcn vcn vcn cn vss sg13_lv_nmos w=1.25u l=0.5u ng=1
.ends
"""


def units(count, w, l, kind):
    return [{"name": f"x{k}", "kind": kind, "nets": set(), "w": w, "l": l} for k in range(count)]


def flat(figures, tag, low, high):
    """Up and down trips of one perturbation: low and high are the trips' slopes per unit step."""
    parameter = tag.split("_")[1]
    step = tripshare.STEP[parameter]
    figures[f"{tag}_up_low"] = 0.5 + low * step
    figures[f"{tag}_down_low"] = 0.5 - low * step
    figures[f"{tag}_up_high"] = 1.5 + high * step
    figures[f"{tag}_down_high"] = 1.5 - high * step


def known_case():
    # four 10 um2 nmos units at 10 /V on the 1.5I trip: 10 * 3.9 mV / sqrt(10) / sqrt(4) = 0.617 % of I
    # one 64 um2 pmos unit at -20 /V on the 1.5I trip: 20 * 2.2 mV / 8 = 0.55 % of I
    chosen = [("input", "xdec.xmir", units(4, 10e-6, 1e-6, "nmos")),
              ("source", "xdec.xmir", units(1, 16e-6, 4e-6, "pmos"))]
    figures = {"nominal_low": 0.5, "nominal_high": 1.5}
    for index, parameter in tripshare.perturbations(chosen):
        low, high = 0.0, 0.0
        if parameter == "delvto":
            high = 10.0 if index == 0 else -20.0
        flat(figures, f"g{index}_{parameter}", low, high)
    return chosen, figures


def test_known_shares_and_root_sum():
    chosen, figures = known_case()
    nominal, rows, totals = tripshare.table(chosen, figures)
    assert nominal == (0.5, 1.5)
    shares = {row[0]: row[6] for row in rows}
    assert shares["input"][1] == pytest.approx(10 * 3.9e-3 / math.sqrt(10) / 2 * 100, rel=1e-6)
    assert shares["source"][1] == pytest.approx(20 * 2.2e-3 / 8 * 100, rel=1e-6)
    assert shares["input"][0] == pytest.approx(0.0, abs=1e-9)
    assert totals[1] == pytest.approx(math.hypot(0.6166, 0.55), rel=1e-3)


def test_sensitivity_keeps_its_sign():
    chosen, figures = known_case()
    rows = {row[0]: row for row in tripshare.table(chosen, figures)[1]}
    assert rows["input"][4] == pytest.approx(1.0)
    assert rows["source"][4] == pytest.approx(-2.0)


def test_short_units_get_a_length_term():
    assert tripshare.parameters_of(units(1, 1.25e-6, 0.5e-6, "nmos")) == ["delvto", "factuo", "l", "w"]
    assert tripshare.parameters_of(units(1, 16e-6, 4e-6, "pmos")) == ["delvto", "factuo"]


def test_missing_figure_fails():
    chosen, figures = known_case()
    del figures["g1_delvto_down_high"]
    with pytest.raises(KeyError):
        tripshare.table(chosen, figures)


def test_groups_pick_units_by_drain_and_name():
    chosen = {label: found for label, _, found in tripshare.groups(NETLIST)}
    assert len(chosen["input diode"]) == 4
    assert len(chosen["copy B"]) == 1
    assert chosen["source B"][0]["kind"] == "pmos"
    assert chosen["copy cascode replica"][0]["l"] == pytest.approx(0.5e-6)
    assert "copy A" not in chosen


def test_garbled_size_fails():
    with pytest.raises(AttributeError):
        tripshare.groups(NETLIST.replace("w=10u l=1u", "w=ten l=1u", 1))

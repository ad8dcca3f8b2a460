import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import buscap  # noqa: E402

KIT_RULES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech"

NOMINAL = """\
variants ()
# metal3
 defaultsidewall    allm3 metal3 37.679 -0.045
 defaultareacap     allm3 metal3 11.994
# metal3->metal2
 defaultoverlap     allm3 metal3 allm2 metal2 67.225
 defaultsideoverlap allm3 metal3 allm2 metal2 49.537
 defaultsideoverlap allm2 metal2 allm3 metal3 36.907
# metal4->metal3
 defaultoverlap     allm4 metal4 allm3 metal3 67.225
 defaultsideoverlap allm4 metal4 allm3 metal3 49.537
 defaultsideoverlap allm3 metal3 allm4 metal4 40.019
variants (hrhc),(lrhc)
 defaultsidewall    allm3 metal3 41.742 -0.044
"""


def plates_only(area_metal2=60.0, area_metal4=40.0):
    return {"area_metal2": area_metal2, "area_metal4": area_metal4, "fringe_metal2": 0.0,
            "fringe_metal4": 0.0, "sidewall": 0.0, "sidewall_offset": 0.0}


def test_plates_only_by_hand():
    # 2 um wide between planes of 60 and 40 aF/um^2: 200 aF/um
    bus = {"width": 2.0, "shield": 0.2, "spacing": 1.0}
    assert buscap.ground_capacitance(plates_only(), bus) == pytest.approx(200.0, rel=1e-9)


def test_sidewall_only_by_hand():
    # two walls at 1.0 um with coefficient 30 aF and offset -0.25 um: 2 x 40 aF/um
    kit = plates_only(0.0, 0.0) | {"sidewall": 30.0, "sidewall_offset": -0.25}
    bus = {"width": 0.4, "shield": 0.2, "spacing": 1.0}
    assert buscap.ground_capacitance(kit, bus) == pytest.approx(80.0, rel=1e-9)


def test_bus_by_hand():
    # 0.4 x 134.45 + 2 x (89.556 x 0.4475 + 37.679 / 0.585)
    assert buscap.ground_capacitance() == pytest.approx(262.7, abs=0.5)
    # 37.679 / 1.615 x exp(-pi 0.4 / 0.54)
    assert buscap.residual_coupling() == pytest.approx(2.28, abs=0.02)


def test_fringe_grows_towards_the_unshielded_value():
    assert buscap.fringe_kept(67.225, 0.63) == pytest.approx(0.4475, abs=1e-3)
    assert buscap.fringe_kept(67.225, 1e3) == pytest.approx(1.0, abs=1e-3)


def test_shield_screens_more_when_wider():
    wide = dict(buscap.BUS, shield=0.8)
    assert buscap.screening(wide) < buscap.screening() < 1.0


def test_typed_figures_are_the_kit_rules():
    assert buscap.read_magic_metal3(NOMINAL) == buscap.KIT_METAL3


@pytest.mark.skipif(not KIT_RULES.is_file(), reason="no PDK on this machine")
def test_typed_figures_match_the_installed_kit():
    assert buscap.read_magic_metal3(KIT_RULES.read_text()) == buscap.KIT_METAL3


@pytest.mark.parametrize("name", sorted(buscap.KIT_METAL3))
def test_missing_coefficient(name):
    kit = dict(buscap.KIT_METAL3)
    del kit[name]
    with pytest.raises(ValueError, match=name):
        buscap.ground_capacitance(kit)


@pytest.mark.parametrize("value", ["67.2", None, math.nan, math.inf, -1.0, True])
def test_garbled_coefficient(value):
    kit = dict(buscap.KIT_METAL3, area_metal2=value)
    with pytest.raises(ValueError):
        buscap.ground_capacitance(kit)


@pytest.mark.parametrize("bus", [{"width": 0.4, "spacing": 0.63}, {"width": 0.4, "shield": 0.2, "spacing": "x"}])
def test_garbled_bus(bus):
    with pytest.raises(ValueError):
        buscap.residual_coupling(bus=bus)


def test_spacing_inside_the_fit():
    with pytest.raises(ValueError):
        buscap.ground_capacitance(bus={"width": 0.4, "shield": 0.2, "spacing": 0.04})


@pytest.mark.parametrize("gap", [0, -0.5, math.nan, "0.54"])
def test_garbled_gap(gap):
    with pytest.raises(ValueError):
        buscap.screening(gap=gap)


@pytest.mark.parametrize("text", [
    NOMINAL.replace(" defaultsideoverlap allm3 metal3 allm4 metal4 40.019\n", ""),
    NOMINAL.replace("67.225\n defaultsideoverlap allm3", "6x.225\n defaultsideoverlap allm3"),
    NOMINAL.replace("variants ()", "variants (lvs)"),
    NOMINAL.replace("37.679 -0.045\n", "37.679 -0.045\n defaultsidewall    allm3 metal3 38.0 -0.045\n"),
    "",
])
def test_garbled_kit_rules(text):
    with pytest.raises(ValueError):
        buscap.read_magic_metal3(text)


def test_script_fails_on_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "bench" / "buscap.py"), str(tmp_path / "none.tech")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""


def test_script_prints_figures():
    result = subprocess.run([sys.executable, str(ROOT / "bench" / "buscap.py")], capture_output=True, text=True)
    assert result.returncode == 0
    assert "ground_ff_per_mm = 262.7" in result.stdout
    assert "coupling_ff_per_mm = 2.28" in result.stdout

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import figures  # noqa: E402
from figurerun import write_run  # noqa: E402

ROWS = {
    "latency_fast": {"name": "latency_fast", "max": 6, "unit": "ns"},
    "flow_setup_slack": {"name": "flow_setup_slack", "min": 0, "unit": "ns"},
    "threshold_low_window": {"name": "threshold_low_window", "min": 40, "max": 60, "unit": "% of I"},
}


def values_file(tmp_path, entries):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(f'{r},"{w}",{v},x,schematic\n' for r, w, v in entries))
    return path


def test_worst_is_the_greatest_under_a_maximum_in_both_orders(tmp_path):
    for order in ((2.6, 4.2), (4.2, 2.6)):
        entries = [("latency_fast", "slow_hot fast=1", order[0]), ("latency_fast", "slow_hot fast=0", order[1])]
        table = figures.worst_by_corner(values_file(tmp_path, entries), ROWS)
        row = ROWS["latency_fast"]
        assert figures.value_text(row, *table["latency_fast"]["slow_hot"], 2) == "4.20"


def test_worst_is_the_least_over_a_minimum_and_both_ends_of_a_window(tmp_path):
    entries = [("flow_setup_slack", "tt", 0.3), ("flow_setup_slack", "tt", 0.1),
               ("threshold_low_window", "slow_cold fast=1", 49.1), ("threshold_low_window", "slow_cold fast=0", 44.9)]
    table = figures.worst_by_corner(values_file(tmp_path, entries), ROWS)
    assert figures.value_text(ROWS["flow_setup_slack"], *table["flow_setup_slack"]["tt"], 2) == "0.10"
    assert figures.value_text(ROWS["threshold_low_window"], *table["threshold_low_window"]["slow_cold"], 1) == "44.9 to 49.1"


def test_corner_of_a_mismatch_row(tmp_path):
    table = figures.worst_by_corner(values_file(tmp_path, [("latency_fast", "tt fast=0, sigma of 100 samples", 1.6)]), ROWS)
    assert list(table["latency_fast"]) == ["tt"]


def test_link_tables_take_each_corner_and_range(tmp_path):
    write_run(tmp_path, latency={("slow_hot", 1): 4.19, ("slow_hot", 0): 6.06})
    timing, supply = figures.link_tables(tmp_path)
    fast = next(line for line in timing.split("   * - ")[1:] if line.startswith("latency, fast range\n"))
    slow = next(line for line in timing.split("   * - ")[1:] if line.startswith("latency, slow range\n"))
    assert fast.split("\n     - ")[3].strip() == "4.19 ns"
    assert slow.split("\n     - ")[3].strip() == "6.06 ns"
    assert "1.500 mA" in supply and "4.500 mA" in supply


def test_meas_lines_are_not_figures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("idd_tx              =  -7.5e-04 from=  0.0e+00 to=  2.4e-07\nidd_ma = 1.49\n")
    assert figures.printed(log) == {"idd_ma": 1.49}


@pytest.mark.parametrize("text", ["latency_ns = fast\n", "latency_ns = 2.6\nlatency_ns = 2.7\n"])
def test_garbled_log_fails(tmp_path, text):
    log = tmp_path / "post.log"
    log.write_text(text)
    with pytest.raises(figures.FigureError):
        figures.printed(log)


def test_missing_run_fails(tmp_path):
    write_run(tmp_path)
    for post in (tmp_path / "spec" / "link").glob("slow_cold_fast_0/post.log"):
        post.unlink()
    with pytest.raises(figures.FigureError):
        figures.link_tables(tmp_path)


def test_values_without_a_number_fail(tmp_path):
    with pytest.raises(figures.FigureError):
        figures.worst_by_corner(values_file(tmp_path, [("latency_fast", "tt fast=1", "")]), ROWS)
    with pytest.raises(figures.FigureError):
        figures.worst_by_corner(values_file(tmp_path, [("latency_fast", "tt fast=1", "n/a")]), ROWS)
    with pytest.raises(figures.FigureError):
        figures.worst_by_corner(tmp_path / "none.csv", ROWS)


def test_script_writes_and_fails(tmp_path):
    write_run(tmp_path / "run")
    output = tmp_path / "figures"
    done = subprocess.run([sys.executable, str(ROOT / "doc" / "figures.py"), str(tmp_path / "run"), "a test run", str(output)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "a test run" in (output / "link.rst").read_text()
    assert "1.27 ns" in (output / "thresholds.rst").read_text()
    assert "151.9% of I" in (output / "thresholds.rst").read_text()
    assert "| latency_fast | at most 6 ns | 2.60 |  | 4.20 |  |" in (output / "spec.md").read_text()
    startup = (output / "startup.rst").read_text()
    assert "0.85 to 1.15" in startup and "4.4 mV" in startup and "3.4 mV" in startup
    done = subprocess.run([sys.executable, str(ROOT / "doc" / "figures.py"), str(tmp_path / "none"), "x", str(output)],
                          capture_output=True, text=True)
    assert done.returncode == 1


def test_model_tables_take_each_corner_and_mode(tmp_path):
    write_run(tmp_path, model_error={("fast_cold", "slow_assist"): 6.2, ("tt", "fast_plain"): 8.1})
    parameters, comparison = figures.model_tables(tmp_path)
    rows = {line.split("\n")[0]: [cell.strip() for cell in line.split("\n     - ")[1:]]
            for line in comparison.split("   * - ")[1:]}
    assert rows["slow range, assist high"][3] == "4.00, 4.10 ns, 6.2%"
    assert rows["fast range, assist low"][0] == "3.00, 3.10 ns, 8.1%"
    assert rows["fast range, assist high"][3] == "2.00, 2.10 ns, 5.0%"
    params = {line.split("\n")[0]: [cell.strip() for cell in line.split("\n     - ")[1:]]
              for line in parameters.split("   * - ")[1:]}
    assert params["fast.idle_ua"] == ["40", "41", "42", "43"]
    assert params["slow.c_in_ff"] == ["600", "610", "620", "630"]


@pytest.mark.parametrize("damage", ["missing", "garbled", "other keys", "no error"])
def test_model_tables_fail_on_a_damaged_run(tmp_path, damage):
    write_run(tmp_path)
    folder = tmp_path / "spec" / "model" / "slow_hot"
    if damage == "missing":
        (folder / "params.txt").unlink()
    elif damage == "garbled":
        (folder / "params.txt").write_text("corner slow_hot\nfast.idle_ua 40,2\nslow.c_in_ff 600\ntemp_c 27\n")
    elif damage == "other keys":
        (folder / "params.txt").write_text("corner slow_hot\nfast.idle_ua 40\ntemp_c 27\n")
    else:
        text = (folder / "command.log").read_text()
        (folder / "command.log").write_text(text.replace("latency_error_slow_plain_pct", "latency_error_slow_pct"))
    with pytest.raises(figures.FigureError):
        figures.model_tables(tmp_path)


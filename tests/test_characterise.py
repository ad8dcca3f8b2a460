import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import characterise  # noqa: E402
from linkmeas import MeasureError, read_wave  # noqa: E402
from modelwaves import DECODE_SYMBOLS, SINK, SOURCE, ctree_wave, decode_wave  # noqa: E402

# symbols 0 to 6 are: 0 from idle, then the pairs 00, 01, 11, 10 and 01, and 1 from idle
LATENCIES = {0: 3.0e-9, 1: 2.0e-9, 2: 4.0e-9, 3: 2.5e-9, 4: 3.5e-9, 5: 4.5e-9, 6: 5.5e-9}
RELEASES = {0: 1.0e-9, 1: 1.5e-9, 2: 2.0e-9, 3: 2.5e-9, 4: 3.0e-9, 5: 1.2e-9, 6: 0.8e-9}


def wave(text, tmp_path, name="wave.txt"):
    path = tmp_path / name
    path.write_text(text)
    return read_wave(path)


def test_sequence_matches_the_island():
    source = (ROOT / "tb" / "decode_islands.sv").read_text()
    bits = source.split("SEQUENCE = 7'b")[1][:7]
    assert tuple(int(bit) for bit in bits) == characterise.SYMBOLS == DECODE_SYMBOLS


def test_decode_each_key_known(tmp_path):
    table = characterise.decode_latencies(wave(decode_wave(LATENCIES, RELEASES), tmp_path), "5")
    assert table["first0"] == pytest.approx(3.0, abs=0.02)
    assert table["00"] == pytest.approx(2.0, abs=0.02)
    assert table["01"] == pytest.approx(4.5, abs=0.02)
    assert table["11"] == pytest.approx(2.5, abs=0.02)
    assert table["10"] == pytest.approx(3.5, abs=0.02)
    assert table["first1"] == pytest.approx(5.5, abs=0.02)
    assert table["release0"] == pytest.approx(3.0, abs=0.02)
    assert table["release1"] == pytest.approx(2.5, abs=0.02)


def test_decode_short_bit_is_its_own(tmp_path):
    table = characterise.decode_latencies(wave(decode_wave(LATENCIES, RELEASES), tmp_path), "1")
    assert all(value == pytest.approx(1.0, abs=0.02) for value in table.values())


@pytest.mark.parametrize("early,late", [(5.0e-9, 4.2e-9), (4.2e-9, 5.0e-9)])
def test_decode_worst_of_a_repeated_pair_in_both_orders(tmp_path, early, late):
    table = characterise.decode_latencies(wave(decode_wave({2: early, 5: late}), tmp_path), "5")
    assert table["01"] == pytest.approx(5.0, abs=0.02)


@pytest.mark.parametrize("early,late", [(2.6e-9, 1.1e-9), (1.1e-9, 2.6e-9)])
def test_decode_worst_release_in_both_orders(tmp_path, early, late):
    table = characterise.decode_latencies(wave(decode_wave(release={2: early, 3: late}), tmp_path), "5")
    assert table["release1"] == pytest.approx(2.6, abs=0.02)


def test_decode_hung_bit_marks_what_it_never_reached(tmp_path):
    table = characterise.decode_latencies(wave(decode_wave(LATENCIES, stop=2), tmp_path), "5")
    assert table["first0"] == pytest.approx(3.0, abs=0.02)
    assert table["00"] == pytest.approx(2.0, abs=0.02)
    for key in ("01", "10", "11", "first1", "release1"):
        assert table[key] == characterise.NOT_DECODED


@pytest.mark.parametrize("index,key", [(2, "01"), (4, "10")])
def test_decode_wrong_symbol_is_not_decoded(tmp_path, index, key):
    table = characterise.decode_latencies(wave(decode_wave(LATENCIES, wrong=(index,)), tmp_path), "5")
    assert table[key] == characterise.NOT_DECODED


def test_decode_missing_column_fails(tmp_path):
    text = decode_wave().replace("rq5", "rqx")
    with pytest.raises(MeasureError):
        characterise.decode_latencies(wave(text, tmp_path), "5")


def test_ack_delays_known(tmp_path):
    delays = characterise.ack_delays(wave(ctree_wave(), tmp_path))
    assert delays["done_rise_ns"] == pytest.approx(0.3, abs=0.02)
    assert delays["done_fall_ns"] == pytest.approx(0.4, abs=0.02)
    assert delays["ack_rise_ns"] == pytest.approx(1.5, abs=0.02)
    assert delays["ack_fall_ns"] == pytest.approx(1.2, abs=0.02)


@pytest.mark.parametrize("island", [0.2e-9, -0.2e-9])
def test_ack_path_counts_from_the_later_input(tmp_path, island):
    delays = characterise.ack_delays(wave(ctree_wave(island_rise=island, island_fall=island), tmp_path))
    assert delays["ack_rise_ns"] == pytest.approx(1.5, abs=0.02)
    assert delays["ack_fall_ns"] == pytest.approx(1.2, abs=0.02)


def test_ack_delays_need_enough_handshakes(tmp_path):
    with pytest.raises(MeasureError):
        characterise.ack_delays(wave(ctree_wave(handshakes=3), tmp_path))


def test_printed_figures():
    output = "noise\ni_idle_ua = 4.01e+01\nlow_pct = 47.5\n"
    assert characterise.printed(output, ("i_idle_ua", "low_pct"), "x") == {"i_idle_ua": 40.1, "low_pct": 47.5}


@pytest.mark.parametrize("output", ["low_pct = 47.5\n", "low_pct = 1\nhigh_pct = 2\nlow_pct = 3\n",
                                    "low_pct = 1\nhigh_pct = nope\n", ""])
def test_printed_figures_missing_repeated_or_garbled_fail(output):
    with pytest.raises(MeasureError):
        characterise.printed(output, ("low_pct", "high_pct"), "x")


@pytest.mark.parametrize("model", [{"a": 11.0, "b": 20.0}, {"a": 10.0, "b": 22.0}])
def test_latency_error_is_the_worst_key_in_both_orders(model):
    assert characterise.latency_error_pct(model, {"a": 10.0, "b": 20.0}) == pytest.approx(10.0)


def test_latency_error_counts_a_short_model():
    assert characterise.latency_error_pct({"a": 5.0}, {"a": 10.0}) == pytest.approx(50.0)


def test_latency_error_missing_key_fails():
    with pytest.raises(MeasureError):
        characterise.latency_error_pct({"a": 10.0}, {"a": 10.0, "b": 20.0})


@pytest.mark.parametrize("output,code", [("Error: unknown subckt", 0), ("fine", 1),
                                         ("Error: time reversal in Icarus Shim VPI!", 0),
                                         ("doAnalyses: TRAN:  Timestep too small", 0)])
def test_simulation_faults_are_caught(output, code):
    with pytest.raises(characterise.SimulationError):
        characterise.check_simulation("deck", output, code, "deck.log")


def test_clean_simulation_passes():
    characterise.check_simulation("deck", "Note: Dynamic gmin stepping completed\nlow_pct = 47\n", 0, "deck.log")


LEVEL_KEYS = ("idle_ua", "zero_ua", "one_ua", "bias_ua", "trip_low_ua", "trip_high_ua",
              "assist_sink_ua", "assist_sink_ns", "assist_source_ua", "assist_source_ns")
LATENCY_KEYS = ("first0", "first1", "00", "01", "10", "11", "release0", "release1")


def test_parameter_file_has_every_key(tmp_path):
    levels = {name: {key: 1.0 for key in LEVEL_KEYS} for name, _, _ in characterise.RANGES}
    latencies = {name: {mode: {route: {key: 2.0 + k for k, key in enumerate(LATENCY_KEYS)} for route, _ in characterise.ROUTES}
                        for mode, _ in characterise.MODES} for name, _, _ in characterise.RANGES}
    latencies["slow"]["plain"]["1mm"]["release1"] = 7.5
    delays = {"done_rise_ns": 0.3, "done_fall_ns": 0.4, "ack_rise_ns": 1.5, "ack_fall_ns": 1.2}
    path = tmp_path / "params.txt"
    characterise.write_parameters(path, "tt", levels, latencies, delays)
    lines = [line.split() for line in path.read_text().splitlines() if line and not line.startswith("#")]
    keys = [fields[0] for fields in lines]
    assert all(len(fields) == 2 for fields in lines)
    assert len(keys) == len(set(keys)) == 1 + 2 * 10 + 2 * 2 * 2 * 8 + 4
    values = {fields[0]: fields[1] for fields in lines}
    assert values["slow.plain.1mm.release1_ns"] == "7.5" and values["slow.assist.1mm.release1_ns"] == "9"
    assert "fast.assist_sink_ns" in keys and "fast.trip_high_ua" in keys


# assist pulses

def test_assist_pulses_known(tmp_path):
    pulses = characterise.assist_pulses(wave(decode_wave(LATENCIES, RELEASES), tmp_path), "5")
    assert pulses["assist_sink_ua"] == pytest.approx(SINK[0] * 1e6, rel=1e-3)
    assert pulses["assist_sink_ns"] == pytest.approx(SINK[1] * 1e9, rel=1e-3)
    assert pulses["assist_source_ua"] == pytest.approx(SOURCE[0] * 1e6, rel=1e-3)
    assert pulses["assist_source_ns"] == pytest.approx(SOURCE[1] * 1e9, rel=1e-3)


def test_assist_pulses_of_the_short_bit_are_its_own(tmp_path):
    pulses = characterise.assist_pulses(wave(decode_wave(LATENCIES, RELEASES), tmp_path), "1")
    assert pulses == pytest.approx({"assist_sink_ua": 10.0, "assist_sink_ns": 0.5,
                                    "assist_source_ua": 10.0, "assist_source_ns": 0.5}, rel=1e-3)


# zeros are symbols 0, 1 and 4, ones 2, 3, 5 and 6
@pytest.mark.parametrize("outlier", [0, 4])
def test_assist_pulse_is_the_median_of_its_symbols(tmp_path, outlier):
    pulses = {outlier: (200e-6, 3.0e-9), 1: (90e-6, 1.6e-9), 2: (60e-6, 0.7e-9), 3: (75e-6, 1.1e-9),
              5: (74e-6, 1.05e-9), 6: (300e-6, 4.0e-9)}
    result = characterise.assist_pulses(wave(decode_wave(pulses=pulses), tmp_path), "5")
    # the width is the median charge over the median peak: zeros of 600, 144 and 120 fC, and ones
    # whose two middle pulses carry 77.7 and 82.5 fC
    assert result["assist_sink_ua"] == pytest.approx(90.0, rel=1e-3)
    assert result["assist_sink_ns"] == pytest.approx(144.0 / 90.0, rel=1e-3)
    assert result["assist_source_ua"] == pytest.approx((74.0 + 75.0) / 2, rel=1e-3)
    assert result["assist_source_ns"] == pytest.approx((77.7 + 82.5) / (74.0 + 75.0), rel=1e-3)


def test_no_assist_gives_no_pulse(tmp_path):
    pulses = characterise.assist_pulses(wave(decode_wave(assist=False), tmp_path), "5")
    assert pulses == {"assist_sink_ua": 0.0, "assist_sink_ns": 0.0, "assist_source_ua": 0.0, "assist_source_ns": 0.0}


def test_assist_pulses_missing_column_fails(tmp_path):
    text = decode_wave().replace("i(vpulse5)", "i(vpulsex)")
    with pytest.raises(MeasureError):
        characterise.assist_pulses(wave(text, tmp_path), "5")


def test_hung_bit_gives_the_pulses_it_completed(tmp_path):
    pulses = {0: (50e-6, 1.0e-9), 1: (60e-6, 1.0e-9), 4: (300e-6, 1.0e-9)}
    result = characterise.assist_pulses(wave(decode_wave(pulses=pulses, stop=4), tmp_path), "5")
    assert result["assist_sink_ua"] == pytest.approx(55.0, rel=1e-3)
    assert result["assist_source_ua"] == pytest.approx(SOURCE[0] * 1e6, rel=1e-3)
    result = characterise.assist_pulses(wave(decode_wave(stop=2), tmp_path), "5")
    assert result["assist_source_ua"] == result["assist_source_ns"] == 0.0


# decks

DECK = """title line
.include $ROOT/spice/tl_dec.spice
.param assist = 1
v1 a 0 {assist * fast}
.control
run
.endc
.end
"""


@pytest.fixture
def corner_files(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/corner/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/corner/cells.spice")


def test_deck_params_follow_the_deck_own(tmp_path, corner_files):
    lines = characterise.deck_text(DECK, {"fast": 1, "assist": 0}, tmp_path).splitlines()
    assert lines[:3] == ["title line", ".include /corner/header.spice", ".include /corner/cells.spice"]
    assert lines[3] == f".include {characterise.ROOT}/spice/tl_dec.spice"
    assert lines.index(".param assist = 1") < lines.index(".param fast=1") < lines.index(".param assist=0")
    assert lines.index(".param assist=0") + 1 == lines.index(".control")


def test_deck_without_control_takes_params_before_its_end(tmp_path, corner_files):
    text = DECK.replace(".control\nrun\n.endc\n", "")
    lines = characterise.deck_text(text, {"assist": 0}, tmp_path).splitlines()
    assert lines[-2:] == [".param assist=0", ".end"]


# comparisons with the one-bit bench

def bit_case(first, pairs):
    figures = {"lat_first_ns": first, **{f"lat_{pair}_ns": value for pair, value in zip(characterise.PAIRS, pairs)}}
    return {**figures, "latency_ns": max(pairs), "errors": 0}


# 10% and 5% errors, in both orders over the modes and in a first symbol or a pair
@pytest.mark.parametrize("fast_model,plain_model", [((5.5, 2.0), (10.0, 4.2)), ((5.25, 2.0), (10.0, 4.4)),
                                                     ((5.0, 2.1), (11.0, 4.0))])
def test_comparison_worst_over_ranges_and_modes(fast_model, plain_model):
    results = {
        ("fast", "assist"): (bit_case(5.0, (2.0, 3.0, 4.0, 2.5)), bit_case(fast_model[0], (fast_model[1], 3.0, 4.0, 2.5))),
        ("slow", "assist"): (bit_case(8.0, (6.0, 7.0, 8.0, 6.5)), bit_case(8.0, (6.0, 7.0, 8.0, 6.5))),
        ("fast", "plain"): (bit_case(10.0, (4.0, 5.0, 7.0, 4.5)), bit_case(plain_model[0], (plain_model[1], 5.0, 7.0, 4.5))),
    }
    figures = characterise.compared(results)
    assert figures["latency_error_pct"] == pytest.approx(10.0)
    assert figures["latency_error_slow_assist_pct"] == pytest.approx(0.0)
    assert sorted(figures[f"latency_error_{name}_pct"] for name in ("fast_assist", "fast_plain")) == pytest.approx([5.0, 10.0])
    assert figures["bit_latency_fast_plain_ns"] == pytest.approx(7.0)
    assert figures["bit_latency_fast_assist_ns"] == pytest.approx(4.0)
    worst = max(figures[f"latency_error_{name}_pct"] for name in ("fast_assist", "slow_assist", "fast_plain"))
    assert worst == figures["latency_error_pct"]


def test_comparison_without_one_run_leaves_out_the_worst():
    results = {
        ("fast", "assist"): (bit_case(5.0, (2.0, 3.0, 4.0, 2.5)), bit_case(5.0, (2.0, 3.0, 4.0, 2.5))),
        ("fast", "plain"): (None, None),
    }
    figures = characterise.compared(results)
    assert "latency_error_pct" not in figures
    assert figures["latency_error_fast_assist_pct"] == pytest.approx(0.0)


def test_comparison_model_missing_a_pair_fails():
    model = bit_case(5.0, (2.0, 3.0, 4.0, 2.5))
    del model["lat_10_ns"]
    with pytest.raises(MeasureError):
        characterise.compared({("fast", "assist"): (bit_case(5.0, (2.0, 3.0, 4.0, 2.5)), model)})


def test_bit_runs_compare_both_modes():
    assert set(characterise.BIT_RUNS) == {(name, mode) for name, _, _ in characterise.RANGES
                                          for mode, _ in characterise.MODES}


def test_island_programs_are_linked_into_the_run_folder(tmp_path):
    body = '.model islands d_cosim simulation="ivlng" sim_args=["$ROOT/build/bit_islands.vvp"]\n.include $ROOT/bench/route.spice\n'
    text = characterise.local_islands(body, tmp_path)
    assert 'sim_args=["bit_islands.vvp"]' in text
    assert "$ROOT/bench/route.spice" in text
    assert (tmp_path / "bit_islands.vvp").resolve() == ROOT / "build" / "bit_islands.vvp"

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import characterise  # noqa: E402
from linkmeas import MeasureError, read_wave  # noqa: E402
from modelwaves import ctree_wave  # noqa: E402
from stepwaves import encoder_wave, step_wave, transfer_wave  # noqa: E402

def wave(text, tmp_path, name="wave.txt"):
    path = tmp_path / name
    path.write_text(text)
    return read_wave(path)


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


# route constants, read and not fitted

HEADER = ".lib x mos_tt\n.temp 105\n.param vdd=1.2\n.param rroute=1.31\n.param croute=1.15\n"


def test_route_constants_follow_the_deck_and_the_corner():
    route = (ROOT / "bench" / "route.spice").read_text()
    block = characterise.route_constants(route, HEADER)
    assert block["temp_c"] == 105.0
    assert block["route_ohm_per_mm"] == pytest.approx(229 * 1.31 * (1 + 3.5e-3 * 78))
    assert block["route_ff_per_mm"] == pytest.approx(262.7 * 1.15)


@pytest.mark.parametrize("route,header", [
    (".param rsec={229*len*rroute/5}\n", HEADER),
    (None, HEADER.replace(".param croute=1.15\n", "")),
    (None, HEADER.replace(".temp 105\n", "")),
])
def test_route_constants_missing_fail(route, header):
    with pytest.raises(MeasureError):
        characterise.route_constants(route or (ROOT / "bench" / "route.spice").read_text(), header)


# node equation

def test_node_falls_as_one_over_time_at_no_drive():
    assert characterise.node_after(40e-6, 0.0, 2e-9, 80e-15) == pytest.approx(40e-6 / (1 + 1.0))


def test_node_approaches_its_drive_with_c_n_ut_over_the_drive():
    # from 40 uA towards 80 uA, the distance to the drive shrinks as exp(-t j / (C n Ut)) at first
    early = characterise.node_after(40e-6, 80e-6, 0.1e-12, 80e-15)
    assert (early - 40e-6) / 0.1e-12 == pytest.approx(40e-6 * 40e-6 / 80e-15, rel=1e-3)
    assert characterise.node_after(40e-6, 80e-6, 100e-9, 80e-15) == pytest.approx(80e-6, rel=1e-6)


def test_overdrive_charge_is_the_integral_past_the_trip():
    # at no drive from the trip: the integral of i0 / (1 + t i0 / K) less the trip current
    charge = characterise.overdrive_charge(20e-6, 0.0, 2e-9, 40e-15, 20e-6, -1.0)
    assert charge == pytest.approx(20e-6 * 2e-9 - 40e-15 * math.log(1 + 1.0), rel=1e-6)
    assert characterise.time_for_charge(20e-6, 0.0, 40e-15, 20e-6, -1.0, charge) == pytest.approx(2e-9, rel=1e-6)


@pytest.mark.parametrize("fast_first", [True, False])
def test_comparator_fit_recovers_charge_and_gate(fast_first):
    trip, charge, wanted, gate = 24e-6, 30e-15, 5e-15, 0.4e-9
    drives = [0.0, 14e-6]
    delays = [characterise.time_for_charge(trip, drive, charge, trip, -1.0, wanted) + gate for drive in drives]
    assert delays[0] < delays[1]
    if fast_first:
        fitted = characterise.comparator_fit(delays, drives, trip, charge, -1.0)
        assert fitted == pytest.approx((wanted, gate), rel=1e-3)
    else:
        # the slower edge given first has no fit with a gate of 0 or more
        fitted = characterise.comparator_fit(delays[::-1], drives[::-1], trip, charge, -1.0)
        assert fitted[1] >= 0.0 and fitted != pytest.approx((wanted, gate), rel=1e-2)


# encoder and decoder block runs

LEVELS = {"idle_ua": 40.0, "zero_ua": 0.2, "one_ua": 80.0}


def test_encoder_steps_known(tmp_path):
    text = encoder_wave(30e-9, 40e-6, 0.2e-6, 80e-6, 0.3e-9, (150e-6, 1.2e-9), (110e-6, 1.1e-9))
    found = characterise.encoder_steps(wave(text, tmp_path), 30e-9, LEVELS)
    assert found["encoder_delay_ns"] == pytest.approx(0.3, abs=0.02)
    assert found["assist_sink_ua"] == pytest.approx(150.0, rel=0.02)
    assert found["assist_sink_ns"] == pytest.approx(1.2, rel=0.02)
    assert found["assist_source_ua"] == pytest.approx(110.0, rel=0.02)
    assert found["assist_source_ns"] == pytest.approx(1.1, rel=0.02)


def test_encoder_steps_early_step_known(tmp_path):
    text = encoder_wave(30e-9, 40e-6, 0.2e-6, 80e-6, 0.3e-9, (150e-6, 1.2e-9, 450e-6, 0.2e-9),
                        (110e-6, 1.1e-9, 300e-6, 0.4e-9))
    found = characterise.encoder_steps(wave(text, tmp_path), 30e-9, LEVELS)
    for name, (current, width, early, early_width) in (("sink", (150.0, 1.2, 450.0, 0.2)),
                                                       ("source", (110.0, 1.1, 300.0, 0.4))):
        assert found[f"assist_{name}_early_ua"] == pytest.approx(early, rel=0.05)
        assert found[f"assist_{name}_early_ns"] == pytest.approx(early_width, rel=0.05)
        assert found[f"assist_{name}_ua"] == pytest.approx(current, rel=0.02)
        assert found[f"assist_{name}_ns"] == pytest.approx(width, rel=0.02)


def test_encoder_steps_flat_pulse_has_no_early_charge(tmp_path):
    text = encoder_wave(30e-9, 40e-6, 0.2e-6, 80e-6, 0.3e-9, (150e-6, 1.2e-9), (110e-6, 1.1e-9))
    found = characterise.encoder_steps(wave(text, tmp_path), 30e-9, LEVELS)
    for name, current in (("sink", 150.0), ("source", 110.0)):
        early_charge = found[f"assist_{name}_early_ua"] * found[f"assist_{name}_early_ns"]
        assert early_charge == pytest.approx(current * found[f"assist_{name}_early_ns"], rel=0.05)
        assert found[f"assist_{name}_early_ns"] < 0.05


def test_encoder_steps_without_a_pulse_fail(tmp_path):
    text = encoder_wave(30e-9, 40e-6, 0.2e-6, 80e-6, 0.3e-9, (150e-6, 1.2e-9), (0.0, 0.0))
    with pytest.raises(MeasureError):
        characterise.encoder_steps(wave(text, tmp_path), 30e-9, LEVELS)


def test_encoder_steps_missing_column_fail(tmp_path):
    text = encoder_wave(30e-9, 40e-6, 0.2e-6, 80e-6, 0.3e-9, (150e-6, 1.2e-9), (110e-6, 1.1e-9))
    with pytest.raises(MeasureError):
        characterise.encoder_steps(wave(text.replace("i(vload)", "i(vother)"), tmp_path), 30e-9, LEVELS)


def test_transfer_known(tmp_path):
    found = characterise.decoder_transfer(wave(transfer_wave(0.045), tmp_path))
    assert found["low"] == pytest.approx(0.48, abs=0.006) and found["high"] == pytest.approx(1.47, abs=0.006)
    assert found["slope_v"] == pytest.approx(0.045, rel=0.01)


def test_transfer_with_trips_on_one_side_fails(tmp_path):
    with pytest.raises(MeasureError):
        characterise.decoder_transfer(wave(transfer_wave(0.045, low=1.2), tmp_path))


COMPARATORS = {"low_fall": (2e-15, 0.7e-9), "low_rise": (1e-15, 2.0e-9),
               "high_rise": (6e-15, 0.5e-9), "high_fall": (15e-15, 1.3e-9)}


@pytest.fixture(scope="module")
def steps(tmp_path_factory):
    folder = tmp_path_factory.mktemp("steps")
    charge = 0.8e-12 * 0.047
    transfer = characterise.decoder_transfer(wave(transfer_wave(0.047), folder, "dc.txt"))
    text = step_wave(30e-9, 40e-6, charge, 0.047, COMPARATORS, low=transfer["low"], high=transfer["high"])
    return folder, transfer, text


def test_decoder_steps_known(steps):
    folder, transfer, text = steps
    found = characterise.decoder_steps(wave(text, folder), transfer, 30e-9, 40e-6, 27.0)
    assert found["c_in_ff"] == pytest.approx(800.0, rel=0.03)
    assert found["slope_factor"] == pytest.approx(0.047 / (characterise.BOLTZMANN_OVER_Q * 300.15), rel=1e-3)
    for name, (charge, gate) in COMPARATORS.items():
        assert found[f"comparator_{name}_fc"] == pytest.approx(charge * 1e15, rel=0.1, abs=0.2), name
        assert found[f"comparator_{name}_ns"] == pytest.approx(gate * 1e9, abs=0.05), name


def test_decoder_edge_that_never_came_is_not_decoded(steps, tmp_path):
    _, transfer, _ = steps
    text = step_wave(30e-9, 40e-6, 0.8e-12 * 0.047, 0.047, COMPARATORS, low=transfer["low"], high=transfer["high"],
                     missing=(7,))
    found = characterise.decoder_steps(wave(text, tmp_path), transfer, 30e-9, 40e-6, 27.0)
    assert found["comparator_high_rise_fc"] == found["comparator_high_rise_ns"] == characterise.NOT_DECODED
    assert found["comparator_low_fall_ns"] > 0


def test_decoder_steps_missing_column_fail(steps, tmp_path):
    _, transfer, text = steps
    with pytest.raises(MeasureError):
        characterise.decoder_steps(wave(text.replace("v(w)", "v(q)"), tmp_path), transfer, 30e-9, 40e-6, 27.0)


def test_parameter_file_has_every_key_once(tmp_path):
    levels = {name: {key: 1.0 + k for k, key in enumerate(characterise.RANGE_KEYS)} for name, _, _ in characterise.RANGES}
    block = {key: 2.0 for key in characterise.BLOCK_KEYS}
    path = tmp_path / "params.txt"
    characterise.write_parameters(path, "tt", levels, block)
    lines = [line.split() for line in path.read_text().splitlines() if line and not line.startswith("#")]
    keys = [fields[0] for fields in lines]
    assert all(len(fields) == 2 for fields in lines)
    assert len(keys) == len(set(keys)) == 1 + 2 * len(characterise.RANGE_KEYS) + len(characterise.BLOCK_KEYS)
    values = {fields[0]: fields[1] for fields in lines}
    assert values["slow.c_in_ff"] == "16" and values["route_ff_per_mm"] == "2"
    assert "model/characterise.py" in path.read_text().splitlines()[0]


def test_parameter_keys_match_the_model():
    source = (ROOT / "model" / "tl_params.svh").read_text()
    for key in characterise.RANGE_KEYS:
        assert f'".{key}"' in source, key
    for key in characterise.BLOCK_KEYS:
        assert f'"{key}"' in source, key

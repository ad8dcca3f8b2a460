import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import characterise  # noqa: E402
from linkmeas import MeasureError, read_wave  # noqa: E402
from modelwaves import DECODE_SYMBOLS, ctree_wave, decode_wave  # noqa: E402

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


def test_parameter_file_has_every_key(tmp_path):
    levels = {name: {key: 1.0 for key in ("idle_ua", "zero_ua", "one_ua", "bias_ua", "trip_low_ua", "trip_high_ua")}
              for name, _, _ in characterise.RANGES}
    table = {key: 2.0 for key in ("first0", "first1", "00", "01", "10", "11", "release0", "release1")}
    latencies = {name: {route: table for route, _ in characterise.ROUTES} for name, _, _ in characterise.RANGES}
    delays = {"done_rise_ns": 0.3, "done_fall_ns": 0.4, "ack_rise_ns": 1.5, "ack_fall_ns": 1.2}
    path = tmp_path / "params.txt"
    characterise.write_parameters(path, "tt", levels, latencies, delays)
    lines = [line.split() for line in path.read_text().splitlines() if line and not line.startswith("#")]
    keys = [fields[0] for fields in lines]
    assert all(len(fields) == 2 for fields in lines)
    assert len(keys) == len(set(keys)) == 1 + 2 * 6 + 2 * 2 * 8 + 4
    assert "slow.1mm.release1_ns" in keys and "fast.trip_high_ua" in keys


def test_island_programs_are_linked_into_the_run_folder(tmp_path):
    body = '.model islands d_cosim simulation="ivlng" sim_args=["$ROOT/build/bit_islands.vvp"]\n.include $ROOT/bench/route.spice\n'
    text = characterise.local_islands(body, tmp_path)
    assert 'sim_args=["bit_islands.vvp"]' in text
    assert "$ROOT/bench/route.spice" in text
    assert (tmp_path / "bit_islands.vvp").resolve() == ROOT / "build" / "bit_islands.vvp"

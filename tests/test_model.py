import itertools
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import bitmeas  # noqa: E402
from linkmeas import read_wave  # noqa: E402
MODEL = [ROOT / "model" / name for name in ("tl_tx.sv", "tl_rx.sv", "tl_rx_c_element.sv")]
PARAMS = ROOT / "tests" / "cases" / "model_params.txt"
T_SETUP = 0.3
RANGES = {1: "fast", 0: "slow"}


def read_params(path=PARAMS):
    values = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and not fields[0].startswith("#"):
            key, value = fields
            values[key] = value if key == "corner" else float(value)
    return values


VALUES = read_params()


def route(bit):
    return "5mm" if bit >= 2 else "1mm"


def latency(range_name, route_name, kind, mode="plain"):
    return VALUES[f"{range_name}.{mode}.{route_name}.{kind}_ns"]


def run(command):
    return subprocess.run([str(part) for part in command], capture_output=True, text=True, timeout=300)


def icarus(folder, name, sources, top):
    output = folder / f"{name}.vvp"
    result = run(["iverilog", "-g2012", f"-I{ROOT / 'tb'}", f"-I{ROOT / 'model'}", "-s", top, "-o", output, *sources])
    assert result.returncode == 0, result.stderr
    return output


def simulate(program, *plusargs):
    return run(["vvp", "-n", program, *plusargs])


def figures(text):
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name.strip()] = float(value)
    return found


def params_file(folder, text):
    path = folder / "params.txt"
    path.write_text(text)
    return f"+trilink_params={path}"


def replace_line(text, key, line):
    """The line of key replaced by line, or dropped when line is None."""
    lines = text.splitlines()
    index = next(k for k, old in enumerate(lines) if old.split()[:1] == [key])
    lines[index] = line
    return "\n".join(kept for kept in lines if kept is not None) + "\n"


@pytest.fixture(scope="session")
def build(tmp_path_factory):
    return tmp_path_factory.mktemp("model")


@pytest.fixture(scope="session")
def words(build):
    return icarus(build, "model_words", [ROOT / "tb" / "model_words.sv", *MODEL], "model_words")


@pytest.fixture(scope="session")
def bit(build):
    sources = [ROOT / "tb" / "model_bit.sv", ROOT / "tb" / "bit_islands.sv", *MODEL]
    return icarus(build, "model_bit", sources, "model_bit")


@pytest.fixture(scope="session")
def words_verilator(build):
    result = run([
        "verilator", "--binary", "--timing", "-j", "2", "-Wall", f"-I{ROOT / 'model'}",
        "--top-module", "model_words", "--Mdir", build / "verilator", "-o", "model_words",
        ROOT / "tb" / "model_words.sv", *MODEL,
    ])
    assert result.returncode == 0, result.stderr
    return build / "verilator" / "model_words"


# words

def test_words_pass_under_icarus(words):
    result = simulate(words, f"+trilink_params={PARAMS}")
    assert result.returncode == 0
    assert [line for line in result.stdout.splitlines() if line.startswith("failures")] == ["failures = 0"]


def test_words_pass_under_verilator(words_verilator):
    result = run([words_verilator, f"+trilink_params={PARAMS}"])
    assert result.returncode == 0
    assert [line for line in result.stdout.splitlines() if line.startswith("failures")] == ["failures = 0"]


def one_decodes_as_idle(text):
    # trip_high above the one level in both ranges
    text = replace_line(text, "fast.trip_high_ua", "fast.trip_high_ua 90.0")
    return replace_line(text, "slow.trip_high_ua", "slow.trip_high_ua 30.0")


def test_words_fail_when_a_one_decodes_as_idle(words, tmp_path):
    result = simulate(words, params_file(tmp_path, one_decodes_as_idle(PARAMS.read_text())))
    assert figures(result.stdout)["failures"] > 0


def test_words_fail_under_verilator_when_a_one_decodes_as_idle(words_verilator, tmp_path):
    result = run([words_verilator, params_file(tmp_path, one_decodes_as_idle(PARAMS.read_text()))])
    assert figures(result.stdout)["failures"] > 0


# each mode's words are sent in both ranges, so a pair missing from any one table shows
@pytest.mark.parametrize("key", ["slow.plain.5mm.01_ns", "fast.plain.1mm.10_ns", "slow.assist.1mm.11_ns",
                                 "fast.assist.5mm.00_ns"])
def test_words_fail_without_stopping_when_a_pair_did_not_decode(words, tmp_path, key):
    text = replace_line(PARAMS.read_text(), key, f"{key} -1")
    result = simulate(words, params_file(tmp_path, text))
    assert result.returncode == 0
    assert figures(result.stdout)["failures"] > 0


@pytest.mark.parametrize("key", ["fast.plain.1mm.10_ns", "slow.assist.5mm.01_ns"])
def test_words_fail_under_verilator_when_a_pair_did_not_decode(words_verilator, tmp_path, key):
    text = replace_line(PARAMS.read_text(), key, f"{key} -1")
    result = run([words_verilator, params_file(tmp_path, text)])
    assert result.returncode == 0
    assert figures(result.stdout)["failures"] > 0


# parameter file

def test_file_written_by_the_characterisation_reads(words, tmp_path):
    sys.path.insert(0, str(ROOT / "model"))
    import characterise

    levels, latencies, delays = {}, {}, {}
    for key, value in VALUES.items():
        parts = key.split(".")
        if len(parts) == 2:
            levels.setdefault(parts[0], {})[parts[1]] = value
        elif len(parts) == 4:
            latencies.setdefault(parts[0], {}).setdefault(parts[1], {}).setdefault(parts[2], {})[parts[3][:-3]] = value
        elif key != "corner":
            delays[key] = value
    path = tmp_path / "written.txt"
    characterise.write_parameters(path, "tt", levels, latencies, delays)
    assert read_params(path) == VALUES
    assert figures(simulate(words, f"+trilink_params={path}").stdout)["failures"] == 0


def test_file_with_comments_blank_lines_and_any_order_reads(words, tmp_path):
    lines = [line for line in PARAMS.read_text().splitlines() if line.strip()]
    text = "\r\n".join(["  # reordered"] + lines[::-1] + ["", " \t", "#"]) + "\r\n"
    assert figures(simulate(words, params_file(tmp_path, text)).stdout)["failures"] == 0


GARBLED = {
    "unknown key": lambda text: text + "fast.idle_ma 0.0401\n",
    "missing key": lambda text: replace_line(text, "ack_fall_ns", None),
    "missing corner": lambda text: replace_line(text, "corner", None),
    "repeated key": lambda text: text + "slow.one_ua 24.7\n",
    "repeated corner": lambda text: text + "corner ff\n",
    "no value": lambda text: replace_line(text, "fast.one_ua", "fast.one_ua"),
    "unit after the value": lambda text: replace_line(text, "fast.one_ua", "fast.one_ua 80.2u"),
    "two points": lambda text: replace_line(text, "fast.one_ua", "fast.one_ua 80.2.1"),
    "word for a number": lambda text: replace_line(text, "slow.plain.5mm.01_ns", "slow.plain.5mm.01_ns fast"),
    "bare exponent": lambda text: replace_line(text, "done_rise_ns", "done_rise_ns 3e"),
    "third field": lambda text: replace_line(text, "fast.one_ua", "fast.one_ua 80.2 uA"),
    "negative latency": lambda text: replace_line(text, "fast.assist.5mm.00_ns", "fast.assist.5mm.00_ns -4.7"),
    "zero bias": lambda text: replace_line(text, "slow.bias_ua", "slow.bias_ua 0"),
    "not decoded outside the table": lambda text: replace_line(text, "ack_rise_ns", "ack_rise_ns -1"),
    "negative latency next to the mark": lambda text: replace_line(text, "fast.plain.5mm.00_ns", "fast.plain.5mm.00_ns -1.5"),
    "key without its mode": lambda text: replace_line(text, "fast.plain.5mm.00_ns", "fast.5mm.00_ns 4.7"),
    "missing assist pulse": lambda text: replace_line(text, "slow.assist_source_ua", None),
    "negative assist width": lambda text: replace_line(text, "fast.assist_sink_ns", "fast.assist_sink_ns -0.5"),
    "negative assist current": lambda text: replace_line(text, "slow.assist_source_ua", "slow.assist_source_ua -21.7"),
}


def assert_fatal(result):
    assert result.returncode != 0
    assert "FATAL" in result.stdout.upper() + result.stderr.upper()
    assert "failures" not in result.stdout


@pytest.mark.parametrize("garble", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_file_stops_the_run(words, tmp_path, garble):
    assert_fatal(simulate(words, params_file(tmp_path, garble(PARAMS.read_text()))))


def test_garbled_file_stops_verilator(words_verilator, tmp_path):
    assert_fatal(run([words_verilator, params_file(tmp_path, GARBLED["unknown key"](PARAMS.read_text()))]))


def test_no_plusarg_stops_the_run(words):
    assert_fatal(simulate(words))


def test_missing_file_stops_the_run(words, tmp_path):
    assert_fatal(simulate(words, f"+trilink_params={tmp_path / 'absent.txt'}"))


# one-bit bench

MODES = {1: "assist", 0: "plain"}


@pytest.mark.parametrize("assist", [1, 0])
@pytest.mark.parametrize("fast", [1, 0])
def test_bit_latency_is_the_table_entry_per_pair(bit, tmp_path, fast, assist):
    name, mode = RANGES[fast], MODES[assist]
    table = {figure: latency(name, "5mm", kind, mode) for figure, kind in [
        ("lat_first_ns", "first0"), ("lat_00_ns", "00"), ("lat_01_ns", "01"), ("lat_10_ns", "10"), ("lat_11_ns", "11")]}
    assert min(abs(a - b) for a, b in itertools.combinations(table.values(), 2)) > 0.3
    other = MODES[1 - assist]
    assert min(abs(entry - latency(name, "5mm", kind, other)) for entry, kind in zip(
        table.values(), ["first0", "00", "01", "10", "11"])) > 0.3

    result = bit_figures(bit, tmp_path, f"+fast={fast}", f"+assist={assist}")
    assert result["errors"] == 0
    for figure, entry in table.items():
        assert result[figure] == pytest.approx(T_SETUP + entry, abs=1e-3), figure
    assert result["latency_ns"] == pytest.approx(T_SETUP + max(table[f"lat_{pair}_ns"] for pair in ("00", "01", "10", "11")), abs=1e-3)


def bit_figures(program, folder, *plusargs):
    wave = folder / "model_bit.txt"
    result = simulate(program, f"+trilink_params={PARAMS}", f"+wave={wave}", *plusargs)
    assert result.returncode == 0, result.stdout + result.stderr
    return bitmeas.measure(read_wave(wave))


def test_bit_without_range_stops(bit, tmp_path):
    assert_fatal(simulate(bit, f"+trilink_params={PARAMS}", "+assist=1", f"+wave={tmp_path / 'wave.txt'}"))


@pytest.mark.parametrize("assist", [None, 2])
def test_bit_without_assist_stops(bit, tmp_path, assist):
    plusargs = [] if assist is None else [f"+assist={assist}"]
    assert_fatal(simulate(bit, f"+trilink_params={PARAMS}", "+fast=1", *plusargs, f"+wave={tmp_path / 'wave.txt'}"))


def test_bit_without_wave_file_stops(bit):
    assert_fatal(simulate(bit, f"+trilink_params={PARAMS}", "+fast=1", "+assist=1"))


# stand-in receiver that answers symbol k of the one-bit bench after the given delays, so that
# the wave file's columns are checked through bench/bitmeas.py with a known answer
STUB = """`timescale 1ns / 1ps
module tl_rx #(parameter logic [3:0] LONG_ROUTE = 4'b1100) (
    input real vrx, input real vss, input real vack, input real vsack, input real w [3:0], input real wbias,
    output logic [3:0] req_out, output logic [3:0] data_out, output logic done,
    input logic rx_ack, output logic wack
);
    real req_delay [0:7];
    real data_delay [0:7];
    logic [7:0] wrong = 8'b{wrong};
    logic [7:0] lost = 8'b{lost};
    logic one;
    int count = 0;

    initial begin
{delays}
        req_out = 4'h0;
        data_out = 4'h0;
        done = 1'b0;
        wack = 1'b0;
    end

    always @(w[2]) begin
        if (w[2] < wbias || w[2] > 3.0 * wbias) begin
            one = w[2] > 3.0 * wbias;
            req_out <= #(req_delay[count]) 4'hf;
            if (one ^ wrong[count])
                data_out <= #(data_delay[count]) 4'hf;
            if (!lost[count])
                done <= #((req_delay[count] > data_delay[count] ? req_delay[count] : data_delay[count]) + 0.1) 1'b1;
            count++;
        end else begin
            req_out <= #1.0 4'h0;
            data_out <= #1.0 4'h0;
            done <= #1.1 1'b0;
        end
    end

    always @(done or rx_ack)
        if (done && rx_ack)
            wack = 1'b1;
        else if (!done && !rx_ack)
            wack = 1'b0;
endmodule
"""

# symbols 0 to 5: 0 from idle, then the pairs 00, 01, 11, 10 and 01
REQ_DELAYS = [3.0, 2.0, 4.0, 2.5, 3.5, 4.5]


def stub_bit(folder, req=REQ_DELAYS, data=None, wrong=(), lost=()):
    data = data or req
    delays = "\n".join(
        f"        req_delay[{k}] = {req[k]};\n        data_delay[{k}] = {data[k]};" for k in range(len(req)))
    flags = lambda marked: "".join("1" if k in marked else "0" for k in reversed(range(8)))
    stub = folder / "stub.sv"
    stub.write_text(STUB.replace("{delays}", delays).replace("{wrong}", flags(wrong)).replace("{lost}", flags(lost)))
    sources = [ROOT / "tb" / "model_bit.sv", ROOT / "tb" / "bit_islands.sv", MODEL[0], stub]
    program = icarus(folder, "stub_bit", sources, "model_bit")
    return bit_figures(program, folder, "+fast=1", "+assist=0")


def test_measurement_known_answer(tmp_path):
    result = stub_bit(tmp_path)
    assert result["errors"] == 0
    assert result["lat_first_ns"] == pytest.approx(3.3, abs=1e-3)
    assert result["lat_00_ns"] == pytest.approx(2.3, abs=1e-3)
    assert result["lat_01_ns"] == pytest.approx(4.8, abs=1e-3)
    assert result["lat_11_ns"] == pytest.approx(2.8, abs=1e-3)
    assert result["lat_10_ns"] == pytest.approx(3.8, abs=1e-3)
    assert result["latency_ns"] == pytest.approx(4.8, abs=1e-3)


@pytest.mark.parametrize("req,data", [(2.0, 6.0), (6.0, 2.0)])
def test_measurement_later_of_req_out_and_data_out_for_a_one(tmp_path, req, data):
    requests, datas = list(REQ_DELAYS), list(REQ_DELAYS)
    requests[3], datas[3] = req, data
    assert stub_bit(tmp_path, req=requests, data=datas)["lat_11_ns"] == pytest.approx(6.3, abs=1e-3)


def test_measurement_wrong_symbol(tmp_path):
    result = stub_bit(tmp_path, wrong={4})
    assert result["errors"] == 1
    assert "lat_10_ns" not in result


# transmitter levels

TX_PROBE = """`timescale 1ns / 1ps
module tx_probe;
    real vdd = 1.2;
    real vss = 0.0;
    real iref;
    logic range_fast;
    logic range_slow;
    logic req_in;
    logic assist = 1'b0;
    logic [3:0] data_in = 4'b0101;
    logic wack = 1'b0;
    logic ack;
    real w [3:0];
    real wbias;
    int scales [2] = '{10, 25};

    tl_tx tx (.vdd, .vss, .iref, .range_fast, .range_slow, .assist, .req_in, .data_in, .ack, .w, .wbias, .wack);

    always @(ack) $display("ack %0.4f %b", $realtime, ack);

    initial begin
        foreach (scales[k]) begin
            iref = scales[k] * 1.0e-6;
            for (int code = 0; code < 4; code++) begin
                {range_fast, range_slow} = code[1:0];
                req_in = 1'b0;
                #1 $display("idle %0d %b %g %g %g %g %g", scales[k], code[1:0], wbias, w[0], w[1], w[2], w[3]);
                req_in = 1'b1;
                #1 $display("data %0d %b %g %g %g %g %g", scales[k], code[1:0], wbias, w[0], w[1], w[2], w[3]);
            end
        end
        {range_fast, range_slow} = 2'b10;
        req_in = 1'bx;
        #1 $display("unknown %g %g %g %g %g", wbias, w[0], w[1], w[2], w[3]);
        #(100 - $realtime) wack = 1'b1;
        #10 wack = 1'b0;
        #10 $finish;
    end
endmodule
"""


@pytest.fixture(scope="session")
def tx_levels(build):
    probe = build / "tx_probe.sv"
    probe.write_text(TX_PROBE)
    result = simulate(icarus(build, "tx_probe", [probe, MODEL[0]], "tx_probe"), f"+trilink_params={PARAMS}")
    assert result.returncode == 0, result.stdout
    rows = {}
    acks = []
    for line in result.stdout.splitlines():
        fields = line.split()
        if fields[0] in ("idle", "data"):
            rows[fields[0], int(fields[1]), fields[2]] = [float(value) for value in fields[3:]]
        elif fields[0] == "unknown":
            rows["unknown"] = [float(value) for value in fields[1:]]
        elif fields[0] == "ack":
            acks.append((float(fields[1]), fields[2]))
    return rows, acks


def expected_levels(state, code):
    # code is {range_fast, range_slow}; data_in 0101 makes bits 0 and 2 ones
    ranges = [name for name, pin in (("fast", code[0]), ("slow", code[1])) if pin == "1"]
    level = lambda kind: sum(VALUES[f"{name}.{kind}_ua"] for name in ranges)
    if state == "idle":
        wires = [level("idle")] * 4
    else:
        wires = [level("one"), level("zero"), level("one"), level("zero")]
    return [level("bias")] + wires


@pytest.mark.parametrize("scale", [10, 25])
@pytest.mark.parametrize("code", ["10", "01", "11", "00"])
@pytest.mark.parametrize("state", ["idle", "data"])
def test_wire_levels_follow_the_file_and_iref(tx_levels, scale, code, state):
    measured = tx_levels[0][state, scale, code]
    expected = [current * 1e-6 * scale / 10 for current in expected_levels(state, code)]
    assert measured == pytest.approx(expected, rel=1e-5, abs=1e-15)


def test_unknown_request_gives_an_unknown_wire_current(tx_levels):
    wbias, *wires = tx_levels[0]["unknown"]
    assert wbias == pytest.approx(VALUES["fast.bias_ua"] * 1e-6 * 25 / 10)
    assert all(math.isnan(current) for current in wires)


def test_ack_follows_wack_at_once(tx_levels):
    assert [(time, value) for time, value in tx_levels[1] if time > 0] == [(100.0, "1"), (110.0, "0")]


# assist pulses

PULSE_PROBE = """`timescale 1ns / 1ps
module pulse_probe;
    real vdd = 1.2;
    real vss = 0.0;
    real iref = {iref};
    logic range_fast = 1'b{fast};
    logic range_slow = 1'b{slow};
    logic assist = 1'b1;
    logic req_in = 1'b0;
    logic [3:0] data_in = 4'b0101;
    logic wack = 1'b0;
    logic ack;
    real w [3:0];
    real wbias;

    tl_tx tx (.vdd, .vss, .iref, .range_fast, .range_slow, .assist, .req_in, .data_in, .ack, .w, .wbias, .wack);

    always @(w[0] or w[1]) $display("w %0.4f %g %g", $realtime, w[0], w[1]);

    initial begin
        #10 req_in = 1'b1;
        #10 req_in = 1'b0;
        #10 assist = 1'b0;
        #1 req_in = 1'b1;
        #9 req_in = 1'b0;
        #10 assist = 1'b1;
        #1 req_in = 1'b1;
        #0.5 req_in = 1'b0;
        #8.5 assist = 1'bx;
        #1 req_in = 1'b1;
        #9 req_in = 1'b0;
        #10 $finish;
    end
endmodule
"""


def pulse_run(folder, fast, iref):
    probe = folder / "pulse_probe.sv"
    probe.write_text(PULSE_PROBE.replace("{iref}", f"{iref}e-6").replace("{fast}", str(fast)).replace("{slow}", str(1 - fast)))
    result = simulate(icarus(folder, "pulse_probe", [probe, MODEL[0]], "pulse_probe"), f"+trilink_params={PARAMS}")
    assert result.returncode == 0, result.stdout
    # the last line at each time, as the two wires update in their own processes
    shown = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if fields[0] == "w":
            shown[float(fields[1])] = (float(fields[2]), float(fields[3]))
    return shown


@pytest.mark.parametrize("fast,iref", [(1, 10.0), (0, 25.0)])
def test_assist_pulses_follow_the_file(tmp_path, fast, iref):
    name = RANGES[fast]
    amps = lambda key: VALUES[f"{name}.{key}"] * 1e-6 * iref / 10
    idle, zero, one = amps("idle_ua"), amps("zero_ua"), amps("one_ua")
    sink, source = amps("assist_sink_ua"), amps("assist_source_ua")
    sink_ns, source_ns = VALUES[f"{name}.assist_sink_ns"], VALUES[f"{name}.assist_source_ns"]
    assert sink_ns > source_ns > 0.5 and sink != source
    nan = float("nan")

    # bit 0 carries a one and bit 1 a zero: a whole pulse, none with assist low, one cut short by
    # the request's fall, and an unknown one with assist unknown
    expected = {
        0.0: (idle, idle),
        10.0: (one + source, zero - sink), 10.0 + source_ns: (one, zero - sink), 10.0 + sink_ns: (one, zero),
        20.0: (idle, idle),
        31.0: (one, zero), 40.0: (idle, idle),
        51.0: (one + source, zero - sink), 51.5: (idle, idle),
        61.0: (nan, nan), 61.0 + source_ns: (one, nan), 61.0 + sink_ns: (one, zero),
        70.0: (idle, idle),
    }
    shown = pulse_run(tmp_path, fast, iref)
    assert sorted(shown) == pytest.approx(sorted(expected), abs=1e-3)
    for (_, measured), (_, wanted) in zip(sorted(shown.items()), sorted(expected.items())):
        for value, target in zip(measured, wanted):
            if math.isnan(target):
                assert math.isnan(value)
            else:
                assert value == pytest.approx(target, rel=1e-6, abs=1e-15)


# receiver

RX_PROBE = """`timescale 1ns / 1ps
module rx_probe;
    real vrx = 1.2;
    real vss = 0.0;
    real w [3:0];
    real wbias;
    logic rx_ack = 1'b0;
    logic [3:0] req_out;
    logic [3:0] data_out;
    logic done;
    logic wack;

    tl_rx rx (.vrx, .vss, .vack(vrx), .vsack(vss), .w, .wbias, .req_out, .data_out, .done, .rx_ack, .wack);

    always @(req_out or data_out) $display("bits %0.4f %b %b", $realtime, req_out, data_out);
    always @(done) $display("done %0.4f %b", $realtime, done);
    always @(wack) $display("wack %0.4f %b", $realtime, wack);

    initial begin
{steps}
        #100 $finish;
    end
endmodule
"""

# wire current in units of wbias, between the thresholds of both ranges; n and p are a zero and a
# one carried past their levels by an assist pulse
RATIO = {"i": 2.0, "0": 0.0, "1": 4.0, "n": -2.0, "p": 6.0}


def rx_run(folder, steps):
    """steps: (time_ns, bias_ua, symbols of bits 3 to 0, rx_ack or None)"""
    lines = []
    now = 0.0
    for at, bias, symbols, rx_ack in steps:
        lines.append(f"        #({at - now});")
        lines.append(f"        wbias = {bias}e-6;")
        for position, symbol in enumerate(symbols):
            current = "$bitstoreal(64'h7ff8_0000_0000_0000)" if symbol == "x" else f"{RATIO[symbol] * bias}e-6"
            lines.append(f"        w[{3 - position}] = {current};")
        if rx_ack is not None:
            lines.append(f"        rx_ack = 1'b{rx_ack};")
        now = at
    probe = folder / "rx_probe.sv"
    probe.write_text(RX_PROBE.replace("{steps}", "\n".join(lines)))
    result = simulate(icarus(folder, "rx_probe", [probe, *MODEL[1:]], "rx_probe"), f"+trilink_params={PARAMS}")
    assert result.returncode == 0, result.stdout
    events = [line.split() for line in result.stdout.splitlines() if line.split()[0] in ("bits", "done", "wack")]
    return events


def bit_changes(events, bit):
    """(time, req_out data_out) each time the bit's outputs change after time 0"""
    changes = []
    shown = None
    for kind, time, *values in events:
        if kind != "bits":
            continue
        pair = values[0][3 - bit] + values[1][3 - bit]
        if pair != shown and float(time) > 0:
            changes.append((float(time), pair))
        shown = pair
    return changes


def signal_changes(events, name):
    return [(float(time), value) for kind, time, value in (event[:3] for event in events)
            if kind == name and float(time) > 0]


def assert_changes(measured, expected):
    assert [pair for _, pair in measured] == [pair for _, pair in expected]
    assert [time for time, _ in measured] == pytest.approx([time for time, _ in expected], abs=1e-3)


@pytest.mark.parametrize("fast", [1, 0])
def test_latency_per_symbol_route_and_release(tmp_path, fast):
    name = RANGES[fast]
    bias = VALUES[f"{name}.bias_ua"]
    sequence = ["0", "i", "1", "i", "1", "i", "0", "i"]
    steps = [(0.0, bias, "iiii", None)] + [(100.0 * (k + 1), bias, symbol * 4, None) for k, symbol in enumerate(sequence)]
    events = rx_run(tmp_path, steps)

    kinds = ["first0", "release0", "01", "release1", "11", "release1", "10", "release0"]
    pairs = {"0": "10", "1": "11", "i": "00"}
    for bit in range(4):
        expected = [(100.0 * (k + 1) + latency(name, route(bit), kind), pairs[symbol])
                    for k, (kind, symbol) in enumerate(zip(kinds, sequence))]
        assert_changes(bit_changes(events, bit), expected)


@pytest.mark.parametrize("fast", [1, 0])
def test_excursion_picks_the_assisted_table_per_symbol(tmp_path, fast):
    name = RANGES[fast]
    bias = VALUES[f"{name}.bias_ua"]
    sequence = ["n", "i", "1", "i", "p", "i", "0", "i"]
    # each release takes the mode of the symbol that it ends
    modes = ["assist", "assist", "plain", "plain", "assist", "assist", "plain", "plain"]
    steps = [(0.0, bias, "iiii", None)] + [(100.0 * (k + 1), bias, symbol * 4, None) for k, symbol in enumerate(sequence)]
    events = rx_run(tmp_path, steps)

    kinds = ["first0", "release0", "01", "release1", "11", "release1", "10", "release0"]
    pairs = {"n": "10", "0": "10", "p": "11", "1": "11", "i": "00"}
    for bit in range(4):
        expected = [(100.0 * (k + 1) + latency(name, route(bit), kind, mode), pairs[symbol])
                    for k, (kind, symbol, mode) in enumerate(zip(kinds, sequence, modes))]
        assert_changes(bit_changes(events, bit), expected)


def test_end_of_a_pulse_keeps_the_decision(tmp_path):
    bias = VALUES["fast.bias_ua"]
    assert VALUES["fast.assist.1mm.first0_ns"] > 1.0
    steps = [(0.0, bias, "iiii", None), (100.0, bias, "nnnn", None), (101.0, bias, "0000", None),
             (200.0, bias, "iiii", None)]
    events = rx_run(tmp_path, steps)
    for bit in range(4):
        assert_changes(bit_changes(events, bit), [(100.0 + latency("fast", route(bit), "first0", "assist"), "10"),
                                                  (200.0 + latency("fast", route(bit), "release0", "assist"), "00")])


def test_range_found_from_wbias(tmp_path):
    fast, slow = VALUES["fast.bias_ua"], VALUES["slow.bias_ua"]
    # 10 uA is nearer the slow bias on a log scale, 12 uA nearer the fast one although nearer slow on a linear one
    assert abs(10.0 - slow) < abs(10.0 - fast) and abs(12.0 - slow) < abs(12.0 - fast)
    plan = [(slow, "slow"), (fast, "fast"), (10.0, "slow"), (12.0, "fast")]
    steps = [(0.0, slow, "iiii", None)]
    for k, (bias, _) in enumerate(plan):
        start = 300.0 * k
        steps += [(start + 1.0, bias, "iiii", None), (start + 100.0, bias, "0000", None), (start + 200.0, bias, "iiii", None)]
    steps += [(1300.0, 3.0, "iiii", None), (1400.0, slow, "iiii", None), (1500.0, slow, "0000", None)]
    events = rx_run(tmp_path, steps)

    for bit in (0, 2):
        # every zero follows a range change, so it takes the first-symbol latency of the range found
        expected = []
        for k, (_, name) in enumerate(plan):
            expected += [(300.0 * k + 100.0 + latency(name, route(bit), "first0"), "10"),
                         (300.0 * k + 200.0 + latency(name, route(bit), "release0"), "00")]
        expected += [(1300.0, "xx"), (1400.0, "00"), (1500.0 + latency("slow", route(bit), "first0"), "10")]
        assert_changes(bit_changes(events, bit), expected)


def test_unknown_wire_current_decodes_as_x(tmp_path):
    bias = VALUES["fast.bias_ua"]
    events = rx_run(tmp_path, [(0.0, bias, "iiii", None), (100.0, bias, "iiix", None), (200.0, bias, "iiii", None)])
    assert bit_changes(events, 0) == [(100.0, "xx"), (200.0, "00")]
    assert bit_changes(events, 1) == []


def test_newer_decision_cancels_a_pending_one(tmp_path):
    bias = VALUES["fast.bias_ua"]
    assert VALUES["fast.plain.1mm.first0_ns"] > 2.0
    events = rx_run(tmp_path, [(0.0, bias, "iiii", None), (100.0, bias, "0000", None), (102.0, bias, "iiii", None)])
    for bit in range(4):
        assert bit_changes(events, bit) == []


def test_done_and_acknowledge_follow_the_later_input(tmp_path):
    bias = VALUES["fast.bias_ua"]
    steps = [
        (0.0, bias, "iiii", None),
        # the 5 mm bits complete done, rx_ack completes the acknowledge
        (100.0, bias, "0000", None), (110.0, bias, "0000", 1), (120.0, bias, "iiii", None), (130.0, bias, "iiii", 0),
        # the 1 mm bits complete done, done completes the acknowledge
        (200.0, bias, "00ii", None), (205.0, bias, "00ii", 1), (210.0, bias, "0000", None),
        (220.0, bias, "00ii", None), (225.0, bias, "00ii", 0), (230.0, bias, "iiii", None),
    ]
    events = rx_run(tmp_path, steps)

    lat = lambda bit, kind: latency("fast", route(bit), kind)
    rise, fall = VALUES["done_rise_ns"], VALUES["done_fall_ns"]
    done = [
        (100.0 + lat(2, "first0") + rise, "1"),
        (120.0 + lat(2, "release0") + fall, "0"),
        (210.0 + lat(0, "00") + rise, "1"),
        (230.0 + lat(2, "release0") + fall, "0"),
    ]
    assert lat(2, "first0") > lat(0, "first0") and 200.0 + lat(2, "00") < 210.0 + lat(0, "00")
    assert_changes(signal_changes(events, "done"), done)

    ack_rise, ack_fall = VALUES["ack_rise_ns"], VALUES["ack_fall_ns"]
    wack = [
        (110.0 + ack_rise, "1"),
        (130.0 + ack_fall, "0"),
        (done[2][0] + ack_rise, "1"),
        (done[3][0] + ack_fall, "0"),
    ]
    assert_changes(signal_changes(events, "wack"), wack)

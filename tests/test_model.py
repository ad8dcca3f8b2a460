import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import bitmeas  # noqa: E402
from linkmeas import read_wave  # noqa: E402

MODEL = [ROOT / "model" / name for name in ("tl_tx.sv", "tl_rx.sv", "tl_rx_c_element.sv")]
MODEL32 = [ROOT / "model" / name for name in ("tl_tx32.sv", "tl_rx32.sv")]
PARAMS = ROOT / "tests" / "cases" / "model_params.txt"


def run(command):
    return subprocess.run([str(part) for part in command], capture_output=True, text=True, timeout=600)


def icarus(folder, name, sources, top, include=ROOT / "model"):
    output = folder / f"{name}.vvp"
    result = run(["iverilog", "-g2012", f"-I{ROOT / 'tb'}", f"-I{include}", "-s", top, "-o", output, *sources])
    assert result.returncode == 0, result.stderr
    return output


def simulate(program, *plusargs):
    return run(["vvp", "-n", program, *plusargs])


def failures(result):
    lines = [line for line in result.stdout.splitlines() if line.startswith("failures = ")]
    assert result.returncode == 0 and len(lines) == 1, result.stdout + result.stderr
    return int(lines[0].split()[-1])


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
    return icarus(build, "model_bit", [ROOT / "tb" / "model_bit.sv", ROOT / "tb" / "bit_islands.sv", *MODEL], "model_bit")


# the Makefile's own Verilator build, which make test has made before the tests run
@pytest.fixture(scope="session")
def words_verilator():
    result = run(["make", "-s", "-C", ROOT, "build/verilator/model_words"])
    assert result.returncode == 0, result.stderr
    return ROOT / "build" / "verilator" / "model_words"


# words, known answers and illegal states

def test_words_pass_under_icarus(words):
    assert failures(simulate(words, f"+trilink_params={PARAMS}")) == 0


def test_words_pass_under_verilator(words_verilator):
    assert failures(run([words_verilator, f"+trilink_params={PARAMS}"])) == 0


def test_bus_passes_under_icarus(build):
    program = icarus(build, "model_bus32", [ROOT / "tb" / "model_bus32.sv", *MODEL32, *MODEL], "model_bus32")
    assert failures(simulate(program, f"+trilink_params={PARAMS}")) == 0


def test_one_level_at_idle_fails_the_words(words, tmp_path):
    text = replace_line(PARAMS.read_text(), "slow.one_ua", "slow.one_ua 12.2")
    assert failures(simulate(words, params_file(tmp_path, text))) > 0


# a model whose code moves a latency by a factor of 2 must fail its bench
MUTANTS = {
    "encoder delay": ("tl_tx.sv", "steer_after(range_value(", "steer_after(2.0 * range_value("),
    "route delay": ("tl_rx.sv", "ROUTE_DELAY_FACTOR = 0.38", "ROUTE_DELAY_FACTOR = 0.76"),
    "gate delay": ("tl_rx.sv", "show_after(comparator_value(", "show_after(2.0 * comparator_value("),
    "node charge": ("tl_rx.sv", "* thermal * 1.0e9", "* thermal * 2.0e9"),
    "completion": ("tl_rx_c_element.sv", "delay = value ? rise_ns : fall_ns", "delay = value ? 2.0 * rise_ns : fall_ns"),
    "source pulse opening": ("tl_tx.sv", "opening ? ASSIST_SOURCE_EARLY : ASSIST_SOURCE", "ASSIST_SOURCE"),
}


@pytest.mark.parametrize("mutant", MUTANTS.values(), ids=MUTANTS.keys())
def test_a_latency_twice_over_fails_the_words(tmp_path, mutant):
    name, old, new = mutant
    folder = tmp_path / "model"
    shutil.copytree(ROOT / "model", folder)
    text = (folder / name).read_text()
    assert text.count(old) == 1
    (folder / name).write_text(text.replace(old, new))
    sources = [ROOT / "tb" / "model_words.sv", *(folder / path.name for path in MODEL)]
    program = icarus(tmp_path, "mutant", sources, "model_words", include=folder)
    assert failures(simulate(program, f"+trilink_params={PARAMS}")) > 0


# model/benches.py, which the planted model fault runs with every corner's parameters
@pytest.fixture(scope="session")
def benches():
    programs = ["build/model_words.vvp", "build/model_bus32.vvp", "build/verilator/model_words",
                "build/verilator/model_bus32"]
    result = run(["make", "-s", "-C", ROOT, *programs])
    assert result.returncode == 0, result.stderr
    return ROOT / "model" / "benches.py"


def test_benches_pass_on_the_fixture(benches):
    result = run([sys.executable, benches, PARAMS])
    assert result.returncode == 0, result.stdout + result.stderr
    assert f"{PARAMS}: failures = 0" in result.stdout


def test_benches_report_a_failing_model(benches, tmp_path):
    path = tmp_path / "params.txt"
    path.write_text(replace_line(PARAMS.read_text(), "slow.one_ua", "slow.one_ua 12.2"))
    result = run([sys.executable, benches, PARAMS, path])
    assert result.returncode == 1
    assert f"{PARAMS}: failures = 0" in result.stdout and "model benches failed" in result.stdout


@pytest.mark.parametrize("garble", ["missing", "garbled", "none"])
def test_benches_stop_without_a_usable_file(benches, tmp_path, garble):
    path = tmp_path / "params.txt"
    if garble == "garbled":
        path.write_text(GARBLED["not a number"](PARAMS.read_text()))
    arguments = [] if garble == "none" else [path]
    result = run([sys.executable, benches, *arguments])
    assert result.returncode == 2
    assert "model benches failed" not in result.stdout


GARBLED = {
    "unknown key": lambda text: text + "fast.spare_ua 1.0\n",
    "missing key": lambda text: replace_line(text, "fast.c_in_ff", None),
    "repeated key": lambda text: text + "slow.slope_factor 1.4\n",
    "not a number": lambda text: replace_line(text, "route_ff_per_mm", "route_ff_per_mm 262,7"),
    "two values": lambda text: replace_line(text, "fast.trip_low_ua", "fast.trip_low_ua 19.2 19.3"),
    "zero capacitance": lambda text: replace_line(text, "slow.c_in_ff", "slow.c_in_ff 0"),
    "negative delay": lambda text: replace_line(text, "fast.encoder_delay_ns", "fast.encoder_delay_ns -0.3"),
}


def assert_fatal(result, message="FATAL"):
    assert result.returncode != 0 or "FATAL" in (result.stdout + result.stderr).upper()
    assert message.upper() in (result.stdout + result.stderr).upper()
    assert "failures = 0" not in result.stdout


@pytest.mark.parametrize("garble", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_file_stops_the_run(words, tmp_path, garble):
    assert_fatal(simulate(words, params_file(tmp_path, garble(PARAMS.read_text()))))


def test_garbled_file_stops_verilator(words_verilator, tmp_path):
    assert_fatal(run([words_verilator, params_file(tmp_path, GARBLED["unknown key"](PARAMS.read_text()))]))


def test_no_plusarg_stops_the_run(words):
    assert_fatal(simulate(words))


def test_missing_file_stops_the_run(words, tmp_path):
    assert_fatal(simulate(words, f"+trilink_params={tmp_path / 'absent.txt'}"))


@pytest.mark.parametrize("key", ["fast.comparator_low_fall_fc", "slow.comparator_high_rise_ns"])
def test_edge_not_decoded_stops_the_run_when_used(words, tmp_path, key):
    text = replace_line(PARAMS.read_text(), key, f"{key} -1")
    assert_fatal(simulate(words, params_file(tmp_path, text)), "not decoded")


# one-bit bench

@pytest.mark.parametrize("fast,assist", [(1, 1), (0, 0)])
def test_bit_decodes_every_symbol(bit, tmp_path, fast, assist):
    wave = tmp_path / "model_bit.txt"
    result = simulate(bit, f"+trilink_params={PARAMS}", f"+wave={wave}", f"+fast={fast}", f"+assist={assist}")
    assert result.returncode == 0, result.stdout + result.stderr
    figures = bitmeas.measure(read_wave(wave))
    assert figures["errors"] == 0 and 1.0 < figures["latency_ns"] < 20.0


def test_bit_without_range_stops(bit, tmp_path):
    assert_fatal(simulate(bit, f"+trilink_params={PARAMS}", "+assist=1", f"+wave={tmp_path / 'wave.txt'}"))


def test_bit_without_wave_file_stops(bit):
    assert_fatal(simulate(bit, f"+trilink_params={PARAMS}", "+fast=1", "+assist=1"))


def bit_figures(program, folder, *plusargs):
    wave = folder / "model_bit.txt"
    result = simulate(program, f"+trilink_params={PARAMS}", f"+wave={wave}", *plusargs)
    assert result.returncode == 0, result.stdout + result.stderr
    return bitmeas.measure(read_wave(wave))


# stand-in receiver that answers symbol k of the one-bit bench after the given delays, so that
# the wave file's columns are checked through bench/bitmeas.py with a known answer
STUB = """`timescale 1ns / 1ps
module tl_rx #(parameter real ROUTE0_MM = 1.0, parameter real ROUTE1_MM = 1.0, parameter real ROUTE2_MM = 5.0,
              parameter real ROUTE3_MM = 5.0) (
    input real vrx, input real vss, input real vack, input real vsack, input real w [3:0], input real wbias,
    output logic [3:0] req_out, output logic [3:0] data_out, output logic done,
    input logic rx_ack, output logic wack, output logic valid
);
    assign valid = 1'b1;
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
        if (w[2] > -1.0e29 && (w[2] < wbias || w[2] > 3.0 * wbias)) begin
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

# the stand-in answers the wire, which tl_tx moves one encoder delay after req_in
ENCODER_NS = 0.321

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
    assert result["lat_first_ns"] == pytest.approx(3.3 + ENCODER_NS, abs=1e-3)
    assert result["lat_00_ns"] == pytest.approx(2.3 + ENCODER_NS, abs=1e-3)
    assert result["lat_01_ns"] == pytest.approx(4.8 + ENCODER_NS, abs=1e-3)
    assert result["lat_11_ns"] == pytest.approx(2.8 + ENCODER_NS, abs=1e-3)
    assert result["lat_10_ns"] == pytest.approx(3.8 + ENCODER_NS, abs=1e-3)
    assert result["latency_ns"] == pytest.approx(4.8 + ENCODER_NS, abs=1e-3)


@pytest.mark.parametrize("req,data", [(2.0, 6.0), (6.0, 2.0)])
def test_measurement_later_of_req_out_and_data_out_for_a_one(tmp_path, req, data):
    requests, datas = list(REQ_DELAYS), list(REQ_DELAYS)
    requests[3], datas[3] = req, data
    assert stub_bit(tmp_path, req=requests, data=datas)["lat_11_ns"] == pytest.approx(6.3 + ENCODER_NS, abs=1e-3)


def test_measurement_wrong_symbol(tmp_path):
    result = stub_bit(tmp_path, wrong={4})
    assert result["errors"] == 1
    assert "lat_10_ns" not in result


# transmitter levels and illegal states

TX_PROBE = """`timescale 1ns / 1ps
module tx_probe;
    real vdd = 1.2;
    real vss = 0.0;
    real iref = 10.0e-6;
    logic range_fast = 1'b1;
    logic range_slow = 1'b0;
    logic req_in = 1'b0;
    logic assist = 1'b0;
    logic [3:0] data_in = 4'b0101;
    logic wack = 1'b0;
    logic ack;
    real w [3:0];
    real wbias;

    tl_tx tx (.vdd, .vss, .iref, .range_fast, .range_slow, .assist, .req_in, .data_in, .ack, .w, .wbias, .wack);

    task automatic show(input string name);
        #5 $display("%s %g %g %g", name, wbias, w[0], w[1]);
    endtask

    initial begin
        show("idle");
        req_in = 1'b1;
        show("data");
        iref = 20.0e-6;
        show("double");
        iref = 10.0e-6;
        {range_fast, range_slow} = 2'b11;
        show("both");
        {range_fast, range_slow} = 2'b00;
        show("neither");
        {range_fast, range_slow} = 2'b01;
        vdd = 1.07;
        show("low");
        vdd = 1.33;
        show("high");
        $finish;
    end
endmodule
"""


@pytest.fixture(scope="session")
def tx_rows(build):
    probe = build / "tx_probe.sv"
    probe.write_text(TX_PROBE)
    result = simulate(icarus(build, "tx_probe", [probe, MODEL[0]], "tx_probe"), f"+trilink_params={PARAMS}")
    assert result.returncode == 0, result.stdout
    return {fields[0]: [float(value) for value in fields[1:]] for fields in
            (line.split() for line in result.stdout.splitlines()) if len(fields) == 4}


def test_wire_levels_follow_the_file_and_iref(tx_rows):
    assert tx_rows["idle"] == pytest.approx([20.1e-6, 40.3e-6, 40.3e-6])
    assert tx_rows["data"] == pytest.approx([20.1e-6, 80.6e-6, 0.168e-6])
    assert tx_rows["double"] == pytest.approx([40.2e-6, 161.2e-6, 0.336e-6])


@pytest.mark.parametrize("row", ["both", "neither", "low", "high"])
def test_illegal_pins_or_supply_give_unknown_currents(tx_rows, row):
    assert all(value < -1e29 for value in tx_rows[row])

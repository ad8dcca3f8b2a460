#!/usr/bin/env python3
"""Model parameters of one corner from block runs, and the model's latency against the one-bit bench."""

import os
import re
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import bitmeas  # noqa: E402
from linkmeas import MeasureError, column, edges, read_wave  # noqa: E402

RANGES = (("fast", 1, 40.0), ("slow", 0, 12.0))
MODES = (("assist", 1), ("plain", 0))
ROUTES = (("5mm", "5"), ("1mm", "1"))
PAIRS = ("00", "01", "10", "11")

# one-bit transistor runs, by range and mode
BIT_RUNS = tuple((range_name, mode) for range_name, _, _ in RANGES for mode, _ in MODES)

# the sequence of tb/decode_islands.sv: 0 from idle, then 00, 01, 11, 10, 01, and 1 from idle
SYMBOLS = (0, 0, 1, 1, 0, 1, 1)

# island b of the one-bit bench: its reaction and its d_cosim output delay
ISLAND_B_NS = 0.05 + 0.1

NOT_DECODED = -1.0

SIMULATION_FAULT = re.compile(r"error|time reversal|timestep too small|aborted", re.IGNORECASE)
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
ISLAND = re.compile(r"\$ROOT/(build/[\w./-]+\.vvp)")


class SimulationError(Exception):
    pass


def simulate(source, name, params, run_dir):
    """Runs a deck of the project with this corner's models and netlist, and returns its output."""
    deck = run_dir / f"{name}.sp"
    deck.write_text(deck_text(Path(source).read_text(), params, run_dir))

    result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, capture_output=True, text=True)
    output = result.stdout + result.stderr
    log = run_dir / f"{name}.log"
    log.write_text(output)
    check_simulation(name, output, result.returncode, log)
    return output


def deck_text(text, params, run_dir):
    """The deck with the corner's header and netlist, and params after the deck's own lines.

    ngspice keeps the last .param of a name, so a value given here overrides the deck's default
    (assist), and one that the deck leaves out (fast) is still seen by lines above it.
    """
    title, body = text.split("\n", 1)
    body = local_islands(body, run_dir).replace("$ROOT", str(ROOT))
    lines = body.split("\n")
    end = next((k for k, line in enumerate(lines) if line.strip().lower().startswith((".control", ".end"))), len(lines))
    overrides = [f".param {key}={value}" for key, value in params.items()]
    header = [title, f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    return "\n".join(header + lines[:end] + overrides + lines[end:])


def local_islands(body, run_dir):
    """Links each island program that a deck names into the run folder, and names it there.

    ngspice lowers the case of a .model string, so an absolute path with capitals would not open.
    """
    def link(match):
        source = ROOT / match.group(1)
        target = run_dir / source.name
        if not target.exists():
            target.symlink_to(source)
        return source.name
    return ISLAND.sub(link, body)


def check_simulation(name, output, returncode, log):
    fault = SIMULATION_FAULT.search(output)
    if returncode != 0 or fault:
        reason = fault.group(0) if fault else f"exit {returncode}"
        raise SimulationError(f"{name}: {reason}, see {log}")


def printed(output, names, source):
    """Figures printed as 'name = number'; every name asked for must be there exactly once."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise MeasureError(f"{source}: {match.group(1)} printed twice")
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{source}: {match.group(1)} = {match.group(2)} is not a number")
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{source}: no {', '.join(missing)}")
    return found


def ack_delays(wave):
    """Median delays of the completion tree and of the acknowledge path, in ns."""
    time = column(wave, "time")
    tx_half = max(column(wave, "vdd")) / 2
    rx_half = max(column(wave, "vrx")) / 2
    request = column(wave, "r0")
    done = column(wave, "done")
    rx_ack = column(wave, "rx_ack")
    ack = column(wave, "ack")

    delays = {}
    for direction, rising in (("rise", True), ("fall", False)):
        request_edges = edges(time, request, rx_half, rising)
        done_edges = edges(time, done, rx_half, rising)
        rx_ack_edges = edges(time, rx_ack, rx_half, rising)
        ack_edges = edges(time, ack, tx_half, rising)

        tree = []
        for start in request_edges:
            after = [t for t in done_edges if t > start][:1]
            if after:
                tree.append(after[0] - start)

        # the acknowledge C-element completes on the later of done and rx_ack
        path = []
        for end in ack_edges:
            done_before = [t for t in done_edges if t < end]
            rx_ack_before = [t for t in rx_ack_edges if t < end]
            if done_before and rx_ack_before:
                path.append(end - max(done_before[-1], rx_ack_before[-1]))

        if len(tree) < 8 or len(path) < 8:
            raise MeasureError(f"ctree: {len(tree)} tree and {len(path)} acknowledge {direction} edges, expected 8 or more")
        delays[f"done_{direction}_ns"] = statistics.median(tree) * 1e9
        delays[f"ack_{direction}_ns"] = statistics.median(path) * 1e9
    return delays


def decode_latencies(wave, suffix, symbols=SYMBOLS):
    """Latency and release of one bit of the decoder block run, in ns, worst per key.

    A symbol whose req_in never rose or whose outputs never came keeps NOT_DECODED in every key
    that it would have set.
    """
    time = column(wave, "time")
    tx_half = max(column(wave, "vdd")) / 2
    rx_half = max(column(wave, "vrx")) / 2
    request = column(wave, f"reqin{suffix}")
    rises = edges(time, request, tx_half)
    falls = edges(time, request, tx_half, rising=False)
    req_out = column(wave, f"rq{suffix}")
    data_out = column(wave, f"dq{suffix}")
    req_out_rises = edges(time, req_out, rx_half)
    req_out_falls = edges(time, req_out, rx_half, rising=False)
    data_out_rises = edges(time, data_out, rx_half)
    data_out_falls = edges(time, data_out, rx_half, rising=False)

    keys = ["first0", "first1", *PAIRS, "release0", "release1"]
    table = {key: [] for key in keys}
    for index, symbol in enumerate(symbols):
        if index == 0 or index == len(symbols) - 1:
            key = f"first{symbol}"
        else:
            key = f"{symbols[index - 1]}{symbol}"
        if index >= len(rises):
            table[key].append(None)
            continue

        start = rises[index]
        end = falls[index] if index < len(falls) else time[-1]
        arrivals = [t for t in req_out_rises if start < t <= end][:1]
        if symbol:
            arrivals += [t for t in data_out_rises if start < t <= end][:1]
        # a one taken as a zero shows as a data_out that never rose
        wrong = not symbol and any(start < t <= end for t in data_out_rises)
        decoded = len(arrivals) == 1 + symbol and not wrong
        table[key].append(max(arrivals) - start if decoded else None)

        if decoded and index < len(falls):
            next_rise = rises[index + 1] if index + 1 < len(rises) else time[-1]
            departures = [t for t in req_out_falls if end < t <= next_rise][:1]
            if symbol:
                departures += [t for t in data_out_falls if end < t <= next_rise][:1]
            released = len(departures) == 1 + symbol
            table[f"release{symbol}"].append(max(departures) - end if released else None)

    latencies = {}
    for key, values in table.items():
        if not values or None in values:
            latencies[key] = NOT_DECODED
        else:
            latencies[key] = max(values) * 1e9
    return latencies


def assist_pulses(wave, suffix, symbols=SYMBOLS):
    """Sink and source pulse of one bit's assist in the decoder block run, in uA and ns.

    The current is read positive while the assist sinks. The pulse is the median peak over the
    symbols of its kind, and its width the median charge over that peak, so that a rectangle of
    that current and width carries the median charge.
    """
    time = column(wave, "time")
    tx_half = max(column(wave, "vdd")) / 2
    current = column(wave, f"i(vpulse{suffix})")
    request = column(wave, f"reqin{suffix}")
    rises = edges(time, request, tx_half)
    falls = edges(time, request, tx_half, rising=False)

    # a hung bit gives the pulses of the symbols that it completed, and none of a kind it never sent
    found = {0: [], 1: []}
    for index, (symbol, rise, fall) in enumerate(zip(symbols, rises, falls)):
        sign = -1.0 if symbol else 1.0
        charge = 0.0
        peak = 0.0
        for k in range(1, len(time)):
            if rise <= time[k - 1] and time[k] <= fall:
                charge += sign * (current[k] + current[k - 1]) / 2 * (time[k] - time[k - 1])
                peak = max(peak, sign * current[k])
        found[symbol].append((max(charge, 0.0), peak))

    pulses = {}
    for symbol, name in ((0, "sink"), (1, "source")):
        charge = statistics.median(charge for charge, _ in found[symbol]) if found[symbol] else 0.0
        peak = statistics.median(peak for _, peak in found[symbol]) if found[symbol] else 0.0
        pulses[f"assist_{name}_ua"] = peak * 1e6
        pulses[f"assist_{name}_ns"] = charge / peak * 1e9 if peak > 0 else 0.0
    return pulses


def write_parameters(path, corner, levels, latencies, delays):
    lines = [
        f"# model parameters at corner {corner}, written by model/characterise.py from block runs at that corner",
        f"# {NOT_DECODED:g} marks a symbol that did not complete in the block run",
        f"corner {corner}",
    ]
    for range_name, _, _ in RANGES:
        for key, value in levels[range_name].items():
            lines.append(f"{range_name}.{key} {value:.6g}")
        for mode, _ in MODES:
            for route, _ in ROUTES:
                for key, value in latencies[range_name][mode][route].items():
                    lines.append(f"{range_name}.{mode}.{route}.{key}_ns {value:.6g}")
    for key, value in delays.items():
        lines.append(f"{key} {value:.6g}")
    Path(path).write_text("\n".join(lines) + "\n")


def latency_error_pct(model, transistors):
    """Largest relative latency error of the model over every key that the one-bit bench prints."""
    worst = 0.0
    for key, reference in transistors.items():
        if key not in model:
            raise MeasureError(f"model: no {key}")
        worst = max(worst, abs(model[key] - reference) / reference * 100)
    return worst


def compared(results):
    """Figures of the one-bit comparisons, each (transistors, model) by range and mode.

    latency_error_pct is the worst over every comparison, and is left out when one is missing.
    """
    names = [f"lat_{key}_ns" for key in ("first", *PAIRS)]
    figures = {}
    errors = []
    for (range_name, mode), (transistors, model) in results.items():
        if transistors is None:
            continue
        model_latency = {name: model[name] for name in names if name in model}
        error = latency_error_pct(model_latency, {name: transistors[name] for name in names})
        errors.append(error)
        figures[f"bit_latency_{range_name}_{mode}_ns"] = transistors["latency_ns"]
        figures[f"model_latency_{range_name}_{mode}_ns"] = max(model_latency.values())
        figures[f"latency_error_{range_name}_{mode}_pct"] = error
    if errors and len(errors) == len(results):
        figures["latency_error_pct"] = max(errors)
    return figures


def run_model(command, source):
    result = subprocess.run(command, capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise SimulationError(f"{source}: exit {result.returncode}: {output.strip()[-400:]}")
    return output


def characterise(run_dir, corner):
    # levels and trips
    levels = {}
    for range_name, fast, nominal_ua in RANGES:
        output = simulate(ROOT / "bench" / "enc.spice", f"enc_{range_name}", {"fast": fast}, run_dir)
        encoder = printed(output, ("i_idle_ua", "i_zero_ua", "i_one_ua"), f"enc_{range_name}")
        output = simulate(ROOT / "bench" / "trip.spice", f"trip_{range_name}", {"fast": fast}, run_dir)
        trip = printed(output, ("low_pct", "high_pct", "line_ua"), f"trip_{range_name}")
        (run_dir / "trip.txt").rename(run_dir / f"trip_{range_name}.txt")
        levels[range_name] = {
            "idle_ua": encoder["i_idle_ua"],
            "zero_ua": encoder["i_zero_ua"],
            "one_ua": encoder["i_one_ua"],
            "bias_ua": trip["line_ua"],
            "trip_low_ua": trip["low_pct"] * nominal_ua / 100,
            "trip_high_ua": trip["high_pct"] * nominal_ua / 100,
        }

    # completion tree and acknowledge path
    simulate(ROOT / "bench" / "ctree.spice", "ctree", {}, run_dir)
    delays = ack_delays(read_wave(run_dir / "ctree.txt"))

    # route with the decoder, at the one-bit bench's shortest turnaround
    ack_rise = delays["done_rise_ns"] + ISLAND_B_NS + delays["ack_rise_ns"]
    ack_fall = delays["done_fall_ns"] + ISLAND_B_NS + delays["ack_fall_ns"]
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "tb"), f"-DACK_RISE_NS={ack_rise:.4f}", f"-DACK_FALL_NS={ack_fall:.4f}",
                    "-o", str(run_dir / "decode_islands.vvp"), str(ROOT / "tb" / "decode_islands.sv")], check=True)
    latencies = {}
    for range_name, fast, _ in RANGES:
        latencies[range_name] = {}
        for mode, assist in MODES:
            name = f"decode_{range_name}_{mode}"
            simulate(ROOT / "model" / "decode.spice", name, {"fast": fast, "assist": assist}, run_dir)
            wave = read_wave(run_dir / "decode.txt")
            latencies[range_name][mode] = {route: decode_latencies(wave, suffix) for route, suffix in ROUTES}
            if assist:
                levels[range_name].update(assist_pulses(wave, "5"))
            (run_dir / "decode.txt").rename(run_dir / f"{name}.txt")

    parameters = run_dir / "params.txt"
    write_parameters(parameters, corner, levels, latencies, delays)

    build = ROOT / "build"
    for needed in ("model_bit.vvp", "model_words.vvp", "verilator/model_words"):
        if not (build / needed).exists():
            raise SimulationError(f"build/{needed} is missing: run make build first")

    # self-checking bench of the model under both simulators
    failures = 0
    for command in (["vvp", "-n", str(build / "model_words.vvp")], [str(build / "verilator" / "model_words")]):
        output = run_model(command + [f"+trilink_params={parameters}"], command[-1])
        failures += printed(output, ("failures",), command[-1])["failures"]

    # A model that fails its own bench is not compared with the transistors, which saves the
    # one-bit runs, and its missing latency error fails model_latency.
    if failures:
        print(f"characterise: the model failed {failures:g} checks of its own bench, so its latency is not compared",
              file=sys.stderr)
        return {"failures": failures}

    # one-bit bench on transistors against the model
    fast_pins = {range_name: fast for range_name, fast, _ in RANGES}
    assist_pins = dict(MODES)
    results = {}
    for range_name, mode in BIT_RUNS:
        fast, assist = fast_pins[range_name], assist_pins[mode]
        name = f"bit_{range_name}_{mode}"
        simulate(ROOT / "bench" / "bit.spice", name, {"fast": fast, "assist": assist}, run_dir)
        transistors = bitmeas.measure(read_wave(run_dir / "bit.txt"))
        (run_dir / "bit.txt").rename(run_dir / f"{name}.txt")
        if transistors.get("errors") or "latency_ns" not in transistors:
            print(f"characterise: the one-bit bench did not pass in the {range_name} range, {mode} mode, "
                  "so the model's latency is not compared", file=sys.stderr)
            results[range_name, mode] = (None, None)
            continue
        model_wave = run_dir / f"model_{name}.txt"
        run_model(["vvp", "-n", str(build / "model_bit.vvp"), f"+trilink_params={parameters}", f"+fast={fast}",
                   f"+assist={assist}", f"+wave={model_wave}"], f"model_bit {range_name} {mode}")
        model = bitmeas.measure(read_wave(model_wave))
        if model.get("errors") or "latency_ns" not in model:
            print(f"characterise: the model did not pass the one-bit bench in the {range_name} range, {mode} mode",
                  file=sys.stderr)
            results[range_name, mode] = (None, None)
            continue
        results[range_name, mode] = (transistors, model)
    figures = compared(results)
    figures["failures"] = failures
    return figures


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    try:
        figures = characterise(run_dir, corner)
    except (SimulationError, MeasureError, OSError, subprocess.CalledProcessError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

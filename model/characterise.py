#!/usr/bin/env python3
"""Model parameters of one corner from block runs, the model's own benches, and its latency against the one-bit bench."""

import math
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
PAIRS = ("00", "01", "10", "11")

# one-bit transistor runs, by range and mode
BIT_RUNS = tuple((range_name, mode) for range_name, _, _ in RANGES for mode, _ in MODES)

# hold of each level in model/encstep.spice and model/decstep.spice, by range
ENCODER_HOLD_S = {"fast": 25e-9, "slow": 40e-9}
DECODER_HOLD_S = {"fast": 30e-9, "slow": 60e-9}
STEP_EDGE_S = 0.1e-9

NOMINAL_TEMP_C = 27.0
BOLTZMANN_OVER_Q = 8.617333e-5

NOT_DECODED = -1.0

RANGE_KEYS = (
    "idle_ua", "zero_ua", "one_ua", "bias_ua", "trip_low_ua", "trip_high_ua", "encoder_delay_ns",
    "assist_sink_ua", "assist_sink_ns", "assist_source_ua", "assist_source_ns", "assist_sink_early_ua",
    "assist_sink_early_ns", "assist_source_early_ua", "assist_source_early_ns", "c_in_ff", "slope_factor",
    "comparator_low_fall_fc", "comparator_low_fall_ns", "comparator_low_rise_fc", "comparator_low_rise_ns",
    "comparator_high_rise_fc", "comparator_high_rise_ns", "comparator_high_fall_fc", "comparator_high_fall_ns",
)
BLOCK_KEYS = ("temp_c", "route_ohm_per_mm", "route_ff_per_mm", "done_rise_ns", "done_fall_ns", "ack_rise_ns",
              "ack_fall_ns")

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


def route_constants(route_text, header_text):
    """Resistance per mm at the corner's temperature and capacitance per mm of bench/route.spice.

    The values are read from the deck's own parameters and the corner's header, not fitted.
    """
    resistance = re.search(r"rsec=\{([\d.]+)\*len\*rroute/5\}", route_text)
    capacitance = re.search(r"csec=\{([\d.]+)f\*len\*croute/5\}", route_text)
    coefficient = re.search(r"tc1=([\d.eE+-]+)", route_text)
    if not (resistance and capacitance and coefficient):
        raise MeasureError("bench/route.spice: no rsec, csec or tc1 in the form that the model reads")
    corner = {}
    for name in ("rroute", "croute"):
        match = re.search(rf"^\.param\s+{name}\s*=\s*([\d.eE+-]+)\s*$", header_text, re.MULTILINE)
        if not match:
            raise MeasureError(f"corner header: no {name}")
        corner[name] = float(match.group(1))
    temperature = re.search(r"^\.temp\s+([\d.eE+-]+)\s*$", header_text, re.MULTILINE)
    if not temperature:
        raise MeasureError("corner header: no .temp")
    temp_c = float(temperature.group(1))
    return {
        "temp_c": temp_c,
        "route_ohm_per_mm": float(resistance.group(1)) * corner["rroute"]
        * (1 + float(coefficient.group(1)) * (temp_c - NOMINAL_TEMP_C)),
        "route_ff_per_mm": float(capacitance.group(1)) * corner["croute"],
    }


def crossing(time, values, level, rising, after):
    """First time after 'after' at which values passes level in the given direction, or None."""
    for k in range(1, len(time)):
        if time[k] <= after:
            continue
        before, now = values[k - 1], values[k]
        if (before < level <= now) if rising else (before > level >= now):
            return time[k - 1] + (level - before) * (time[k] - time[k - 1]) / (now - before)
    return None


def encoder_steps(wave, hold, levels):
    """Switching delay of the encoder and the assist's pulses into the fixed load of model/encstep.spice.

    The delay runs from req_in at half the supply to the load current halfway between the two
    levels, and is the mean of a zero, its return, a one and its return with the assist low.
    """
    time = column(wave, "time")
    half = max(column(wave, "vdd")) / 2
    request = column(wave, "req_in")
    load = column(wave, "i(vload)")
    idle, zero, one = levels["idle_ua"] * 1e-6, levels["zero_ua"] * 1e-6, levels["one_ua"] * 1e-6

    delays = []
    for start, rising, middle in ((1, True, (idle + zero) / 2), (2, False, (idle + zero) / 2),
                                  (3, True, (idle + one) / 2), (4, False, (idle + one) / 2)):
        edge = crossing(time, request, half, rising, (start - 0.5) * hold)
        current_falls = (start in (1, 4))
        arrival = crossing(time, load, middle, not current_falls, edge) if edge else None
        if edge is None or arrival is None or arrival > (start + 0.5) * hold:
            raise MeasureError(f"encstep: no encoder edge near {start * hold * 1e9:.0f} ns")
        delays.append(arrival - edge)
    delay = statistics.mean(delays)

    figures = {"encoder_delay_ns": delay * 1e9}
    for name, start, sign in (("sink", 5, 1.0), ("source", 7, -1.0)):
        edge = crossing(time, request, half, True, (start - 0.5) * hold)
        if edge is None:
            raise MeasureError(f"encstep: no req_in edge for the {name} pulse")
        figures.update(assist_pulse(time, [sign * value for value in column(wave, "i(vpulse)")], edge + delay,
                                    start * hold, (start + 1) * hold, idle, name))
    return figures


def assist_pulse(time, pulse, opens, window_start, window_end, idle, name):
    """An assist pulse as an early step and a plateau that carry its charge, both from 'opens'.

    pulse is the assist's current, positive in the pulse's own direction, and opens is where the
    model starts the pulse (req_in's edge plus the encoder delay). The pulse ends where its current
    last exceeds the idle level, as in bench/assist.spice. The plateau level is the mean over 40 to
    90 % of the pulse, and the early step lasts from the start until the current, past its peak,
    first comes within a quarter of that level. Each step's current is its charge over its time, so
    both rectangles together carry the whole charge of the window.
    """
    samples = [k for k in range(1, len(time)) if window_start <= time[k - 1] and time[k] <= window_end]
    if not samples:
        raise MeasureError(f"encstep: no samples in the {name} window")

    # trapezoids, cut at begin and end
    def charge_between(begin, end):
        total = 0.0
        for k in samples:
            low, high = max(time[k - 1], begin), min(time[k], end)
            if high > low:
                middle = (low + high) / 2
                value = pulse[k - 1] + (pulse[k] - pulse[k - 1]) * (middle - time[k - 1]) / (time[k] - time[k - 1])
                total += value * (high - low)
        return total

    above = [k for k in samples if pulse[k] > idle]
    if not above:
        raise MeasureError(f"encstep: no {name} pulse")
    ends = time[above[-1]]
    width = ends - opens
    charge = charge_between(window_start, window_end)
    if not width > 0 or not charge > 0:
        raise MeasureError(f"encstep: no {name} pulse after the encoder's edge")

    plateau = charge_between(opens + 0.4 * width, opens + 0.9 * width) / (0.5 * width)
    # the switch's turn-off kicks the wire too, so the opening peak is sought in the first half alone
    peak = max((k for k in samples if opens <= time[k] <= opens + width / 2), key=lambda k: pulse[k], default=None)
    if peak is None or not plateau > 0:
        raise MeasureError(f"encstep: no {name} plateau")
    settled = next((time[k] for k in samples if time[k] > time[peak] and pulse[k] <= 1.25 * plateau), ends)
    early_width = settled - opens
    if not 0 < early_width < width:
        raise MeasureError(f"encstep: the {name} pulse's early step is {early_width * 1e9:.3g} ns of {width * 1e9:.3g} ns")
    early_charge = charge_between(window_start, settled)
    return {
        f"assist_{name}_ua": (charge - early_charge) / (width - early_width) * 1e6,
        f"assist_{name}_ns": width * 1e9,
        f"assist_{name}_early_ua": early_charge / early_width * 1e6,
        f"assist_{name}_early_ns": early_width * 1e9,
    }


def decoder_transfer(wave):
    """Trips of the decoder alone, in units of I, the input node at each, and n Ut between them."""
    current = column(wave, "x")
    node = column(wave, "w")
    half = column(wave, "vrx")[0] / 2
    low = crossing(current, column(wave, "req_out"), half, False, current[0] - 1)
    high = crossing(current, column(wave, "data_out"), half, True, current[0] - 1)
    if low is None or high is None or not 0 < low < 1 < high:
        raise MeasureError(f"decstep: trips {low} and {high} of I do not lie either side of idle")

    def node_at(x):
        for k in range(1, len(current)):
            if current[k - 1] <= x <= current[k]:
                return node[k - 1] + (x - current[k - 1]) * (node[k] - node[k - 1]) / (current[k] - current[k - 1])
        raise MeasureError(f"decstep: {x} of I lies outside the sweep")

    node_low, node_high = node_at(low), node_at(high)
    slope_v = (node_high - node_low) / math.log(high / low)
    if not slope_v > 0:
        raise MeasureError(f"decstep: input node falls with the current ({slope_v} V)")
    return {"low": low, "high": high, "node_low": node_low, "node_high": node_high, "slope_v": slope_v}


def node_after(start, drive, elapsed, charge):
    """Diode current of the input node after 'elapsed' at a constant wire current.

    C n Ut di/dt = i (j - i), so i = i0 / (1 + t i0 / (C n Ut)) for j = 0 and i approaches j
    exponentially otherwise. charge is C n Ut.
    """
    if abs(drive) < 1e-12:
        return start / (1 + start * elapsed / charge)
    rate = -drive * elapsed / charge
    if rate > 700:
        return 0.0
    return drive / (1 + (drive / start - 1) * math.exp(rate))


def overdrive_charge(start, drive, elapsed, charge, trip, sign):
    """Charge that the overdrive past a trip puts on a comparator node over 'elapsed'.

    From C n Ut d(ln i)/dt = j - i, the integral of i is j t - C n Ut ln(i / i0). sign is +1 when
    the node lies above the trip and -1 below it.
    """
    end = node_after(start, drive, elapsed, charge)
    return sign * ((drive - trip) * elapsed - charge * math.log(max(end, 1e-30) / start))


def time_for_charge(start, drive, charge, trip, sign, wanted, limit=1e-6):
    """Time from the node at 'start' until the overdrive has put 'wanted' on the comparator node, or None."""
    if wanted <= 0:
        return 0.0
    if overdrive_charge(start, drive, limit, charge, trip, sign) < wanted:
        return None
    low, high = 0.0, limit
    for _ in range(100):
        middle = (low + high) / 2
        if overdrive_charge(start, drive, middle, charge, trip, sign) < wanted:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def comparator_fit(delays, drives, trip, charge, sign):
    """Comparator charge and gate delay from the same edge at two overdrives.

    Each delay runs from the node's crossing of the trip to the output edge, and is the time for
    the overdrive to put the comparator charge on its node plus the gate delay. The larger
    overdrive is first. With no charge that fits a gate delay of 0 or more, the charge is the one
    that takes the whole of the faster delay.
    """
    fast_delay, slow_delay = delays

    def gate_difference(wanted):
        times = [time_for_charge(trip, drive, charge, trip, sign, wanted) for drive in drives]
        if None in times:
            return None
        return (fast_delay - times[0]) - (slow_delay - times[1])

    if gate_difference(0.0) >= 0:
        return 0.0, fast_delay
    low, high = 0.0, 1e-15
    while True:
        time = time_for_charge(trip, drives[0], charge, trip, sign, high)
        if time is None or time >= fast_delay:
            break
        high *= 2
    if gate_difference(high) is not None and gate_difference(high) < 0:
        low = high
    else:
        for _ in range(100):
            middle = (low + high) / 2
            difference = gate_difference(middle)
            if difference is not None and difference < 0:
                low = middle
            else:
                high = middle
    wanted = low
    gate = fast_delay - time_for_charge(trip, drives[0], charge, trip, sign, wanted)
    return wanted, max(gate, 0.0)


def decoder_steps(wave, transfer, hold, inom, temp_c):
    """C_in, slope factor and comparator parameters of the decoder alone from its current steps.

    The steps of model/decstep.spice go from idle to a zero, idle, a one and idle, and then again
    with half the overdrive past each trip, each at a multiple of hold. The node crosses a trip
    when it passes its voltage at that trip in the transfer. C n Ut is fitted by the node equation
    to the time of that crossing after the first zero (from I) and the first one (3I from 1.25I), and C_in is their mean
    over the transfer's n Ut. Each comparator edge gives a charge and a gate delay from its two
    overdrives, and an edge that never came is NOT_DECODED in both.
    """
    time = column(wave, "time")
    node = column(wave, "w")
    half = column(wave, "vrx")[0] / 2
    req_out = column(wave, "req_out")
    data_out = column(wave, "data_out")
    low_current, high_current = transfer["low"] * inom, transfer["high"] * inom

    # name, steps (larger overdrive first), drive of each in units of I, node level, node rising,
    # outputs, outputs rising
    edges_table = (
        ("low_fall", (1, 5), (0.0, 0.35), transfer["node_low"], False, (req_out,), True, low_current, -1),
        ("low_rise", (2, 6), (1.25, 0.75), transfer["node_low"], True, (req_out,), False, low_current, 1),
        ("high_rise", (3, 7), (3.0, 1.75), transfer["node_high"], True, (req_out, data_out), True, high_current, 1),
        ("high_fall", (4, 8), (0.75, 1.25), transfer["node_high"], False, (req_out, data_out), False, high_current, -1),
    )
    crossings = {}
    delays = {}
    for name, indices, _, level, rising, outputs, output_rising, _, _ in edges_table:
        found = []
        for index in indices:
            step = index * hold + STEP_EDGE_S / 2
            crossed = crossing(time, node, level, rising, step)
            edges_out = [crossing(time, output, half, output_rising, step) for output in outputs]
            crossings[index] = crossed
            if crossed is None or None in edges_out or max(edges_out) > (index + 1) * hold:
                found.append(None)
            else:
                found.append(max(edges_out) - crossed)
        delays[name] = found
    if crossings[1] is None or crossings[3] is None:
        raise MeasureError("decstep: the input node never crossed a trip after the first zero or the first one")

    # C n Ut from i = i0 / (1 + t i0 / (C n Ut)) for the zero and the logistic approach for the one
    zero_charge = (crossings[1] - hold - STEP_EDGE_S / 2) / (1 / low_current - 1 / inom)
    # the one starts from the 1.25I of the step before it
    drive, start = 3 * inom, 1.25 * inom
    one_charge = (crossings[3] - 3 * hold - STEP_EDGE_S / 2) * drive / math.log((drive / start - 1) / (drive / high_current - 1))
    charge = (zero_charge + one_charge) / 2
    thermal = BOLTZMANN_OVER_Q * (temp_c + 273.15)
    figures = {"c_in_ff": charge / transfer["slope_v"] * 1e15, "slope_factor": transfer["slope_v"] / thermal}

    for name, _, drives, _, _, _, _, trip, sign in edges_table:
        if None in delays[name]:
            figures[f"comparator_{name}_fc"] = NOT_DECODED
            figures[f"comparator_{name}_ns"] = NOT_DECODED
            continue
        wanted, gate = comparator_fit(delays[name], [d * inom for d in drives], trip, charge, sign)
        figures[f"comparator_{name}_fc"] = wanted * 1e15
        figures[f"comparator_{name}_ns"] = gate * 1e9
    return figures


def write_parameters(path, corner, levels, block):
    lines = [
        f"# model parameters at corner {corner}, written by model/characterise.py from block runs at that corner",
        f"# {NOT_DECODED:g} marks a comparator edge that did not complete in the block run",
        f"corner {corner}",
    ]
    for range_name, _, _ in RANGES:
        for key in RANGE_KEYS:
            lines.append(f"{range_name}.{key} {levels[range_name][key]:.6g}")
    for key in BLOCK_KEYS:
        lines.append(f"{key} {block[key]:.6g}")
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


def block_runs(run_dir, corner):
    """Every model parameter of the corner, from runs that hold no part of the one-bit bench's circuit."""
    levels = {}
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    block = route_constants((ROOT / "bench" / "route.spice").read_text(), header)

    for range_name, fast, nominal_ua in RANGES:
        # levels into a 5 mm route and a diode, and the trips with the whole bias chain
        output = simulate(ROOT / "bench" / "enc.spice", f"enc_{range_name}", {"fast": fast}, run_dir)
        encoder = printed(output, ("i_idle_ua", "i_zero_ua", "i_one_ua"), f"enc_{range_name}")
        output = simulate(ROOT / "bench" / "trip.spice", f"trip_{range_name}", {"fast": fast}, run_dir)
        trip = printed(output, ("low_pct", "high_pct", "line_ua"), f"trip_{range_name}")
        (run_dir / "trip.txt").rename(run_dir / f"trip_{range_name}.txt")
        found = {
            "idle_ua": encoder["i_idle_ua"],
            "zero_ua": encoder["i_zero_ua"],
            "one_ua": encoder["i_one_ua"],
            "bias_ua": trip["line_ua"],
            "trip_low_ua": trip["low_pct"] * nominal_ua / 100,
            "trip_high_ua": trip["high_pct"] * nominal_ua / 100,
        }

        # encoder and assist into a fixed load
        simulate(ROOT / "model" / "encstep.spice", f"encstep_{range_name}", {"fast": fast}, run_dir)
        wave = read_wave(run_dir / "encstep.txt")
        (run_dir / "encstep.txt").rename(run_dir / f"encstep_{range_name}.txt")
        found.update(encoder_steps(wave, ENCODER_HOLD_S[range_name], found))

        # decoder alone
        simulate(ROOT / "model" / "decstep.spice", f"decstep_{range_name}", {"fast": fast}, run_dir)
        transfer = decoder_transfer(read_wave(run_dir / "decdc.txt"))
        wave = read_wave(run_dir / "decstep.txt")
        (run_dir / "decdc.txt").rename(run_dir / f"decdc_{range_name}.txt")
        (run_dir / "decstep.txt").rename(run_dir / f"decstep_{range_name}.txt")
        found.update(decoder_steps(wave, transfer, DECODER_HOLD_S[range_name], nominal_ua * 1e-6, block["temp_c"]))
        levels[range_name] = found

    # completion tree and acknowledge path
    simulate(ROOT / "bench" / "ctree.spice", "ctree", {}, run_dir)
    block.update(ack_delays(read_wave(run_dir / "ctree.txt")))

    parameters = run_dir / "params.txt"
    write_parameters(parameters, corner, levels, block)
    return parameters


def model_benches(parameters):
    """Failed checks of the model's own benches under both simulators."""
    build = ROOT / "build"
    programs = (["vvp", "-n", str(build / "model_words.vvp")], [str(build / "verilator" / "model_words")],
                ["vvp", "-n", str(build / "model_bus32.vvp")], [str(build / "verilator" / "model_bus32")])
    for command in programs:
        if not Path(command[-1]).exists():
            raise SimulationError(f"{command[-1]} is missing: run make build first")
    failures = 0
    for command in programs:
        output = run_model(command + [f"+trilink_params={parameters}"], command[-1])
        failures += printed(output, ("failures",), command[-1])["failures"]
    return failures


def characterise(run_dir, corner):
    parameters = block_runs(run_dir, corner)
    failures = model_benches(parameters)

    # A model that fails its own bench is not compared with the transistors, which saves the
    # one-bit runs, and its missing latency error fails model_latency.
    if failures:
        print(f"characterise: the model failed {failures:g} checks of its own benches, so its latency is not compared",
              file=sys.stderr)
        return {"failures": failures}

    # one-bit bench on transistors against the model, both on a 5 mm route
    build = ROOT / "build"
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

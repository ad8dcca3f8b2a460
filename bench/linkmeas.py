#!/usr/bin/env python3
"""Word, latency and glitch figures of the link bench from its wrdata file."""

import os
import sys

SLOW_BITS = (2, 3)
BITS = 4
T_SU_NS = 0.3


class MeasureError(Exception):
    pass


def read_words(path):
    words = []
    with open(path) as handle:
        for line in handle:
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            try:
                value = int(text, 0)
            except ValueError:
                raise MeasureError(f"{path}: word {text} is not a number")
            if not 0 <= value < 16:
                raise MeasureError(f"{path}: word {text} out of range")
            words.append(value)
    if len(words) != 16:
        raise MeasureError(f"{path}: {len(words)} words, expected 16")
    return words


def read_wave(path):
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")
    names = [name.lower() for name in lines[0]]
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number")
        for name, value in zip(names, values):
            columns[name].append(value)
    if len(lines) < 3:
        raise MeasureError(f"{path}: no samples")
    return columns


def column(wave, name):
    for key in (name, f"v({name})"):
        if key in wave:
            return wave[key]
    raise MeasureError(f"missing column {name}")


def edges(time, values, level, rising=True):
    """Crossings of level with 10% hysteresis, linearly interpolated."""
    low, high = 0.8 * level, 1.2 * level
    found = []
    armed = values[0] < low if rising else values[0] > high
    for k in range(1, len(values)):
        if rising:
            if values[k] < low:
                armed = True
            elif armed and values[k] >= high:
                found.append(cross_time(time, values, level, k))
                armed = False
        else:
            if values[k] > high:
                armed = True
            elif armed and values[k] <= low:
                found.append(cross_time(time, values, level, k))
                armed = False
    return found


def cross_time(time, values, level, k):
    """Time at which values passes level, searched back from sample k."""
    j = k
    while j > 0 and (values[j - 1] - level) * (values[j] - level) > 0:
        j -= 1
    if j == 0:
        return time[k]
    v0, v1 = values[j - 1], values[j]
    if v1 == v0:
        return time[j]
    return time[j - 1] + (level - v0) * (time[j] - time[j - 1]) / (v1 - v0)


def value_at(time, values, when):
    for k in range(1, len(time)):
        if time[k] >= when:
            return values[k - 1] + (values[k] - values[k - 1]) * (when - time[k - 1]) / max(time[k] - time[k - 1], 1e-30)
    return values[-1]


def capture_errors(received, sent):
    """Values lost or captured wrong, and captures beyond the last one sent."""
    errors = sum(1 for k, value in enumerate(sent) if k >= len(received) or received[k] != value)
    return errors + max(0, len(received) - len(sent))


def handshakes(time, req_rises, req_falls, data_in_edges, count):
    """Presentation, request rise and window end of each of the first count handshakes.

    A word is presented at its first data_in change after the previous request fell, or t_su
    before its request when no data bit changes. Its window ends when its own request falls.
    """
    found = []
    window_start = time[0]
    for index, rise in enumerate(req_rises[:count]):
        changes = [t for t in data_in_edges if window_start <= t <= rise]
        present = min(changes) if changes else rise - T_SU_NS * 1e-9
        window_end = req_falls[index] if index < len(req_falls) else time[-1]
        found.append((present, rise, window_end))
        window_start = window_end
    return found


def measure(wave, words):
    time = column(wave, "time")
    vdd = max(column(wave, "vdd"))
    vrx = max(column(wave, "vrx"))
    tx_half, rx_half = vdd / 2, vrx / 2

    req_in = column(wave, "reqin")
    req_rises = edges(time, req_in, tx_half)
    req_falls = edges(time, req_in, tx_half, rising=False)
    data_in_edges = []
    for bit in range(BITS):
        trace = column(wave, f"din{bit}")
        data_in_edges += edges(time, trace, tx_half) + edges(time, trace, tx_half, rising=False)

    done = column(wave, "done")
    done_rises = edges(time, done, rx_half)
    received = []
    for when in done_rises:
        word = 0
        for bit in range(BITS):
            if value_at(time, column(wave, f"dq{bit}"), when) > rx_half:
                word |= 1 << bit
        received.append(word)
    errors = capture_errors(received, words)

    req_out_rises = {bit: edges(time, column(wave, f"rq{bit}"), rx_half) for bit in range(BITS)}
    data_out_rises = {bit: edges(time, column(wave, f"dq{bit}"), rx_half) for bit in range(BITS)}

    latency = 0.0
    complete = True
    for present, rise, window_end in handshakes(time, req_rises, req_falls, data_in_edges, 16):
        arrivals = []
        for bit in SLOW_BITS:
            req_arrival = [t for t in req_out_rises[bit] if rise < t <= window_end]
            if not req_arrival:
                complete = False
                continue
            arrivals.append(req_arrival[0])
            arrivals += [t for t in data_out_rises[bit] if present < t <= window_end][:1]
        if arrivals:
            latency = max(latency, max(arrivals) - present)

    glitches = 0
    for bit in range(BITS):
        ones = sum(1 for word in words if word >> bit & 1)
        extra = max(0, len(req_out_rises[bit]) - 16) + max(0, len(data_out_rises[bit]) - ones)
        glitches = max(glitches, extra)

    cycle = (req_rises[-1] - req_rises[0]) / (len(req_rises) - 1) if len(req_rises) > 1 else float("nan")
    figures = {"errors": errors, "glitches": glitches}
    if complete and len(req_rises) >= 16:
        figures["latency_ns"] = latency * 1e9
        figures["cycle_ns"] = cycle * 1e9
    return figures


def print_figures(tag, compute):
    try:
        figures = compute()
    except (MeasureError, OSError) as error:
        print(f"{tag}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def wave_path(argv, name):
    """The wave file named on the command line, or the one in the run's folder."""
    return argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)


def measure_wave(tag, argv, name, measure):
    path = wave_path(argv, name)
    return print_figures(tag, lambda: measure(read_wave(path)))


def main(argv):
    wave = wave_path(argv, "link.txt")
    words_path = argv[2] if len(argv) > 2 else os.path.join(os.path.dirname(os.path.abspath(__file__)), "words.txt")
    return print_figures("linkmeas", lambda: measure(read_wave(wave), read_words(words_path)))


if __name__ == "__main__":
    sys.exit(main(sys.argv))

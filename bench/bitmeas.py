#!/usr/bin/env python3
"""Symbol errors and latency per pair of successive symbols of the one-bit bench."""

import sys

from linkmeas import MeasureError, capture_errors, column, edges, handshakes, measure_wave, read_wave, value_at

# the sequence that tb/bit_islands.sv sends after its settled idle
SYMBOLS = (0, 0, 1, 1, 0, 1)
PAIRS = ("00", "01", "10", "11")


def measure(wave, symbols=SYMBOLS):
    time = column(wave, "time")
    tx_half = max(column(wave, "vdd")) / 2
    rx_half = max(column(wave, "vrx")) / 2

    req_in = column(wave, "reqin")
    req_rises = edges(time, req_in, tx_half)
    req_falls = edges(time, req_in, tx_half, rising=False)
    data_in = column(wave, "din")
    data_in_edges = edges(time, data_in, tx_half) + edges(time, data_in, tx_half, rising=False)

    data_out = column(wave, "dq")
    received = [int(value_at(time, data_out, when) > rx_half) for when in edges(time, column(wave, "done"), rx_half)]
    errors = capture_errors(received, symbols)

    req_out_rises = edges(time, column(wave, "rq"), rx_half)
    data_out_rises = edges(time, data_out, rx_half)

    worst = {}
    complete = len(req_rises) >= len(symbols)
    windows = handshakes(time, req_rises, req_falls, data_in_edges, len(symbols))
    for index, (present, rise, window_end) in enumerate(windows):
        arrivals = [t for t in req_out_rises if rise < t <= window_end][:1]
        if symbols[index]:
            arrivals += [t for t in data_out_rises if present < t <= window_end][:1]
        if len(arrivals) < 1 + symbols[index]:
            complete = False
        elif index == 0:
            worst["lat_first_ns"] = max(arrivals) - present
        else:
            name = f"lat_{symbols[index - 1]}{symbols[index]}_ns"
            worst[name] = max(worst.get(name, 0.0), max(arrivals) - present)

    figures = {"errors": errors}
    if complete and errors == 0:
        for name, value in sorted(worst.items()):
            figures[name] = value * 1e9
        pairs = [figures[f"lat_{pair}_ns"] for pair in PAIRS if f"lat_{pair}_ns" in figures]
        if len(pairs) == len(PAIRS):
            figures["latency_ns"] = max(pairs)
    return figures


def symbol_windows(wave, symbols):
    time = column(wave, "time")
    tx_half = max(column(wave, "vdd")) / 2
    req_in = column(wave, "reqin")
    data_in = column(wave, "din")
    data_in_edges = edges(time, data_in, tx_half) + edges(time, data_in, tx_half, rising=False)
    req_rises = edges(time, req_in, tx_half)
    req_falls = edges(time, req_in, tx_half, rising=False)
    return req_rises, handshakes(time, req_rises, req_falls, data_in_edges, len(symbols))


def excursions(wave, symbols=SYMBOLS):
    """Peak decoder input current past each outer level, in % of the nominal I.

    The window of a symbol runs from its presentation to the fall of its request, so the
    return to idle is not counted.
    """
    time = column(wave, "time")
    current = column(wave, "i(vdecoder)")
    inom = column(wave, "inom_level")[0]
    if not inom > 0:
        raise MeasureError(f"nominal current {inom} is not positive")
    req_rises, windows = symbol_windows(wave, symbols)

    peaks = {0: [], 1: []}
    for index, (present, _, window_end) in enumerate(windows):
        inside = [value for when, value in zip(time, current) if present <= when <= window_end]
        if not inside:
            continue
        if symbols[index]:
            peaks[1].append(max(inside) - 2 * inom)
        else:
            peaks[0].append(-min(inside))

    figures = {}
    if peaks[1]:
        figures["one_excursion_pct"] = 100 * max(peaks[1]) / inom
    if peaks[0]:
        figures["zero_excursion_pct"] = 100 * max(peaks[0]) / inom
    if len(req_rises) >= len(symbols):
        rises = req_rises[:len(symbols)]
        figures["cycle_ns"] = (rises[-1] - rises[0]) / (len(rises) - 1) * 1e9
    return figures


def measure_all(wave):
    figures = measure(wave)
    figures.update(excursions(wave))
    return figures


def main(argv):
    return measure_wave("bitmeas", argv, "bit.txt", measure_all)


if __name__ == "__main__":
    sys.exit(main(sys.argv))

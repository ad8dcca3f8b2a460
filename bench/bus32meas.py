#!/usr/bin/env python3
"""Word, latency, cycle and glitch figures of the 32-bit bus bench from its wrdata file."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from linkmeas import (  # noqa: E402
    MeasureError, capture_errors, column, edges, handshakes, print_figures, read_wave, value_at,
    wave_path,
)

BITS = 32

# same order as WORDS in tb/bus32_islands.sv; every bit sees 0-0, 0-1, 1-0 and 1-1, and no two
# bits share a sequence, so a swapped or stuck bit shows as a wrong word
WORDS = [0x36664CCC, 0xA5556AA8, 0x0FD03F02, 0x4EAA34F2,
         0xAB2CA9FE, 0xD12DD34F, 0x5C671613, 0x802FFB84]


def measure(wave, words=WORDS):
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

    data_out = {bit: column(wave, f"dq{bit}") for bit in range(BITS)}
    done_rises = edges(time, column(wave, "done"), rx_half)
    received = []
    for when in done_rises:
        word = 0
        for bit in range(BITS):
            if value_at(time, data_out[bit], when) > rx_half:
                word |= 1 << bit
        received.append(word)
    errors = capture_errors(received, words)

    # req_out has no pin on tl_rx32, so the bench saves it inside the macro
    req_out_rises = {bit: edges(time, column(wave, f"xrx.req_out{bit}"), rx_half) for bit in range(BITS)}
    data_out_rises = {bit: edges(time, data_out[bit], rx_half) for bit in range(BITS)}

    # every bit runs 5 mm, so every bit counts towards the worst word
    latency = 0.0
    complete = True
    for present, rise, window_end in handshakes(time, req_rises, req_falls, data_in_edges, len(words)):
        arrivals = []
        for bit in range(BITS):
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
        extra = max(0, len(req_out_rises[bit]) - len(words)) + max(0, len(data_out_rises[bit]) - ones)
        glitches = max(glitches, extra)

    figures = {"errors": errors, "glitches": glitches}
    if complete and len(req_rises) >= len(words):
        figures["latency_ns"] = latency * 1e9
        figures["cycle_ns"] = (req_rises[len(words) - 1] - req_rises[0]) / (len(words) - 1) * 1e9
    return figures


def main(argv):
    path = wave_path(argv, "bus32.txt")
    return print_figures("bus32meas", lambda: measure(read_wave(path)))


if __name__ == "__main__":
    sys.exit(main(sys.argv))

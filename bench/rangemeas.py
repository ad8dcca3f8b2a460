#!/usr/bin/env python3
"""Symbol errors and wire-to-threshold ratios of the range-switch bench."""

import sys

from linkmeas import capture_errors, column, edges, measure_wave, read_wave, value_at, MeasureError

# the sequence that tb/rangeswitch_islands.sv sends: slow from reset, fast, slow again
SYMBOLS = (0, 1, 1, 1, 0, 1, 1, 0, 1)
WIRE = "i(vwire)"
LEG = "i(vref)"


def range_events(time, slow, fast, level):
    """Times of the start (range_slow from 00), the change to fast and the change back.

    A bit that hangs stops island a, so the later changes may be missing, but never out of order.
    """
    slow_rises = edges(time, slow, level)
    fast_rises = edges(time, fast, level)
    if not slow_rises or value_at(time, fast, slow_rises[0]) > level:
        raise MeasureError("no start with range_slow alone")
    found = [slow_rises[0]] + fast_rises[:1] + slow_rises[1:2]
    if len(fast_rises) > 1 or len(slow_rises) > 1 + len(fast_rises) or found != sorted(found):
        raise MeasureError(f"range pins out of order: range_slow rises {slow_rises}, range_fast rises {fast_rises}")
    return dict(zip(("start", "to_fast", "to_slow"), found))


def ratios(time, wire, leg, begin, end):
    """Idle wire current over the current the thresholds stand for, twice the leg current."""
    found = []
    for when, current, threshold in zip(time, wire, leg):
        if begin <= when <= end:
            if current <= 0 or threshold <= 0:
                raise MeasureError(f"wire {current:.3g} A and leg {threshold:.3g} A at {when:.4g} s, both must be positive")
            found.append(current / (2 * threshold))
    if not found:
        raise MeasureError(f"no samples from {begin:.4g} s to {end:.4g} s")
    return found


def measure(wave, symbols=SYMBOLS):
    time = column(wave, "time")
    tx_half = max(column(wave, "vdd")) / 2
    rx_half = max(column(wave, "vrx")) / 2

    events = range_events(time, column(wave, "range_slow"), column(wave, "range_fast"), tx_half)
    ready = edges(time, column(wave, "ready"), rx_half)
    if len(ready) != 1:
        raise MeasureError(f"{len(ready)} releases of island b, expected 1")
    release = ready[0]
    req_rises = edges(time, column(wave, "reqin"), tx_half)

    # island b captures on each done rise after its release, and at once if done is already high
    done = column(wave, "done")
    data_out = column(wave, "dq")
    captures = [when for when in edges(time, done, rx_half) if when > release]
    if value_at(time, done, release) > rx_half:
        captures.insert(0, release)
    received = [int(value_at(time, data_out, when) > rx_half) for when in captures]
    figures = {"errors": capture_errors(received, symbols)}

    # each ramp runs from its range edge to the first request after it
    wire = column(wave, WIRE)
    leg = column(wave, LEG)
    extremes = {}
    for name in ("to_fast", "to_slow"):
        if name in events:
            later = [when for when in req_rises if when > events[name]]
            values = ratios(time, wire, leg, events[name], later[0] if later else time[-1])
            extremes[name] = (max(values), min(values))
    if extremes:
        figures["ratio_max"] = max(high for high, _ in extremes.values())
        figures["ratio_min"] = min(low for _, low in extremes.values())
    for name, (high, low) in extremes.items():
        figures[f"ratio_max_{name}"] = high
        figures[f"ratio_min_{name}"] = low
    # The ratio at release is read in the nanosecond before it, because island a may present its
    # first symbol at the release and the assist then pulls the wire below zero.
    figures["ratio_release"] = ratios(time, wire, leg, release - 1e-9, release)[-1]

    # the shortest wait between a range edge and the link's next use of the bias
    waits = [release - events["start"]]
    for name in ("to_fast", "to_slow"):
        later = [when for when in req_rises if name in events and when > events[name]]
        if later:
            waits.append(later[0] - events[name])
    figures["t_settle_ns"] = min(waits) * 1e9
    return figures


def main(argv):
    return measure_wave("rangemeas", argv, "rangeswitch.txt", measure)


if __name__ == "__main__":
    sys.exit(main(sys.argv))

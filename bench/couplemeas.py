#!/usr/bin/env python3
"""False edges of the idle bit of the coupling bench from its wrdata file."""

import sys

from linkmeas import column, edges, measure_wave, read_wave, value_at, MeasureError

# eight pulses of the aggressor in bench/coupling.spice
AGGRESSOR_EDGES = 16
IDLE_BEFORE = 2e-9


def all_edges(time, values, level):
    return sorted(edges(time, values, level) + edges(time, values, level, rising=False))


def measure(wave):
    time = column(wave, "time")
    half = max(column(wave, "vrx")) / 2

    aggressor = all_edges(time, column(wave, "agg_tx"), half)
    if len(aggressor) != AGGRESSOR_EDGES:
        raise MeasureError(f"aggressor made {len(aggressor)} edges, expected {AGGRESSOR_EDGES}")
    # The window opens before the aggressor's far end crosses, because its driven end moves first.
    start = aggressor[0] - IDLE_BEFORE

    outputs = [column(wave, name) for name in ("rq3", "dq3")]
    if any(value_at(time, trace, start) > 0.8 * half for trace in outputs):
        raise MeasureError("bit 3 is not idle when the aggressor starts")
    false_edges = sum(1 for trace in outputs for t in all_edges(time, trace, half) if t >= start)

    wire = column(wave, "w3_local")
    idle = value_at(time, wire, start)
    swing = max(abs(v - idle) for t, v in zip(time, wire) if t >= start)
    return {"false_edges": false_edges, "wire_swing_mv": swing * 1e3}


def main(argv):
    return measure_wave("couplemeas", argv, "coupling.txt", measure)


if __name__ == "__main__":
    sys.exit(main(sys.argv))

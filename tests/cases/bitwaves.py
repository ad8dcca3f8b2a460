"""Synthetic one-bit waveforms with known answers for the one-bit measurement tests."""

from linkwaves import Trace, finish_handshake, render

SYMBOLS = (0, 0, 1, 1, 0, 1)
NAMES = ["time", "vdd", "vrx", "reqin", "din", "rq", "dq", "done"]


def bit_wave(latency=None, data_late=None, wrong=(), lost=(), extra=(), stop=len(SYMBOLS),
             vdd=1.2, vrx=1.2, period=10e-9, setup=0.3e-9):
    """latency[k]: presentation to req_out of symbol k in s; data_late[k]: its data_out delay."""
    latency = latency or {}
    data_late = data_late or {}
    traces = {name: Trace(vdd if name in ("reqin", "din") else vrx) for name in NAMES[3:]}
    start = 20e-9
    for index, symbol in enumerate(SYMBOLS[:stop]):
        t0 = start + index * period
        traces["din"].set(t0, symbol)
        traces["reqin"].set(t0 + setup, True)
        delay = latency.get(index, 3e-9)
        traces["rq"].set(t0 + delay, True)
        data_at = t0 + data_late.get(index, delay - 0.2e-9)
        if symbol ^ (index in wrong):
            traces["dq"].set(data_at, True)
        done_at = max(t0 + delay, data_at) + 0.3e-9
        finish_handshake(traces, ("rq", "dq"), done_at, index in lost, index in extra)
    end = start + len(SYMBOLS) * period + 10e-9
    return render(traces, NAMES, vdd, vrx, end)

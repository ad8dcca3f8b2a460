"""Synthetic one-bit waveforms with known answers for the one-bit measurement tests."""

from linkwaves import EDGE, Trace, finish_handshake, render

SYMBOLS = (0, 0, 1, 1, 0, 1)
NAMES = ["time", "vdd", "vrx", "reqin", "din", "rq", "dq", "done", "i(vdecoder)", "inom_level"]


class Current(Trace):
    """Decoder input current: idle, then each symbol's level with a peak past it."""

    def __init__(self, inom):
        super().__init__(inom)
        self.points = [(0.0, inom)]

    def ramp(self, when, value):
        self.points.append((when, self.points[-1][1]))
        self.points.append((when + EDGE, value))


def bit_wave(latency=None, data_late=None, wrong=(), lost=(), extra=(), stop=len(SYMBOLS),
             vdd=1.2, vrx=1.2, period=10e-9, setup=0.3e-9, inom=40e-6, overshoot=None):
    """latency[k]: presentation to req_out of symbol k in s; data_late[k]: its data_out delay;
    overshoot[k]: peak of symbol k's current past its level, in units of inom."""
    latency = latency or {}
    data_late = data_late or {}
    overshoot = overshoot or {}
    traces = {name: Trace(vdd if name in ("reqin", "din") else vrx) for name in NAMES[3:8]}
    current = Current(inom)
    traces["i(vdecoder)"] = current
    traces["inom_level"] = Current(inom)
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
        level = 2 * inom if symbol else 0.0
        past = overshoot.get(index, 0.0) * inom * (1 if symbol else -1)
        current.ramp(t0 + setup + 0.5e-9, level + past)
        current.ramp(t0 + setup + 1.5e-9, level)
        # the return to idle rings past idle after the request falls, outside the symbol's window
        current.ramp(done_at + 1.1e-9, inom + 3 * inom * (1 if symbol else -1))
        current.ramp(done_at + 1.5e-9, inom)
        finish_handshake(traces, ("rq", "dq"), done_at, index in lost, index in extra)
    end = start + len(SYMBOLS) * period + 10e-9
    return render(traces, NAMES, vdd, vrx, end)

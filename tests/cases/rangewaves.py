"""Synthetic range-switch waveforms with known answers for the range measurement tests."""

from linkwaves import Trace, render

SYMBOLS = (0, 1, 1, 1, 0, 1, 1, 0, 1)
GROUP = 3
NAMES = ["time", "v(vdd)", "v(vrx)", "v(range_slow)", "v(range_fast)", "v(ready)", "v(reqin)", "v(din)",
         "v(rq)", "v(dq)", "v(done)", "i(vwire)", "i(vref)"]
LEVELS = {"slow": 12e-6, "fast": 40e-6}
START = 5e-9
SETTLE = 500e-9
PERIOD = 40e-9


class Current:
    """A piecewise-linear current with the interface of Trace."""

    def __init__(self, value):
        self.points = [(0.0, value)]

    def add(self, when, value):
        self.points.append((when, value))

    at = Trace.at


def range_wave(peaks=None, before=None, wrong=(), lost=(), extra=(), stop=len(SYMBOLS), early_done=None,
               held_done=False, leg_sign=1.0, wire_sign=1.0, sink_dip=False, vdd=1.2, vrx=1.2):
    """peaks[ramp]: (delay after the range edge, wire-to-threshold ratio) points in that ramp;
    before[ramp]: a ratio 10 ns ahead of the edge, outside the ramp; sink_dip: the first symbol
    starts at the release and the assist pulls the wire below zero 0.6 ns later."""
    peaks = peaks or {}
    before = before or {}
    traces = {name: Trace(vdd if name in ("v(range_slow)", "v(range_fast)", "v(reqin)", "v(din)") else vrx)
              for name in NAMES[3:11]}
    wire = Current(0.0)
    leg = Current(0.0)

    def idle(when, level, ratio=1.0):
        wire.add(when, wire_sign * level * ratio)
        leg.add(when, leg_sign * level / 2)

    # reset, then range_slow and island b's release
    idle(1e-9, LEVELS["slow"] / 3)
    traces["v(range_slow)"].set(START, True)
    release = START + SETTLE
    if early_done is not None:
        traces["v(done)"].set(early_done, True)
        if not held_done:
            traces["v(done)"].set(early_done + 2e-9, False)
    idle(release - 100e-9, LEVELS["slow"])
    traces["v(ready)"].set(release, True)
    if held_done:
        traces["v(done)"].set(release + 2e-9, False)

    level = LEVELS["slow"]
    t0 = release
    for index, symbol in enumerate(SYMBOLS[:stop]):
        if index and index % GROUP == 0:
            ramp = "to_fast" if index == GROUP else "to_slow"
            edge = t0 + 5e-9
            traces["v(range_slow)"].set(edge, ramp == "to_slow")
            traces["v(range_fast)"].set(edge, ramp == "to_fast")
            new = LEVELS["fast" if ramp == "to_fast" else "slow"]
            if ramp in before:
                idle(edge - 10e-9, level, before[ramp])
            idle(edge, level)
            for delay, ratio in sorted(peaks.get(ramp, [])):
                wire.add(edge + delay, wire_sign * (level + new) / 2 * ratio)
                leg.add(edge + delay, leg_sign * (level + new) / 4)
            level = new
            t0 = edge + SETTLE
            idle(t0 - 20e-9, level)
        traces["v(din)"].set(t0, symbol)
        request = t0 + 0.3e-9
        traces["v(reqin)"].set(request, True)
        idle(request, level)
        if sink_dip and index == 0:
            wire.add(request + 0.6e-9, -wire_sign * level * 0.05)
        wire.add(request + 2e-9, wire_sign * level * 2 * symbol)
        leg.add(request + 2e-9, leg_sign * level / 2)
        valid = request + 10e-9
        traces["v(rq)"].set(valid, True)
        if symbol ^ (index in wrong):
            traces["v(dq)"].set(valid - 0.2e-9, True)
        if index not in lost:
            traces["v(done)"].set(valid + 0.3e-9, True)
            if index in extra:
                traces["v(done)"].set(valid + 0.6e-9, False)
                traces["v(done)"].set(valid + 0.9e-9, True)
        back = valid + 2e-9
        traces["v(reqin)"].set(back, False)
        idle(back + 2e-9, level)
        traces["v(rq)"].set(back + 10e-9, False)
        traces["v(dq)"].set(back + 10e-9, False)
        traces["v(done)"].set(back + 10.3e-9, False)
        t0 += PERIOD
    end = t0 + 10e-9
    traces_all = dict(traces, **{"i(vwire)": wire, "i(vref)": leg})
    return render(traces_all, NAMES, vdd, vrx, end)

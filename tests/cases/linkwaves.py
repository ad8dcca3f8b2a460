"""Synthetic link waveforms with known answers for the link measurement tests."""

WORDS = [0x0, 0x3, 0x6, 0x4, 0xF, 0xD, 0x9, 0xA, 0x1, 0x7, 0xE, 0x8, 0x2, 0xB, 0xC, 0x5]
NAMES = ["time", "vdd", "vrx", "reqin", "done"] + [f"din{b}" for b in range(4)] \
    + [f"rq{b}" for b in range(4)] + [f"dq{b}" for b in range(4)]
EDGE = 50e-12


class Trace:
    def __init__(self, level):
        self.level = level
        self.points = [(0.0, 0.0)]

    def set(self, when, high):
        value = self.level if high else 0.0
        last = self.points[-1][1]
        if last == value:
            return
        self.points.append((when, last))
        self.points.append((when + EDGE, value))

    def at(self, when):
        points = self.points
        for k in range(1, len(points)):
            if points[k][0] >= when:
                (t0, v0), (t1, v1) = points[k - 1], points[k]
                return v0 if t1 == t0 else v0 + (v1 - v0) * (when - t0) / (t1 - t0)
        return points[-1][1]


def render(traces, names, vdd, vrx, end):
    """wrdata text: time, the two supplies, then each trace named after them."""
    times = sorted({t for trace in traces.values() for t, _ in trace.points} | {end})
    rows = [" ".join(names)]
    for when in times:
        values = [when, vdd, vrx] + [traces[name].at(when) for name in names[3:]]
        rows.append(" ".join(f"{v:.6e}" for v in values))
    return "\n".join(rows) + "\n"


def finish_handshake(traces, outputs, done_at, lost=False, extra=False):
    """done at done_at (missing if lost, with a glitch if extra), then the return to idle."""
    if not lost:
        traces["done"].set(done_at, True)
        if extra:
            traces["done"].set(done_at + 0.3e-9, False)
            traces["done"].set(done_at + 0.6e-9, True)
    back = done_at + 1.0e-9
    traces["reqin"].set(back, False)
    for name in outputs:
        traces[name].set(back + 1.0e-9, False)
    traces["done"].set(back + 1.3e-9, False)


def link_wave(latency=None, data_late=None, wrong=None, lost=(), extra=(), stop=16,
              vdd=1.2, vrx=1.2, period=8e-9, setup=0.3e-9):
    """latency[k]: presentation to req_out of bits 2 and 3 in s; data_late[k]: data_out delay instead."""
    latency = latency or {}
    data_late = data_late or {}
    wrong = wrong or {}
    traces = {name: Trace(vrx if name in ("done",) or name[:2] in ("rq", "dq") else vdd) for name in NAMES[3:]}
    start = 1e-9
    for index, word in enumerate(WORDS[:stop]):
        t0 = start + index * period
        for bit in range(4):
            traces[f"din{bit}"].set(t0, word >> bit & 1)
        traces["reqin"].set(t0 + setup, True)
        slow = latency.get(index, 2.5e-9)
        for bit in range(4):
            arrive = t0 + (slow if bit >= 2 else 0.6 * slow)
            traces[f"rq{bit}"].set(arrive, True)
            shown = word ^ wrong.get(index, 0)
            if shown >> bit & 1:
                traces[f"dq{bit}"].set(t0 + data_late.get(index, {}).get(bit, 0.8 * slow) if bit >= 2
                                       else arrive - 0.1e-9, True)
        done_at = t0 + max(slow, max(data_late.get(index, {}).values(), default=0)) + 0.2e-9
        outputs = [f"{kind}{bit}" for bit in range(4) for kind in ("rq", "dq")]
        finish_handshake(traces, outputs, done_at, index in lost, index in extra)
    end = start + 16 * period + 2e-9
    return render(traces, NAMES, vdd, vrx, end)

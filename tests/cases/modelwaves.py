"""Synthetic waveforms with known answers for the characterisation tests."""

from linkwaves import EDGE, Trace, render

DECODE_SYMBOLS = (0, 0, 1, 1, 0, 1, 1)
DECODE_NAMES = ["time", "vdd", "vrx", "reqin5", "din5", "rq5", "dq5", "reqin1", "din1", "rq1", "dq1",
                "i(vpulse5)", "i(vpulse1)"]
SINK = (80e-6, 1.5e-9)
SOURCE = (70e-6, 1.0e-9)
SHORT_PULSE = (10e-6, 0.5e-9)


class Current(Trace):
    """A trace that steps to any value, in amperes."""

    def __init__(self):
        super().__init__(1.0)

    def step(self, when, value):
        last = self.points[-1][1]
        self.points.append((when, last))
        self.points.append((when + EDGE, value))


def pulse(trace, start, amps, width):
    """A trapezoid of amps with EDGE ramps, whose charge is amps * width."""
    trace.step(start, amps)
    trace.step(start + width, 0.0)
CTREE_NAMES = ["time", "vdd", "vrx", "r0", "done", "rx_ack", "ack"]


def decode_wave(latency=None, release=None, wrong=(), stop=len(DECODE_SYMBOLS), period=20e-9, width=10e-9,
                pulses=None, assist=True):
    """latency[k] and release[k]: req_in edge to the later output edge of symbol k of the 5 mm bit, in s.

    The 1 mm bit runs the same symbols with every delay 1 ns. data_out leads req_out by 0.2 ns.
    A symbol in wrong is decoded as the other value; the bit stops after stop symbols.
    With assist, each symbol of the 5 mm bit has a pulse 0.1 ns after req_in, pulses[k] = (A, s)
    or else SINK on a zero and SOURCE on a one, read positive while sinking; the 1 mm bit's
    pulses are all SHORT_PULSE.
    """
    latency = latency or {}
    release = release or {}
    pulses = pulses or {}
    traces = {name: Trace(1.2) for name in DECODE_NAMES[3:11]}
    traces.update({name: Current() for name in DECODE_NAMES[11:]})
    for suffix, short in (("5", False), ("1", True)):
        for index, symbol in enumerate(DECODE_SYMBOLS[:stop]):
            rise = 20e-9 + index * period
            fall = rise + width
            up = 1e-9 if short else latency.get(index, 3e-9)
            down = 1e-9 if short else release.get(index, 2e-9)
            traces[f"din{suffix}"].set(rise - 0.3e-9, symbol)
            traces[f"reqin{suffix}"].set(rise, True)
            if assist:
                amps, length = SHORT_PULSE if short else pulses.get(index, SOURCE if symbol else SINK)
                pulse(traces[f"i(vpulse{suffix})"], rise + 0.1e-9, -amps if symbol else amps, length)
            traces[f"rq{suffix}"].set(rise + up, True)
            if symbol ^ (index in wrong and not short):
                traces[f"dq{suffix}"].set(rise + up - 0.2e-9, True)
            traces[f"reqin{suffix}"].set(fall, False)
            traces[f"rq{suffix}"].set(fall + down, False)
            traces[f"dq{suffix}"].set(fall + down - 0.2e-9, False)
    end = 20e-9 + len(DECODE_SYMBOLS) * period + 10e-9
    return render(traces, DECODE_NAMES, 1.2, 1.2, end)


def ctree_wave(tree_rise=0.3e-9, tree_fall=0.4e-9, path_rise=1.5e-9, path_fall=1.2e-9,
               island_rise=0.1e-9, island_fall=0.1e-9, handshakes=10, period=10e-9):
    """r0 pulses through the tree to done; island b answers rx_ack island_* after done.

    A negative island delay makes rx_ack lead done, so that done completes the C-element.
    """
    traces = {name: Trace(1.2) for name in CTREE_NAMES[3:]}
    for index in range(handshakes):
        rise = 5e-9 + index * period
        fall = rise + period / 2
        for start, tree, island, path, high in ((rise, tree_rise, island_rise, path_rise, True),
                                                (fall, tree_fall, island_fall, path_fall, False)):
            done_at = start + tree
            rx_ack_at = done_at + island
            traces["r0"].set(start, high)
            edges = sorted([(done_at, "done"), (rx_ack_at, "rx_ack")])
            for when, name in edges:
                traces[name].set(when, high)
            traces["ack"].set(max(done_at, rx_ack_at) + path, high)
    return render(traces, CTREE_NAMES, 1.2, 1.2, 5e-9 + handshakes * period + 5e-9)

"""Synthetic 32-bit bus waveforms with known answers for the bus measurement tests."""

from linkwaves import Trace, finish_handshake, render

WORDS = [0x36664CCC, 0xA5556AA8, 0x0FD03F02, 0x4EAA34F2,
         0xAB2CA9FE, 0xD12DD34F, 0x5C671613, 0x802FFB84]
BITS = 32
NAMES = ["time", "vdd", "vrx", "reqin", "done"] + [f"din{b}" for b in range(BITS)] \
    + [f"xrx.req_out{b}" for b in range(BITS)] + [f"dq{b}" for b in range(BITS)]


def bus_wave(latency=None, wrong=None, lost=(), extra=(), stop=8, period=12e-9, setup=0.3e-9,
             vdd=1.2, vrx=1.2):
    """latency[k] = (bit, seconds): that bit's req_out and data_out come late in handshake k.

    Every other bit arrives 2.0 ns after presentation, its data_out 0.1 ns before its req_out.
    """
    latency = latency or {}
    wrong = wrong or {}
    traces = {name: Trace(vrx if name == "done" or name.startswith(("xrx.", "dq")) else vdd) for name in NAMES[3:]}
    start = 1e-9
    for index, word in enumerate(WORDS[:stop]):
        t0 = start + index * period
        for bit in range(BITS):
            traces[f"din{bit}"].set(t0, word >> bit & 1)
        traces["reqin"].set(t0 + setup, True)
        late_bit, late = latency.get(index, (None, 0.0))
        shown = word ^ wrong.get(index, 0)
        slowest = 2.0e-9
        for bit in range(BITS):
            arrive = t0 + (late if bit == late_bit else 2.0e-9)
            slowest = max(slowest, arrive - t0)
            traces[f"xrx.req_out{bit}"].set(arrive, True)
            if shown >> bit & 1:
                traces[f"dq{bit}"].set(arrive - 0.1e-9, True)
        outputs = [f"{kind}{bit}" for bit in range(BITS) for kind in ("xrx.req_out", "dq")]
        finish_handshake(traces, outputs, t0 + slowest + 0.2e-9, index in lost, index in extra)
    end = start + 8 * period + 2e-9
    return render(traces, NAMES, vdd, vrx, end)

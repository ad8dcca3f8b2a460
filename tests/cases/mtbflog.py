"""Synthetic output of bench/mtbf.spice with a known clk_to_q = t0 - tau ln(delta) near the boundary."""

import math

DELTAS = (1e-16, 3e-16, 1e-15, 3e-15, 1e-14, 3e-14, 1e-13, 3e-13, 1e-12, 3e-12, 1e-11, 2e-11, 5e-11, 1e-10, 2e-10)


def delay(delta, t0, tau, nominal):
    """Logarithmic up to 1 ps past the boundary, settling on the nominal clock-to-Q beyond."""
    if delta <= 1e-12:
        return t0 - tau * math.log(delta)
    return nominal + (t0 - tau * math.log(1e-12) - nominal) * math.exp(-(delta - 1e-12) / 8e-12)


def level_lines(level, boundary, t0, tau, nominal):
    lines = [f"bracket level={level} early=1 late=0", f"boundary level={level} dt={boundary:.6e}"]
    for delta in DELTAS:
        lines.append(f"point level={level} delta={delta:g} qend=1 clk_to_q={delay(delta, t0, tau, nominal):.6e}")
    return lines


def log(levels):
    """levels: (boundary, t0, tau, nominal) for level 0 and then level 1, in s."""
    lines = ["Reset re-loads circuit"]
    for level, values in enumerate(levels):
        lines += level_lines(level, *values)
    return "\n".join(lines) + "\n"

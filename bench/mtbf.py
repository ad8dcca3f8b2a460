#!/usr/bin/env python3
"""MTBF of the controllers' two-flop synchronisers from a data-to-clock sweep of the kit's flop."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "bench" / "mtbf.spice"

# island clock of both controllers
F_CLOCK = 500e6

# ack and done move twice a word, and the shortest handshake cycle is 11.60 ns (fast_cold,
# islands that answer within 0.05 ns); clocked islands only make it longer
F_DATA = 2 / 11.60e-9

SECONDS_PER_YEAR = 365.25 * 24 * 3600

# offsets past the boundary used for the fit, in s: below 1e-14 the points reach the
# resolution of the bisection and flatten, and above 1e-12 they leave the logarithmic region
FIT_RANGE = (1e-14, 1e-12)

# the offset of the largest delta is taken as the nominal clock-to-Q
NOMINAL_DELTA = 2e-10
SETUP_PUSHOUT = 1.1

# largest departure of a fitted point, as a share of tau
FIT_RESIDUAL = 0.05

LEVELS = (0, 1)
DELTAS = (1e-16, 3e-16, 1e-15, 3e-15, 1e-14, 3e-14, 1e-13, 3e-13, 1e-12, 3e-12, 1e-11, 2e-11, 5e-11, 1e-10, 2e-10)

NUMBER = r"[-+0-9.eE]+"
BRACKET = re.compile(rf"^bracket level=(\d) early=({NUMBER}) late=({NUMBER})\s*$")
BOUNDARY = re.compile(rf"^boundary level=(\d) dt=({NUMBER})\s*$")
POINT = re.compile(rf"^point level=(\d) delta=({NUMBER}) qend=({NUMBER}) clk_to_q=(\S+)\s*$")
SIMULATION_FAULT = re.compile(r"error|aborted|timestep too small", re.IGNORECASE)


class MeasureError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{what}: {text} is not a number")
    if not math.isfinite(value):
        raise MeasureError(f"{what}: {text} is not finite")
    return value


def parse(output):
    """Boundary and points of each starting level from the deck's output."""
    runs = {level: {"boundary": None, "points": {}} for level in LEVELS}
    brackets = set()
    for line in output.splitlines():
        if match := BRACKET.match(line):
            level = int(match.group(1))
            early = number(match.group(2), "bracket")
            late = number(match.group(3), "bracket")
            if early != 1 or late != 0:
                raise MeasureError(f"level {level}: the bisection's bounds do not bracket the boundary")
            brackets.add(level)
        elif match := BOUNDARY.match(line):
            level = int(match.group(1))
            runs[level]["boundary"] = number(match.group(2), "boundary")
        elif match := POINT.match(line):
            level = int(match.group(1))
            delta = number(match.group(2), "delta")
            new = number(match.group(3), "qend")
            if new != 1:
                raise MeasureError(f"level {level}: Q did not take the new level at delta {delta:g}")
            runs[level]["points"][delta] = number(match.group(4), f"clk_to_q at delta {delta:g}")
        elif line.startswith(("bracket", "boundary", "point")):
            raise MeasureError(f"unread line: {line}")
    for level in LEVELS:
        if level not in brackets:
            raise MeasureError(f"level {level}: no bracket line")
        if runs[level]["boundary"] is None:
            raise MeasureError(f"level {level}: no boundary")
        missing = [delta for delta in DELTAS if not any(math.isclose(delta, d, rel_tol=1e-6) for d in runs[level]["points"])]
        if missing:
            raise MeasureError(f"level {level}: no point at delta {missing[0]:g}")
    return runs


def fit(points):
    """t0 and tau of clk_to_q = t0 - tau ln(delta) over FIT_RANGE, in s."""
    chosen = [(math.log(delta), delay) for delta, delay in points.items() if FIT_RANGE[0] <= delta * (1 + 1e-9) and delta <= FIT_RANGE[1] * (1 + 1e-9)]
    if len(chosen) < 4:
        raise MeasureError(f"only {len(chosen)} points in the fit range")
    mean_x = sum(x for x, _ in chosen) / len(chosen)
    mean_y = sum(y for _, y in chosen) / len(chosen)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in chosen) / sum((x - mean_x) ** 2 for x, _ in chosen)
    t0 = mean_y - slope * mean_x
    tau = -slope
    if tau <= 0:
        raise MeasureError("clk_to_q does not grow towards the boundary")
    worst = max(abs(y - (t0 + slope * x)) for x, y in chosen)
    if worst > FIT_RESIDUAL * tau:
        raise MeasureError(f"points leave the logarithmic fit by {worst * 1e12:.2f} ps")
    return t0, tau


def setup_time(boundary, points, nominal):
    """Data-to-clock offset at which clk_to_q is SETUP_PUSHOUT times the nominal one, in s."""
    target = SETUP_PUSHOUT * nominal
    ordered = sorted(points.items())
    for (near, near_delay), (far, far_delay) in zip(ordered, ordered[1:]):
        if near_delay >= target > far_delay:
            share = (near_delay - target) / (near_delay - far_delay)
            delta = math.exp(math.log(near) + share * (math.log(far) - math.log(near)))
            return boundary + delta
    raise MeasureError(f"clk_to_q never crosses {SETUP_PUSHOUT} times the nominal one")


def synchroniser(boundary, points):
    """Figures of one starting level, times in s."""
    nominal = next(delay for delta, delay in points.items() if math.isclose(delta, NOMINAL_DELTA, rel_tol=1e-6))
    t0, tau = fit(points)
    setup = setup_time(boundary, points, nominal)
    resolution = 1 / F_CLOCK - nominal - setup
    if resolution <= 0:
        raise MeasureError("no resolution time is left in the clock period")
    # an offset within the window on either side of the boundary leaves the first flop
    # unresolved for longer than clk_to_q; the two sides are taken as equal
    window = 2 * math.exp((t0 - nominal) / tau)
    mtbf = math.exp(resolution / tau) / (window * F_CLOCK * F_DATA)
    return {"tau": tau, "window": window, "clk_to_q": nominal, "setup": setup, "resolution": resolution, "mtbf": mtbf}


def worst(runs):
    """The starting level with the shorter MTBF."""
    figures = [synchroniser(runs[level]["boundary"], runs[level]["points"]) for level in LEVELS]
    return min(figures, key=lambda figure: figure["mtbf"])


def report(figures):
    return "\n".join([
        f"tau_ps = {figures['tau'] * 1e12:.3f}",
        f"window_ps = {figures['window'] * 1e12:.4g}",
        f"clk_to_q_ps = {figures['clk_to_q'] * 1e12:.2f}",
        f"setup_ps = {figures['setup'] * 1e12:.2f}",
        f"resolution_ps = {figures['resolution'] * 1e12:.2f}",
        f"mtbf_log10_years = {math.log10(figures['mtbf'] / SECONDS_PER_YEAR):.2f}",
    ])


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    title, body = DECK.read_text().split("\n", 1)
    deck = run_dir / "mtbf.sp"
    deck.write_text("\n".join([title, f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}", body]))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, capture_output=True, text=True)
    output = result.stdout + result.stderr
    log = run_dir / "mtbf.log"
    log.write_text(output)
    fault = SIMULATION_FAULT.search(output)
    if result.returncode != 0 or fault:
        print(f"mtbf: {fault.group(0) if fault else f'exit {result.returncode}'}, see {log}", file=sys.stderr)
        return 1
    try:
        figures = worst(parse(output))
    except MeasureError as error:
        print(f"mtbf: {error}, see {log}", file=sys.stderr)
        return 1
    print(report(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Datasheet plots from the run folders of one signoff run (make plots after make signoff)."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import bitmeas  # noqa: E402
from linkmeas import column, read_wave  # noqa: E402

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold")
RANGES = (("fast", "1", 40.0), ("slow", "0", 12.0))
PAIRS = ("first", "00", "01", "10", "11")


def figure_in(log, name):
    found = re.findall(rf"^{name} = (\S+)$", Path(log).read_text(), re.MULTILINE)
    if len(found) != 1:
        raise SystemExit(f"plots: {log} has {len(found)} lines for {name}")
    return float(found[0])


def trip_plot(spec, out):
    fig, axes = plt.subplots(1, 2, figsize=(7.5, 2.8), sharey=True)
    for axis, (name, fast, nominal) in zip(axes, RANGES):
        wave = read_wave(spec / "trip" / f"tt_fast_{fast}" / "trip.txt")
        current = [100 * x for x in column(wave, "x")]
        axis.plot(current, column(wave, "req_out"), label="req_out")
        axis.plot(current, column(wave, "data_out"), label="data_out", linestyle="--")
        for level in (0, 100, 200):
            axis.axvline(level, color="0.8", linewidth=0.8)
        axis.set_title(f"{name} range, I = {nominal:g} uA")
        axis.set_xlabel("wire current (% of I)")
    axes[0].set_ylabel("output (V)")
    axes[0].legend(loc="center right", fontsize=8)
    fig.tight_layout()
    fig.savefig(out / "trip.png", dpi=110)


def latency_plot(spec, out):
    fig, axes = plt.subplots(1, 2, figsize=(7.5, 2.8))
    width = 0.8 / len(PAIRS)
    for axis, (name, fast, _) in zip(axes, RANGES):
        for offset, pair in enumerate(PAIRS):
            values = []
            for corner in CORNERS:
                figures = bitmeas.measure(read_wave(spec / "bit" / f"{corner}_fast_{fast}" / "bit.txt"))
                values.append(figures[f"lat_{pair}_ns"])
            positions = [k + (offset - len(PAIRS) / 2 + 0.5) * width for k in range(len(CORNERS))]
            axis.bar(positions, values, width, label=pair)
        axis.set_xticks(range(len(CORNERS)), CORNERS, fontsize=8)
        axis.set_title(f"{name} range")
        axis.set_ylabel("latency (ns)")
    axes[0].axhline(6, color="red", linewidth=0.8)
    axes[1].axhline(20, color="red", linewidth=0.8)
    axes[1].legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(out / "latency.png", dpi=110)


def supply_plot(spec, out):
    fig, axis = plt.subplots(figsize=(4.5, 2.8))
    width = 0.4
    for offset, (name, fast, _) in enumerate(RANGES):
        values = [figure_in(spec / "link" / f"{corner}_fast_{fast}" / "run.log", "idd_ma") for corner in CORNERS]
        axis.bar([k + (offset - 0.5) * width for k in range(len(CORNERS))], values, width, label=name)
    axis.set_xticks(range(len(CORNERS)), CORNERS, fontsize=8)
    axis.set_ylabel("supply current (mA)")
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out / "supply.png", dpi=110)


def main(argv):
    spec = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "signoff" / "trilink" / "spec"
    out = ROOT / "doc"
    trip_plot(spec, out)
    latency_plot(spec, out)
    supply_plot(spec, out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

#!/usr/bin/env python3
"""The model's own benches under Icarus Verilog and Verilator, once for each parameter file given."""

import sys
from pathlib import Path

import characterise
from characterise import MeasureError, SimulationError


def main(paths):
    if not paths:
        print("usage: benches.py PARAMS...", file=sys.stderr)
        return 2
    failed = 0
    for path in paths:
        try:
            count = characterise.model_benches(Path(path))
        except (SimulationError, MeasureError, OSError) as error:
            print(f"benches: {path}: {error}", file=sys.stderr)
            return 2
        print(f"{path}: failures = {count:g}")
        failed += count
    if failed:
        print(f"model benches failed {failed:g} checks")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

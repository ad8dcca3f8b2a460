#!/usr/bin/env python3
"""Share of each device group in the trip sigma of one decoder, from trip sensitivities and the kit's mismatch."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# kit mismatch per device: threshold (V um), current factor (um), length and width (m, not area scaled)
MISMATCH = {
    "nmos": {"delvto": 3.9e-3, "factuo": 0.5e-2, "l": 2e-9, "w": 4e-9},
    "pmos": {"delvto": 2.2e-3, "factuo": 0.33e-2, "l": 2e-9, "w": 4e-9},
}

# perturbation of every unit in a group, each way
STEP = {"delvto": 0.25e-3, "factuo": 0.25e-2, "l": 2e-9, "w": 4e-9}

# geometry terms only where they can matter
SHORT_L = 1.01e-6
NARROW_W = 2.01e-6

WINDOW = 0.02
FINE = 2e-4

# groups: label, instance of the cell in the trip circuit, and how units are picked in it;
# tl_dmir goes by drain net, so that the extracted fingers fall into the same groups
GROUPS = [
    ("input diode", "xdec.xmir", ("drain", "nmos", "w")),
    ("copy A", "xdec.xmir", ("drain", "nmos", "ca")),
    ("copy B", "xdec.xmir", ("drain", "nmos", "cb")),
    ("reference diode", "xdec.xmir", ("drain", "pmos", "ref")),
    ("source A", "xdec.xmir", ("drain", "pmos", "pa")),
    ("source B", "xdec.xmir", ("drain", "pmos", "pb")),
    ("copy cascode A", "xdec.xrest", ("name", r"xcna\d*")),
    ("copy cascode B", "xdec.xrest", ("name", r"xcnb\d*")),
    ("source cascode A", "xdec.xrest", ("name", r"xcpa\d*")),
    ("source cascode B", "xdec.xrest", ("name", r"xcpb\d*")),
    ("clamp A", "xdec.xrest", ("name", r"xkla\d*")),
    ("clamp B", "xdec.xrest", ("name", r"xklb\d*")),
    ("inverter A nmos", "xdec.xrest", ("name", r"xna1")),
    ("inverter A pmos", "xdec.xrest", ("name", r"xpa1")),
    ("inverter B nmos", "xdec.xrest", ("name", r"xnb1")),
    ("inverter B pmos", "xdec.xrest", ("name", r"xpb1")),
    ("rx bias line diode", "xrxb", ("name", r"xd\d+")),
    ("rx leg 0", "xrxb", ("name", r"xl0\d+")),
    ("rx leg 0 cascode", "xrxb", ("name", r"xc0")),
    ("rx leg cascode replica", "xrxb", ("name", r"xgcl")),
    ("rx leg cascode replica unit", "xrxb", ("name", r"xgcu2")),
    ("rx leg cascode gate source", "xrxb", ("name", r"xpmc")),
    ("copy cascode replica", "xrxb", ("name", r"xgcn\d*")),
    ("copy cascode replica unit", "xrxb", ("name", r"xgcu")),
    ("source cascode replica", "xrxb", ("name", r"xgcp")),
    ("source cascode replica units", "xrxb", ("name", r"xgsp\d+")),
    ("clamp A replica", "xrxb", ("name", r"xgka")),
    ("inverter A replica nmos", "xrxb", ("name", r"xgan")),
    ("inverter A replica pmos", "xrxb", ("name", r"xgap")),
    ("clamp B replica", "xrxb", ("name", r"xgkb")),
    ("inverter B replica nmos", "xrxb", ("name", r"xgbn")),
    ("inverter B replica pmos", "xrxb", ("name", r"xgbp")),
    ("rx bias legs", "xrxb", ("name", r"xl[mpab]\w*\d")),
    ("rx pmos mirror diode", "xrxb", ("name", r"xpm")),
    ("rx pmos mirror legs", "xrxb", ("name", r"xpm[na]")),
    ("bias reference", "xbias", ("name", r"xmref\d+")),
    ("bias line slow legs", "xbias", ("name", r"xmlh\d+|xmls\d+")),
    ("bias line cascodes", "xbias", ("name", r"xcref|xclh|xcls")),
    ("vbw diode", "xbias", ("name", r"xpw\d+")),
    ("wbias source", "xbias", ("name", r"xps\d+")),
]

CELL_OF = {"xdec.xmir": "tl_dmir", "xdec.xrest": "tl_drest", "xrxb": "tl_rxbias", "xbias": "tl_bias"}

NUMBER = re.compile(r"^([0-9.eE+-]+)([a-zA-Z]*)$")
SCALE = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def value(text):
    number, unit = NUMBER.match(text).groups()
    return float(number) * SCALE[unit.lower()[:1]]


def devices(netlist):
    """Every MOS of each cell: name, kind, drain and source nets, w and l in metres."""
    found, cell = {}, None
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            cell = words[1]
            found[cell] = []
        elif words[0].lower() == ".ends":
            cell = None
        elif cell and words[0][0] in "xX" and len(words) > 5 and words[5].startswith("sg13_lv_"):
            params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            found[cell].append({
                "name": words[0].lower(), "kind": words[5][8:], "nets": {words[1], words[3]},
                "w": value(params["w"]), "l": value(params["l"]),
            })
    return found


def groups(netlist):
    cells = devices(netlist)
    chosen = []
    for label, instance, (how, *rule) in GROUPS:
        units = []
        for device in cells.get(CELL_OF[instance], []):
            if how == "drain":
                kind, net = rule
                if device["kind"] == kind and net in device["nets"]:
                    units.append(device)
            elif re.fullmatch(rule[0], device["name"]):
                units.append(device)
        if units:
            chosen.append((label, instance, units))
    return chosen


def circuit():
    """The trip bench's circuit, so that both decks stay one circuit."""
    text = (ROOT / "bench" / "trip.spice").read_text().replace("$ROOT", str(ROOT))
    body = text.split("\n", 1)[1].split(".control")[0]
    kept, saving = [], False
    for line in body.splitlines():
        saving = line.lower().startswith(".save") or (saving and line.startswith("+"))
        if not saving:
            kept.append(line)
    return "\n".join(kept)


def alters(instance, units, parameter, sign):
    lines = []
    for unit in units:
        path = f"n.{instance}.{unit['name']}.nsg13_lv_{unit['kind']}"
        if parameter == "delvto":
            setting = sign * STEP["delvto"]
        elif parameter == "factuo":
            setting = 1 + sign * STEP["factuo"]
        else:
            setting = unit[parameter] + sign * STEP[parameter]
        lines.append(f"alter {path} {parameter} = {setting:.6g}")
    return lines


def parameters_of(units):
    parameters = ["delvto", "factuo"]
    if units[0]["l"] < SHORT_L:
        parameters.append("l")
    if units[0]["w"] < NARROW_W:
        parameters.append("w")
    return parameters


def perturbations(chosen):
    for index, (label, instance, units) in enumerate(chosen):
        for parameter in parameters_of(units):
            yield index, parameter


def sweep_lines(tag):
    return [
        f"dc vsweep $low_from $low_to {FINE}",
        f"meas dc {tag}_low when v(req_out)=$half fall=1",
        f"dc vsweep $high_from $high_to {FINE}",
        f"meas dc {tag}_high when v(data_out)=$half rise=1",
    ]


def deck(chosen, header, netlist, params):
    lines = ["trip sensitivities of one decoder"]
    if header:
        lines.append(f".include {header}")
    lines += [f".param {key}={value}" for key, value in params.items()]
    lines.append(f".include {netlist}")
    lines.append(circuit())
    lines += [".save v(x) v(req_out) v(data_out) v(vrx)", ".control", "set num_threads=1"]

    # coarse sweep, then narrow windows around both trips; vectors stay with their plot, so
    # the windows are kept in variables
    lines += [
        "dc vsweep 0 2.5 10m",
        "let half = v(vrx)[0]/2",
        "meas dc coarse_low when v(req_out)=half fall=1",
        "meas dc coarse_high when v(data_out)=half rise=1",
        f"let low_from = coarse_low - {WINDOW}",
        f"let low_to = coarse_low + {WINDOW}",
        f"let high_from = coarse_high - {WINDOW}",
        f"let high_to = coarse_high + {WINDOW}",
        "set half = $&half",
        "set low_from = $&low_from",
        "set low_to = $&low_to",
        "set high_from = $&high_from",
        "set high_to = $&high_to",
    ]
    lines += sweep_lines("nominal")

    for index, parameter in perturbations(chosen):
        label, instance, units = chosen[index]
        for sign, tag in ((1, "up"), (-1, "down")):
            lines += alters(instance, units, parameter, sign)
            lines += sweep_lines(f"g{index}_{parameter}_{tag}")
        lines += alters(instance, units, parameter, 0)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def table(chosen, figures):
    nominal = (figures["nominal_low"], figures["nominal_high"])
    rows, totals = [], [0.0, 0.0]
    for index, (label, instance, units) in enumerate(chosen):
        kind, count = units[0]["kind"], len(units)
        area = sum(unit["w"] * unit["l"] for unit in units) * 1e12
        shapes = [f"{unit['w'] * 1e6:g}u/{unit['l'] * 1e6:g}u" for unit in units]
        size = ", ".join(f"{shapes.count(shape)} x {shape}" for shape in dict.fromkeys(shapes))
        offset = MISMATCH[kind]["delvto"] / math.sqrt(units[0]["w"] * units[0]["l"] * 1e12) / math.sqrt(count)
        shares, threshold = [0.0, 0.0], None
        for parameter in parameters_of(units):
            tag = f"g{index}_{parameter}"
            sigma = MISMATCH[kind][parameter]
            if parameter in ("delvto", "factuo"):
                sigma /= math.sqrt(units[0]["w"] * units[0]["l"] * 1e12)
            for side, which in enumerate(("low", "high")):
                slope = (figures[f"{tag}_up_{which}"] - figures[f"{tag}_down_{which}"]) / (2 * STEP[parameter])
                share = abs(slope) * sigma / math.sqrt(count) * 100
                shares[side] = math.hypot(shares[side], share)
                if parameter == "delvto" and side == 1:
                    threshold = slope * 1e-3 * 100
        totals = [math.hypot(totals[0], shares[0]), math.hypot(totals[1], shares[1])]
        rows.append((label, kind, size, area, threshold, offset, shares))
    return nominal, rows, totals


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    header = os.environ.get("SIGNOFF_HEADER", "")
    netlist = os.environ["SIGNOFF_NETLIST"]
    params = {"fast": os.environ.get("SIGNOFF_FAST", "0")}
    for name in ("vdd", "vrx", "rroute", "croute"):
        if f"SIGNOFF_{name.upper()}" in os.environ:
            params[name] = os.environ[f"SIGNOFF_{name.upper()}"]
    chosen = groups(Path(netlist).read_text())

    source = run_dir / "tripshare.sp"
    source.write_text(deck(chosen, header, netlist, params))
    result = subprocess.run(["ngspice", "-b", source.name], cwd=run_dir, capture_output=True, text=True)
    (run_dir / "tripshare.log").write_text(result.stdout + result.stderr)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    expected = 2 + 2 * 2 * sum(1 for _ in perturbations(chosen))
    if result.returncode != 0 or len([key for key in figures if key.startswith(("nominal", "g"))]) < expected:
        print(f"tripshare: simulation failed, see {run_dir / 'tripshare.log'}", file=sys.stderr)
        return 1

    try:
        nominal, rows, totals = table(chosen, figures)
    except KeyError as error:
        print(f"tripshare: no figure {error}, see {run_dir / 'tripshare.log'}", file=sys.stderr)
        return 1
    # sensitivity of the 1.5I trip to 1 mV on every unit of a group, the group's threshold
    # sigma, and each group's share of both trip sigmas in % of I
    print(f"{'group':28} {'sizes':30} {'um2':>7} {'%I/mV':>7} {'mV':>6} {'0.5I':>6} {'1.5I':>6}")
    for label, kind, size, area, threshold, offset, shares in sorted(rows, key=lambda row: -row[6][1]):
        print(f"{label:28} {kind + ' ' + size:30} {area:7.1f} {threshold:7.3f} {1e3 * offset:6.2f} {shares[0]:6.3f} {shares[1]:6.3f}")
    print(f"low_trip_pct = {100 * nominal[0]:.4f}")
    print(f"high_trip_pct = {100 * nominal[1]:.4f}")
    print(f"low_share_pct = {totals[0]:.4f}")
    print(f"high_share_pct = {totals[1]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Writes doc/figures/, the datasheet's tables of figures, from the run folders of one signoff run.

usage: python3 doc/figures.py RUN_FOLDER RUN_NAME [OUTPUT_FOLDER]

RUN_FOLDER is build/signoff/trilink of a `signoff run signoff/trilink.toml`, and RUN_NAME says which
run it was (for example "the clean-clone CI run of commit 1234abc").
"""

import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold")
PRINTED = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


class FigureError(Exception):
    pass


def printed(path):
    """Figures printed as 'name = number' at the start of a line; a name printed twice is an error."""
    if not path.is_file():
        raise FigureError(f"{path}: missing")
    found = {}
    for line in path.read_text().splitlines():
        match = PRINTED.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise FigureError(f"{path}: {name} = {text} is not a number")
        if name in found:
            raise FigureError(f"{path}: {name} printed twice")
        found[name] = value
    return found


def run_figures(folder):
    """Every figure of one bench run: the deck's own prints and its measurement's."""
    figures = printed(folder / "run.log")
    post = folder / "post.log"
    if post.exists():
        figures.update(printed(post))
    return figures


def run_folder(bench_folder, corner, **at):
    """The run folder of one corner and one set of --at values, named as signoff names it."""
    name = "_".join([corner] + [f"{key}_{value:g}" for key, value in sorted(at.items())])
    folder = bench_folder / name
    if not folder.is_dir():
        raise FigureError(f"{folder}: no such run")
    return folder


def figure(bench_folder, name, corner, **at):
    figures = run_figures(run_folder(bench_folder, corner, **at))
    if name not in figures:
        raise FigureError(f"{bench_folder.name} at {corner} {at}: no {name}")
    return figures[name]


def spec_rows(config):
    """Rows of a configuration and the files that it includes, by name."""
    rows = {}
    data = tomllib.loads(config.read_text())
    for include in ([data["include"]] if isinstance(data.get("include"), str) else data.get("include", [])):
        rows.update(spec_rows(ROOT / include))
    for row in data.get("spec", []):
        rows[row["name"]] = row
    return rows


def worst_by_corner(values_csv, rows):
    """Worst value of each row at each corner: the greatest under a maximum, the least over a
    minimum, and both ends for a window."""
    if not values_csv.is_file():
        raise FigureError(f"{values_csv}: missing")
    found = {}
    with values_csv.open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise FigureError(f"{values_csv}: no row, where and value columns")
        for entry in reader:
            if entry["value"] == "":
                raise FigureError(f"{values_csv}: {entry['row']} at {entry['where']} has no value")
            try:
                value = float(entry["value"])
            except ValueError:
                raise FigureError(f"{values_csv}: {entry['row']} value {entry['value']} is not a number")
            corner = entry["where"].split()[0].rstrip(",")
            found.setdefault(entry["row"], {}).setdefault(corner, []).append(value)
    table = {}
    for name, corners in found.items():
        if name not in rows:
            raise FigureError(f"{values_csv}: row {name} is not in the configuration")
        table[name] = {corner: (min(values), max(values)) for corner, values in corners.items()}
    return table


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "max" in row:
        return f"at most {row['max']:g}"
    return f"at least {row['min']:g}"


def value_text(row, least, greatest, digits):
    if "min" in row and "max" in row:
        if f"{least:.{digits}f}" == f"{greatest:.{digits}f}":
            return f"{least:.{digits}f}"
        return f"{least:.{digits}f} to {greatest:.{digits}f}"
    if "max" in row:
        return f"{greatest:.{digits}f}"
    return f"{least:.{digits}f}"


def digits_for(unit):
    return {"ns": 2, "mA": 3, "fC": 0, "% of I": 1, "%": 2}.get(unit, 0)


def list_table(title, header, body):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for cells in [header] + body:
        lines.append(f"   * - {cells[0]}".rstrip())
        lines.extend(f"     - {cell}".rstrip() for cell in cells[1:])
    return "\n".join(lines) + "\n"


def markdown_table(header, body):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cells) + " |" for cells in body]
    return "\n".join(lines) + "\n"


def spec_body(run, rows):
    table = worst_by_corner(run / "spec" / "values.csv", rows)
    body = []
    for name, corners in table.items():
        row = rows[name]
        digits = digits_for(row.get("unit", ""))
        cells = [name, f"{limit_text(row)} {row.get('unit', '')}".strip()]
        for corner in CORNERS:
            cells.append(value_text(row, *corners[corner], digits) if corner in corners else "")
        body.append(cells)
    return body


def spec_table(run, rows):
    return list_table("specification rows, worst at each corner", ["Row", "Limit", *CORNERS], spec_body(run, rows))


def link_tables(run):
    link = run / "spec" / "link"
    modes = (("fast range", {"fast": 1}), ("slow range", {"fast": 0}), ("fast range, assist low", {"assist": 0, "fast": 1}))
    timing = []
    for label, at in modes:
        timing.append([f"latency, {label}"] + [f"{figure(link, 'latency_ns', c, **at):.2f} ns" for c in CORNERS])
        timing.append([f"handshake cycle, {label}"] + [f"{figure(link, 'cycle_ns', c, **at):.2f} ns" for c in CORNERS])
    for label, fast in (("fast range", 1), ("slow range", 0)):
        for vdd, vrx in ((1.08, 1.32), (1.32, 1.08)):
            at = {"fast": fast, "vdd": vdd, "vrx": vrx}
            timing.append([f"latency, {label}, vdd {vdd:g} V and vrx {vrx:g} V"]
                          + [f"{figure(link, 'latency_ns', c, **at):.2f} ns" for c in CORNERS])

    supply = []
    for label, at in modes:
        for name, pin in (("idd_vdd_ma", "vdd"), ("idd_vrx_ma", "vrx"), ("idd_vack_ma", "vack"), ("idd_ma", "total")):
            supply.append([label, pin] + [f"{figure(link, name, c, **at):.3f} mA" for c in CORNERS])
    return (list_table("four-bit link, worst word", ["Figure", *CORNERS], timing),
            list_table("mean supply current of the four-bit link over the word sequence",
                       ["Mode", "Supply", *CORNERS], supply))


def bit_table(run):
    bit = run / "spec" / "bit"
    names = (("zero or one after a settled idle", "lat_first_ns", "ns"), ("zero after zero", "lat_00_ns", "ns"),
             ("one after zero", "lat_01_ns", "ns"), ("zero after one", "lat_10_ns", "ns"),
             ("one after one", "lat_11_ns", "ns"), ("wire excursion past the one level", "one_excursion_pct", "%"),
             ("wire excursion past the zero level", "zero_excursion_pct", "%"), ("handshake cycle", "cycle_ns", "ns"))
    body = []
    for label, fast in (("fast range", 1), ("slow range", 0)):
        for text, name, unit in names:
            values = [figure(bit, name, c, fast=fast) for c in CORNERS]
            cells = [f"{v:.2f} ns" if unit == "ns" else f"{v:.1f}% of I" for v in values]
            body.append([f"{text}, {label}"] + cells)
    return list_table("one 5 mm bit, assist high, worst per pair", ["Figure", *CORNERS], body)


def threshold_table(run):
    trip = run / "spec" / "trip"
    assist = run / "spec" / "assist"
    body = []
    for label, fast in (("fast range", 1), ("slow range", 0)):
        body.append([f"0.5I trip, {label}"] + [f"{figure(trip, 'low_pct', c, fast=fast):.1f}% of I" for c in CORNERS])
        body.append([f"1.5I trip, {label}"] + [f"{figure(trip, 'high_pct', c, fast=fast):.1f}% of I" for c in CORNERS])
        body.append([f"least cascode margin, {label}"]
                    + [f"{figure(trip, 'casc_min_mv', c, fast=fast):.0f} mV" for c in CORNERS])
        body.append([f"assist sink charge, {label}"]
                    + [f"{figure(assist, 'assist_sink_fc', c, fast=fast):.0f} fC" for c in CORNERS])
        body.append([f"assist source charge, {label}"]
                    + [f"{figure(assist, 'assist_source_fc', c, fast=fast):.0f} fC" for c in CORNERS])
        body.append([f"assist sink width, {label}"]
                    + [f"{figure(assist, 'assist_sink_width_ns', c, fast=fast):.2f} ns" for c in CORNERS])
        body.append([f"assist source width, {label}"]
                    + [f"{figure(assist, 'assist_source_width_ns', c, fast=fast):.2f} ns" for c in CORNERS])
    # the crossing rows run the trip bench with fast transistors at 105 C and 1.08 V
    hot = {"temp": 105, "vdd": 1.08, "vrx": 1.08}
    for label, fast in (("fast range", 1), ("slow range", 0)):
        for text, name, unit in (("0.5I trip", "low_pct", "% of I"), ("1.5I trip", "high_pct", "% of I"),
                                 ("least cascode margin", "casc_min_mv", "mV")):
            value = figure(trip, name, "fast_cold", fast=fast, **hot)
            cell = f"{value:.1f}% of I" if unit == "% of I" else f"{value:.0f} mV"
            body.append([f"{text}, {label}, ff at 105 C and 1.08 V", "", "", "", cell])
    return list_table("thresholds without mismatch and assist pulses", ["Figure", *CORNERS], body)


def startup_table(run):
    spec = run / "spec"
    body = [["wire to threshold ratio during a range change"]
            + [f"{figure(spec / 'rangeswitch', 'ratio_min', c):.2f} to {figure(spec / 'rangeswitch', 'ratio_max', c):.2f}"
               for c in CORNERS],
            ["symbols lost, wrong or extra through a start and two range changes"]
            + [f"{figure(spec / 'rangeswitch', 'errors', c):.0f}" for c in CORNERS]]
    for label, order in (("island A off, vrx on", 0), ("vdd first", 1), ("vrx first", 2)):
        body.append([f"done edges, {label}"] + [f"{figure(spec / 'power', 'done_edges', c, order=order):.0f}" for c in CORNERS])
    for label, fast in (("fast range", 1), ("slow range", 0)):
        body.append([f"idle input node swing with wack toggling, {label}"]
                    + [f"{figure(spec / 'coupling', 'wire_swing_mv', c, fast=fast):.1f} mV" for c in CORNERS])
        body.append([f"false edges of the idle bit, {label}"]
                    + [f"{figure(spec / 'coupling', 'false_edges', c, fast=fast):.0f}" for c in CORNERS])
    return list_table("start-up, range change and rails", ["Figure", *CORNERS], body)


def parameter_file(path):
    """Keys and values of a model parameter file, in file order, without the corner line."""
    if not path.is_file():
        raise FigureError(f"{path}: missing")
    found = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("#") or fields[0] == "corner":
            continue
        if len(fields) != 2:
            raise FigureError(f"{path}: '{line}' is not a key and a value")
        try:
            value = float(fields[1])
        except ValueError:
            raise FigureError(f"{path}: {fields[0]} = {fields[1]} is not a number")
        if fields[0] in found:
            raise FigureError(f"{path}: {fields[0]} given twice")
        found[fields[0]] = value
    return found


def model_tables(run):
    model = run / "spec" / "model"
    files = {corner: parameter_file(run_folder(model, corner) / "params.txt") for corner in CORNERS}
    keys = list(files[CORNERS[0]])
    for corner, values in files.items():
        if list(values) != keys:
            raise FigureError(f"{model / corner / 'params.txt'}: keys differ from {CORNERS[0]}'s")
    parameters = [[key] + [f"{files[corner][key]:.4g}" for corner in CORNERS] for key in keys]

    comparison = []
    printed_by_corner = {corner: printed(run_folder(model, corner) / "command.log") for corner in CORNERS}
    for label, name in (("fast range, assist high", "fast_assist"), ("fast range, assist low", "fast_plain"),
                        ("slow range, assist high", "slow_assist"), ("slow range, assist low", "slow_plain")):
        cells = []
        for corner in CORNERS:
            figures = printed_by_corner[corner]
            keys_wanted = [f"bit_latency_{name}_ns", f"model_latency_{name}_ns", f"latency_error_{name}_pct"]
            missing = [key for key in keys_wanted if key not in figures]
            if missing:
                raise FigureError(f"model at {corner}: no {', '.join(missing)}")
            transistors, modelled, error = (figures[key] for key in keys_wanted)
            cells.append(f"{transistors:.2f}, {modelled:.2f} ns, {error:.1f}%")
        comparison.append([label] + cells)
    return (list_table("model parameters per corner, model/params/", ["Key", *CORNERS], parameters),
            list_table("one-bit bench on 5 mm against the model: worst pair on transistors, in the model, and the "
                       "largest error over the pairs", ["Mode", *CORNERS], comparison))


def write(run, run_name, output):
    rows = spec_rows(ROOT / "signoff" / "trilink.toml")
    link_timing, link_supply = link_tables(run)
    tables = {"spec": spec_table(run, rows), "link": link_timing, "supply": link_supply,
              "bit": bit_table(run), "thresholds": threshold_table(run),
              "startup": startup_table(run)}
    tables["model_params"], tables["model"] = model_tables(run)
    output = Path(output)
    output.mkdir(parents=True, exist_ok=True)
    for name, table in tables.items():
        heading = f".. generated by doc/figures.py from {run_name}; edit the generator, not this file\n\n"
        (output / f"{name}.rst").write_text(heading + table)
    markdown = markdown_table(["Row", "Limit", *CORNERS], spec_body(run, rows))
    (output / "spec.md").write_text(f"<!-- generated by doc/figures.py from {run_name} -->\n\n{markdown}")


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    output = argv[3] if len(argv) == 4 else ROOT / "doc" / "figures"
    try:
        write(Path(argv[1]), argv[2], output)
    except (FigureError, KeyError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

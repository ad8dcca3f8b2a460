"""A small run folder in the layout of a signoff run, for the tests of doc/figures.py."""

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold")

LINK_MODES = ({"fast": 1}, {"fast": 0}, {"assist": 0, "fast": 1},
              {"fast": 1, "vdd": 1.08, "vrx": 1.32}, {"fast": 1, "vdd": 1.32, "vrx": 1.08},
              {"fast": 0, "vdd": 1.08, "vrx": 1.32}, {"fast": 0, "vdd": 1.32, "vrx": 1.08})


def folder_name(corner, at):
    return "_".join([corner] + [f"{key}_{value:g}" for key, value in sorted(at.items())])


MODEL_NAMES = ("fast_assist", "fast_plain", "slow_assist", "slow_plain")


def write_run(path, latency=None, values=None, model_error=None):
    """Every bench run that the tables read, with latency_ns of the link by (corner, fast) and the
    model's latency error by (corner, mode)."""
    latency = latency or {}
    model_error = model_error or {}
    for index, corner in enumerate(CORNERS):
        folder = path / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "params.txt").write_text(f"# made up\ncorner {corner}\nfast.idle_ua {40 + index}\n"
                                           f"slow.c_in_ff {600 + 10 * index}\ntemp_c 27\n")
        lines = []
        for offset, name in enumerate(MODEL_NAMES):
            lines += [f"bit_latency_{name}_ns = {2.0 + offset}", f"model_latency_{name}_ns = {2.1 + offset}",
                      f"latency_error_{name}_pct = {model_error.get((corner, name), 5.0)}"]
        (folder / "command.log").write_text("\n".join(lines + ["latency_error_pct = 5", "failures = 0"]) + "\n")
        for at in LINK_MODES:
            folder = path / "spec" / "link" / folder_name(corner, at)
            folder.mkdir(parents=True)
            (folder / "run.log").write_text(
                "idd_tx              =  -7.5e-04 from=  0.0e+00 to=  2.4e-07\n"
                f"idd_ma = {1.5 + index:.4e}\nidd_vdd_ma = 0.75\nidd_vrx_ma = 0.62\nidd_vack_ma = 0.11\n")
            value = latency.get((corner, at.get("fast")), 2.0 + index)
            (folder / "post.log").write_text(f"errors = 0\nlatency_ns = {value}\ncycle_ns = 14.4\n")
        for fast in (1, 0):
            folder = path / "spec" / "bit" / folder_name(corner, {"fast": fast})
            folder.mkdir(parents=True)
            (folder / "run.log").write_text("")
            (folder / "post.log").write_text(
                "lat_00_ns = 3.6\nlat_01_ns = 3.7\nlat_10_ns = 4.0\nlat_11_ns = 3.3\nlat_first_ns = 3.8\n"
                "one_excursion_pct = 33.7\nzero_excursion_pct = 28.6\ncycle_ns = 19.0\n")
            folder = path / "spec" / "trip" / folder_name(corner, {"fast": fast})
            folder.mkdir(parents=True)
            (folder / "run.log").write_text("casc_min_mv = 1.46e+02\nlow_pct = 47.9\nhigh_pct = 147.9\n")
            if corner == "fast_cold":
                folder = path / "spec" / "trip" / folder_name(corner, {"fast": fast, "temp": 105, "vdd": 1.08, "vrx": 1.08})
                folder.mkdir(parents=True)
                (folder / "run.log").write_text("casc_min_mv = 31\nlow_pct = 45.0\nhigh_pct = 151.9\n")
            folder = path / "spec" / "assist" / folder_name(corner, {"fast": fast})
            folder.mkdir(parents=True)
            (folder / "run.log").write_text("assist_sink_fc = 1.6e+02\nassist_source_fc = 1.26e+02\n"
                                          "assist_sink_width_ns = 1.27\nassist_source_width_ns = 1.20\n")
        folder = path / "spec" / "rangeswitch" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("")
        (folder / "post.log").write_text("errors = 0\nratio_max = 1.15\nratio_min = 0.85\n")
        for order in (0, 1, 2):
            folder = path / "spec" / "power" / folder_name(corner, {"order": order})
            folder.mkdir(parents=True)
            (folder / "run.log").write_text("done_edges = 0.0e+00\nreq_edges = 0.0e+00\n")
        for fast in (1, 0):
            folder = path / "spec" / "coupling" / folder_name(corner, {"fast": fast})
            folder.mkdir(parents=True)
            (folder / "run.log").write_text("")
            (folder / "post.log").write_text(f"false_edges = 0\nwire_swing_mv = {3.4 + fast}\n")
    lines = ["row,where,value,unit,netlist"]
    for row, where, value in values or (("latency_fast", "tt fast=1", 2.6), ("latency_fast", "slow_hot fast=1", 4.2)):
        lines.append(f"{row},{where},{value},ns,schematic")
    (path / "spec" / "values.csv").write_text("\n".join(lines) + "\n")

#!/usr/bin/env python3
"""Capacitance per millimetre of one signal of the shielded metal3 bus, from the kit's coefficients."""

import math
import re
import sys

# metal3, nominal corner, from the capacitance section of the kit's Magic extraction rules
# (aF/um^2 for area, aF/um for fringe, sidewall coefficient in aF with its offset in um)
KIT_METAL3 = {
    "area_metal2": 67.225,
    "area_metal4": 67.225,
    "fringe_metal2": 49.537,
    "fringe_metal4": 40.019,
    "sidewall": 37.679,
    "sidewall_offset": -0.045,
}

# isolator between metal3 and metal4, SG13G2 Process Specification, section 2.16
GAP_UM = 0.54

# shields twice the plan's first 0.20 um, because the idle slow-range input node trips a false one
# at about 14 mV and the 0.20 um shield left about 20 mV from a toggling acknowledge route
BUS = {"width": 0.40, "shield": 0.40, "spacing": 0.63}

# Magic scales an edge's fringe to a plane by (2/pi) atan(0.02 C_area s) when a neighbour sits
# at s, and this script does the same, so that its figure is the one the kit's extraction gives.
FRINGE_MULT = 0.02


def checked(values, names, signed=()):
    """The named entries of values as floats; missing, non-numeric or out-of-range ones raise."""
    result = {}
    for name in names:
        if name not in values:
            raise ValueError(f"missing {name}")
        value = values[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"{name} is not a number: {value!r}")
        if not math.isfinite(value) or (name not in signed and value < 0):
            raise ValueError(f"{name} out of range: {value}")
        result[name] = float(value)
    return result


def sidewall(kit, distance):
    """Lateral coupling to a same-layer edge at distance um, aF/um."""
    denominator = distance + kit["sidewall_offset"]
    if denominator <= 0:
        raise ValueError(f"distance {distance} um is inside the sidewall fit")
    return kit["sidewall"] / denominator


def fringe_kept(area, spacing):
    return 2 / math.pi * math.atan(FRINGE_MULT * area * spacing)


def ground_capacitance(kit=KIT_METAL3, bus=BUS):
    """Signal to both planes and both shields, aF/um (fF/mm)."""
    kit = checked(kit, KIT_METAL3, signed=("sidewall_offset",))
    bus = checked(bus, BUS)
    spacing = bus["spacing"]

    area = bus["width"] * (kit["area_metal2"] + kit["area_metal4"])
    fringe = kit["fringe_metal2"] * fringe_kept(kit["area_metal2"], spacing)
    fringe += kit["fringe_metal4"] * fringe_kept(kit["area_metal4"], spacing)
    return area + 2 * (fringe + sidewall(kit, spacing))


def screening(bus=BUS, gap=GAP_UM):
    """Estimated part of the signal-to-signal coupling that passes a grounded shield.

    The shield covers the whole facing wall, so only field that runs through the gaps above and
    below it reaches the next signal. A field between grounded plates falls as exp(-pi x / gap),
    and taking it over the shield's width alone overstates what passes.
    """
    bus = checked(bus, BUS)
    if not (isinstance(gap, (int, float)) and math.isfinite(gap) and gap > 0):
        raise ValueError(f"gap out of range: {gap!r}")
    return math.exp(-math.pi * bus["shield"] / gap)


def coupling_unscreened(kit=KIT_METAL3, bus=BUS):
    kit = checked(kit, KIT_METAL3, signed=("sidewall_offset",))
    bus = checked(bus, BUS)
    return sidewall(kit, 2 * bus["spacing"] + bus["shield"])


def residual_coupling(kit=KIT_METAL3, bus=BUS, gap=GAP_UM):
    """Signal to the next signal across one grounded shield, aF/um (fF/mm)."""
    return coupling_unscreened(kit, bus) * screening(bus, gap)


# lines of the nominal section of the Magic extraction rules that carry KIT_METAL3
MAGIC_LINES = {
    "area_metal2": r"defaultoverlap\s+allm3\s+metal3\s+allm2\s+metal2\s+(\S+)\s*$",
    "area_metal4": r"defaultoverlap\s+allm4\s+metal4\s+allm3\s+metal3\s+(\S+)\s*$",
    "fringe_metal2": r"defaultsideoverlap\s+allm3\s+metal3\s+allm2\s+metal2\s+(\S+)\s*$",
    "fringe_metal4": r"defaultsideoverlap\s+allm3\s+metal3\s+allm4\s+metal4\s+(\S+)\s*$",
    "sidewall": r"defaultsidewall\s+allm3\s+metal3\s+(\S+)\s+\S+\s*$",
    "sidewall_offset": r"defaultsidewall\s+allm3\s+metal3\s+\S+\s+(\S+)\s*$",
}


def read_magic_metal3(text):
    """KIT_METAL3 as read from the nominal section of a Magic extraction file."""
    match = re.search(r"^\s*variants\s+\(\)\s*$(.*?)^\s*variants\s", text, re.M | re.S)
    if not match:
        raise ValueError("no nominal section (variants ())")
    section = match.group(1)
    kit = {}
    for name, pattern in MAGIC_LINES.items():
        found = re.findall(pattern, section, re.M)
        if len(found) != 1:
            raise ValueError(f"{len(found)} lines for {name}, expected 1")
        try:
            kit[name] = float(found[0])
        except ValueError:
            raise ValueError(f"{name} is not a number: {found[0]!r}")
    checked(kit, KIT_METAL3, signed=("sidewall_offset",))
    return kit


def main(argv):
    kit = KIT_METAL3
    if len(argv) > 1:
        try:
            with open(argv[1]) as handle:
                kit = read_magic_metal3(handle.read())
        except (OSError, ValueError) as error:
            print(f"buscap: {argv[1]}: {error}", file=sys.stderr)
            return 1

    print(f"ground_ff_per_mm = {ground_capacitance(kit):.1f}")
    print(f"coupling_ff_per_mm = {residual_coupling(kit):.2f}")
    print(f"coupling_unscreened_ff_per_mm = {coupling_unscreened(kit):.2f}")
    print(f"screening = {screening():.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

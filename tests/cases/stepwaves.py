"""Made-up waves in the form of model/encstep.spice and model/decstep.spice, from the model's equations."""

import math

import characterise

VRX = 1.2
NODE_AT_IDLE = 0.27


def table(names, rows):
    return " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n"


def encoder_wave(hold, idle, zero, one, delay, sink, source, step=10e-12):
    """Encoder steps with the assist low and then high, the load current following req_in after delay.

    sink and source are (current, width) rectangles, the pulse starting with the encoder's edge,
    or (current, width, early current, early width) for a pulse that opens with a step of its own.
    """
    requests = [(k * hold, k % 2 == 1) for k in range(1, 9)]
    rows = []
    count = int(9 * hold / step)
    for k in range(count + 1):
        time = k * step
        high = False
        for when, level in requests:
            if time >= when:
                high = level
        data = (2.5 * hold <= time < 4.5 * hold) or time >= 6.5 * hold
        assist = time >= 4.5 * hold
        moved = time - delay
        request_moved = False
        for when, level in requests:
            if moved >= when:
                request_moved = level
        data_moved = (2.5 * hold <= moved < 4.5 * hold) or moved >= 6.5 * hold
        load = idle if not request_moved else (one if data_moved else zero)
        pulse = 0.0
        for start, sign, shape in ((5 * hold, 1.0, sink), (7 * hold, -1.0, source)):
            current, width, early, early_width = (tuple(shape) + (0.0, 0.0))[:4]
            if start + delay <= time < start + delay + width:
                pulse = sign * (early if time < start + delay + early_width else current)
        rows.append((time, 1.2, 1.2 * high, 1.2 * data, 1.2 * assist, load - pulse, pulse))
    return table(["time", "v(vdd)", "v(req_in)", "v(data_in)", "v(assist)", "i(vload)", "i(vpulse)"], rows)


def transfer_wave(slope_v, low=0.48, high=1.47):
    rows = []
    for k in range(1, 501):
        x = k * 0.005
        node = NODE_AT_IDLE + slope_v * math.log(x)
        rows.append((x, node, VRX * (x < low or x > high), VRX * (x > high), VRX))
    return table(["v(x)", "v(w)", "v(req_out)", "v(data_out)", "v(vrx)"], rows)


# the steps of model/decstep.spice in units of I, one per hold from the first
STEPS = (0.0, 1.25, 3.0, 0.75, 0.35, 0.75, 1.75, 1.25, 1.0)


def step_wave(hold, inom, charge, slope_v, comparators, low=0.48, high=1.47, step=5e-12, missing=()):
    """Node voltage and outputs of the decoder alone through the steps.

    comparators maps each edge name to its (charge in C, gate delay in s); an edge of a step
    index in missing never reaches the outputs.
    """
    trips = {"low": low * inom, "high": high * inom}
    rows = []
    node = inom
    below = {"low": False, "high": True}
    pending = {}
    shown = {"low": False, "high": True}
    taken = {}
    count = int(10 * hold / step)
    for k in range(count + 1):
        time = k * step
        index = int((time - characterise.STEP_EDGE_S / 2) // hold)
        drive = inom if index < 1 else STEPS[min(index, 9) - 1] * inom
        after = characterise.node_after(node, drive, step, charge)
        for name, trip in trips.items():
            if (after < trip) != below[name]:
                below[name] = after < trip
                edge = f"{name}_{'fall' if below[name] else 'rise'}"
                taken[name] = (0.0, edge, index)
            if name in taken:
                gained, edge, start = taken[name]
                sign = -1.0 if below[name] else 1.0
                gained += sign * ((drive - trip) * step - charge * math.log(after / node))
                wanted, gate = comparators[edge]
                if gained >= wanted:
                    del taken[name]
                    if start not in missing:
                        pending[name] = (time + gate, below[name])
                else:
                    taken[name] = (gained, edge, start)
        node = after
        for name, (when, value) in list(pending.items()):
            if time >= when:
                shown[name] = value
                del pending[name]
        req_out = shown["low"] or not shown["high"]
        data_out = not shown["high"]
        voltage = NODE_AT_IDLE + slope_v * math.log(node / inom)
        rows.append((time, 0.0, voltage, VRX * req_out, VRX * data_out, VRX))
    return table(["time", "v(y)", "v(w)", "v(req_out)", "v(data_out)", "v(vrx)"], rows)

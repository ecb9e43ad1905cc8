"""ngspice decks for characterisation"""

import re
from pathlib import Path

# kit's 7 x 7 index, ns and pF
SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)

# share of the ramp between the slew thresholds (20 % to 80 %)
SLEW_SHARE = 0.6

# generous output resistance for the step length, slow corner at minimum width
SETTLE_OHMS = 100e3
SETTLE_BASE = 0.6e-9
LEAD = 1e-9

# fastest output edge to expect, from a small load up
FASTEST_EDGE = 8e-12
FASTEST_OHMS = 4e3
FASTEST_RAMP_SHARE = 1 / 20


def ports(netlist, cell):
    """Port names of the cell's subcircuit in the extracted netlist."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise FileNotFoundError(f"{netlist}: {error.strerror}") from error
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise ValueError(f"{netlist}: no subcircuit {cell}")
    return [port for port in match.group(1).split() if "=" not in port]


def header(corner, netlist, title):
    return "\n".join([
        title,
        f".lib cornerMOSlv.lib mos_{corner['process']}",
        f".include {Path(netlist).resolve()}",
        f".temp {corner['temp']}",
        ".options method=gear",
        f"VVDD VDD 0 {corner['vdd']}",
        "VVSS VSS 0 0",
    ])


def instance(cell, port_list, suffix=""):
    nodes = [port if port in ("VDD", "VSS") else port + suffix for port in port_list]
    return f"X{suffix or 'dut'} {' '.join(nodes)} {cell.name}"


def step_length(slew_ns, load_pf, factor=1):
    """Time from one input edge to the next, in s."""
    ramp = slew_ns * 1e-9 / SLEW_SHARE
    return factor * (ramp + SETTLE_BASE + SETTLE_OHMS * load_pf * 1e-12)


def max_step(slew_ns, load_pf):
    """Largest time step, a tenth of the fastest output edge to expect at this point.

    The input ramp itself needs no small step, because its corners are breakpoints. A fast
    output behind it does, and a 20 ps step puts an 18.6 ps edge 5 ps off. Even a high-gain
    gate takes a twentieth of a slow input ramp for its output edge.
    """
    ramp = slew_ns * 1e-9 / SLEW_SHARE
    output = max(FASTEST_EDGE + FASTEST_OHMS * load_pf * 1e-12, ramp * FASTEST_RAMP_SHARE)
    return max(1e-12, min(output, 1e-9) / 10)


def pwl(levels, times, ramp, vdd):
    """Straight ramps from each level to the next at the given times."""
    points = [(0.0, levels[0] * vdd)]
    for time, (old, new) in zip(times, zip(levels, levels[1:])):
        if old != new:
            points.append((time, old * vdd))
            points.append((time + ramp, new * vdd))
    return "PWL(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def transient(cell, corner, netlist, start, steps, slew_ns, load_pf, factor=1, step_scale=1, title=None):
    """Deck that walks the steps at one grid point; returns the deck and the edge times."""
    port_list = ports(netlist, cell.name)
    missing = (set(cell.inputs) | set(cell.outputs) | {"VDD", "VSS"}) - set(port_list)
    if missing:
        raise ValueError(f"{netlist}: {cell.name} lacks ports {sorted(missing)}")
    vdd = corner["vdd"]
    ramp = slew_ns * 1e-9 / SLEW_SHARE
    length = step_length(slew_ns, load_pf, factor)
    times = [LEAD + index * length for index in range(len(steps))]
    stop = LEAD + len(steps) * length

    # input waveforms
    lines = [header(corner, netlist, title or f"* {cell.name} at {corner['name']}, slew {slew_ns} ns, load {load_pf} pF")]
    for index, pin in enumerate(cell.inputs):
        levels = [start[index]] + [event.after[index] for event, _ in steps]
        lines.append(f"VIN_{pin} {pin}_drive 0 {pwl(levels, times, ramp, vdd)}")
        lines.append(f"VPROBE_{pin} {pin}_drive {pin} 0")

    # cell and loads
    lines.append(instance(cell, port_list))
    for pin in cell.outputs:
        lines.append(f"CL{pin} {pin} 0 {load_pf}p")
    largest = max_step(slew_ns, load_pf) * step_scale
    saved = ["v(" + pin.lower() + ")" for pin in cell.inputs + cell.outputs]
    saved += [f"v(xdut.{node.lower()})" for node in sorted(set(cell.disable_nodes.values()))]
    saved += ["i(vvdd)"] + [f"i(vprobe_{pin.lower()})" for pin in cell.inputs]
    lines += [
        ".control",
        "set num_threads=1",
        "save " + " ".join(saved),
        f"tran {min(largest, 1e-11):.4g} {stop:.12g} 0 {largest:.4g}",
        "set filetype=binary",
        "write run.raw",
        f"echo \"stop time {stop:.6g}\"",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", times, length, stop


def leakage(cell, corner, netlist, states):
    """Deck with one copy of the cell in each state, each on its own supply."""
    port_list = ports(netlist, cell.name)
    vdd = corner["vdd"]
    lines = [header(corner, netlist, f"* {cell.name} leakage at {corner['name']}")]
    for number, vector in enumerate(states):
        suffix = f"_{number}"
        for pin, level in zip(cell.inputs, vector):
            lines.append(f"VIN_{pin}{suffix} {pin}{suffix} 0 {level * vdd}")
        nodes = []
        for port in port_list:
            nodes.append(f"VDD{suffix}" if port == "VDD" else "VSS" if port == "VSS" else port + suffix)
        lines.append(f"X{suffix} {' '.join(nodes)} {cell.name}")
        lines.append(f"VSUPPLY{suffix} VDD VDD{suffix} 0")
    lines += [
        ".control",
        "set num_threads=1",
        "op",
    ]
    for number in range(len(states)):
        lines.append(f"print i(vsupply_{number})")
        for pin in cell.inputs:
            lines.append(f"print i(vin_{pin.lower()}_{number})")
    lines += ["echo \"leakage done\"", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pin_charge(cell, corner, netlist, bases, slew_ns, load_pf, length):
    """Deck that moves to each input's own state, then takes that input up and back down.

    bases gives each input the vector it starts from, with the input low. A three-state
    output that floats in the first base state is driven by its own source instead, in
    a deck of its own, because no source may hold it while the cell drives it.
    """
    port_list = ports(netlist, cell.name)
    vdd = corner["vdd"]
    ramp = slew_ns * 1e-9 / SLEW_SHARE
    lines = [header(corner, netlist, f"* {cell.name} pin charge at {corner['name']}")]

    # Take the inputs that fall before those that rise, because two selects on at once fight.
    vectors, times, windows = [bases[cell.inputs[0]]], [], []
    time = LEAD
    for pin in cell.inputs:
        base = bases[pin]
        lowered = tuple(min(old, new) for old, new in zip(vectors[-1], base))
        raised = tuple(1 if name == pin else level for name, level in zip(cell.inputs, base))
        vectors += [lowered, base, raised, base]
        times += [time, time + length, time + 2 * length, time + 3 * length]
        windows.append((pin, time + 2 * length, time + 3 * length, time + 4 * length))
        time += 4 * length
    for index, pin in enumerate(cell.inputs):
        levels = [vector[index] for vector in vectors]
        lines.append(f"VIN_{pin} {pin}_drive 0 {pwl(levels, times, ramp, vdd)}")
        lines.append(f"VPROBE_{pin} {pin}_drive {pin} 0")
    for pin in cell.outputs:
        lines.append(f"CL{pin} {pin} 0 {load_pf}p")
    lines.append(instance(cell, port_list))
    saved = ["v(" + pin.lower() + ")" for pin in cell.inputs + cell.outputs]
    saved += [f"i(vprobe_{pin.lower()})" for pin in cell.inputs]
    lines += tran_lines(saved, time, slew_ns, load_pf)
    return "\n".join(lines) + "\n", windows, time


def output_charge(cell, corner, netlist, base, pins, slew_ns, load_pf, length):
    """Deck that drives each floating three-state output up and back down with the cell in base."""
    port_list = ports(netlist, cell.name)
    vdd = corner["vdd"]
    ramp = slew_ns * 1e-9 / SLEW_SHARE
    lines = [header(corner, netlist, f"* {cell.name} output charge at {corner['name']}")]
    for pin, level in zip(cell.inputs, base):
        lines.append(f"VIN_{pin} {pin} 0 {level * vdd}")
    windows = []
    time = LEAD
    for pin in pins:
        times = [time, time + length]
        windows.append((pin, time, time + length, time + 2 * length))
        lines.append(f"VIN_{pin} {pin}_drive 0 {pwl([0, 1, 0], times, ramp, vdd)}")
        lines.append(f"VPROBE_{pin} {pin}_drive {pin} 0")
        time += 2 * length
    for pin in cell.outputs:
        if pin not in pins:
            lines.append(f"CL{pin} {pin} 0 {load_pf}p")
    lines.append(instance(cell, port_list))
    saved = ["v(" + pin.lower() + ")" for pin in pins] + [f"i(vprobe_{pin.lower()})" for pin in pins]
    lines += tran_lines(saved, time, slew_ns, load_pf)
    return "\n".join(lines) + "\n", windows, time


def tran_lines(saved, stop, slew_ns, load_pf):
    return [
        ".control",
        "set num_threads=1",
        "save " + " ".join(saved),
        f"tran 1p {stop:.12g} 0 {max_step(slew_ns, load_pf):.4g}",
        "set filetype=binary",
        "write run.raw",
        f"echo \"stop time {stop:.6g}\"",
        ".endc",
        ".end",
    ]

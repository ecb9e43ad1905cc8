"""ngspice decks for characterisation"""

import re
from pathlib import Path

# kit's 7 x 7 index, ns and pF
SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)

# share of the ramp between the slew thresholds (20 % to 80 %)
SLEW_SHARE = 0.6

# long step of the coarse run before a corner point, slow corner at minimum width
SETTLE_OHMS = 100e3
SETTLE_BASE = 0.6e-9
LEAD = 1e-9

# step that ends at settling: a margin on the settle time, and at least the ramp and a little
SETTLE_MARGIN = 2.0
SETTLE_PAD = 20e-12
SETTLE_FLOOR = 50e-12

# fastest output edge to expect, from a small load up
FASTEST_EDGE = 8e-12
FASTEST_OHMS = 4e3
FASTEST_RAMP_SHARE = 1 / 20

# time after a disable's input ramp that the inner node's edge takes at most
INNER_EDGE_WINDOW = 300e-12

# farad of the node that integrates the supply current
CHARGE_FARAD = 1e-12

# largest time step as a share of that edge, from the convergence study; the coarse run takes the edge itself
STEP_SHARE = 0.1
EDGE_CAP = 0.25e-9
COARSE_SHARE = 1.0

# ngspice options beside gear integration, from the same study
OPTIONS = ""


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


def header(corner, netlist, title, options=None):
    return "\n".join([
        title,
        f".lib cornerMOSlv.lib mos_{corner['process']}",
        f".include {Path(netlist).resolve()}",
        f".temp {corner['temp']}",
        f".options method=gear {OPTIONS if options is None else options}".rstrip(),
        f"VVDD VDD 0 {corner['vdd']}",
        "VVSS VSS 0 0",
    ])


def instance(cell, port_list, suffix=""):
    nodes = [port if port in ("VDD", "VSS") else port + suffix for port in port_list]
    return f"X{suffix or 'dut'} {' '.join(nodes)} {cell.name}"


def long_length(slew_ns, load_pf):
    """Generous time from one input edge to the next, in s."""
    ramp = slew_ns * 1e-9 / SLEW_SHARE
    return ramp + SETTLE_BASE + SETTLE_OHMS * load_pf * 1e-12


def settle_length(settle, slew_ns):
    """Step length for a step whose outputs settle this long after its edge begins."""
    ramp = slew_ns * 1e-9 / SLEW_SHARE
    return max(ramp + SETTLE_FLOOR, SETTLE_MARGIN * settle + SETTLE_PAD)


def max_step(slew_ns, load_pf, share=STEP_SHARE, cap=EDGE_CAP):
    """Largest time step, a share of the fastest output edge to expect at this point.

    The input ramp itself needs no small step, because its corners are breakpoints. A fast
    output behind it does, so a twentieth of a slow ramp is taken as its edge. That is too
    slow for the adder's S and the mux's Z at the slowest ramp and smallest load, where the
    step study finds the rule too coarse.
    """
    ramp = slew_ns * 1e-9 / SLEW_SHARE
    output = max(FASTEST_EDGE + FASTEST_OHMS * load_pf * 1e-12, ramp * FASTEST_RAMP_SHARE)
    return min(output, cap) * share


def fine_steps(cell, steps, times, slew_ns, largest, share=STEP_SHARE):
    """Breakpoints that hold the step down around each measured turn-off edge of an inner node.

    A disable moves an unloaded inner node, whose edge is as fast at the largest load as at
    the smallest, while the largest step follows the loaded outputs.
    """
    ramp = slew_ns * 1e-9 / SLEW_SHARE
    spacing = max(FASTEST_EDGE, ramp * FASTEST_RAMP_SHARE) * share
    if spacing >= largest:
        return []
    points = []
    for (event, measured), begin in zip(steps, times):
        if measured and any(change.kind == "three_state_disable" for change in event.changes):
            count = int((ramp + INNER_EDGE_WINDOW) / spacing) + 1
            points += [begin + number * spacing for number in range(count + 1)]
    return points


def exact(value):
    """A time written so that ngspice reads back the same double."""
    return f"{value:.17g}"


def pwl(levels, times, ramp, vdd):
    """Straight ramps from each level to the next at the given times."""
    points = [(0.0, levels[0] * vdd)]
    for time, (old, new) in zip(times, zip(levels, levels[1:])):
        if old != new:
            points.append((time, old * vdd))
            points.append((time + ramp, new * vdd))
    return "PWL(" + " ".join(f"{exact(time)} {value:.6g}" for time, value in points) + ")"


def begins(lengths):
    """Begin of every step and the stop time, summed in one order so deck and measurement agree."""
    times = [LEAD]
    for length in lengths:
        times.append(times[-1] + length)
    return times[:-1], times[1:]


def transient(cell, corner, netlist, start, steps, slew_ns, load_pf, lengths, largest, title=None, options=None,
              share=STEP_SHARE, inner=True):
    """Deck that walks the steps at one grid point; returns the deck and each step's begin and end."""
    port_list = ports(netlist, cell.name)
    missing = (set(cell.inputs) | set(cell.outputs) | {"VDD", "VSS"}) - set(port_list)
    if missing:
        raise ValueError(f"{netlist}: {cell.name} lacks ports {sorted(missing)}")
    if len(lengths) != len(steps):
        raise ValueError(f"{len(lengths)} step lengths for {len(steps)} steps")
    vdd = corner["vdd"]
    ramp = slew_ns * 1e-9 / SLEW_SHARE
    times, ends = begins(lengths)
    stop = ends[-1]

    # input waveforms
    title = title or f"* {cell.name} at {corner['name']}, slew {slew_ns} ns, load {load_pf} pF"
    lines = [header(corner, netlist, title, options)]
    for index, pin in enumerate(cell.inputs):
        levels = [start[index]] + [event.after[index] for event, _ in steps]
        lines.append(f"VIN_{pin} {pin}_drive 0 {pwl(levels, times, ramp, vdd)}")
        lines.append(f"VPROBE_{pin} {pin}_drive {pin} 0")

    # cell and loads
    lines.append(instance(cell, port_list))
    for pin in cell.outputs:
        lines.append(f"CL{pin} {pin} 0 {load_pf}p")

    # Hold the step down around each turn-off edge with breakpoints of a source that drives nothing.
    fine = fine_steps(cell, steps, times, slew_ns, largest, share) if inner else []
    if fine:
        lines.append("VFINE fine 0 PWL(0 0 " + " ".join(f"{exact(time)} 0" for time in fine) + ")")

    # Integrate the supply current on the simulator's own time points, because a trapezoid sum
    # over a coarse step misses by a fraction of a per cent of the load's charge.
    lines += ["FQDD 0 qdd VVDD -1", f"CQDD qdd 0 {CHARGE_FARAD:g}", "RQDD qdd 0 1e15"]
    saved = ["v(" + pin.lower() + ")" for pin in cell.inputs + cell.outputs]
    saved += [f"v(xdut.{node.lower()})" for node in sorted(set(cell.disable_nodes.values()))]
    saved += ["i(vvdd)", "v(qdd)"] + [f"i(vprobe_{pin.lower()})" for pin in cell.inputs]
    lines += [
        ".control",
        "set num_threads=1",
        "save " + " ".join(saved),
        f"tran {min(largest, 1e-11):.4g} {exact(stop)} 0 {largest:.4g}",
        "set filetype=binary",
        "write run.raw",
        f"echo \"stop time {stop:.6g}\"",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", times, ends, stop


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


def pin_charge(cell, corner, netlist, bases, slew_ns, load_pf, length, largest, options=None):
    """Deck that moves to each input's own state, then takes that input up and back down.

    bases gives each input the vector it starts from, with the input low. A three-state
    output that floats in the first base state is driven by its own source instead, in
    a deck of its own, because no source may hold it while the cell drives it.
    """
    port_list = ports(netlist, cell.name)
    vdd = corner["vdd"]
    ramp = slew_ns * 1e-9 / SLEW_SHARE
    lines = [header(corner, netlist, f"* {cell.name} pin charge at {corner['name']}", options)]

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
    lines += tran_lines(saved, time, largest)
    return "\n".join(lines) + "\n", windows, time


def output_charge(cell, corner, netlist, base, pins, slew_ns, load_pf, length, largest, options=None):
    """Deck that drives each floating three-state output up and back down with the cell in base."""
    port_list = ports(netlist, cell.name)
    vdd = corner["vdd"]
    ramp = slew_ns * 1e-9 / SLEW_SHARE
    lines = [header(corner, netlist, f"* {cell.name} output charge at {corner['name']}", options)]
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
    lines += tran_lines(saved, time, largest)
    return "\n".join(lines) + "\n", windows, time


def tran_lines(saved, stop, largest):
    return [
        ".control",
        "set num_threads=1",
        "save " + " ".join(saved),
        f"tran {min(largest, 1e-12):.4g} {exact(stop)} 0 {largest:.4g}",
        "set filetype=binary",
        "write run.raw",
        f"echo \"stop time {stop:.6g}\"",
        ".endc",
        ".end",
    ]

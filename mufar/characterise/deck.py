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

# fastest output edge to expect, from a small load up; the coarse run takes it as its largest step
FASTEST_EDGE = 8e-12
FASTEST_OHMS = 4e3
FASTEST_RAMP_SHARE = 1 / 20
COARSE_CAP = 1e-9

# farad of the node that integrates the supply current
CHARGE_FARAD = 1e-12

# Time step rule, from the convergence study: ngspice's truncation-error control sets the step,
# and the largest step only bounds it in the quiet tails. The control of each charge takes the
# larger of that charge and chgtol as its scale; the default chgtol of 1e-14 C stands above the
# whole charge of a 1 fF node at 1.2 V (1.2 fC), so that the control passes over the edges of
# small nodes, while 1e-17 C is a hundredth of it. Trapezoidal integration has three eighths
# of gear's error term at second order, so it takes longer steps for the same tolerance.
LARGEST = 1e-9
OPTIONS = "method=trap chgtol=1e-17 trtol=1 reltol=3e-4"

# options of the coarse run, which only finds settle times: gear and ngspice's tolerances
COARSE_OPTIONS = "method=gear"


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
        f".options {OPTIONS if options is None else options}",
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


def expected_edge(slew_ns, load_pf):
    """Fastest output edge to expect at this point, the largest step of the coarse run.

    A fast output behind a slow ramp is taken as a twentieth of the ramp. Outputs of the
    adder and the mux are faster than that at the slowest ramp and smallest load; the
    coarse run only finds settle times, and the step study's lengths come from it.
    """
    ramp = slew_ns * 1e-9 / SLEW_SHARE
    return min(max(FASTEST_EDGE + FASTEST_OHMS * load_pf * 1e-12, ramp * FASTEST_RAMP_SHARE), COARSE_CAP)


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


def begins(lengths, lead=LEAD):
    """Begin of every step and the stop time, summed in one order so deck and measurement agree."""
    times = [lead]
    for length in lengths:
        times.append(times[-1] + length)
    return times[:-1], times[1:]


def transient(cell, corner, netlist, start, steps, slew_ns, load_pf, lengths, largest, title=None, options=None,
              lead=LEAD):
    """Deck that walks the steps at one grid point; returns the deck and each step's begin and end."""
    port_list = ports(netlist, cell.name)
    missing = (set(cell.inputs) | set(cell.outputs) | {"VDD", "VSS"}) - set(port_list)
    if missing:
        raise ValueError(f"{netlist}: {cell.name} lacks ports {sorted(missing)}")
    if len(lengths) != len(steps):
        raise ValueError(f"{len(lengths)} step lengths for {len(steps)} steps")
    vdd = corner["vdd"]
    ramp = slew_ns * 1e-9 / SLEW_SHARE
    times, ends = begins(lengths, lead)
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


def batch(texts):
    """One deck that runs the transients of several walk decks one after another.

    The decks must be of one cell, corner and option set: they may differ only in their
    title, input waveforms, loads and transient line. Between two transients, ngspice's
    alter sets the next deck's waveforms and loads. Transient n writes run_<n>.raw.
    """
    def parts(text):
        head, control = text.split(".control\n")
        lines = head.splitlines()
        changes = []
        for line in lines:
            source = re.match(r"^(VIN_\S+) \S+ 0 PWL\((.*)\)$", line)
            load = re.match(r"^(CL\S+) \S+ 0 (\S+)$", line)
            if source:
                changes.append(f"alter @{source.group(1).lower()}[pwl] = [ {source.group(2)} ]")
            elif load:
                changes.append(f"alter {load.group(1).lower()} {load.group(2)}")
        fixed = [re.sub(r"PWL\(.*\)$", "PWL()", re.sub(r"^(CL\S+ \S+ 0) \S+$", r"\1", line)) for line in lines[1:]]
        tran = [line for line in control.splitlines() if line.startswith("tran ")]
        other = [line for line in control.splitlines() if not line.startswith(("tran ", "echo "))]
        if len(tran) != 1:
            raise ValueError("a walk deck holds one transient")
        return lines, changes, fixed, tran[0], other

    first_lines, _, first_fixed, _, first_other = parts(texts[0])
    body = []
    for number, text in enumerate(texts):
        _, changes, fixed, tran, other = parts(text)
        if fixed != first_fixed or other != first_other:
            raise ValueError(f"deck {number} differs from the first beyond its waveforms, loads and stop time")
        if number:
            body += changes
        stop = float(tran.split()[2])
        body += [tran, f"write run_{number}.raw", f"echo \"stop time {number} {stop:.6g}\""]
    control = ["set num_threads=1"] + [line for line in first_other if line.startswith("save ")]
    return "\n".join(first_lines + [".control"] + control + ["set filetype=binary"] + body + [".endc", ".end"]) + "\n"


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

"""ngspice decks of the benches"""

import dataclasses
import re
from pathlib import Path

# walk timing, s
STEP = 5e-9
LEAD = 1e-9
RAMP = 50e-12
MAX_STEP = 20e-12

DRIVER = "sg13g2_buf_1"


@dataclasses.dataclass(frozen=True)
class Load:
    """One load cell on an output: the pin it loads and, when the cell is a variant, its inputs."""

    output: str
    cell: str
    pin: str
    inputs: tuple = ()


def ports(text, cell):
    """Port names of a subcircuit in a netlist text."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", joined, re.M | re.I)
    if not match:
        raise ValueError(f"no subcircuit {cell} in the netlist")
    return [port for port in match.group(1).split() if "=" not in port]


def node(name):
    return name.lower()


def instance(label, cell, port_list, nodes):
    """One subcircuit line; a port that nodes does not name is an error."""
    missing = [port for port in port_list if port not in nodes]
    if missing:
        raise ValueError(f"{cell} port {missing[0]} is not connected")
    return f"X{label} {' '.join(nodes[port] for port in port_list)} {cell}"


def pwl(levels, times, vdd):
    """Straight 50 ps ramps from each level to the next, at full precision."""
    points = [(0.0, levels[0] * vdd)]
    for time, old, new in zip(times, levels, levels[1:]):
        if old != new:
            points += [(time, old * vdd), (time + RAMP, new * vdd)]
    return "PWL(" + " ".join(f"{time!r} {value!r}" for time, value in points) + ")"


def circuit(kind, cell, text, loads, vdd, sources):
    """Drivers, their unloaded twins, the cell on its own supply and its loads."""
    port_list = ports(text, cell)
    driver_ports = ports(text, DRIVER)
    absent = [pin for pin in (*kind.inputs, *kind.outputs) if pin not in port_list]
    if absent:
        raise ValueError(f"{cell} has no port {absent[0]}")
    lines = [
        f"VDUT vdd_dut 0 {vdd!r}",
        f"VDRV vdd_drv 0 {vdd!r}",
        f"VTWIN vdd_twin 0 {vdd!r}",
        f"VLOAD vdd_load 0 {vdd!r}",
    ]

    # inputs, each through a driver and an unloaded twin
    for pin in kind.inputs:
        lines.append(f"VIN_{pin} in_{node(pin)} 0 {sources[pin]}")
        lines.append(instance(f"drv_{pin}", DRIVER, driver_ports,
                              {"A": f"in_{node(pin)}", "X": node(pin), "VDD": "vdd_drv", "VSS": "0"}))
        lines.append(instance(f"twin_{pin}", DRIVER, driver_ports,
                              {"A": f"in_{node(pin)}", "X": f"twin_{node(pin)}", "VDD": "vdd_twin", "VSS": "0"}))

    # cell under test
    nodes = {pin: node(pin) for pin in port_list}
    nodes |= {"VDD": "vdd_dut", "VSS": "0"}
    lines.append(instance("dut", cell, port_list, nodes))

    # loads, other inputs held low and outputs left open
    for number, load in enumerate(loads):
        load_ports = ports(text, load.cell)
        if load.pin not in load_ports:
            raise ValueError(f"load {load.cell} has no pin {load.pin}")
        load_nodes = {port: f"load{number}_{node(port)}" for port in load_ports}
        load_nodes |= {"VDD": "vdd_load", "VSS": "0", load.pin: node(load.output)}
        inputs = load.inputs or input_pins(load.cell)
        for port in load_ports:
            if load_nodes[port].startswith(f"load{number}_") and port in inputs:
                load_nodes[port] = "0"
        lines.append(instance(f"load{number}", load.cell, load_ports, load_nodes))
    return lines


# Inputs of the load cells, tied low where the bench does not drive them.
LOAD_INPUTS = {
    "mufar_fa28_1": ("A", "B", "CI"),
    "mufar_fa10_1": ("A", "B", "CI"),
    "mufar_faserf_1": ("A", "B", "CI"),
    "kit_adder": ("A", "B", "CI"),
}


def input_pins(cell):
    if cell not in LOAD_INPUTS:
        raise ValueError(f"no input list for load cell {cell}")
    return LOAD_INPUTS[cell]


def saved(kind):
    return ([f"v({node(pin)})" for pin in (*kind.inputs, *kind.outputs)]
            + ["i(vdut)", "i(vdrv)", "i(vtwin)"])


def times(kind):
    """Start of each step of the walk, and the stop time."""
    starts = [LEAD + index * STEP for index in range(len(kind.walk) - 1)]
    return starts, LEAD + (len(kind.walk) - 1) * STEP


def transient(kind, cell, text, loads, vdd, header, netlists, max_step=MAX_STEP):
    """The walk in one transient."""
    starts, stop = times(kind)
    sources = {}
    for index, pin in enumerate(kind.inputs):
        sources[pin] = pwl([state[index] for state in kind.walk], starts, vdd)
    lines = [f"* bench {kind.name}: {cell} walk of {len(starts)} steps", f".include {header}"]
    lines += [f".include {path}" for path in netlists]
    lines += [".options method=gear reltol=1e-4"]
    lines += circuit(kind, cell, text, loads, vdd, sources)
    lines += [
        ".control",
        "set num_threads=1",
        "save " + " ".join(saved(kind)),
        f"tran {max_step!r} {stop!r} 0 {max_step!r}",
        "set filetype=binary",
        "write tran.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", starts, stop


def dc(kind, cell, text, loads, vdd, header, netlists):
    """The operating point of every input state, with the same drivers and loads and no transient."""
    sources = {pin: "DC 0" for pin in kind.inputs}
    lines = [f"* bench {kind.name}: {cell} operating points of {len(kind.states)} states", f".include {header}"]
    lines += [f".include {path}" for path in netlists]
    lines += circuit(kind, cell, text, loads, vdd, sources)
    lines += [".control", "set num_threads=1", "set filetype=binary"]
    for number, state in enumerate(kind.states):
        for pin, level in zip(kind.inputs, state):
            lines.append(f"alter vin_{node(pin)} dc = {level * vdd!r}")
        lines += ["op", f"write op{number}.raw " + " ".join(saved(kind))]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def header(process, temp, vdd, pdk_root):
    """Models, temperature and supply for runs outside signoff."""
    models = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/models"
    return "\n".join([
        f"* {process}, {vdd} V, {temp} C",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]) + "\n"

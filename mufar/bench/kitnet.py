"""Kit netlist to SPICE"""

import argparse
import re
from dataclasses import dataclass
from pathlib import Path

PORTS = ("A", "B", "CI", "S", "CO")
POWER = ("VDD", "VSS")

NAME = r"[A-Za-z_][\w$]*"
COMMENT = re.compile(r"/\*.*?\*/|//[^\n]*", re.S)
MODULE = re.compile(rf"\s*module\s+({NAME})\s*\(([^)]*)\)\s*;(.*)\bendmodule\s*", re.S)
DECLARATION = re.compile(rf"(?:input|output|wire) {NAME}(?: ?, ?{NAME})*")
INSTANCE = re.compile(rf"({NAME}) ({NAME}) ?\((.*)\)")
PIN = re.compile(rf"\. ?({NAME}) ?\( ?({NAME})? ?\)")


@dataclass
class Instance:
    cell: str
    name: str
    pins: dict


@dataclass
class Netlist:
    module: str
    ports: list
    instances: list


def read_verilog(text):
    """Module name, ports and instances of a one-module gate netlist."""
    match = MODULE.fullmatch(COMMENT.sub(" ", text))
    if not match:
        raise ValueError("expected exactly one module ... endmodule")
    module, header, body = match.groups()
    ports = [port.strip() for port in header.split(",")]
    if sorted(ports) != sorted(PORTS):
        raise ValueError(f"module {module} has ports {ports}, not {list(PORTS)}")

    instances = []
    for statement in body.split(";"):
        # Fold the whitespace, so that the patterns need only single spaces.
        statement = " ".join(statement.split())
        if not statement or DECLARATION.fullmatch(statement):
            continue
        match = INSTANCE.fullmatch(statement)
        if not match:
            raise ValueError(f"statement not understood: {statement}")
        cell, name, connections = match.groups()

        pins = {}
        for connection in connections.split(","):
            pin = PIN.fullmatch(connection.strip())
            if not pin or pin[1] in pins:
                raise ValueError(f"garbled instance {name}: {connection.strip()!r}")
            if pin[2]:
                pins[pin[1]] = pin[2]
        instances.append(Instance(cell, name, pins))
    return Netlist(module, ports, instances)


def cell_ports(path, cell=None):
    """Ports of the .subckt line of a cell netlist, in order."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    match = re.search(r"^\.subckt\s+(\S+)(.*)$", text, re.M | re.I)
    if not match:
        raise ValueError(f"{path}: no .subckt line")
    if cell and match[1] != cell:
        raise ValueError(f"{path}: .subckt {match[1]}, not {cell}")
    ports = []
    for word in match[2].split():
        if "=" in word or word.lower() == "params:":
            break
        ports.append(word)
    return ports


def extracted(folder):
    """Port order of each cell, from <folder>/<cell>.spice."""
    def port_order_of(cell):
        path = Path(folder) / f"{cell}.spice"
        if not path.is_file():
            raise ValueError(f"unknown cell {cell}: no extracted netlist {path}")
        return cell_ports(path, cell)
    return port_order_of


def subckt(netlist, port_order_of):
    """One SPICE subcircuit of the netlist, with kit power ports."""
    lines = [f".subckt {netlist.module} {' '.join(PORTS + POWER)}"]
    for instance in netlist.instances:
        ports = port_order_of(instance.cell)

        # Check the pins against the cell's own ports.
        unknown = sorted(set(instance.pins) - set(ports))
        if unknown:
            raise ValueError(f"{instance.cell} {instance.name}: no port {', '.join(unknown)}")
        shorted = sorted(set(instance.pins.values()) & set(POWER))
        if shorted:
            raise ValueError(f"{instance.cell} {instance.name}: signal net named {shorted[0]}")

        nodes = []
        for port in ports:
            if port in POWER:
                nodes.append(port)
            elif port in instance.pins:
                nodes.append(instance.pins[port])
            else:
                raise ValueError(f"{instance.cell} {instance.name}: pin {port} not connected")
        lines.append(f"X{instance.name} {' '.join(nodes)} {instance.cell}")
    lines.append(f".ends {netlist.module}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, help="gate-level Verilog")
    parser.add_argument("--extracted", type=Path, default=Path("build/extracted"))
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args()

    netlist = read_verilog(arguments.netlist.read_text())
    print(f"{arguments.netlist}: module {netlist.module}, {len(netlist.instances)} instances")
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(subckt(netlist, extracted(arguments.extracted)))
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    main()

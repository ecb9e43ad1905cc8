"""Schematic reader."""

import re
from dataclasses import dataclass
from pathlib import Path

UNITS = {"": 1.0, "u": 1.0, "n": 1e-3, "m": 1e3, "p": 1e-6}


class SchematicError(Exception):
    pass


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    width: float
    length: float

    @property
    def kind(self):
        if self.model.endswith("pmos"):
            return "p"
        if self.model.endswith("nmos"):
            return "n"
        raise SchematicError(f"{self.name}: unknown model {self.model}")


@dataclass
class Schematic:
    name: str
    ports: list
    devices: dict

    def nets(self):
        names = set()
        for device in self.devices.values():
            names.update((device.drain, device.gate, device.source))
        return names

    def uses(self, net):
        count = 0
        for device in self.devices.values():
            count += [device.drain, device.gate, device.source].count(net)
        return count


def parse_length(text, where):
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([unmp]?)", text.strip().lower())
    if not match:
        raise SchematicError(f"{where}: cannot read length '{text}'")
    return round(float(match.group(1)) * UNITS[match.group(2)], 6)


def read(path, cell=None):
    path = Path(path)
    if not path.is_file():
        raise SchematicError(f"no schematic {path}")
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    name, ports, devices = None, None, {}
    for number, line in enumerate(lines, 1):
        where = f"{path}:{number}"
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if name is not None:
                raise SchematicError(f"{where}: a second .subckt")
            name, ports = words[1], words[2:]
        elif head == ".ends":
            break
        elif head[0] in "xm" and name is not None:
            if len(words) < 6:
                raise SchematicError(f"{where}: short device line")
            fields = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            fields = {key.lower(): value for key, value in fields.items()}
            if "m" in fields or "nf" in fields or "ng" in fields:
                raise SchematicError(f"{where}: give one line per device, without m, nf or ng")
            if "w" not in fields or "l" not in fields:
                raise SchematicError(f"{where}: device without w and l")
            # name a subcircuit-called device as its M line would be
            label = words[0][1:] if head.startswith("xm") else words[0]
            device = Device(label, words[1], words[2], words[3], words[4], words[5],
                            parse_length(fields["w"], where), parse_length(fields["l"], where))
            device.kind
            if device.name in devices:
                raise SchematicError(f"{where}: device {device.name} twice")
            devices[device.name] = device
        elif name is not None:
            raise SchematicError(f"{where}: cannot read '{line.strip()}'")
    if name is None:
        raise SchematicError(f"{path}: no .subckt")
    if cell is not None and name != cell:
        raise SchematicError(f"{path}: subckt {name}, expected {cell}")
    if not devices:
        raise SchematicError(f"{path}: no devices")
    return Schematic(name, ports, devices)

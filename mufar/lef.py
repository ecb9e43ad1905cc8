"""Cell LEF writer."""

import argparse
import os
import re
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb
import numpy as np

from mufar import gds, rules
from mufar.gds import as_rect, is_manhattan, point_text, rect_text, um

REPO_ROOT = Path(__file__).resolve().parents[1]

BOUNDARY = (189, 4)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_LABEL = (8, 25)
METAL2 = (10, 0)
VIA1 = (19, 0)

# conductors that each cut layer joins
LINKS = (("Metal1", "Cont", "GatPoly"), ("Metal1", "Cont", "Diffusion"), ("Metal1", "Via1", "Metal2"))

POWER = {"VDD": "POWER", "VSS": "GROUND"}

class LefError(Exception):
    pass


@dataclass
class Pin:
    name: str
    rects: list
    direction: str = ""
    gate_area: int = 0
    diffusion_area: int = 0


# numbers and geometry

def to_nm(points, what):
    return gds.to_nm(points, what, LefError)


def shapes(cell, layer, name):
    polygons = cell.get_polygons(layer=layer[0], datatype=layer[1])
    result = []
    for polygon in polygons:
        points = to_nm(polygon.points, f"a shape on {name} {layer[0]}/{layer[1]}")
        if not is_manhattan(points):
            x, y = points[0]
            raise LefError(f"a shape on {name} {layer[0]}/{layer[1]} near "
                           f"{point_text(x, y)} is not Manhattan")
        result.append(points)
    return result


def coverage(polygons, xs, ys):
    x_index = {x: i for i, x in enumerate(xs)}
    y_index = {y: j for j, y in enumerate(ys)}
    mask = np.zeros((len(ys) - 1, len(xs) - 1), dtype=bool)
    for points in polygons:

        # mark the vertical edges inside the polygon's own window
        i0 = x_index[int(points[:, 0].min())]
        i1 = x_index[int(points[:, 0].max())]
        j0 = y_index[int(points[:, 1].min())]
        edges = np.zeros((y_index[int(points[:, 1].max())] - j0, i1 - i0 + 1), dtype=np.uint8)
        following = np.roll(points, -1, axis=0)
        for (xa, ya), (xb, yb) in zip(points.tolist(), following.tolist()):
            if xa == xb and ya != yb:
                low, high = sorted((y_index[ya], y_index[yb]))
                edges[low - j0:high - j0, x_index[xa] - i0] ^= 1

        # fill by even-odd parity along each band
        inside = np.bitwise_xor.accumulate(edges, axis=1)[:, :-1].astype(bool)
        mask[j0:j0 + inside.shape[0], i0:i1] |= inside
    return mask


def grid(polygons):
    xs = sorted({int(x) for points in polygons for x in points[:, 0]})
    ys = sorted({int(y) for points in polygons for y in points[:, 1]})
    return xs, ys


def slabs(mask, xs, ys):
    rects = []
    open_rects = {}
    for j in range(mask.shape[0] + 1):
        runs = set()
        if j < mask.shape[0]:
            row = np.concatenate(([0], mask[j].astype(np.int8), [0]))
            change = np.flatnonzero(np.diff(row))
            runs = {(xs[a], xs[b]) for a, b in zip(change[0::2], change[1::2])}

        # close the runs that end under this band, open the new ones
        for run in sorted(open_rects):
            if run not in runs:
                rects.append((run[0], open_rects.pop(run), run[1], ys[j]))
        for run in runs:
            open_rects.setdefault(run, ys[j])
    return sorted(rects)


# GDS side

def read_library(path):
    if not path.is_file():
        raise LefError(f"GDS file {path} not found")
    if not os.access(path, os.R_OK):
        raise LefError(f"GDS file {path} is not readable")
    try:
        return gds.read_quietly(path)
    except (OSError, RuntimeError) as error:
        raise LefError(f"cannot read GDS file {path}: {error}") from None


def top_cell(library, path):
    return gds.top_cell(library, path, LefError)


def cell_size(cell, path):
    boundaries = cell.get_polygons(layer=BOUNDARY[0], datatype=BOUNDARY[1])
    if not boundaries:
        raise LefError(f"{path.name} has no boundary on {BOUNDARY[0]}/{BOUNDARY[1]}")
    if len(boundaries) > 1:
        raise LefError(f"{path.name} has {len(boundaries)} shapes on "
                       f"{BOUNDARY[0]}/{BOUNDARY[1]}, expected one boundary")
    rect = as_rect(to_nm(boundaries[0].points, "the boundary"))
    if rect is None:
        raise LefError(f"the boundary of {path.name} is not a rectangle")
    x0, y0, x1, y1 = rect
    if (x0, y0) != (0, 0):
        raise LefError(f"the boundary of {path.name} starts at {point_text(x0, y0)}, not at (0, 0)")
    table = rules.load()
    site_width = round(table["site.width"] * 1000)
    row_height = round(table["site.height"] * 1000)
    if x1 % site_width:
        raise LefError(f"the boundary of {path.name} is {um(x1)} um wide, "
                       f"not a multiple of the {um(site_width)} um site")
    if y1 != row_height:
        raise LefError(f"the boundary of {path.name} is {um(y1)} um high, "
                       f"not the {um(row_height)} um row")
    return x1, y1


def connected(a, b):
    overlap_x = min(a[2], b[2]) - max(a[0], b[0])
    overlap_y = min(a[3], b[3]) - max(a[1], b[1])
    return overlap_x >= 0 and overlap_y >= 0 and (overlap_x > 0 or overlap_y > 0)


def pin_groups(rects):
    parent = list(range(len(rects)))

    def root(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    for i in range(len(rects)):
        for j in range(i + 1, len(rects)):
            if connected(rects[i], rects[j]):
                parent[root(i)] = root(j)
    return [root(i) for i in range(len(rects))]


def read_pins(cell, path):
    rects = []
    for points in shapes(cell, METAL1_PIN, "Metal1 pin"):
        rect = as_rect(points)
        if rect is None:
            x, y = points[0]
            raise LefError(f"the shape on {METAL1_PIN[0]}/{METAL1_PIN[1]} near "
                           f"{point_text(x, y)} in {path.name} is not a rectangle")
        rects.append(rect)
    rects = sorted(set(rects))
    group_of = pin_groups(rects)

    # attach every label to the shapes under its point
    names_of_group = {}
    groups_of_name = {}
    for label in cell.get_labels(layer=METAL1_LABEL[0], texttype=METAL1_LABEL[1]):
        name = label.text.strip()
        x, y = (int(v) for v in to_nm(label.origin, f"label {name!r}"))
        if not name or any(c.isspace() for c in name):
            raise LefError(f"label {label.text!r} at {point_text(x, y)} in {path.name} "
                           f"is not a usable pin name")
        under = [i for i, r in enumerate(rects) if r[0] <= x <= r[2] and r[1] <= y <= r[3]]
        if not under:
            raise LefError(f"label {name} at {point_text(x, y)} in {path.name} has no "
                           f"{METAL1_PIN[0]}/{METAL1_PIN[1]} rectangle under it")
        for group in {group_of[i] for i in under}:
            names_of_group.setdefault(group, set()).add(name)
            groups_of_name.setdefault(name, set()).add(group)

    # check the pairing both ways
    for i, rect in enumerate(rects):
        names = names_of_group.get(group_of[i])
        if not names:
            raise LefError(f"{METAL1_PIN[0]}/{METAL1_PIN[1]} rectangle {rect_text(rect)} "
                           f"in {path.name} has no label")
        if len(names) > 1:
            raise LefError(f"labels {', '.join(sorted(names))} lie on one pin shape at "
                           f"{rect_text(rect)} in {path.name}")
    for name, groups in sorted(groups_of_name.items()):
        if len(groups) > 1:
            raise LefError(f"pin {name} has {len(groups)} separate shapes in {path.name}, "
                           f"expected one")

    pins = {}
    for name, groups in groups_of_name.items():
        group = next(iter(groups))
        pins[name] = Pin(name, [r for i, r in enumerate(rects) if group_of[i] == group])
    return pins, rects


def obstructions(cell, pin_rects, path):
    metal1 = shapes(cell, METAL1, "Metal1")
    metal2 = shapes(cell, METAL2, "Metal2")
    pins = [np.array([[r[0], r[1]], [r[2], r[1]], [r[2], r[3]], [r[0], r[3]]]) for r in pin_rects]

    # Metal1 less the pins
    metal1_rects = []
    if metal1 or pins:
        xs, ys = grid(metal1 + pins)
        drawn = coverage(metal1, xs, ys)
        pinned = coverage(pins, xs, ys)
        bare = pinned & ~drawn
        if bare.any():
            j, i = (int(v[0]) for v in np.nonzero(bare))
            rect = next(r for r in pin_rects
                        if r[0] <= xs[i] < r[2] and r[1] <= ys[j] < r[3])
            raise LefError(f"{METAL1_PIN[0]}/{METAL1_PIN[1]} rectangle {rect_text(rect)} in "
                           f"{path.name} is not covered by {METAL1[0]}/{METAL1[1]}")
        metal1_rects = slabs(drawn & ~pinned, xs, ys)

    # Metal2 merged
    metal2_rects = []
    if metal2:
        xs, ys = grid(metal2)
        metal2_rects = slabs(coverage(metal2, xs, ys), xs, ys)
    return metal1_rects, metal2_rects


# antenna areas

def region(cell, layer, name):
    result = kdb.Region()
    for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]):
        points = to_nm(polygon.points, f"a shape on {name} {layer[0]}/{layer[1]}")
        result.insert(kdb.Polygon([kdb.Point(int(x), int(y)) for x, y in points]))
    return result.merged()


def device_layers(cell):
    layers = {name: region(cell, layer, name) for name, layer in (
        ("Activ", ACTIV), ("GatPoly", GATPOLY), ("Cont", CONT),
        ("Metal1", METAL1), ("Via1", VIA1), ("Metal2", METAL2))}
    layers["Gate"] = layers["GatPoly"] & layers["Activ"]
    layers["Diffusion"] = layers["Activ"] - layers["GatPoly"]
    return layers


def net_areas(layers, rects):
    """Gate and diffusion area in nm^2 on the net of a pin's Metal1 rectangles."""
    pin = kdb.Region()
    for rect in rects:
        pin.insert(kdb.Box(*rect))
    reached = {name: kdb.Region() for name in ("Metal1", "Metal2", "GatPoly", "Diffusion")}
    reached["Metal1"] = layers["Metal1"].overlapping(pin)

    # grow the net through every cut until a pass adds no shape
    count = 0
    while count != sum(r.count() for r in reached.values()):
        count = sum(r.count() for r in reached.values())
        for upper, cut, lower in LINKS:
            cuts = layers[cut].overlapping(reached[upper] + reached[lower])
            reached[upper] = layers[upper].overlapping(reached[upper] + cuts)
            reached[lower] = layers[lower].overlapping(reached[lower] + cuts)
    return (layers["Gate"] & reached["GatPoly"]).area(), reached["Diffusion"].area()


def antenna(cell, pins, path):
    layers = device_layers(cell)
    for pin in pins:
        if pin.name in POWER:
            continue
        pin.gate_area, pin.diffusion_area = net_areas(layers, pin.rects)
        if not pin.gate_area and not pin.diffusion_area:
            raise LefError(f"pin {pin.name} of {path.name} reaches no gate ({GATPOLY[0]}/{GATPOLY[1]} "
                           f"over {ACTIV[0]}/{ACTIV[1]}) and no diffusion through "
                           f"{CONT[0]}/{CONT[1]}")


def area_text(value):
    return um((value + 50) // 100, 4)


# Verilog side

def balanced(text, start):
    depth = 0
    for position in range(start, len(text)):
        if text[position] == "(":
            depth += 1
        elif text[position] == ")":
            depth -= 1
            if depth == 0:
                return text[start + 1:position], position + 1
    raise LefError("unbalanced parentheses")


DECLARATION = re.compile(
    r"^(?:(input|output|inout)\s+)?"
    r"(?:(?:wire|reg|logic|tri|signed|unsigned|var)\s+)*"
    r"(?:\[\s*(-?\d+)\s*:\s*(-?\d+)\s*\]\s*)?"
    r"([A-Za-z_][\w$]*)$")
HIGH_IMPEDANCE = re.compile(r"'\s*[bBoOhH]\s*[zZ]|'[zZ]\b")
ASSIGNMENT = re.compile(r"([A-Za-z_][\w$]*)\s*(?:\[[^\]]*\]\s*)?(?:<=|(?<![=!<>])=(?!=))")
THREE_STATE_GATE = re.compile(
    r"\b(?:bufif0|bufif1|notif0|notif1)\b\s*(?:#\s*\([^()]*\)\s*)?"
    r"(?:[A-Za-z_][\w$]*\s*)?\(\s*([A-Za-z_][\w$]*)")


def expand(name, msb, lsb):
    if msb is None:
        return [name]
    step = -1 if int(msb) > int(lsb) else 1
    return [f"{name}[{i}]" for i in range(int(msb), int(lsb) + step, step)]


def declarations(text, where, direction=None):
    ports = []
    for item in text.split(","):
        item = " ".join(item.split())
        match = DECLARATION.match(item)
        if not match:
            raise LefError(f"cannot parse port declaration {item!r} in {where}")
        if match.group(1):
            direction = match.group(1)
            msb, lsb = match.group(2), match.group(3)
        elif match.group(2) is not None:
            msb, lsb = match.group(2), match.group(3)
        elif direction is None:
            msb = lsb = None
        for name in expand(match.group(4), msb, lsb):
            ports.append((name, direction))
    return ports


def read_ports(path, cell_name):
    if not path.is_file():
        raise LefError(f"Verilog file {path} not found")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LefError(f"cannot read Verilog file {path}: {error}") from None

    # strip comments, directives and timing
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"^\s*`[^\n]*", " ", text, flags=re.M)
    text = re.sub(r"\bspecify\b.*?\bendspecify\b", " ", text, flags=re.S)

    match = re.search(rf"\bmodule\s+{re.escape(cell_name)}(?![\w$])(.*?)\bendmodule\b", text, re.S)
    if not match:
        raise LefError(f"Verilog file {path} has no module {cell_name}")
    where = f"module {cell_name} of {path}"
    body = match.group(1)

    # header: optional parameters, then the port list
    position = len(body) - len(body.lstrip())
    try:
        if body.startswith("#", position):
            position = body.index("(", position)
            _, position = balanced(body, position)
            position += len(body[position:]) - len(body[position:].lstrip())
        header = ""
        if body.startswith("(", position):
            header, position = balanced(body, position)
    except (LefError, ValueError):
        raise LefError(f"cannot parse the header of {where}") from None
    rest = body[position:].lstrip()
    if not rest.startswith(";"):
        raise LefError(f"cannot parse the header of {where}")
    rest = rest[1:]

    # port directions, ANSI or declared in the body
    if not header.strip():
        ports = []
    elif re.search(r"\b(input|output|inout)\b", header):
        ports = declarations(header, where)
        if ports[0][1] is None:
            raise LefError(f"port {ports[0][0]} of {where} has no direction")
    else:
        order = [name for name, _ in declarations(header, where)]
        declared = {}
        for statement in rest.split(";"):
            statement = statement.strip()
            if re.match(r"(input|output|inout)\b", statement):
                for name, direction in declarations(statement, where):
                    declared[name] = direction
        ports = []
        for name in order:
            matches = [key for key in declared if key == name or key.startswith(name + "[")]
            if not matches:
                raise LefError(f"port {name} of {where} has no direction")
            ports.extend((key, declared[key]) for key in matches)
        for name in declared:
            if name not in {key for key, _ in ports}:
                raise LefError(f"{name} is declared {declared[name]} but is not in the "
                               f"port list of {where}")

    # outputs driven to high impedance
    three_state = set()
    for statement in rest.split(";"):
        literal = HIGH_IMPEDANCE.search(statement)
        if literal:
            targets = [m.group(1) for m in ASSIGNMENT.finditer(statement[:literal.start()])]
            if targets:
                three_state.add(targets[-1])
    three_state.update(m.group(1) for m in THREE_STATE_GATE.finditer(rest))

    result = []
    for name, direction in ports:
        if direction == "output" and name.split("[")[0] in three_state:
            result.append((name, "OUTPUT TRISTATE"))
        else:
            result.append((name, direction.upper()))
    return result


# LEF text

def lef_text(cell_name, size, pins, metal1_rects, metal2_rects, source):
    lines = [
        f"# Generated by python -m mufar.lef from {source}, do not edit",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell_name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell_name} 0 0 ;",
        f"  SIZE {um(size[0])} BY {um(size[1])} ;",
        "  SYMMETRY X Y ;",
        "  SITE CoreSite ;",
    ]
    for pin in pins:
        lines += [f"  PIN {pin.name}", f"    DIRECTION {pin.direction} ;"]
        if pin.name in POWER:
            lines += [f"    USE {POWER[pin.name]} ;", "    SHAPE ABUTMENT ;"]
        else:
            lines.append("    USE SIGNAL ;")
        if pin.diffusion_area:
            lines.append(f"    ANTENNADIFFAREA {area_text(pin.diffusion_area)} LAYER Metal1 ;")
        if pin.gate_area:
            lines += ["    ANTENNAMODEL OXIDE1 ;",
                      f"      ANTENNAGATEAREA {area_text(pin.gate_area)} LAYER Metal1 ;"]
        lines += ["    PORT", "      LAYER Metal1 ;"]
        lines += [f"        RECT {' '.join(um(v) for v in rect)} ;" for rect in sorted(pin.rects)]
        lines += ["    END", f"  END {pin.name}"]
    if metal1_rects or metal2_rects:
        lines.append("  OBS")
        for layer, rects in (("Metal1", metal1_rects), ("Metal2", metal2_rects)):
            if rects:
                lines.append(f"    LAYER {layer} ;")
                lines += [f"      RECT {' '.join(um(v) for v in rect)} ;" for rect in rects]
        lines.append("  END")
    lines += [f"END {cell_name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def build(gds_path, verilog_path=None, root=REPO_ROOT):
    gds_path = Path(gds_path)
    library = read_library(gds_path)
    cell = top_cell(library, gds_path)
    size = cell_size(cell, gds_path)
    pins, pin_rects = read_pins(cell, gds_path)

    # directions from the functional model
    verilog_path = Path(verilog_path) if verilog_path else Path(root) / "cells" / f"{cell.name}.v"
    ports = [(n, d) for n, d in read_ports(verilog_path, cell.name) if n not in POWER]
    missing = [name for name, _ in ports if name not in pins]
    if missing:
        raise LefError(f"port {', '.join(missing)} of {verilog_path.name} has no pin in {gds_path.name}")
    known = {name for name, _ in ports} | set(POWER)
    extra = sorted(name for name in pins if name not in known)
    if extra:
        raise LefError(f"pin {', '.join(extra)} of {gds_path.name} is not a port of "
                       f"module {cell.name} in {verilog_path.name}")
    for name in POWER:
        if name not in pins:
            raise LefError(f"{gds_path.name} has no {name} pin")

    ordered = []
    for name, direction in ports + [(name, "INOUT") for name in POWER]:
        pins[name].direction = direction
        ordered.append(pins[name])
    antenna(cell, ordered, gds_path)

    metal1_rects, metal2_rects = obstructions(cell, pin_rects, gds_path)
    return lef_text(cell.name, size, ordered, metal1_rects, metal2_rects, gds_path.name)


def write(text, out_path):
    out_path = Path(out_path)
    try:
        out_path.parent.mkdir(parents=True, exist_ok=True)
        handle, temporary = tempfile.mkstemp(dir=out_path.parent, prefix=f".{out_path.name}.")
    except OSError as error:
        raise LefError(f"cannot write {out_path}: {error.strerror}") from None

    # Write beside the target and rename, so that no half-written LEF is left behind.
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(temporary, out_path)
    except OSError as error:
        os.unlink(temporary)
        raise LefError(f"cannot write {out_path}: {error.strerror}") from None


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise LefError(message)


def main(argv=None):
    parser = Parser(prog="python -m mufar.lef", description="Write the LEF abstract of a Mufar cell.")
    parser.add_argument("gds", help="cell layout, build/gds/<cell>.gds")
    parser.add_argument("--out", required=True, help="LEF file to write")
    parser.add_argument("--verilog", help="functional model, default cells/<cell>.v")
    try:
        args = parser.parse_args(argv)
        text = build(args.gds, args.verilog)
        write(text, args.out)
    except LefError as error:
        print(f"mufar.lef: error: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"mufar.lef: error: unexpected {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    print(f"mufar.lef: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

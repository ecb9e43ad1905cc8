"""Row template check."""

import argparse
import importlib.util
import sys
from pathlib import Path

import gdstk

from mufar import gds
from mufar import rules as rule_table
from mufar.gds import as_rect, point_text, rect_text, um

ROOT = Path(__file__).resolve().parents[1]
SCRIPTS = ROOT / "cells"

METAL1_PIN = (8, 2)
METAL1_LABEL = (8, 25)
METAL2 = (10, 0)
VIA1 = (19, 0)
NWELL = (31, 0)
BOUNDARY = (189, 4)

RAILS = ("VSS", "VDD")

class TemplateError(Exception):
    pass


# numbers

def to_nm(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TemplateError(f"{what} is {value!r}, not a number")
    scaled = value * 1000
    whole = round(scaled)
    if abs(scaled - whole) > gds.GRID_TOLERANCE:
        raise TemplateError(f"{what} ({value} um) is off the 1 nm grid")
    return whole


def points_nm(points, what):
    return gds.to_nm(points, what, TemplateError)


# limits from the table

def limits(rules):
    def entry(key):
        try:
            value = rules[key]
        except KeyError:
            raise TemplateError(f"the rule table has no {key}") from None
        return to_nm(value, key)

    rail = entry("rail.width")
    if rail <= 0 or rail % 2:
        raise TemplateError(f"rail.width ({um(rail)} um) cannot be centred on the 1 nm grid")
    return {
        "height": entry("site.height"),
        "Via1": rail // 2 + entry("V1.b"),
        "Metal2": rail // 2 + entry("M2.b"),
        "nwell": entry("nwell.bottom"),
        "pin": entry("Metal2.pitch") - entry("M1.b"),
    }


def pin_widths(stated):
    widths = {}
    for port, width in (stated or {}).items():
        if width is None:
            continue
        widths[port] = to_nm(width, f"stated pin width of {port}")
        if widths[port] <= 0:
            raise TemplateError(f"stated pin width of {port} ({width} um) is not positive")
    return widths


# GDS side

def read_cell(path):
    path = Path(path)
    if not path.is_file():
        raise TemplateError(f"GDS file {path} not found")
    try:
        library = gds.read_quietly(path)
    except (OSError, RuntimeError) as error:
        raise TemplateError(f"cannot read GDS file {path}: {error}") from None
    return gds.top_cell(library, path, TemplateError)


def shapes(cell, layer, name):
    polygons = cell.get_polygons(layer=layer[0], datatype=layer[1])
    return [points_nm(polygon.points, f"a shape on {name} {layer[0]}/{layer[1]}") for polygon in polygons]


def bounds(points):
    x0, y0 = points.min(axis=0)
    x1, y1 = points.max(axis=0)
    return int(x0), int(y0), int(x1), int(y1)


# the three rules

def check_bands(cell, limit):
    problems = []
    centres = {"VSS": 0, "VDD": limit["height"]}
    for layer, name in ((VIA1, "Via1"), (METAL2, "Metal2")):
        reach = limit[name]
        for box in sorted(bounds(points) for points in shapes(cell, layer, name)):
            for rail, centre in centres.items():
                if box[1] < centre + reach and box[3] > centre - reach:
                    problems.append(f"{name} {rect_text(box)} comes within {um(reach)} um of the "
                                    f"{rail} rail centre at y = {um(centre)}")
    return problems


def check_nwell(cell, limit):
    wells = shapes(cell, NWELL, "NWell")
    if not wells:
        return [f"no NWell on {NWELL[0]}/{NWELL[1]}"]
    problems = []
    bottom = min(bounds(points)[1] for points in wells)
    if bottom != limit["nwell"]:
        problems.append(f"NWell bottom at y = {um(bottom)} is not nwell.bottom = {um(limit['nwell'])}")

    # the merged well must be one rectangle across the whole cell, so that no notch hides above its lower edge
    merged = [points_nm(polygon.points, "merged NWell")
              for polygon in gdstk.boolean([gdstk.Polygon(points / 1000) for points in wells], [], "or")]
    rects = [as_rect(points) for points in merged]
    boundaries = [bounds(points) for points in shapes(cell, BOUNDARY, "boundary")]
    if len(rects) != 1 or rects[0] is None:
        problems.append(f"NWell is not one rectangle ({len(merged)} merged shapes)")
    elif len(boundaries) != 1:
        problems.append(f"{len(boundaries)} shapes on {BOUNDARY[0]}/{BOUNDARY[1]}, expected one boundary")
    elif rects[0][0] > boundaries[0][0] or rects[0][2] < boundaries[0][2]:
        problems.append(f"NWell {rect_text(rects[0])} does not span the cell {rect_text(boundaries[0])}")
    return problems


def check_pins(cell, limit, widths):
    problems = []

    # take the pin rectangles
    pins = []
    for points in shapes(cell, METAL1_PIN, "Metal1.pin"):
        rect = as_rect(points)
        if rect is None:
            x, y = points[0]
            problems.append(f"pin shape near {point_text(x, y)} is not a rectangle, so its width "
                            f"cannot be measured")
        else:
            pins.append(rect)

    # measure every shape under a port label
    labels = []
    for label in cell.get_labels(layer=METAL1_LABEL[0], texttype=METAL1_LABEL[1]):
        x, y = (int(v) for v in points_nm(label.origin, f"label {label.text!r}"))
        labels.append((label.text.strip(), x, y))
    for port, x, y in sorted(labels):
        under = sorted(r for r in pins if r[0] <= x <= r[2] and r[1] <= y <= r[3])
        if not under:
            problems.append(f"label {port} at {point_text(x, y)} lands on no pin shape")
            continue
        if port in RAILS:
            continue
        need = widths.get(port, limit["pin"])
        for rect in under:
            narrow = min(rect[2] - rect[0], rect[3] - rect[1])
            if narrow < need:
                problems.append(f"pin {port} {rect_text(rect)} is {um(narrow)} um on its narrow side, "
                                f"under its stated {um(need)} um")
    return problems


def check_cell(cell, limit, widths):
    return check_bands(cell, limit) + check_nwell(cell, limit) + check_pins(cell, limit, widths)


def check(gds_path, rules, stated=None):
    limit = limits(rules)
    widths = pin_widths(stated)
    return check_cell(read_cell(gds_path), limit, widths)


# stated widths from the layout script

def stated_widths(stem, scripts=None):
    path = Path(scripts or SCRIPTS) / f"{stem}.py"
    if not path.is_file():
        raise TemplateError(f"no layout script {path} to give the stated pin widths")

    # Catch everything here, because the script runs the compiler and any
    # failure of it must end as one line for this cell.
    try:
        spec = importlib.util.spec_from_file_location(f"mufar_template_{stem}", path)
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        nets = module.describe().nets
        return {name: getattr(net, "pin_width", None) for name, net in nets.items()}
    except Exception as error:
        raise TemplateError(f"cannot describe {stem} from {path}: {type(error).__name__}: {error}") from None


# command line

class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise TemplateError(message)


def main(argv=None, scripts=None):
    parser = Parser(prog="python -m mufar.template", description="Check cells against the row template.")
    parser.add_argument("gds", nargs="+", help="cell layout, build/gds/<cell>.gds")
    parser.add_argument("--table", type=Path, help="rule and row table, default tech/sg13g2_rules.toml")
    try:
        args = parser.parse_args(argv)
        try:
            table = rule_table.load(args.table)
        except (OSError, ValueError, KeyError) as error:
            raise TemplateError(f"cannot load the rule table: {error}") from None
        limit = limits(table)
    except TemplateError as error:
        print(f"template: error: {error}", file=sys.stderr)
        return 1

    failed = False
    for gds in args.gds:
        stem = Path(gds).stem
        try:
            cell = read_cell(gds)
            widths = pin_widths(stated_widths(stem, scripts))
            problems = check_cell(cell, limit, widths)
        except TemplateError as error:
            print(f"template {stem}: error: {error}", file=sys.stderr)
            failed = True
            continue
        for problem in problems:
            print(f"template {stem}: {problem}")
        if problems:
            failed = True
        else:
            print(f"template {stem}: pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

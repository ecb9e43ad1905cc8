"""Stick compiler and row template."""

import argparse
import math
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from mufar import rules as rule_table
from mufar.layout import schematic as schematic_reader

ROOT = Path(__file__).resolve().parents[2]

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}

RAILS = {"n": "VSS", "p": "VDD"}
AREAS = {"Act.d", "Gat.e", "M1.d", "M2.d", "pSD.k"}


class LayoutError(Exception):
    pass


def nm(value):
    return int(round(value * 1000))


def ceil_to(value, step):
    return -(-value // step) * step


@dataclass
class Row:
    """Row geometry in nm, derived from the rule table."""

    rules: dict
    values: dict = field(default_factory=dict)

    def __post_init__(self):
        r = {key: (value if key in AREAS else nm(value)) for key, value in self.rules.items()}
        self.r = r
        v = self.values
        v["grid"] = r["grid"]
        v["height"] = r["site.height"]
        v["site"] = r["site.width"]
        v["landing_x"] = r["Metal2.pitch"]
        v["landing_y"] = r["Metal1.pitch"]
        v["rail_half"] = r["rail.width"] // 2
        v["narrow"] = r["Cnt.a"] + 2 * r["Cnt.c"]
        v["tap_half"] = v["narrow"] // 2

        # single-finger limit: a device just past it folds into two fingers no narrower than the narrowest
        v["limit"] = 2 * v["narrow"]
        v["n_low"] = v["tap_half"] + r["pSD.c1"] + r["pSD.j"]
        v["p_high"] = v["height"] - v["tap_half"] - r["pSD.d1"] - r["pSD.i"]
        v["n_top"] = v["n_low"] + v["limit"]
        v["p_bottom"] = v["p_high"] - v["limit"]
        if v["p_bottom"] - v["n_top"] < 4 * (r["M1.a"] + r["M1.b"]):
            raise LayoutError("row leaves no channel between the diffusions")

        # contacts and pads
        v["cont_half"] = r["Cnt.a"] // 2
        v["pitch_cont"] = r["Cnt.a"] + r["Cnt.b"]
        v["pad_half"] = v["cont_half"] + r["M1.c1"]
        v["poly_pad_half"] = v["cont_half"] + r["Cnt.d"]
        v["via_half"] = r["V1.a"] // 2
        v["via_pad_long"] = v["via_half"] + r["V1.c1"]
        v["via_pad_short"] = v["via_half"] + r["V1.c"]
        v["m2_half"] = max(r["M2.a"] // 2, v["via_half"] + r["M2.c"])
        v["m2_end"] = v["via_half"] + r["M2.c1"]
        v["wire_half"] = r["M1.a"] // 2

        # Via1 on a rail sits V1.b/2 inside the cell, so that the row mirrored across the rail keeps V1.b
        v["rail_via"] = r["V1.b"] // 2 + r["V1.a"] // 2
        v["rail_pad_top"] = v["rail_via"] + r["V1.a"] // 2 + r["V1.c"]
        if v["rail_via"] - r["V1.a"] // 2 - r["M2.c"] < r["M2.b"] // 2:
            raise LayoutError("a Metal2 strap on the rail would meet the mirrored row")

        # outer tracks run long beside the rails, so they keep the wide-line space M1.e
        low = max(v["rail_half"] + r["M1.e"], v["rail_pad_top"] + r["M1.b"])
        v["below"] = low + r["M1.a"] // 2
        v["above"] = v["height"] - v["below"]

        # pins and diffusion ends
        v["pin_half"] = v["via_pad_short"]
        v["pin_end"] = v["via_pad_long"]
        v["end_extension"] = v["cont_half"] + r["Cnt.c"]

        # channel tracks, the inner two on the landing grid for pins
        n_pad_top = self.n_contact_centre(0) + v["cont_half"]
        p_pad_bottom = self.p_contact_centre(0) - v["cont_half"]
        t1 = max(v["n_top"] + r["Cnt.e"] + v["cont_half"], n_pad_top + r["M1.b"] + v["wire_half"])
        t4 = min(v["p_bottom"] - r["Cnt.e"] - v["cont_half"], p_pad_bottom - r["M1.b"] - v["wire_half"])
        t2 = ceil_to(t1 + v["wire_half"] + r["M1.b"] + v["pin_half"], v["landing_y"])
        t3 = t2 + v["landing_y"]
        if (t4 - v["wire_half"]) - (t3 + v["pin_half"]) < r["M1.b"]:
            raise LayoutError("channel too short for four tracks")
        v["tracks"] = {1: t1, 2: t2, 3: t3, 4: t4}

        # pad of a node that carries a Via1: between the outer track and the first channel track, wide enough for M1.d
        top = t1 - v["wire_half"] - r["M1.b"]
        bottom = v["below"] + v["wire_half"] + r["M1.b"]
        v["vpad_height"] = top - bottom
        if v["vpad_height"] < r["V1.a"] + 2 * r["V1.c"]:
            raise LayoutError("no room for a via pad between the outer track and the channel")
        v["n_via"] = top - v["via_pad_short"]

        # the PMOS side's pad lies between track 4 and the outer track above
        bottom = t4 + v["wire_half"] + r["M1.b"]
        if v["above"] - v["wire_half"] - r["M1.b"] - bottom != v["vpad_height"]:
            raise LayoutError("the via pads of the two sides differ in height")
        v["p_via"] = bottom + v["via_pad_short"]
        width = ceil_to(int(math.ceil(r["M1.d"] * 1e6 / v["vpad_height"])), 2 * r["grid"])
        v["vpad_half_x"] = max(width // 2, r["V1.a"] // 2 + r["V1.c1"])

    def n_contact_centre(self, index):
        v, r = self.values, self.r
        return v["n_top"] - r["Cnt.c"] - v["cont_half"] - index * v["pitch_cont"]

    def p_contact_centre(self, index):
        v, r = self.values, self.r
        return v["p_bottom"] + r["Cnt.c"] + v["cont_half"] + index * v["pitch_cont"]

    def contacts(self, width):
        r = self.r
        count = 1 + max(0, (width - 2 * r["Cnt.c"] - r["Cnt.a"]) // self.values["pitch_cont"])
        return count

    def fingers(self, width):
        """Finger count and finger width of a device of total width (nm)."""
        limit, narrow, grid = self.values["limit"], self.values["narrow"], self.values["grid"]
        if width < narrow:
            raise LayoutError(f"width {width / 1000:.3f} um is under the narrowest contacted width {narrow / 1000:.3f} um")
        count = -(-width // limit)
        finger = width // count
        if finger * count != width or finger % grid:
            raise LayoutError(f"width {width / 1000:.3f} um does not split into {count} equal fingers on the grid")
        return count, finger


@dataclass
class Finger:
    device: object
    left: str
    right: str
    width: int


@dataclass
class Net:
    name: str
    track: object = None
    below: bool = False
    above: bool = False
    link: str = None
    link_at: str = "all"
    pin: bool = False
    pin_at: int = None
    align: bool = False
    bridge: bool = False
    apart: bool = False


class Cell:
    def __init__(self, name, schematic=None, rules=None):
        self.name = name
        self.schematic = schematic_reader.read(schematic or ROOT / "cells" / f"{name}.spice", name)
        self.row = Row(dict(rules or rule_table.load()))
        self.columns = []
        self.nets = {}

    # description

    def place(self, pairs):
        """Columns of (pmos, nmos) device names; '~' flips a device, None leaves the side empty."""
        used = set()
        for pair in pairs:
            if len(pair) != 2:
                raise LayoutError(f"column {pair} is not a (pmos, nmos) pair")
            sides = {}
            for side, token in zip("pn", pair):
                if token is None:
                    continue
                flipped = token.startswith("~")
                device_name = token.lstrip("~")
                if device_name not in self.schematic.devices:
                    raise LayoutError(f"{device_name} is not in the schematic")
                if device_name in used:
                    raise LayoutError(f"{device_name} is placed twice")
                used.add(device_name)
                device = self.schematic.devices[device_name]
                if device.kind != side:
                    raise LayoutError(f"{device_name} is not a {side}mos")
                count, finger = self.row.fingers(nm(device.width))
                sides[side] = (device, flipped, count, finger)
            counts = {value[2] for value in sides.values()}
            if len(counts) != 1:
                raise LayoutError(f"column {pair} folds into unequal finger counts")
            lengths = {nm(value[0].length) for value in sides.values()}
            if len(lengths) != 1:
                raise LayoutError(f"column {pair} mixes gate lengths")
            for index in range(counts.pop()):
                column = {}
                for side, (device, flipped, count, finger) in sides.items():
                    left, right = (device.source, device.drain) if flipped else (device.drain, device.source)
                    if index % 2:
                        left, right = right, left
                    column[side] = Finger(device, left, right, finger)
                column["length"] = lengths.copy().pop()
                self.columns.append(column)
        missing = set(self.schematic.devices) - used
        if missing:
            raise LayoutError(f"devices not placed: {' '.join(sorted(missing))}")

    def net(self, name, **options):
        if name not in self.schematic.nets():
            raise LayoutError(f"net {name} is not in the schematic")
        self.nets[name] = Net(name, **options)

    # geometry

    def build(self):
        started = time.perf_counter()
        self.shapes = {layer: [] for layer in LAYERS}
        self.owned = []
        self.labels = []
        self.derive_nodes()
        self.mark_straps()
        self.place_columns()
        self.draw_template()
        self.draw_devices()
        self.draw_wiring()
        self.check_spacing()
        self.seconds = time.perf_counter() - started
        return self

    def option(self, net):
        return self.nets.get(net, Net(net))

    def derive_nodes(self):
        count = len(self.columns)
        self.nodes = []
        for position in range(count + 1):
            node = {}
            for side in "pn":
                left = self.columns[position - 1].get(side) if position > 0 else None
                right = self.columns[position].get(side) if position < count else None
                if left and right and left.right == right.left:
                    node[side] = {"net": left.right, "kind": "shared"}
                else:
                    ends = []
                    if left:
                        ends.append({"net": left.right, "kind": "right_end"})
                    if right:
                        ends.append({"net": right.left, "kind": "left_end"})
                    if ends:
                        node[side] = ends
            self.nodes.append(node)

        # contact a node unless its net only joins the two fingers beside it
        terminals = {}
        for column in self.columns:
            for side in "pn":
                finger = column.get(side)
                if finger:
                    for net in (finger.left, finger.right):
                        terminals[net] = terminals.get(net, 0) + 1
        for node in self.nodes:
            for side, entry in node.items():
                for item in entry if isinstance(entry, list) else [entry]:
                    net = item["net"]
                    internal = (net not in self.schematic.ports and item["kind"] == "shared"
                                and terminals[net] == 2 and self.schematic.uses(net) == 2)
                    item["contact"] = not internal
                    item["linked"] = False

        # pick the nodes whose two sides a Metal1 link joins through the channel
        self.linked = {}
        for net, option in self.nets.items():
            if option.link != "m1":
                continue
            pairs = []
            for position in range(len(self.nodes)):
                for kind in ("right_end", "shared", "left_end"):
                    found = {side: item for side in "pn" for item in self.node_items(position, side)
                             if item["net"] == net and item["kind"] == kind and item["contact"]}
                    if len(found) == 2:
                        pairs.append(found)
            if not pairs:
                raise LayoutError(f"{net}: no node has both sides to link")
            if option.link_at == "first":
                pairs = pairs[:1]
            elif option.link_at == "last":
                pairs = pairs[-1:]
            elif isinstance(option.link_at, int):
                pairs = [pairs[option.link_at]]
            for found in pairs:
                for item in found.values():
                    item["linked"] = True
            self.linked[net] = pairs

    def mark_straps(self):
        """Mark rail nodes that an outer track passes, which reach their rail by Metal2."""
        for position in range(len(self.nodes)):
            for side in "pn":
                for item in self.node_items(position, side):
                    item["strap"] = False
                    if item["net"] != RAILS[side] or not item["contact"]:
                        continue
                    for net, option in self.nets.items():
                        if not (option.below if side == "n" else option.above):
                            continue
                        before = any(other["net"] == net for p in range(position) for other in self.node_items(p, side))
                        after = any(other["net"] == net for p in range(position + 1, len(self.nodes)) for other in self.node_items(p, side))
                        if before and after:
                            item["strap"] = True

    def node_items(self, position, side):
        entry = self.nodes[position].get(side)
        if entry is None:
            return []
        return entry if isinstance(entry, list) else [entry]

    def node_half(self, item):
        v, r = self.row.values, self.row.r
        base = self.half_length + r["Cnt.f"] + v["cont_half"]
        option = self.option(item["net"])
        stub = option.track in (1, 2, 3, 4) and option.link is None and item["net"] not in RAILS.values()
        if item.get("contact") and (item["linked"] or stub):
            return max(base, v["pin_half"] + r["M1.b"] + v["pad_half"])
        half = base
        if item.get("contact") and (option.link == "m2" or item.get("strap")):
            # a via pad is wider than a contact pad, so keep M1.b to the next node's pad
            half = max(half, v["vpad_half_x"] + r["M1.b"] + v["pad_half"] - base)
        if item.get("contact") and option.apart:
            # keep a gate contact beside this node off the node's via on a shared track
            half = max(half, v["pad_half"] + r["M1.b"] + v["via_pad_long"])
        return half

    def pad_reach(self, item):
        """Half width of the Metal1 pad that a node will get."""
        v = self.row.values
        if item.get("contact") and (self.option(item["net"]).link == "m2" or item.get("strap")):
            return v["vpad_half_x"]
        return v["pad_half"]

    def place_columns(self):
        v, r = self.row.values, self.row.r
        step = v["landing_x"]
        lengths = {column["length"] for column in self.columns}
        if len(lengths) != 1:
            raise LayoutError("every gate in a cell has one length")
        self.length = lengths.pop()
        if self.length < r["Gat.a"]:
            raise LayoutError("gate length under Gat.a")
        self.half_length = self.length // 2
        pad_pitch = 2 * v["poly_pad_half"] + r["Gat.b"]
        # the lone cell's pSD reaches only pSD.c1 past its edge, so P+ keeps pSD.c inside
        self.edge_margin = max(r["Act.b"] // 2, r["pSD.c"] - r["pSD.c1"])

        def aligned(item):
            align = self.option(item["net"]).align
            wanted = align is True or (align == "linked" and item["linked"])
            return item.get("contact") and (wanted or item.get("strap"))

        xs = []
        self.node_x = {}
        activ_end = {"p": None, "n": None}
        pad_end = {"p": None, "n": None}
        for index, column in enumerate(self.columns):
            lower = 0
            congruences = []
            if index == 0:
                lower = pad_pitch // 2
            else:
                lower = xs[-1] + max(pad_pitch, 2 * self.half_length + r["Gat.b"])
            for side in "pn":
                for item in self.node_items(index, side):
                    half = self.node_half(item)
                    if item["kind"] == "shared":
                        centre = self.node_x[(index, side, item["net"])]
                        lower = max(lower, centre + half)
                    elif item["kind"] == "left_end":
                        edge = (activ_end[side] + r["Act.b"]) if activ_end[side] is not None else self.edge_margin
                        lower = max(lower, edge + v["end_extension"] + half)
                        if pad_end[side] is not None:
                            lower = max(lower, pad_end[side] + r["M1.b"] + self.pad_reach(item) + half)
                        if aligned(item):
                            congruences.append(-half)
                for item in self.node_items(index + 1, side):
                    if item["kind"] == "right_end" and aligned(item):
                        congruences.append(self.node_half(item))
            x = ceil_to(lower, v["grid"])
            for _ in range(step // v["grid"] + 1):
                if all((x + offset) % step == 0 for offset in congruences):
                    break
                x += v["grid"]
            else:
                raise LayoutError(f"column {index} cannot put its end nodes on the Metal2 tracks")
            xs.append(x)

            # nodes to the left, now fixed
            for side in "pn":
                for item in self.node_items(index, side):
                    if item["kind"] == "left_end":
                        self.node_x[(index, side, item["net"])] = x - self.node_half(item)
                        item["x"] = x - self.node_half(item)
                for item in self.node_items(index + 1, side):
                    if item["kind"] == "right_end":
                        item["x"] = x + self.node_half(item)
                        self.node_x[(index + 1, side, item["net"])] = item["x"]
                        activ_end[side] = item["x"] + v["end_extension"]
                        pad_end[side] = item["x"] + self.pad_reach(item)

            # shared nodes to the right: one x for both sides
            shared = [(side, item) for side in "pn" for item in self.node_items(index + 1, side) if item["kind"] == "shared"]
            if shared:
                centre = max(x + self.node_half(item) for _, item in shared)
                if any(aligned(item) for _, item in shared):
                    centre = ceil_to(centre, step)
                for side, item in shared:
                    item["x"] = centre
                    self.node_x[(index + 1, side, item["net"])] = centre
        self.xs = xs

        right = max(item["x"] + v["end_extension"] for position in range(len(self.nodes)) for side in "pn" for item in self.node_items(position, side))
        right = max(right + self.edge_margin, xs[-1] + pad_pitch // 2)
        self.width = ceil_to(right, v["site"])

    # drawing helpers

    def rect(self, layer, x0, y0, x1, y1, net=None):
        if x1 <= x0 or y1 <= y0:
            raise LayoutError(f"empty {layer} rectangle")
        for value in (x0, y0, x1, y1):
            if value % self.row.values["grid"]:
                raise LayoutError(f"{layer} rectangle off the {self.row.values['grid']} nm grid: {x0} {y0} {x1} {y1}")
        self.shapes[layer].append((x0, y0, x1, y1))
        if net is not None:
            self.owned.append((layer, net, (x0, y0, x1, y1)))

    def contact(self, x, y):
        half = self.row.values["cont_half"]
        self.rect("Cont", x - half, y - half, x + half, y + half)

    def via(self, x, y, net):
        v = self.row.values
        half = v["via_half"]
        self.rect("Via1", x - half, y - half, x + half, y + half)

    def draw_template(self):
        v, r = self.row.values, self.row.r
        width, height = self.width, v["height"]
        self.rect("prBoundary", 0, 0, width, height)

        # rails
        self.rect("Metal1", 0, -v["rail_half"], width, v["rail_half"], "VSS")
        self.rect("Metal1", 0, height - v["rail_half"], width, height + v["rail_half"], "VDD")
        self.rect("Metal1.pin", 0, -v["rail_half"], width, v["rail_half"])
        self.rect("Metal1.pin", 0, height - v["rail_half"], width, height + v["rail_half"])
        self.labels.append(("VSS", width // 2, 0))
        self.labels.append(("VDD", width // 2, height))

        # substrate and well taps
        tap = v["tap_half"]
        self.rect("Activ", 0, -tap, width, tap)
        self.rect("Activ", 0, height - tap, width, height + tap)
        for x in range(v["site"] // 2, width, v["site"]):
            self.contact(x, 0)
            self.contact(x, height)
        self.rect("pSD", -r["pSD.c1"], -tap - r["pSD.c1"], width + r["pSD.c1"], tap + r["pSD.c1"])

        # implant and well of the pmos half
        self.rect("pSD", -r["pSD.c1"], v["p_bottom"] - r["pSD.i"], width + r["pSD.c1"], height - tap - r["pSD.d1"])
        self.rect("NWell", -r["NW.e"], v["p_bottom"] - r["NW.c"], width + r["NW.e"], height + tap + r["NW.e"])

    def band(self, side, width):
        v = self.row.values
        if side == "n":
            return v["n_top"] - width, v["n_top"]
        return v["p_bottom"], v["p_bottom"] + width

    def contact_centres(self, side, width):
        count = self.row.contacts(width)
        pick = self.row.n_contact_centre if side == "n" else self.row.p_contact_centre
        return [pick(index) for index in range(count)]

    def draw_devices(self):
        v, r = self.row.values, self.row.r
        self.pads = {}

        # diffusion runs per side
        for side in "pn":
            start = None
            for position in range(len(self.nodes)):
                for item in self.node_items(position, side):
                    if item["kind"] == "left_end":
                        start = (position, item["x"] - v["end_extension"])
                    elif item["kind"] == "right_end":
                        self.draw_run(side, start[0], position, start[1], item["x"] + v["end_extension"])

        # node contacts and pads
        for position in range(len(self.nodes)):
            for side in "pn":
                for item in self.node_items(position, side):
                    if not item.get("contact"):
                        continue
                    widths = []
                    if position > 0 and side in self.columns[position - 1] and item["kind"] != "left_end":
                        widths.append(self.columns[position - 1][side].width)
                    if position < len(self.columns) and side in self.columns[position] and item["kind"] != "right_end":
                        widths.append(self.columns[position][side].width)
                    width = min(widths)
                    centres = self.contact_centres(side, width)
                    for y in centres:
                        self.contact(item["x"], y)
                    low, high = min(centres) - v["cont_half"], max(centres) + v["cont_half"]
                    item["pad"] = (item["x"] - v["pad_half"], low, item["x"] + v["pad_half"], high)
                    item["near"] = centres[0]
                    self.rect("Metal1", *item["pad"], item["net"])

        # gates
        for index, column in enumerate(self.columns):
            self.draw_gate(index, column)

    def draw_run(self, side, first, last, x0, x1):
        v = self.row.values
        widths = [self.columns[index][side].width for index in range(first, last)]
        # a run keeps the narrowest finger width between its nodes; wider fingers get their own band
        for index in range(first, last):
            finger = self.columns[index][side]
            left = self.node_items(index, side)
            right = self.node_items(index + 1, side)
            lx = [item["x"] for item in left if item["kind"] in ("shared", "left_end")][0]
            rx = [item["x"] for item in right if item["kind"] in ("shared", "right_end")][0]
            if index == first:
                lx = x0
            if index == last - 1:
                rx = x1
            y0, y1 = self.band(side, finger.width)
            self.rect("Activ", lx, y0, rx, y1)

    def draw_gate(self, index, column):
        v, r = self.row.values, self.row.r
        x = self.xs[index]
        half = self.half_length
        spans = {}
        for side in "pn":
            finger = column.get(side)
            if finger:
                y0, y1 = self.band(side, finger.width)
                spans[side] = (y0 - r["Gat.c"], y1 + r["Gat.c"], finger.device.gate)
        nets = {span[2] for span in spans.values()}
        pads = {}
        for net in nets:
            option = self.option(net)
            if option.bridge:
                neighbour = index - 1 if option.bridge == "first" else index + 1
                if 0 <= neighbour < len(self.columns) and any(
                        self.columns[neighbour].get(side) and column.get(side)
                        and column[side].device.gate == net
                        and self.columns[neighbour][side].device is column[side].device for side in "pn"):
                    continue
            if option.track in (1, 2, 3, 4):
                pads[net] = v["tracks"][option.track]
            elif not option.bridge:
                raise LayoutError(f"gate net {net} has no track")

        pad_half = v["poly_pad_half"]
        for net, y in pads.items():
            self.rect("GatPoly", x - pad_half, y - pad_half, x + pad_half, y + pad_half, net)
            self.contact(x, y)
            self.pads.setdefault(net, []).append(x)

        if len(nets) == 1:
            net = nets.pop()
            low = min(span[0] for span in spans.values())
            high = max(span[1] for span in spans.values())
            self.rect("GatPoly", x - half, low, x + half, high, net)
        else:
            for side, (low, high, net) in spans.items():
                if net in pads:
                    if side == "n":
                        high = max(high, pads[net] + pad_half)
                    else:
                        low = min(low, pads[net] - pad_half)
                self.rect("GatPoly", x - half, low, x + half, high, net)

        # bridge the fingers of one device under any wire between them
        for side in "pn":
            finger = column.get(side)
            if not finger or index == 0 or not self.option(finger.device.gate).bridge:
                continue
            before = self.columns[index - 1].get(side)
            if before and before.device is finger.device:
                if side == "n":
                    y0 = v["n_top"] + r["Gat.d"]
                else:
                    y0 = v["p_bottom"] - r["Gat.d"] - self.length
                self.rect("GatPoly", self.xs[index - 1] - half, y0, x + half, y0 + self.length, finger.device.gate)

    def draw_wiring(self):
        v = self.row.values
        self.track_spans = {}

        # terminals of each net
        terminals = {}
        for position in range(len(self.nodes)):
            for side in "pn":
                for item in self.node_items(position, side):
                    if item.get("contact"):
                        terminals.setdefault(item["net"], []).append((side, item))

        # outer tracks join the nodes of one side under or over the diffusion
        outer = {"n": [], "p": []}
        for net, items in terminals.items():
            option = self.option(net)
            for side, flag, y in (("n", option.below, v["below"]), ("p", option.above, v["above"])):
                if not flag:
                    continue
                xs = [item["x"] for s, item in items if s == side]
                if len(xs) < 1:
                    raise LayoutError(f"{net} has no {side} node for its outer track")
                x0, x1 = min(xs) - v["wire_half"], max(xs) + v["wire_half"]
                self.rect("Metal1", x0, y - v["wire_half"], x1, y + v["wire_half"], net)
                outer[side].append((x0, x1, net))
                for s, item in items:
                    if s != side:
                        continue
                    pad = item["pad"]
                    if side == "n":
                        self.rect("Metal1", item["x"] - v["wire_half"], y - v["wire_half"], item["x"] + v["wire_half"], pad[3], net)
                    else:
                        self.rect("Metal1", item["x"] - v["wire_half"], pad[1], item["x"] + v["wire_half"], y + v["wire_half"], net)

        # rails, by Metal2 where an outer track passes
        for side, rail in RAILS.items():
            for s, item in terminals.get(rail, []):
                if s != side:
                    continue
                pad = item["pad"]
                blocked = any(x0 <= item["x"] <= x1 and net != rail for x0, x1, net in outer[side])
                if blocked != item["strap"]:
                    raise LayoutError(f"{rail} node at {item['x']} nm: outer track and strap disagree")
                if not blocked:
                    if side == "n":
                        self.rect("Metal1", item["x"] - v["wire_half"], 0, item["x"] + v["wire_half"], pad[3], rail)
                    else:
                        self.rect("Metal1", item["x"] - v["wire_half"], pad[1], item["x"] + v["wire_half"], v["height"], rail)
                else:
                    self.via_pad(item, side, rail)
                    self.rail_via(item["x"], side, item["via_y"], rail)

        # channel
        for net in sorted(set(terminals) | set(self.pads)):
            items = terminals.get(net, [])
            if net in RAILS.values():
                continue
            option = self.option(net)
            if option.link == "m1":
                self.draw_links(net, items, option)
            if option.track in (1, 2, 3, 4):
                self.draw_track(net, items, option)
            elif option.link == "m2":
                raise LayoutError(f"{net}: a Metal2 link needs a channel track")

        # every contacted node must have met a wire
        for net, items in terminals.items():
            option = self.option(net)
            for side, item in items:
                wired = (net == RAILS[side] or (option.below and side == "n") or (option.above and side == "p")
                         or item["linked"] or option.track in (1, 2, 3, 4))
                if not wired:
                    raise LayoutError(f"{net}: the {side}mos node at x = {item['x']} nm has no wire")

        # pins
        for net, option in self.nets.items():
            if option.pin:
                self.draw_pin(net, option, terminals.get(net, []))
        for port in self.schematic.ports:
            if port in RAILS.values():
                continue
            if not self.option(port).pin:
                raise LayoutError(f"port {port} has no pin")

    def via_pad(self, item, side, net):
        v = self.row.values
        y = v["n_via"] if side == "n" else v["p_via"]
        half_x = v["vpad_half_x"]
        top = y + v["via_pad_short"] if side == "n" else y - v["via_pad_short"] + v["vpad_height"]
        self.rect("Metal1", item["x"] - half_x, top - v["vpad_height"], item["x"] + half_x, top, net)
        self.via(item["x"], y, net)
        item["via_y"] = y

    def rail_via(self, x, side, y_from, net):
        """Drop a Metal2 strap from a node's via onto the rail."""
        v, r = self.row.values, self.row.r
        y = v["rail_via"] if side == "n" else v["height"] - v["rail_via"]
        self.via(x, y, net)

        # grow the rail over the via
        if side == "n":
            self.rect("Metal1", x - v["via_pad_long"], 0, x + v["via_pad_long"], v["rail_pad_top"], net)
        else:
            self.rect("Metal1", x - v["via_pad_long"], v["height"] - v["rail_pad_top"], x + v["via_pad_long"], v["height"], net)

        # widen the strap's end so that the short enclosure M2.c holds toward the cell edge
        reach = r["V1.a"] // 2 + r["M2.c"]
        self.rect("Metal2", x - v["via_pad_long"], y - reach, x + v["via_pad_long"], y + reach, net)
        if side == "n":
            self.rect("Metal2", x - v["m2_half"], y, x + v["m2_half"], y_from + v["m2_end"], net)
        else:
            self.rect("Metal2", x - v["m2_half"], y_from - v["m2_end"], x + v["m2_half"], y, net)
        if x % v["landing_x"]:
            raise LayoutError(f"{net}: Metal2 at x = {x} nm is off the Metal2 tracks")

    def m2(self, x, y0, y1, net):
        v = self.row.values
        low, high = min(y0, y1), max(y0, y1)
        self.rect("Metal2", x - v["m2_half"], low - v["m2_end"], x + v["m2_half"], high + v["m2_end"], net)
        if x % v["landing_x"]:
            raise LayoutError(f"{net}: Metal2 at x = {x} nm is off the Metal2 tracks")

    def draw_links(self, net, items, option):
        v = self.row.values
        for found in self.linked[net]:
            x = found["n"]["x"]
            if found["p"]["x"] != x:
                raise LayoutError(f"{net}: linked nodes at {x} and {found['p']['x']} nm")
            low = found["n"]["pad"][3]
            high = found["p"]["pad"][1]
            self.rect("Metal1", x - v["wire_half"], low, x + v["wire_half"], high, net)

    def draw_track(self, net, items, option):
        v = self.row.values
        y = v["tracks"][option.track]
        points = [(x, "gate") for x in self.pads.get(net, [])]
        for side, item in items:
            if (side == "n" and option.below) or (side == "p" and option.above):
                continue
            nearest = (side == "n" and option.track == 1) or (side == "p" and option.track == 4)
            if option.link == "m2" and nearest:
                # the first track lies right beside the diffusion: join it in Metal1
                pad = item["pad"]
                if side == "n":
                    self.rect("Metal1", item["x"] - v["wire_half"], pad[3], item["x"] + v["wire_half"], y, net)
                else:
                    self.rect("Metal1", item["x"] - v["wire_half"], y, item["x"] + v["wire_half"], pad[1], net)
                points.append((item["x"], "wire"))
            elif option.link == "m2":
                self.via_pad(item, side, net)
                self.m2(item["x"], item["via_y"], y, net)
                points.append((item["x"], "via"))
            else:
                pad = item["pad"]
                if side == "n":
                    self.rect("Metal1", item["x"] - v["wire_half"], pad[3], item["x"] + v["wire_half"], y + v["wire_half"], net)
                else:
                    self.rect("Metal1", item["x"] - v["wire_half"], y - v["wire_half"], item["x"] + v["wire_half"], pad[1], net)
                points.append((item["x"], "wire"))
        if not points:
            raise LayoutError(f"{net} has nothing on track {option.track}")
        reach = {"gate": v["pad_half"], "via": v["via_pad_long"], "wire": v["wire_half"]}
        x0 = min(x - reach[kind] for x, kind in points)
        x1 = max(x + reach[kind] for x, kind in points)
        self.rect("Metal1", x0, y - v["wire_half"], x1, y + v["wire_half"], net)
        for x, kind in points:
            if kind == "via":
                self.via(x, y, net)
                self.rect("Metal1", x - v["via_pad_long"], y - v["via_pad_short"], x + v["via_pad_long"], y + v["via_pad_short"], net)
        self.track_spans[net] = (x0, x1, y)

    def draw_pin(self, net, option, items):
        v = self.row.values
        step = v["landing_x"]
        if option.track in (1, 2, 3, 4) and option.pin in ("start", "end"):
            x0, x1, y = self.track_spans[net]
            terminals = sorted(self.pads.get(net, []))
            if option.pin == "start":
                x = (terminals[0] // step) * step
            else:
                x = ceil_to(terminals[-1], step)
            y0, y1 = v["tracks"][2], v["tracks"][3]
            box = (x - v["pin_end"], y0 - v["pin_half"], x + v["pin_end"], y1 + v["pin_half"])
            self.rect("Metal1", min(x0, x - v["pin_end"]), y - v["wire_half"], max(x1, x + v["pin_end"]), y + v["wire_half"], net)
            if y > box[3]:
                self.rect("Metal1", x - v["wire_half"], box[3] - v["wire_half"], x + v["wire_half"], y + v["wire_half"], net)
            elif y < box[1]:
                self.rect("Metal1", x - v["wire_half"], y - v["wire_half"], x + v["wire_half"], box[1] + v["wire_half"], net)
        elif option.track in (1, 2, 3, 4):
            x0, x1, y = self.track_spans[net]
            if y % v["landing_y"]:
                raise LayoutError(f"{net}: pin track {option.track} is off the landing grid")
            candidates = [k for k in range(0, self.width // step + 1)
                          if k * step - v["pin_end"] >= x0 and (k + 1) * step + v["pin_end"] <= x1]
            if option.pin_at is not None:
                candidates = [option.pin_at]
            if not candidates:
                raise LayoutError(f"{net}: track span {x0}..{x1} holds no two landings")
            k = candidates[len(candidates) // 2]
            box = (k * step - v["pin_end"], y - v["pin_half"], (k + 1) * step + v["pin_end"], y + v["pin_half"])
        elif option.link == "m1":
            linked = [found["n"]["x"] for found in self.linked[net] if found["n"]["x"] % step == 0]
            if not linked:
                raise LayoutError(f"{net}: no linked node on a Metal2 track")
            x = linked[-1]
            y0, y1 = v["tracks"][2], v["tracks"][3]
            box = (x - v["pin_half"], y0 - v["pin_end"], x + v["pin_half"], y1 + v["pin_end"])
        else:
            raise LayoutError(f"{net}: a pin needs a track or a link")
        self.rect("Metal1", *box, net)
        self.rect("Metal1.pin", *box)
        self.labels.append((net, (box[0] + box[2]) // 2, (box[1] + box[3]) // 2))

    def check_spacing(self):
        """Report wires of different nets closer than the layer's space rule."""
        r = self.row.r
        space = {"Metal1": r["M1.b"], "Metal2": r["M2.b"], "GatPoly": r["Gat.b"]}
        problems = []
        for layer, limit in space.items():
            shapes = [(net, box) for kind, net, box in self.owned if kind == layer]
            for i, (net_a, a) in enumerate(shapes):
                for net_b, b in shapes[i + 1:]:
                    if net_a == net_b:
                        continue
                    dx = max(0, max(a[0], b[0]) - min(a[2], b[2]))
                    dy = max(0, max(a[1], b[1]) - min(a[3], b[3]))
                    if math.hypot(dx, dy) < limit:
                        problems.append(f"{layer} {net_a} {a} and {net_b} {b} are {math.hypot(dx, dy):.0f} nm apart")

        # Metal2 would hide a pin's landings from the router
        for pin in self.shapes["Metal1.pin"]:
            if pin[1] < 0 or pin[3] > self.row.values["height"]:
                continue
            for net, box in ((net, box) for kind, net, box in self.owned if kind == "Metal2"):
                if box[0] < pin[2] and pin[0] < box[2] and box[1] < pin[3] and pin[1] < box[3]:
                    problems.append(f"Metal2 of {net} {box} crosses the pin {pin}")
        if problems:
            raise LayoutError("wires too close:\n  " + "\n  ".join(problems[:20]))

    # output

    def write(self, path):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        top = library.new_cell(self.name)
        for layer, boxes in self.shapes.items():
            number, datatype = LAYERS[layer]
            for x0, y0, x1, y1 in boxes:
                top.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=number, datatype=datatype))
        number, datatype = LAYERS["Metal1.text"]
        for text, x, y in self.labels:
            top.add(gdstk.Label(text, (x / 1000, y / 1000), layer=number, texttype=datatype))
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        library.write_gds(str(path))
        return path


def main(describe, argv=None):
    parser = argparse.ArgumentParser(description="Write a Mufar cell's layout.")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        cell = describe().build()
        path = cell.write(args.out)
    except (LayoutError, schematic_reader.SchematicError, KeyError) as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    print(f"layout {cell.name}: {cell.width / 1000:.2f} x {cell.row.values['height'] / 1000:.2f} um, "
          f"{len(cell.columns)} gate columns, built in {cell.seconds:.2f} s, written to {path}")
    return 0

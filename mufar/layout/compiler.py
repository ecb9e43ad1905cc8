"""Stick compiler and row template."""

import argparse
import math
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from mufar import rules as rule_table
from mufar.layout import channel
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


def distance(a, b):
    dx = max(0, max(a[0], b[0]) - min(a[2], b[2]))
    dy = max(0, max(a[1], b[1]) - min(a[3], b[3]))
    return math.hypot(dx, dy)


def touching(a, b):
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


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

        # rail bands: the power grid drops Via1 stacks onto the rails, so no Via1 or Metal2 of a cell comes nearer
        v["via_keepout"] = v["rail_half"] + r["V1.b"]
        v["metal2_keepout"] = v["rail_half"] + r["M2.b"]

        # outer tracks run long beside the rails (M1.e), and their Metal2 hops stay out of the rail bands
        v["below"] = max(v["rail_half"] + r["M1.e"] + v["via_pad_short"],
                         v["via_keepout"] + v["via_half"],
                         v["metal2_keepout"] + v["m2_half"])
        v["above"] = v["height"] - v["below"]
        v["hop_reach"] = v["wire_half"] + r["M1.b"] + v["via_pad_long"]
        v["via_merge"] = max(r["V1.a"] + r["V1.b"], 2 * v["via_pad_long"] + r["M1.b"], 2 * v["m2_end"] + r["M2.b"])

        # pins: a Via1 lands on either orientation, and pins on neighbouring Metal2 tracks keep M1.b
        v["pin_width"] = r["Metal2.pitch"] - r["M1.b"]
        if v["pin_width"] < r["V1.a"] + 2 * r["V1.c1"]:
            raise LayoutError("a pin on a Metal2 track cannot hold a Via1 in both orientations")
        v["pin_floor"] = r["V1.a"] + 2 * r["V1.c"]
        v["pin_end"] = v["via_pad_long"]
        v["end_extension"] = v["cont_half"] + r["Cnt.c"]

        # NWell from the kit's lower edge, enclosing the PMOS and clear of the NMOS
        v["nwell_bottom"] = r["nwell.bottom"]
        if v["nwell_bottom"] > v["p_bottom"] - r["NW.c"]:
            raise LayoutError("the NWell's lower edge leaves the PMOS diffusion without NW.c")
        if v["nwell_bottom"] - v["n_top"] < r["NW.d"]:
            raise LayoutError("the NWell's lower edge comes within NW.d of the NMOS diffusion")

        # channel tracks, the inner two on the landing grid for pins
        n_pad_top = self.n_contact_centre(0) + v["cont_half"]
        p_pad_bottom = self.p_contact_centre(0) - v["cont_half"]
        t1 = max(v["n_top"] + r["Cnt.e"] + v["cont_half"], n_pad_top + r["M1.b"] + v["wire_half"])
        t4 = min(v["p_bottom"] - r["Cnt.e"] - v["cont_half"], p_pad_bottom - r["M1.b"] - v["wire_half"])
        t2 = ceil_to(t1 + v["wire_half"] + r["M1.b"] + v["via_pad_short"], v["landing_y"])
        t3 = t2 + v["landing_y"]
        if (t4 - v["wire_half"]) - (t3 + v["via_pad_short"]) < r["M1.b"]:
            raise LayoutError("channel too short for four tracks")
        v["tracks"] = {1: t1, 2: t2, 3: t3, 4: t4}

        # pad of a node that carries a Via1: between the outer track and the first channel track, wide enough for M1.d
        top = t1 - v["wire_half"] - r["M1.b"]
        bottom = v["below"] + v["via_pad_short"] + r["M1.b"]
        v["vpad_height"] = top - bottom
        if v["vpad_height"] < r["V1.a"] + 2 * r["V1.c"]:
            raise LayoutError("no room for a via pad between the outer track and the channel")
        v["n_via"] = top - v["via_pad_short"]

        # the PMOS side's pad lies between track 4 and the outer track above
        bottom = t4 + v["wire_half"] + r["M1.b"]
        if v["above"] - v["via_pad_short"] - r["M1.b"] - bottom != v["vpad_height"]:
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
    pin_width: float = None
    align: bool = False
    bridge: bool = False
    apart: bool = False
    extra: dict = field(default_factory=dict)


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
        self.nets[name] = Net(name, **channel.split(name, options))

    # geometry

    def build(self):
        started = time.perf_counter()
        self.shapes = {layer: [] for layer in LAYERS}
        self.owned = []
        self.labels = []
        self.derive_nodes()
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
                    node[side] = {"net": left.right, "kind": "shared", "side": side, "position": position}
                else:
                    ends = []
                    if left:
                        ends.append({"net": left.right, "kind": "right_end", "side": side, "position": position})
                    if right:
                        ends.append({"net": right.left, "kind": "left_end", "side": side, "position": position})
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
        if item.get("contact") and (item["linked"] or stub) and not channel.metal2(option, item):
            return channel.stub_half(self, item, base)
        half = base
        if item.get("contact") and channel.metal2(option, item):
            # a via pad is wider than a contact pad, so keep M1.b to the next node's pad
            half = max(half, v["vpad_half_x"] + r["M1.b"] + v["pad_half"] - base)
        if item.get("contact") and option.apart:
            # keep a gate contact beside this node off the node's via on a shared track
            half = max(half, v["pad_half"] + r["M1.b"] + v["via_pad_long"])
        return half

    def pad_reach(self, item):
        """Half width of the Metal1 pad that a node will get."""
        v = self.row.values
        if item.get("contact") and channel.metal2(self.option(item["net"]), item):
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
            wanted = align is True or (align == "linked" and item["linked"]) or channel.aligned(self, item)
            return item.get("contact") and wanted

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
                lower = max(lower, channel.empty_side(self, index, side))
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
        self.rect("Via1", x - half, y - half, x + half, y + half, net)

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
        self.rect("NWell", -r["NW.e"], v["nwell_bottom"], width + r["NW.e"], height + tap + r["NW.e"])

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
        pads = channel.gate_contacts(self, index, column, pads)

        pad_half = v["poly_pad_half"]
        for net, y in pads.items():
            self.rect("GatPoly", x - pad_half, y - pad_half, x + pad_half, y + pad_half, net)
            self.contact(x, y)
            self.pads.setdefault(net, []).append(x)

        if len(nets) == 1:
            net = nets.pop()
            low = min(span[0] for span in spans.values())
            high = max(span[1] for span in spans.values())
            low, high = channel.gate_reach(low, high, pads.get(net), pad_half)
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
        for net, items in terminals.items():
            option = self.option(net)
            for side, flag in (("n", option.below), ("p", option.above)):
                if flag:
                    self.draw_outer(net, side, [item for s, item in items if s == side], terminals)

        # rails, each node by Metal1 straight to its rail
        for side, rail in RAILS.items():
            for s, item in terminals.get(rail, []):
                if s != side:
                    continue
                pad = item["pad"]
                if side == "n":
                    self.rect("Metal1", item["x"] - v["wire_half"], 0, item["x"] + v["wire_half"], pad[3], rail)
                else:
                    self.rect("Metal1", item["x"] - v["wire_half"], pad[1], item["x"] + v["wire_half"], v["height"], rail)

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
        pins = {net: self.place_pin(net, option) for net, option in sorted(self.nets.items()) if option.pin}
        self.draw_pins(pins)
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

    def draw_outer(self, net, side, items, terminals):
        """Join one side's nodes of a net on its outer track, hopping over rail drops in Metal2."""
        v = self.row.values
        y = v["below"] if side == "n" else v["above"]
        if not items:
            raise LayoutError(f"{net} has no {side}mos node for its outer track")

        # drop each node onto the track
        for item in items:
            pad = item["pad"]
            if side == "n":
                self.rect("Metal1", item["x"] - v["wire_half"], y - v["wire_half"], item["x"] + v["wire_half"], pad[3], net)
            else:
                self.rect("Metal1", item["x"] - v["wire_half"], pad[1], item["x"] + v["wire_half"], y + v["wire_half"], net)

        # rail drops that the track must cross
        xs = sorted(item["x"] for item in items)
        drops = sorted(item["x"] for s, item in terminals.get(RAILS[side], []) if s == side and xs[0] < item["x"] < xs[-1])

        # one hop for each stretch between two nodes that has drops in it
        hops = []
        for left, right in zip(xs, xs[1:]):
            inside = [x for x in drops if left < x < right]
            if inside:
                via_left, via_right = inside[0] - v["hop_reach"], inside[-1] + v["hop_reach"]

                # a via pad within M1.b of a node's drop would leave a notch, so such a via moves onto the node
                if via_left - left < v["hop_reach"]:
                    via_left = left
                if right - via_right < v["hop_reach"]:
                    via_right = right
                hops.append([left, right, via_left, via_right])
            else:
                self.rect("Metal1", left - v["wire_half"], y - v["wire_half"], right + v["wire_half"], y + v["wire_half"], net)
        if len(xs) == 1:
            self.rect("Metal1", xs[0] - v["wire_half"], y - v["wire_half"], xs[0] + v["wire_half"], y + v["wire_half"], net)

        # two hops that meet at one node share a via there when their own vias would leave a gap under V1.b, M1.b or M2.b
        for before, after in zip(hops, hops[1:]):
            if before[1] == after[0] and after[2] - before[3] < v["via_merge"]:
                before[3] = after[2] = before[1]

        vias = set()
        for left, right, via_left, via_right in hops:
            self.rect("Metal1", left - v["wire_half"], y - v["wire_half"], via_left + v["wire_half"], y + v["wire_half"], net)
            self.rect("Metal1", via_right - v["wire_half"], y - v["wire_half"], right + v["wire_half"], y + v["wire_half"], net)
            self.rect("Metal2", via_left - v["m2_end"], y - v["m2_half"], via_right + v["m2_end"], y + v["m2_half"], net)
            vias |= {via_left, via_right}
        for x in sorted(vias):
            self.rect("Metal1", x - v["via_pad_long"], y - v["via_pad_short"], x + v["via_pad_long"], y + v["via_pad_short"], net)
            self.via(x, y, net)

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
            if channel.outer_only(self, net, option, side, item):
                continue
            nearest = (side == "n" and option.track == 1) or (side == "p" and option.track == 4)
            if channel.metal2(option, item) and nearest:
                # the first track lies right beside the diffusion: join it in Metal1
                pad = item["pad"]
                if side == "n":
                    self.rect("Metal1", item["x"] - v["wire_half"], pad[3], item["x"] + v["wire_half"], y, net)
                else:
                    self.rect("Metal1", item["x"] - v["wire_half"], y, item["x"] + v["wire_half"], pad[1], net)
                points.append((item["x"], "wire"))
            elif channel.metal2(option, item):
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

    def stated_width(self, net, option):
        v = self.row.values
        stated = v["pin_width"] if option.pin_width is None else nm(option.pin_width)
        if stated < v["pin_floor"]:
            raise LayoutError(f"{net}: a stated pin width of {stated / 1000:.3f} um holds no Via1 landing")
        return stated

    def place_pin(self, net, option):
        """Landing box of a pin, as narrow as one Via1 landing, and the axis it grows along."""
        v = self.row.values
        step = v["landing_x"]
        floor = v["via_pad_short"]
        if option.pin == "node":
            return channel.node_pin(self, net, option)
        if option.track in (1, 2, 3, 4) and option.pin in ("start", "end"):
            x0, x1, y = self.track_spans[net]
            terminals = sorted(self.pads.get(net, []))
            x = (terminals[0] // step) * step if option.pin == "start" else ceil_to(terminals[-1], step)
            x = x if option.pin_at is None else option.pin_at * step
            y0, y1 = v["tracks"][2], v["tracks"][3]
            box = (x - floor, y0 - floor, x + floor, y1 + floor)
            self.rect("Metal1", min(x0, x - v["pin_end"]), y - v["wire_half"], max(x1, x + v["pin_end"]), y + v["wire_half"], net)
            if y > box[3]:
                self.rect("Metal1", x - v["wire_half"], box[3] - v["wire_half"], x + v["wire_half"], y + v["wire_half"], net)
            elif y < box[1]:
                self.rect("Metal1", x - v["wire_half"], y - v["wire_half"], x + v["wire_half"], box[1] + v["wire_half"], net)
            return box, 0
        if option.track in (1, 2, 3, 4):
            x0, x1, y = self.track_spans[net]
            if y % v["landing_y"]:
                raise LayoutError(f"{net}: pin track {option.track} is off the landing grid")
            candidates = [k for k in range(0, self.width // step + 1)
                          if k * step - v["pin_end"] >= x0 and (k + 1) * step + v["pin_end"] <= x1]
            if option.pin_at is not None:
                candidates = [option.pin_at]
            if not candidates:
                raise LayoutError(f"{net}: track span {x0}..{x1} holds no two landings")

            # take the pair of landings where the pin alone grows widest, the middle one on a tie
            middle = candidates[len(candidates) // 2]
            stated = self.stated_width(net, option)
            grown = []
            for k in candidates:
                box = (k * step - v["pin_end"], y - floor, (k + 1) * step + v["pin_end"], y + floor)
                wide = self.grow({net: (box, 1)}, {net: stated})[net]
                grown.append((-(wide[3] - wide[1]), abs(k - middle), box))
            return min(grown)[2], 1
        if option.link == "m1":
            linked = [found["n"]["x"] for found in self.linked[net] if found["n"]["x"] % step == 0]
            if not linked:
                raise LayoutError(f"{net}: no linked node on a Metal2 track")
            x = linked[-1]
            y0, y1 = v["tracks"][2], v["tracks"][3]
            return (x - floor, y0 - v["pin_end"], x + floor, y1 + v["pin_end"]), 0
        raise LayoutError(f"{net}: a pin needs a track or a link")

    def draw_pins(self, pins):
        stated = {net: self.stated_width(net, self.nets[net]) for net in pins}
        boxes = self.grow(pins, stated)
        self.pin_widths = {}
        for net, box in sorted(boxes.items()):
            width = min(box[2] - box[0], box[3] - box[1])
            if width < stated[net]:
                raise LayoutError(f"{net}: the pin is {width / 1000:.3f} um wide, under its stated {stated[net] / 1000:.3f} um")
            self.pin_widths[net] = width
            self.rect("Metal1", *box, net)
            self.rect("Metal1.pin", *box)
            self.labels.append((net, (box[0] + box[2]) // 2, (box[1] + box[3]) // 2))

    def grow(self, pins, stated):
        """Widen pins across their length together, one grid step an edge a round, in name order."""
        v, r = self.row.values, self.row.r
        margin = r["M1.b"] // 2
        boxes = {net: list(box) for net, (box, axis) in pins.items()}

        # Metal1 of the pin's own net counts too unless it joins the landing box, because the deck's M1.b ignores nets
        obstacles = {}
        for net, (box, axis) in pins.items():
            own = [shape for kind, owner, shape in self.owned if kind == "Metal1" and owner == net]
            joined, grown = [], True
            while grown:
                grown = False
                for shape in own:
                    if shape not in joined and (touching(shape, box) or any(touching(shape, other) for other in joined)):
                        joined.append(shape)
                        grown = True
            obstacles[net] = [shape for kind, owner, shape in self.owned
                              if kind == "Metal1" and (owner != net or shape not in joined)]

        def clear(net, candidate):
            if candidate[0] < margin or candidate[2] > self.width - margin:
                return False
            others = obstacles[net] + [other for name, other in boxes.items() if name != net]
            return all(distance(candidate, other) >= r["M1.b"] for other in others) and channel.notch_free(self, net, candidate)

        moved = True
        while moved:
            moved = False
            for net in sorted(boxes):
                axis = pins[net][1]
                low, high = axis, axis + 2
                for edge, sign in ((low, -1), (high, 1)):
                    box = boxes[net]
                    if box[high] - box[low] >= stated[net]:
                        break
                    candidate = box.copy()
                    candidate[edge] += sign * v["grid"]
                    if clear(net, candidate):
                        boxes[net] = candidate
                        moved = True
        return {net: tuple(box) for net, box in boxes.items()}

    def check_spacing(self):
        """Report wires of different nets closer than the layer's space rule."""
        r = self.row.r
        space = {"Metal1": r["M1.b"], "Metal2": r["M2.b"], "GatPoly": r["Gat.b"]}
        problems = []
        for layer, limit in space.items():
            shapes = [(net, box) for kind, net, box in self.owned if kind == layer]
            for i, (net_a, a) in enumerate(shapes):
                for net_b, b in shapes[i + 1:]:
                    if net_a != net_b and distance(a, b) < limit:
                        problems.append(f"{layer} {net_a} {a} and {net_b} {b} are {distance(a, b):.0f} nm apart")

        # Via1 keeps V1.b to every other cut, of any net
        cuts = self.shapes["Via1"]
        for i, a in enumerate(cuts):
            for b in cuts[i + 1:]:
                if distance(a, b) < r["V1.b"]:
                    problems.append(f"Via1 {a} and {b} are {distance(a, b):.0f} nm apart")

        # keep half the space rule to the side edges, so that the cell abuts any cell that does the same
        for layer, limit in (("Metal1", r["M1.b"]), ("Metal2", r["M2.b"]), ("Via1", r["V1.b"])):
            for kind, net, box in self.owned:
                if kind == layer and net not in RAILS.values() and (box[0] < limit // 2 or box[2] > self.width - limit // 2):
                    problems.append(f"{layer} {net} {box} comes within {limit // 2} nm of a side edge")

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
    except (LayoutError, channel.ChannelError, schematic_reader.SchematicError, KeyError) as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    print(f"layout {cell.name}: {cell.width / 1000:.2f} x {cell.row.values['height'] / 1000:.2f} um, "
          f"{len(cell.columns)} gate columns, built in {cell.seconds:.2f} s, written to {path}")
    return 0

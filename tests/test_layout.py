"""Stick compiler tests."""

import importlib.util
import itertools
from pathlib import Path

import gdstk
import pytest

from mufar import rules
from mufar.layout import compiler, schematic
from mufar.layout.compiler import Cell, LayoutError

CASES = Path(__file__).parent / "cases" / "layout"
ROOT = Path(__file__).resolve().parents[1]


def inverter(name):
    # Y sits between the fingers of a folded pair, so A bridges over it
    cell = Cell(name, schematic=CASES / f"{name}.spice")
    cell.place([("~MP1", "~MN1")])
    cell.net("A", track=2, pin="start", bridge="first")
    cell.net("Y", link="m1", pin=True, align=True)
    return cell.build()


def load_script(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "cells" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.describe().build()


@pytest.fixture(scope="module")
def row():
    return compiler.Row(dict(rules.load()))


def test_single_finger_limit_from_table(row):
    table = rules.load()
    narrow = round((table["Cnt.a"] + 2 * table["Cnt.c"]) * 1000)
    print("narrowest contacted width", narrow, "nm, limit", row.values["limit"], "nm")
    assert narrow == 300
    assert row.values["limit"] == 2 * narrow


def test_fold_at_limit(row):
    print("0.60 um stays one finger")
    assert row.fingers(600) == (1, 600)
    cell = inverter("limit_inv")
    assert len(cell.columns) == 1
    assert cell.columns[0]["n"].width == 600 and cell.columns[0]["p"].width == 600


def test_fold_just_past_limit(row):
    print("0.65 um, one sizing step past the limit, folds into two 0.325 um fingers")
    assert row.fingers(650) == (2, 325)
    assert row.fingers(1200) == (2, 600)

    # 1.25 um needs three fingers, and 1.25 / 3 um lies off the 5 nm grid, so the compiler refuses it
    with pytest.raises(LayoutError, match="1.250 um does not split into 3 equal fingers"):
        row.fingers(1250)
    cell = inverter("fold_inv")
    assert len(cell.columns) == 2
    assert [column["n"].width for column in cell.columns] == [325, 325]
    assert [column["p"].width for column in cell.columns] == [350, 350]

    # the drawn diffusion under each finger has the finger's width
    heights = {y1 - y0 for x0, y0, x1, y1 in cell.shapes["Activ"] if y0 > 0 and y1 < cell.row.values["height"]}
    assert {325, 350} <= heights


def test_fold_alternates_terminals():
    cell = inverter("fold_inv")
    first, second = (column["n"] for column in cell.columns)
    print("finger terminals", first.left, first.right, second.left, second.right)
    assert first.right == second.left == "Y"
    assert first.left == second.right == "VSS"


@pytest.mark.xfail(strict=True, reason="listed miss: a sizing step of 0.05 um past 1.20 um lands on widths "
                   "(1.25, 1.30, 1.40 um and more) that no equal split puts on the 5 nm grid")
def test_every_sizing_step_folds(row):
    refused = []
    for width in range(300, 1805, 50):
        try:
            row.fingers(width)
        except LayoutError:
            refused.append(width)
    print("widths on the 0.05 um sizing ladder that the compiler refuses:", refused)
    assert refused == []


def test_fold_off_grid_fails(row):
    with pytest.raises(LayoutError, match="equal fingers"):
        row.fingers(605)


def test_narrow_device_fails():
    with pytest.raises(LayoutError, match="narrowest"):
        inverter("narrow_inv")


def test_unequal_fold_in_one_column_fails(tmp_path):
    text = (CASES / "fold_inv.spice").read_text().replace("w=0.70u", "w=0.30u").replace("fold_inv", "uneven_inv")
    (tmp_path / "uneven_inv.spice").write_text(text)
    cell = Cell("uneven_inv", schematic=tmp_path / "uneven_inv.spice")
    with pytest.raises(LayoutError, match="unequal finger counts"):
        cell.place([("MP1", "MN1")])


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(schematic.SchematicError, match="no schematic"):
        Cell("gone_inv", schematic=tmp_path / "gone_inv.spice")


def test_garbled_schematic_fails():
    with pytest.raises(schematic.SchematicError, match="cannot read"):
        Cell("garbled_inv", schematic=CASES / "garbled_inv.spice")


def test_multiplier_fails():
    with pytest.raises(schematic.SchematicError, match="without m"):
        Cell("multiplied_inv", schematic=CASES / "multiplied_inv.spice")


def test_unplaced_and_twice_placed_devices_fail():
    cell = Cell("limit_inv", schematic=CASES / "limit_inv.spice")
    with pytest.raises(LayoutError, match="not placed"):
        cell.place([("MP1", None)])
    cell = Cell("limit_inv", schematic=CASES / "limit_inv.spice")
    with pytest.raises(LayoutError, match="twice"):
        cell.place([("MP1", "MN1"), ("MP1", None)])


def test_unknown_net_fails():
    cell = Cell("limit_inv", schematic=CASES / "limit_inv.spice")
    with pytest.raises(LayoutError, match="not in the schematic"):
        cell.net("Q", track=2)


def test_close_wires_fail():
    cell = Cell("limit_inv", schematic=CASES / "limit_inv.spice")
    cell.place([("MP1", "MN1")])
    cell.net("A", track=2, pin="start")
    cell.net("Y", link="m1", pin=True, align=True, track=2)
    with pytest.raises(LayoutError):
        cell.build()


@pytest.mark.parametrize("name", ["mufar_fa28_1", "mufar_rmux4_1", "mufar_faserf_1"])
def test_cell_geometry(name):
    cell = load_script(name)
    v = cell.row.values
    print(name, cell.width, "nm wide,", len(cell.columns), "gate columns")

    # width in whole sites and every edge on the grid
    assert cell.width % v["site"] == 0
    for boxes in cell.shapes.values():
        for box in boxes:
            assert all(value % v["grid"] == 0 for value in box)

    # device widths as the schematic gives them, split into equal fingers
    drawn = {}
    for column in cell.columns:
        for side in "pn":
            finger = column.get(side)
            if finger:
                drawn[finger.device.name] = drawn.get(finger.device.name, 0) + finger.width
    widths = {device.name: round(device.width * 1000) for device in cell.schematic.devices.values()}
    assert drawn == widths

    # every port has a pin that holds two Via1 landings on track crossings
    via = cell.row.r["V1.a"] // 2 + cell.row.r["V1.c"]
    pins = cell.shapes["Metal1.pin"]
    labels = {text: (x, y) for text, x, y in cell.labels}
    assert set(labels) == set(cell.schematic.ports)
    for port, (x, y) in labels.items():
        if port in ("VDD", "VSS"):
            continue
        box = next(b for b in pins if b[0] <= x <= b[2] and b[1] <= y <= b[3])
        landings = [(i, j) for i, j in itertools.product(range(0, cell.width + 1, v["landing_x"]), range(0, v["height"], v["landing_y"]))
                    if box[0] <= i - via and i + via <= box[2] and box[1] <= j - via and j + via <= box[3]]
        print(port, "landings", landings)
        assert len(landings) >= 2


@pytest.mark.parametrize("name", ["mufar_fa28_1", "mufar_rmux4_1", "mufar_faserf_1"])
def test_cell_writes_gds(tmp_path, name):
    cell = load_script(name)
    path = cell.write(tmp_path / f"{name}.gds")
    library = gdstk.read_gds(str(path))
    assert [top.name for top in library.top_level()] == [name]
    print(name, "built in", f"{cell.seconds:.3f}", "s")


def test_metal2_over_a_pin_fails():
    cell = load_script("mufar_fa28_1")
    pin = next(box for box in cell.shapes["Metal1.pin"] if 0 < box[1] and box[3] < cell.row.values["height"])
    x = (pin[0] + pin[2]) // 2
    cell.owned.append(("Metal2", "VSS", (x - 100, pin[1] - 300, x + 100, pin[3] + 300)))
    with pytest.raises(LayoutError, match="crosses the pin"):
        cell.check_spacing()


@pytest.mark.xfail(strict=True, reason="listed miss: a device past the single-finger limit in mufar_fa28_1 "
                   "needs a new column plan, because its column partner does not fold with it")
def test_fa28_survives_one_step_past_the_limit(tmp_path, monkeypatch):
    text = (ROOT / "cells" / "mufar_fa28_1.spice").read_text()
    wide = text.replace("XMN5 con CI y VSS sg13_lv_nmos w=0.30u", "XMN5 con CI y VSS sg13_lv_nmos w=0.65u")
    assert wide != text
    path = tmp_path / "mufar_fa28_1.spice"
    path.write_text(wide)
    original = Cell.__init__

    def widened(self, name, schematic=None, rules=None):
        original(self, name, path, rules)

    monkeypatch.setattr(Cell, "__init__", widened)
    cell = load_script("mufar_fa28_1")
    print("built with MN5 at 0.65 um:", cell.width, "nm wide")


def test_unwired_node_fails(tmp_path):
    cell = Cell("fold_inv", schematic=CASES / "fold_inv.spice")
    cell.place([("MP1", "MN1")])
    cell.net("A", track=2, pin="start", bridge="first")
    with pytest.raises(LayoutError, match="has no wire"):
        cell.build()


# row template

RAIL = {"n": "VSS", "p": "VDD"}


@pytest.mark.parametrize("name", ["mufar_fa28_1", "mufar_rmux4_1", "mufar_faserf_1"])
def test_rail_nodes_drop_on_metal1(name):
    cell = load_script(name)
    v = cell.row.values
    rails = {"n": ("VSS", 0), "p": ("VDD", v["height"])}
    drops = 0
    for position in range(len(cell.nodes)):
        for side, (rail, y) in rails.items():
            for item in cell.node_items(position, side):
                if item["net"] != rail or not item.get("contact"):
                    continue
                wires = [box for kind, net, box in cell.owned if kind == "Metal1" and net == rail
                         and box[0] < item["x"] < box[2] and box[1] <= min(y, item["pad"][1]) and box[3] >= max(y, item["pad"][3])]
                assert wires, f"{rail} node at {item['x']} nm has no Metal1 to its rail"
                drops += 1
    print(name, drops, "rail nodes reach their rails on Metal1")
    assert not [box for kind, net, box in cell.owned if kind in ("Via1", "Metal2") and net in ("VSS", "VDD")]


@pytest.mark.parametrize("name, nets", [("mufar_fa28_1", {"y", "w", "yp", "wp"}), ("mufar_rmux4_1", {"Z"})])
def test_outer_tracks_hop_over_rail_drops(name, nets):
    cell = load_script(name)
    v = cell.row.values
    hops = [(net, box) for kind, net, box in cell.owned if kind == "Metal2" and box[1] < v["tracks"][1] and box[3] < v["tracks"][1]]
    hops += [(net, box) for kind, net, box in cell.owned if kind == "Metal2" and box[1] > v["tracks"][4]]
    print(name, "hops", hops)
    assert {net for net, box in hops} == nets

    # every hop spans a rail drop, and each via sits on a node of its net or hop_reach away from all of them
    rail_x = {side: [item["x"] for p in range(len(cell.nodes)) for item in cell.node_items(p, side)
                     if item["net"] == RAIL[side] and item.get("contact")] for side in "np"}
    for net, box in hops:
        side = "n" if box[3] < v["height"] // 2 else "p"
        assert any(box[0] < x < box[2] for x in rail_x[side])
        own = [item["x"] for p in range(len(cell.nodes)) for item in cell.node_items(p, side) if item["net"] == net]
        cuts = [cut for kind, owner, cut in cell.owned if kind == "Via1" and owner == net and box[1] <= cut[1] and cut[3] <= box[3]]
        assert len(cuts) >= 2
        for cut in cuts:
            centre = (cut[0] + cut[2]) // 2
            assert all(centre == x or abs(centre - x) >= v["hop_reach"] for x in own), (net, centre, own)


def test_close_vias_fail():
    cell = load_script("mufar_fa28_1")
    cut = cell.shapes["Via1"][0]
    step = cell.row.r["V1.a"] + cell.row.r["V1.b"] - cell.row.values["grid"]
    print("a second Via1 5 nm short of V1.b beside", cut)
    cell.shapes["Via1"].append((cut[0] + step, cut[1], cut[2] + step, cut[3]))
    with pytest.raises(LayoutError, match="Via1"):
        cell.check_spacing()


@pytest.mark.parametrize("edge, offset, fails", [
    ("pmos", 0, False), ("pmos", 5, True), ("nmos", 0, False), ("nmos", -5, True)],
    ids=["at NW.c", "past NW.c", "at NW.d", "past NW.d"])
def test_nwell_edge_limits(row, edge, offset, fails):
    table = dict(rules.load())
    v, r = row.values, row.r
    limit = v["p_bottom"] - r["NW.c"] if edge == "pmos" else v["n_top"] + r["NW.d"]
    table["nwell.bottom"] = (limit + offset) / 1000
    print(f"nwell.bottom at {table['nwell.bottom']} um ({edge} limit {limit} nm)")
    if fails:
        with pytest.raises(LayoutError, match="NWell"):
            compiler.Row(table)
    else:
        assert compiler.Row(table).values["nwell_bottom"] == limit + offset


@pytest.mark.parametrize("name", ["mufar_fa28_1", "mufar_rmux4_1", "mufar_faserf_1"])
def test_nwell_from_table(name):
    cell = load_script(name)
    bottom = min(box[1] for box in cell.shapes["NWell"])
    print(name, "NWell from", bottom, "nm")
    assert bottom == round(rules.load()["nwell.bottom"] * 1000) == 1750


def test_pins_reach_their_stated_widths():
    fa28, rmux4 = load_script("mufar_fa28_1"), load_script("mufar_rmux4_1")
    print("fa28", fa28.pin_widths, "rmux4", rmux4.pin_widths)
    assert set(rmux4.pin_widths.values()) == {300}
    assert fa28.pin_widths == {"CO": 300, "S": 300, "A": 300, "B": 280, "CI": 300}


def test_pin_under_its_stated_width_fails(monkeypatch):
    # state the full 0.30 um for B, which the channel between A and CI cannot give
    original = Cell.net

    def full_width(self, name, **options):
        if name == "B":
            options.pop("pin_width", None)
        original(self, name, **options)

    monkeypatch.setattr(Cell, "net", full_width)
    with pytest.raises(LayoutError, match="B: the pin is 0.280 um wide, under its stated 0.300 um"):
        load_script("mufar_fa28_1")


# hops and pins, cases of the design review

def bare_cell():
    cell = Cell("limit_inv", schematic=CASES / "limit_inv.spice")
    cell.shapes = {layer: [] for layer in compiler.LAYERS}
    cell.owned = []
    cell.width = 20000
    return cell


def node(x):
    return {"x": x, "pad": (x - 130, 850, x + 130, 1010)}


def gaps(boxes):
    spans = sorted((box[0], box[2]) for box in boxes)
    merged = [list(spans[0])]
    for low, high in spans[1:]:
        if low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    return [after[0] - before[1] for before, after in zip(merged, merged[1:])]


@pytest.mark.parametrize("offset", range(510, 1000, 5))
def test_hops_meeting_at_a_node(offset):
    # outer nodes a, b, d; a rail drop offset nm left of b and one 0.51 um right of it
    r = compiler.Row(dict(rules.load())).r
    a, b = 1000, 1000 + 510 + offset
    d = b + 1020
    cell = bare_cell()
    terminals = {"VSS": [("n", node(b - offset)), ("n", node(b + 510))]}
    cell.draw_outer("Y", "n", [node(a), node(b), node(d)], terminals)
    y = cell.row.values["below"]

    # pads and drops stand taller than the track, so any gap between them is a notch
    tall = [box for box in cell.shapes["Metal1"] if box[3] - box[1] > cell.row.r["M1.a"] and box[1] <= y <= box[3]]
    tall += [(x - 80, 0, x + 80, 1010) for x in (b - offset, b + 510)]
    cuts = cell.shapes["Via1"]
    metal2 = cell.shapes["Metal2"]
    print(f"drop {offset} nm left of b: cuts at {[(c[0] + c[2]) // 2 - b for c in cuts]} nm from b")
    assert all(gap >= r["M1.b"] for gap in gaps(tall))
    assert all(gap >= r["M2.b"] for gap in gaps(metal2))
    assert all(gap >= r["V1.b"] for gap in gaps(cuts))


def test_net_order_changes_nothing():
    cell = load_script("mufar_fa28_1")
    spec = importlib.util.spec_from_file_location("fa28", ROOT / "cells" / "mufar_fa28_1.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    reordered = module.describe()
    reordered.nets = dict(reversed(list(reordered.nets.items())))
    reordered.build()
    print("nets declared in reverse:", list(reordered.nets))
    assert {layer: sorted(boxes) for layer, boxes in reordered.shapes.items()} == \
        {layer: sorted(boxes) for layer, boxes in cell.shapes.items()}


@pytest.mark.parametrize("width, fails", [(0.205, True), (0.21, False)])
def test_stated_width_floor(monkeypatch, width, fails):
    original = Cell.net

    def stated(self, name, **options):
        if name == "B":
            options["pin_width"] = width
        original(self, name, **options)

    monkeypatch.setattr(Cell, "net", stated)
    print(f"B stated at {width} um")
    if fails:
        with pytest.raises(LayoutError, match="holds no Via1 landing"):
            load_script("mufar_fa28_1")
    else:
        assert load_script("mufar_fa28_1").pin_widths["B"] >= 210


@pytest.mark.parametrize("gap, width", [(180, 300), (175, 290)], ids=["at M1.b", "5 nm short"])
def test_pin_keeps_space_to_its_own_net(gap, width):
    # Metal1 of the pin's own net, joined to it elsewhere, gap nm from each side of a full-width pin
    cell = bare_cell()
    cell.owned = [("Metal1", "A", (850 - gap - 200, 1500, 850 - gap, 2300)),
                  ("Metal1", "A", (1150 + gap, 1500, 1150 + gap + 200, 2300))]
    box = (1000 - 105, 1575, 1000 + 105, 2205)
    grown = cell.grow({"A": (box, 0)}, {"A": 300})["A"]
    print(f"own-net Metal1 {gap} nm beside a 0.30 um pin: the pin grows to {grown[2] - grown[0]} nm")
    assert grown[2] - grown[0] == width
    assert all(compiler.distance(grown, shape) >= 180 for kind, net, shape in cell.owned)


def test_shape_near_a_side_edge_fails():
    cell = load_script("mufar_fa28_1")
    margin = cell.row.r["M2.b"] // 2
    cell.owned.append(("Metal2", "y", (margin - 5, 2000, margin + 200, 2200)))
    print("Metal2 5 nm inside the side margin")
    with pytest.raises(LayoutError, match="side edge"):
        cell.check_spacing()


def test_rail_pad_beside_a_hop_fails():
    # a rail node whose pad reached down to 0.55 um would come within M1.b of the hop's via pad
    cell = bare_cell()
    a, c, b = 1000, 1510, 2020 + 510
    terminals = {"VSS": [("n", node(c))]}
    cell.draw_outer("Y", "n", [node(a), node(b)], terminals)
    cell.owned.append(("Metal1", "VSS", (c - 130, 550, c + 130, 1010)))
    print("VSS pad from 0.55 um beside a hop via at", c + cell.row.values["hop_reach"])
    with pytest.raises(LayoutError, match="Metal1 Y .* and VSS"):
        cell.check_spacing()


@pytest.mark.xfail(strict=True, reason="listed miss: B of mufar_fa28_1 is 0.28 um, because A and CI pass on both "
                   "sides of it over its whole run; a Via1 lands on it in one orientation only")
def test_fa28_pins_full_width():
    cell = load_script("mufar_fa28_1")
    print("mufar_fa28_1", cell.pin_widths)
    assert min(cell.pin_widths.values()) >= cell.row.values["pin_width"]

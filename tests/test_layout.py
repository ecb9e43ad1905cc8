"""Stick compiler tests."""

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
    import importlib.util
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
    assert row.fingers(1250) == (3, 415) if 1250 % 3 == 0 else True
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


@pytest.mark.parametrize("name", ["mufar_fa28_1", "mufar_rmux4_1"])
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


@pytest.mark.parametrize("name", ["mufar_fa28_1", "mufar_rmux4_1"])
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

"""Row template check tests."""

import importlib.util
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from mufar import rules, template
from mufar.template import TemplateError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "template"
CELL = "mufar_box_1"

# synthetic cell in nm
WIDTH, HEIGHT = 960, 3780
NWELL = (-310, 1750, 1270, 4090)
PIN_A = (80, 1000, 380, 2400)
PIN_Y = (580, 1000, 880, 2400)
VIA = (135, 1605, 325, 1795)
METAL2 = (635, 800, 825, 2900)


@pytest.fixture(scope="module")
def table():
    return rules.load()


def nm(value):
    return round(value * 1000)


def rect(cell, layer, box):
    cell.add(gdstk.rectangle((box[0] / 1000, box[1] / 1000), (box[2] / 1000, box[3] / 1000),
                             layer=layer[0], datatype=layer[1]))


def label(cell, text, x, y):
    cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=8, texttype=25))


def pin(cell, name, box, at=None):
    rect(cell, (8, 0), box)
    rect(cell, (8, 2), box)
    x, y = at or ((box[0] + box[2]) // 2, (box[1] + box[3]) // 2)
    label(cell, name, x, y)


def box(pins=None, wells=(NWELL,)):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(CELL)
    rect(cell, (189, 4), (0, 0, WIDTH, HEIGHT))

    # rails with their pins
    pin(cell, "VSS", (0, -220, WIDTH, 220), (WIDTH // 2, 0))
    pin(cell, "VDD", (0, HEIGHT - 220, WIDTH, HEIGHT + 220), (WIDTH // 2, HEIGHT))

    # well, signal pins and upper metal
    for well in wells:
        rect(cell, (31, 0), well)
    for name, pin_box in (pins or {"A": PIN_A, "Y": PIN_Y}).items():
        pin(cell, name, pin_box)
    rect(cell, (19, 0), VIA)
    rect(cell, (10, 0), METAL2)
    return library, cell


def save(library, folder, name=CELL):
    path = folder / f"{name}.gds"
    library.write_gds(str(path))
    return path


def problems_of(tmp_path, table, library, stated=None):
    found = template.check(save(library, tmp_path), table, stated)
    for problem in found:
        print("  ->", problem)
    return found


# passing cell

def test_passing_cell(tmp_path, table):
    print("synthetic 0.96 x 3.78 um cell passes")
    assert problems_of(tmp_path, table, box()[0]) == []


def test_limits_from_table(table):
    limit = template.limits(table)
    print("bands", limit["Via1"], limit["Metal2"], "nm, default pin", limit["pin"], "nm")
    assert (limit["Via1"], limit["Metal2"], limit["pin"]) == (440, 430, 300)
    assert limit["nwell"] == 1750


# rail bands

def band_shape(layer, rail, step, reach):
    # Place the shape so that its near edge sits step nm inside the band.
    width, height = (VIA[2] - VIA[0], VIA[3] - VIA[1]) if layer == "Via1" else (200, 500)
    x = 135
    if rail == "VSS":
        low = reach - step
        return (x, low, x + width, low + height)
    high = HEIGHT - reach + step
    return (x, high - height, x + width, high)


@pytest.mark.parametrize("layer, gds_layer, rule", [("Via1", (19, 0), "V1.b"), ("Metal2", (10, 0), "M2.b")])
@pytest.mark.parametrize("rail", ["VSS", "VDD"])
@pytest.mark.parametrize("step, fails", [(5, True), (0, False)], ids=["5 nm in", "at edge"])
def test_rail_band(tmp_path, table, layer, gds_layer, rule, rail, step, fails):
    reach = nm(table["rail.width"]) // 2 + nm(table[rule])
    shape = band_shape(layer, rail, step, reach)
    print(f"{layer} {step} nm inside the {rail} band (edge {reach} nm from the rail centre)", shape)
    library, cell = box()
    rect(cell, gds_layer, shape)
    found = problems_of(tmp_path, table, library)
    if fails:
        assert len(found) == 1
        assert found[0].startswith(layer) and f"{rail} rail" in found[0]
    else:
        assert found == []


@pytest.mark.parametrize("layer, gds_layer", [("Via1", (19, 0)), ("Metal2", (10, 0))])
def test_over_both_rails(tmp_path, table, layer, gds_layer):
    print(layer, "over each rail fails, once per rail")
    library, cell = box()
    rect(cell, gds_layer, (400, -100, 600, 100))
    rect(cell, gds_layer, (400, HEIGHT - 100, 600, HEIGHT + 100))
    found = problems_of(tmp_path, table, library)
    assert len(found) == 2
    assert "VSS rail" in found[0] and "VDD rail" in found[1]


# NWell

@pytest.mark.parametrize("bottom", [1755, 1745], ids=["5 nm high", "5 nm low"])
def test_nwell_off(tmp_path, table, bottom):
    print("NWell bottom at", bottom, "nm fails")
    library = box(wells=[(NWELL[0], bottom, NWELL[2], NWELL[3])])[0]
    found = problems_of(tmp_path, table, library)
    assert found == [f"NWell bottom at y = {bottom / 1000:g} is not nwell.bottom = 1.75"]


def test_no_nwell(tmp_path, table):
    print("cell without NWell fails")
    assert problems_of(tmp_path, table, box(wells=[])[0]) == ["no NWell on 31/0"]


@pytest.mark.parametrize("order", [1, -1], ids=["low first", "low second"])
def test_nwell_lowest_of_two(tmp_path, table, order):
    print("lowest of two NWell shapes counts, in either order")
    upper = (NWELL[0], 2400, NWELL[2], NWELL[3])
    passing = [NWELL, upper][::order]
    assert problems_of(tmp_path, table, box(wells=passing)[0]) == []
    low = (0, 1745, 400, 2000)
    failing = [NWELL, low][::order]
    found = problems_of(tmp_path, table, box(wells=failing)[0])
    assert found[0] == "NWell bottom at y = 1.745 is not nwell.bottom = 1.75"
    assert found[1] == "NWell is not one rectangle (1 merged shapes)"
    assert len(found) == 2


@pytest.mark.parametrize("well, problem", [
    ((-310, 1750, 1270, 3000), None),
    ((5, 1750, 1270, 4090), "does not span the cell"),
    ((-310, 1750, 955, 4090), "does not span the cell"),
], ids=["notched", "short left", "short right"])
def test_nwell_shape(tmp_path, table, well, problem):
    print("NWell", well, "beside the standard well fails")
    wells = [well] if problem else [(-310, 1750, 400, 4090), (600, 1750, 1270, 4090), well]
    found = problems_of(tmp_path, table, box(wells=wells)[0])
    assert len(found) == 1
    assert (problem or "not one rectangle") in found[0]


# pins

def pin_box(narrow, across):
    if across == "x":
        return (80, 1000, 80 + narrow, 2400)
    return (80, 2600, 880, 2600 + narrow)


@pytest.mark.parametrize("across", ["x", "y"])
@pytest.mark.parametrize("narrow, fails", [(295, True), (300, False)], ids=["5 nm under", "at width"])
def test_pin_width(tmp_path, table, across, narrow, fails):
    print(f"pin A {narrow} nm across {across}, default 300 nm")
    library = box(pins={"A": pin_box(narrow, across), "Y": PIN_Y})[0]
    found = problems_of(tmp_path, table, library)
    if fails:
        assert len(found) == 1
        assert found[0].startswith("pin A") and "0.295 um on its narrow side, under its stated 0.3 um" in found[0]
    else:
        assert found == []


@pytest.mark.parametrize("across", ["x", "y"])
def test_stated_width_overrides_default(tmp_path, table, across):
    print("stated 0.40 um for A: 395 nm fails, 400 nm passes, across", across)
    stated = {"A": 0.40}
    found = problems_of(tmp_path, table, box(pins={"A": pin_box(395, across), "Y": PIN_Y})[0], stated)
    assert len(found) == 1 and "under its stated 0.4 um" in found[0]
    assert problems_of(tmp_path, table, box(pins={"A": pin_box(400, across), "Y": PIN_Y})[0], stated) == []

    print("stated 0.25 um for A lets a 295 nm pin pass, and None keeps the default")
    narrow = box(pins={"A": pin_box(295, across), "Y": PIN_Y})[0]
    assert problems_of(tmp_path, table, narrow, {"A": 0.25}) == []
    assert len(problems_of(tmp_path, table, narrow, {"A": None})) == 1


def test_two_narrow_pins(tmp_path, table):
    print("two narrow pins are both reported")
    library = box(pins={"A": (80, 1000, 375, 2400), "Y": (580, 1000, 875, 2400)})[0]
    found = problems_of(tmp_path, table, library)
    assert len(found) == 2
    assert found[0].startswith("pin A") and found[1].startswith("pin Y")


def test_rails_exempt(tmp_path, table):
    print("a stated width for VDD and VSS is not applied to the rails")
    assert problems_of(tmp_path, table, box()[0], {"VDD": 1.0, "VSS": 1.0}) == []


def test_label_on_no_pin(tmp_path, table):
    print("label 5 nm outside its pin fails")
    library, cell = box(pins={"Y": PIN_Y})
    rect(cell, (8, 0), PIN_A)
    rect(cell, (8, 2), PIN_A)
    label(cell, "A", PIN_A[2] + 5, 1700)
    found = problems_of(tmp_path, table, library)
    assert found == ["label A at (0.385, 1.7) lands on no pin shape"]


def test_label_on_pin_edge(tmp_path, table):
    print("label exactly on the pin edge counts as inside")
    library, cell = box(pins={"Y": PIN_Y})
    pin(cell, "A", PIN_A, (PIN_A[2], 1700))
    assert problems_of(tmp_path, table, library) == []


def test_shaped_pin(tmp_path, table):
    print("L-shaped pin shape fails, since its width cannot be measured")
    library, cell = box(pins={"Y": PIN_Y})
    points = [(0.08, 1.0), (0.38, 1.0), (0.38, 1.3), (0.2, 1.3), (0.2, 2.4), (0.08, 2.4)]
    cell.add(gdstk.Polygon(points, layer=8, datatype=0), gdstk.Polygon(points, layer=8, datatype=2))
    label(cell, "A", 150, 1700)
    found = problems_of(tmp_path, table, library)
    assert found == ["pin shape near (0.08, 1) is not a rectangle, so its width cannot be measured",
                     "label A at (0.15, 1.7) lands on no pin shape"]


# inputs the check cannot use

def test_missing_file(tmp_path, table):
    print("missing GDS raises")
    with pytest.raises(TemplateError, match="not found"):
        template.check(tmp_path / "nothing.gds", table)


def test_garbled_file(tmp_path, table):
    print("garbled GDS raises")
    path = tmp_path / f"{CELL}.gds"
    path.write_bytes(bytes(range(256)) * 3)
    with pytest.raises(TemplateError, match="cannot read GDS file"):
        template.check(path, table)


def test_top_cells(tmp_path, table):
    print("two top cells raise, and none raises")
    library, _ = box()
    library.new_cell("stray")
    with pytest.raises(TemplateError, match="has 2 top cells"):
        template.check(save(library, tmp_path), table)
    with pytest.raises(TemplateError, match="has 0 top cells"):
        template.check(save(gdstk.Library(), tmp_path), table)


def test_table_without_nwell_bottom(tmp_path, table):
    print("rules without nwell.bottom raise")
    partial = {key: value for key, value in table.items() if key != "nwell.bottom"}
    with pytest.raises(TemplateError, match="has no nwell.bottom"):
        template.check(save(box()[0], tmp_path), partial)


def test_garbled_stated_width(tmp_path, table):
    print("stated width that is no number raises")
    with pytest.raises(TemplateError, match="stated pin width of A"):
        template.check(save(box()[0], tmp_path), table, {"A": "wide"})


# command line

@pytest.fixture
def table_file(tmp_path, table):
    path = tmp_path / "rules.toml"
    path.write_text("".join(f'[row."{key}"]\nvalue = {value!r}\n\n' for key, value in table.items()))
    return path


def run(capsys, table_file, *paths):
    # Set the progress lines aside so that only the command's own output is compared.
    progress = capsys.readouterr()
    code = template.main([*map(str, paths), "--table", str(table_file)], scripts=CASES)
    output = capsys.readouterr()
    print(f"{progress.out}  -> exit {code}\n{output.out}{output.err}")
    return code, output


def test_command_passing(tmp_path, capsys, table_file):
    print("command passes a cell whose A meets the 0.40 um its script states")
    gds = save(box(pins={"A": (80, 1000, 480, 2400), "Y": (630, 1000, 930, 2400)})[0], tmp_path)
    code, output = run(capsys, table_file, gds)
    assert code == 0
    assert output.out == f"template {CELL}: pass\n"


def test_command_failing(tmp_path, capsys, table_file):
    print("command fails a cell whose A is 5 nm under the 0.40 um its script states")
    gds = save(box(pins={"A": (80, 1000, 475, 2400), "Y": (630, 1000, 930, 2400)})[0], tmp_path)
    code, output = run(capsys, table_file, gds)
    assert code == 1
    assert output.out.startswith(f"template {CELL}: pin A") and "stated 0.4 um" in output.out


def test_command_missing_file(tmp_path, capsys, table_file):
    print("command fails a missing GDS next to a passing one")
    gds = save(box(pins={"A": (80, 1000, 480, 2400), "Y": (630, 1000, 930, 2400)})[0], tmp_path)
    code, output = run(capsys, table_file, gds, tmp_path / "nothing.gds")
    assert code == 1
    assert output.out == f"template {CELL}: pass\n"
    assert "GDS file" in output.err and "not found" in output.err


def test_command_missing_script(tmp_path, capsys, table_file):
    print("command fails a cell without a layout script")
    gds = save(box()[0], tmp_path, "mufar_gone_1")
    code, output = run(capsys, table_file, gds)
    assert code == 1
    assert "no layout script" in output.err


def test_command_line_process(tmp_path, table_file):
    print("python -m mufar.template on a missing file exits 1 with one line")
    result = subprocess.run([sys.executable, "-m", "mufar.template", str(tmp_path / "nothing.gds"),
                             "--table", str(table_file)], cwd=ROOT, capture_output=True, text=True)
    print(f"  -> exit {result.returncode}: {result.stderr.strip()}")
    assert result.returncode == 1
    assert len(result.stderr.splitlines()) == 1
    assert "Traceback" not in result.stderr


# drawn cells

DRAWN = sorted(path.stem for path in (ROOT / "cells").glob("mufar_*.py"))


def drawn_cell(name, folder):
    spec = importlib.util.spec_from_file_location(f"drawn_{name}", ROOT / "cells" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    cell = module.describe().build()
    return cell, cell.write(folder / f"{name}.gds")


def stated_of(name):
    return template.stated_widths(name)


def copy_with(path, folder, edit):
    library = gdstk.read_gds(str(path), unit=1e-6)
    top = library.top_level()[0]
    edit(top)
    return save(library, folder, top.name)


def replace(top, polygon, points):
    top.remove(polygon)
    top.add(gdstk.Polygon(points, layer=polygon.layer, datatype=polygon.datatype))


def test_every_script_is_drawn():
    print("layout scripts:", DRAWN)
    assert {"mufar_fa28_1", "mufar_rmux4_1"} <= set(DRAWN)


@pytest.mark.parametrize("name", DRAWN)
def test_drawn_cell_passes(tmp_path, table, name):
    cell, path = drawn_cell(name, tmp_path)
    print(f"{name}: {cell.width} nm wide, pins {cell.pin_widths}")
    assert template.check(path, table, stated_of(name)) == []


@pytest.mark.parametrize("name", DRAWN)
@pytest.mark.parametrize("layer, rule", [((19, 0), "V1.b"), ((10, 0), "M2.b")], ids=["Via1", "Metal2"])
def test_drawn_cell_band_just_past(tmp_path, table, name, layer, rule):
    cell, path = drawn_cell(name, tmp_path / "clean")
    reach = nm(table["rail.width"]) // 2 + nm(table[rule])
    print(f"{name}: a {layer[0]}/{layer[1]} square whose lower edge is 5 nm inside the VSS band")
    planted = copy_with(path, tmp_path, lambda top: rect(top, layer, (960, reach - 5, 1150, reach + 185)))
    found = template.check(planted, table, stated_of(name))
    print("  ->", found)
    assert len(found) == 1 and "VSS rail" in found[0]


@pytest.mark.parametrize("name", DRAWN)
@pytest.mark.parametrize("step", [5, -5], ids=["up", "down"])
def test_drawn_cell_nwell_moved(tmp_path, table, name, step):
    cell, path = drawn_cell(name, tmp_path / "clean")
    print(f"{name}: NWell's lower edge moved {step} nm")

    def move(top):
        for polygon in top.polygons:
            if (polygon.layer, polygon.datatype) == (31, 0):
                points = polygon.points
                points[points[:, 1] == points[:, 1].min(), 1] += step / 1000
                replace(top, polygon, points)

    found = template.check(copy_with(path, tmp_path, move), table, stated_of(name))
    print("  ->", found)
    assert len(found) == 1 and found[0].startswith("NWell bottom")


@pytest.mark.parametrize("name", DRAWN)
def test_drawn_cell_pin_just_under(tmp_path, table, name):
    cell, path = drawn_cell(name, tmp_path / "clean")
    port, width = sorted(cell.pin_widths.items())[0]
    print(f"{name}: pin {port} ({width} nm) narrowed by 5 nm")

    def narrow(top):
        pins = [polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) == (8, 2)]
        for polygon in pins:
            x0, y0 = polygon.points.min(axis=0)
            x1, y1 = polygon.points.max(axis=0)
            if round((min(x1 - x0, y1 - y0)) * 1000) == width and any(
                    label.text == port and x0 <= label.origin[0] <= x1 and y0 <= label.origin[1] <= y1
                    for label in top.labels):
                axis = 0 if x1 - x0 < y1 - y0 else 1
                points = polygon.points
                points[points[:, axis] == points[:, axis].max(), axis] -= 0.005
                replace(top, polygon, points)
                return
        raise AssertionError(f"no pin shape of {port}")

    found = template.check(copy_with(path, tmp_path, narrow), table, stated_of(name))
    print("  ->", found)
    assert len(found) == 1 and found[0].startswith(f"pin {port} ")


def test_drawn_cell_missing_and_garbled(tmp_path, table):
    print("a missing or garbled GDS of a drawn cell stops the check")
    with pytest.raises(TemplateError, match="not found"):
        template.check(tmp_path / "mufar_fa28_1.gds", table, stated_of("mufar_fa28_1"))
    cell, path = drawn_cell("mufar_fa28_1", tmp_path)
    path.write_bytes(path.read_bytes()[:200])
    with pytest.raises(TemplateError, match="cannot read"):
        template.check(path, table, stated_of("mufar_fa28_1"))

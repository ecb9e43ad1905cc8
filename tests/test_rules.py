"""Rule and row table tests."""

import os
import shutil
import subprocess
import sys
from decimal import Decimal
from pathlib import Path

import gdstk
import pytest

from mufar import rules

REPOSITORY = Path(__file__).resolve().parent.parent
TABLE = REPOSITORY / "tech" / "sg13g2_rules.toml"
CASES = Path(__file__).resolve().parent / "cases" / "rules"
PDK_ROOT = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
GRID = Decimal("0.005")
GDS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"


def run(capsys, *args):
    code = rules.main([str(arg) for arg in args])
    captured = capsys.readouterr()
    return code, captured.out + captured.err


def table_files():
    table = rules.read_table(TABLE)
    files = set()
    for section in ("rule", "row"):
        for entry in table[section].values():
            files.add(entry["file"])
            if "spelled" in entry:
                files.add(entry["spelled"])
    return sorted(files)


def entry(section, key):
    return rules.read_table(TABLE)[section][key]


def edit_entry(text, section, key, name, new):
    lines = text.split("\n")
    start = lines.index(f'[{section}."{key}"]')
    for index in range(start + 1, len(lines)):
        if lines[index].startswith(f"{name} = "):
            lines[index] = f"{name} = {new}"
            return "\n".join(lines)
    raise AssertionError(f"no {name} in {section} {key}")


def edit_kit_line(root, label, line, old, new):
    path = root / label
    lines = path.read_text(encoding="utf-8").split("\n")
    assert old in lines[line - 1], f"{label}:{line} no longer holds {old!r}"
    lines[line - 1] = lines[line - 1].replace(old, new)
    path.write_text("\n".join(lines), encoding="utf-8")


def edit_kit_gds(root, change):
    path = root / GDS
    library = gdstk.read_gds(str(path))
    cell = next(cell for cell in library.cells if cell.name == "sg13g2_inv_1")
    change(cell, [p for p in cell.polygons if (p.layer, p.datatype) == (31, 0)])
    library.write_gds(str(path))


@pytest.fixture
def kit_copy(tmp_path, capsys):
    root = tmp_path / "pdk"
    for label in table_files():
        target = root / label
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(PDK_ROOT / label, target)
    code, output = run(capsys, "--check", TABLE, "--pdk-root", root)
    assert code == 0, output
    print(f"copied {len(table_files())} kit files to {root}, table checks there")
    return root


# committed table

def test_committed_table_is_current(tmp_path, capsys):
    print("check: a fresh --write equals the committed table")
    fresh = tmp_path / "fresh.toml"
    code, output = run(capsys, "--write", fresh, "--pdk-root", PDK_ROOT)
    assert code == 0, output
    assert fresh.read_bytes() == TABLE.read_bytes()
    assert TABLE.read_text().startswith("# Rule and row table of IHP SG13G2")
    assert "do not edit" in TABLE.read_text().split("\n")[1]


def test_committed_table_checks(capsys):
    print("check: every entry of the committed table reads back from its source line")
    code, output = run(capsys, "--check", TABLE, "--pdk-root", PDK_ROOT)
    print(output)
    assert code == 0
    ok_lines = [line for line in output.splitlines() if line.startswith("ok ")]
    assert len(ok_lines) == len(rules.RULES) + len(rules.ROWS)
    assert "ok    row nwell.bottom = 1.75  (sg13g2_stdcell.gds sg13g2_inv_1 31/0)" in ok_lines
    assert "FAIL" not in output


def test_nwell_row_reads_gds(capsys):
    print("check: nwell.bottom is 1.75 from the cell GDS, named by cell and layer, not by line")
    kit = rules.Kit(PDK_ROOT, rules.DEFAULT_KIT)
    assert rules.ROWS["nwell.bottom"].entry(kit, "nwell.bottom").value == "1.75"
    item = entry("row", "nwell.bottom")
    assert item == {"value": 1.75, "file": GDS, "cell": "sg13g2_inv_1", "layer": "31/0",
                    "about": "Lower edge of the NWell of sg13g2_inv_1"}


# table edits

@pytest.mark.parametrize("step", [1, -1], ids=["up", "down"])
@pytest.mark.parametrize("section,key", [("rule", "M1.b"), ("rule", "M2.c1"),
                                         ("rule", "M1.c"), ("row", "site.height"),
                                         ("row", "rail.width"), ("row", "nwell.bottom")])
def test_one_grid_step_fails(tmp_path, capsys, section, key, step):
    value = Decimal(repr(entry(section, key)["value"])) + step * GRID
    print(f"check: {key} moved to {value} fails --check")
    table = tmp_path / "moved.toml"
    table.write_text(edit_entry(TABLE.read_text(), section, key, "value", value))
    code, output = run(capsys, "--check", table, "--pdk-root", PDK_ROOT)
    failing = [line for line in output.splitlines() if line.startswith("FAIL")]
    assert code == 1
    assert len(failing) == 1 and f" {key}:" in failing[0], output


def test_line_out_of_range_fails(tmp_path, capsys):
    print("check: a line number past the end of the file fails --check")
    table = tmp_path / "far.toml"
    table.write_text(edit_entry(TABLE.read_text(), "rule", "M1.b", "line", 100000))
    code, output = run(capsys, "--check", table, "--pdk-root", PDK_ROOT)
    assert code == 1
    assert "out of range" in output


@pytest.mark.parametrize("name,new", [("file", "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"),
                                      ("cell", "sg13g2_inv_2"), ("layer", "31/2")])
def test_wrong_gds_field_fails(tmp_path, capsys, name, new):
    print(f"check: nwell.bottom with {name} = {new} fails --check")
    table = tmp_path / "wrong.toml"
    table.write_text(edit_entry(TABLE.read_text(), "row", "nwell.bottom", name, f'"{new}"'))
    code, output = run(capsys, "--check", table, "--pdk-root", PDK_ROOT)
    failing = [line for line in output.splitlines() if line.startswith("FAIL")]
    assert code == 1
    assert len(failing) == 1 and f" nwell.bottom: {name} {new} is not" in failing[0], output


def test_missing_entry_fails(tmp_path, capsys):
    print("check: a table without Cnt.a fails --check")
    text = TABLE.read_text().replace('[rule."Cnt.a"]', '[rule."Cnt.zz"]')
    table = tmp_path / "short.toml"
    table.write_text(text)
    code, output = run(capsys, "--check", table, "--pdk-root", PDK_ROOT)
    assert code == 1
    assert "FAIL  Cnt.a: missing" in output


# kit edits

@pytest.mark.parametrize("label", [
    "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json",
    "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc",
    "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef",
    GDS,
], ids=["values", "maximal", "cell-lef", "cell-gds"])
def test_missing_source_file_fails(kit_copy, capsys, label):
    print(f"check: --check fails once {Path(label).name} is gone")
    (kit_copy / label).unlink()
    code, output = run(capsys, "--check", TABLE, "--pdk-root", kit_copy)
    assert code == 1
    assert f"missing source file {label}" in output


@pytest.mark.parametrize("section,key,which,old,new", [
    ("rule", "M1.b", "file", '"M1_b": 0.18,', '"M1_b": 0.18 um,'),
    ("rule", "M1.b", "spelled", "# Rule M1.b:", "# Rul M1.b:"),
    ("rule", "M2.c1", "spelled", '.output("M2.c1"', '.output(M2.c1'),
    ("rule", "grid", "spelled", "GRID = 5.nm", "GRID = 5"),
    ("row", "site.width", "file", "0.48 BY 3.78", "0.48 3.78"),
    ("row", "rail.width", "file", "RECT 0 3.56 1.44 4", "RECT 0 3.56 1.44"),
], ids=["value", "comment", "output", "grid", "site", "rail"])
def test_garbled_source_line_fails(kit_copy, capsys, section, key, which, old, new):
    item = entry(section, key)
    line = item["line" if which == "file" else "spelled_line"]
    print(f"check: --check fails once {Path(item[which]).name}:{line} of {key} is garbled")
    edit_kit_line(kit_copy, item[which], line, old, new)
    code, output = run(capsys, "--check", TABLE, "--pdk-root", kit_copy)
    failing = [text for text in output.splitlines() if text.startswith("FAIL")]
    assert code == 1
    assert any(f" {key}:" in text for text in failing), output


@pytest.mark.parametrize("stated", ["0.185", "0.175"])
def test_write_refuses_deck_and_values_apart(kit_copy, tmp_path, capsys, stated):
    print(f"check: --write fails when the deck states M1.b = {stated} and the values file 0.18")
    item = entry("rule", "M1.b")
    edit_kit_line(kit_copy, item["spelled"], item["spelled_line"], "is 0.18µm", f"is {stated}µm")
    code, output = run(capsys, "--write", tmp_path / "out.toml", "--pdk-root", kit_copy)
    assert code == 1
    assert "M1.b" in output and stated in output
    assert not (tmp_path / "out.toml").exists()


@pytest.mark.parametrize("old,new", [("RECT 0 -0.22 1.44 0.22", "RECT 0 -0.22 1.44 0.225"),
                                     ("RECT 0 -0.22 1.44 0.22", "RECT 0 -0.225 1.44 0.225")],
                         ids=["off-centre", "wider"])
def test_write_refuses_uneven_rails(kit_copy, tmp_path, capsys, old, new):
    print(f"check: --write fails when the VSS rail reads {new}")
    label = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
    line = entry("row", "rail.width")["line"]
    lines = (kit_copy / label).read_text().split("\n")
    vss = next(number for number in range(line, len(lines)) if old in lines[number - 1])
    edit_kit_line(kit_copy, label, vss, old, new)
    code, output = run(capsys, "--write", tmp_path / "out.toml", "--pdk-root", kit_copy)
    assert code == 1
    assert "VSS" in output or "rails" in output


def move_up(cell, wells):
    for polygon in wells:
        polygon.translate(0, 0.005)


def move_right(cell, wells):
    for polygon in wells:
        polygon.translate(0.005, 0)


def drop_wells(cell, wells):
    cell.remove(*wells)


def split_well(cell, wells):
    (left, bottom), (right, top) = wells[0].bounding_box()
    cell.remove(*wells)
    middle = (left + right) / 2
    cell.add(gdstk.rectangle((left, bottom), (middle, top), layer=31),
             gdstk.rectangle((middle, bottom), (right, top), layer=31))


def rename_cell(cell, wells):
    cell.name = "sg13g2_inv_1_old"


@pytest.mark.parametrize("change,message", [
    (move_up, "gives 1.755"),
    (move_right, "does not overhang the boundary"),
    (drop_wells, "no NWell on 31/0"),
    (split_well, "NWell is not one rectangle (2 shapes)"),
    (rename_cell, "has no cell sg13g2_inv_1"),
], ids=["up", "right", "no-nwell", "split", "no-cell"])
def test_changed_gds_fails(kit_copy, tmp_path, capsys, change, message):
    print(f"check: --check and --write fail once the GDS gets {change.__name__}")
    edit_kit_gds(kit_copy, change)
    code, output = run(capsys, "--check", TABLE, "--pdk-root", kit_copy)
    failing = [line for line in output.splitlines() if line.startswith("FAIL")]
    assert code == 1
    assert len(failing) == 1 and "FAIL  row nwell.bottom:" in failing[0], output
    assert message in failing[0]

    # Check that --write refuses every change but the plain move.
    code, output = run(capsys, "--write", tmp_path / "out.toml", "--pdk-root", kit_copy)
    if change is move_up:
        assert code == 0, output
        assert rules.read_table(tmp_path / "out.toml")["row"]["nwell.bottom"]["value"] == 1.755
    else:
        assert code == 1 and message in output
        assert not (tmp_path / "out.toml").exists()


@pytest.mark.parametrize("action", ["--write", "--check"])
@pytest.mark.parametrize("garble,message", [
    (lambda data: b"this is no GDS file\n" * 20, "is not a GDS file"),
    (lambda data: data[:len(data) // 2], "cannot read " + GDS + " as GDS"),
], ids=["text", "truncated"])
def test_garbled_gds_fails(kit_copy, tmp_path, action, garble, message):
    print(f"check: {action} on a garbled GDS stops with a clear message")
    path = kit_copy / GDS
    path.write_bytes(garble(path.read_bytes()))
    target = tmp_path / "out.toml" if action == "--write" else TABLE
    result = subprocess.run([sys.executable, "-m", "mufar.rules", action, str(target),
                             "--pdk-root", str(kit_copy)],
                            cwd=REPOSITORY, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert message in result.stdout + result.stderr
    assert "Traceback" not in result.stderr and "[GDSTK]" not in result.stderr
    assert not (tmp_path / "out.toml").exists()


def test_write_from_kit_copy_matches(kit_copy, tmp_path, capsys):
    print("check: the copied kit files alone give the committed table")
    code, output = run(capsys, "--write", tmp_path / "copy.toml", "--pdk-root", kit_copy)
    assert code == 0, output
    assert (tmp_path / "copy.toml").read_bytes() == TABLE.read_bytes()


# command line

@pytest.mark.parametrize("action", ["--write", "--check"])
def test_unknown_kit_fails(tmp_path, action):
    print(f"check: {action} with --kit nokit stops with a clear message")
    target = tmp_path / "nokit.toml" if action == "--write" else TABLE
    result = subprocess.run([sys.executable, "-m", "mufar.rules", action, str(target),
                             "--kit", "nokit", "--pdk-root", str(PDK_ROOT)],
                            cwd=REPOSITORY, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert f"no kit 'nokit' under {PDK_ROOT}" in result.stderr
    assert "Traceback" not in result.stderr
    assert not (tmp_path / "nokit.toml").exists()


# loader

def test_load_gives_every_key(tmp_path, monkeypatch):
    print("check: load() from another folder gives a float for every key the compiler reads")
    monkeypatch.chdir(tmp_path)
    table = rules.load()
    for key in (*rules.RULES, *rules.ROWS, *rules.RESPELLED):
        assert isinstance(table[key], float), key
    assert table["M1.b"] == 0.18 and table["site.height"] == 3.78
    assert table["rail.width"] == 0.44 and table["grid"] == 0.005
    assert table["nwell.bottom"] == 1.75
    assert table["M2.a"] == table["Mn.a"] == 0.2 and table["M2.b"] == table["Mn.b"] == 0.21


def test_load_raises_on_missing_key(tmp_path):
    print("check: load() names a key it does not have")
    with pytest.raises(KeyError, match="M9.z"):
        rules.load()["M9.z"]
    short = tmp_path / "short.toml"
    short.write_text(TABLE.read_text().replace('[rule."pSD.k"]', '[rule."pSD.zz"]'))
    with pytest.raises(KeyError, match="pSD.k"):
        rules.load(short)
    short.write_text(TABLE.read_text().replace('[row."nwell.bottom"]', '[row."nwell.zz"]'))
    with pytest.raises(KeyError, match="nwell.bottom"):
        rules.load(short)


def test_load_rejects_integer_value(tmp_path):
    print("check: load() refuses a value that is not a float")
    table = tmp_path / "integer.toml"
    table.write_text(edit_entry(TABLE.read_text(), "rule", "LU.b", "value", 20))
    with pytest.raises(ValueError, match="LU.b"):
        rules.load(table)


# LEF reader

def test_lef_reader_on_small_case():
    print("check: the LEF reader finds blocks, statements and layers of a hand-made LEF")
    lines = (CASES / "small.lef").read_text().splitlines()
    lef = rules.Lef(lines, "small.lef")
    assert [s.words[1] for s in lef.find(("LAYER Metal1",), "PITCH")] == ["0.42"]
    assert [s.words[1] for s in lef.find(("LAYER Metal1",), "WIDTH")] == ["0.16"]
    assert [s.line for s in lef.find(("VIA Via1_XX",), "RECT")] == [23]
    assert lef.find(("SITE CoreSite",), "SIZE")[0].words == ["SIZE", "0.48", "BY", "3.78"]
    rects = lef.find(("MACRO demo_inv", "PIN VDD", "PORT"), "RECT")
    assert [rules.rail_height(s, lef) for s in rects] == ["0.44", None]
    obstructions = lef.find(("MACRO demo_inv", "OBS"), "RECT")
    assert len(obstructions) == 2 and obstructions[0].line == obstructions[1].line
    assert len(lef.by_line[obstructions[0].line]) == 2
    assert {s.layer for s in obstructions} == {"Metal2"}


def test_lef_reader_refuses_broken_case():
    print("check: the LEF reader refuses an END that closes the wrong block")
    lines = (CASES / "broken.lef").read_text().splitlines()
    with pytest.raises(rules.RuleError, match="closes no open block"):
        rules.Lef(lines, "broken.lef")
    with pytest.raises(rules.RuleError, match="ends inside"):
        rules.Lef(lines[:3], "cut.lef")

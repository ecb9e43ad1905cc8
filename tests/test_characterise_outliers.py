"""Tests of the check for table entries far out of their neighbours."""

import json
from pathlib import Path

import numpy as np
import pytest

from mufar.characterise import outliers
from mufar.characterise.outliers import OutlierError

REPOSITORY = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "characterise"
FLOOR = 0.0005


def smooth(low=0.005, high=0.006):
    return np.linspace(low, high, 49).reshape(7, 7)


# the bound, both ways

@pytest.mark.parametrize("sign", [1, -1])
def test_spike_just_past_the_bound(sign):
    table = sign * np.full((7, 7), 0.005)
    print(f"check: an entry 3.01 times its neighbours' median ({sign * 0.005} pJ) is out, 2.99 times is not")
    table[3, 3] = sign * 0.005 * 3.01
    assert [(row, column) for row, column, *_ in outliers.outliers(table, FLOOR)] == [(3, 3)]
    table[3, 3] = sign * 0.005 * 2.99
    assert outliers.outliers(table, FLOOR) == []


@pytest.mark.parametrize("sign", [1, -1])
def test_dip_just_past_the_bound(sign):
    table = sign * np.full((7, 7), 0.005)
    print(f"check: an entry of the other sign, just over the median away twice, is out ({sign})")
    table[2, 5] = -sign * 0.005 * 1.01
    assert [(row, column) for row, column, *_ in outliers.outliers(table, FLOOR)] == [(2, 5)]
    table[2, 5] = -sign * 0.005 * 0.99
    assert outliers.outliers(table, FLOOR) == []


def test_floor_near_zero():
    table = np.zeros((7, 7))
    print(f"check: around zero the floor of {FLOOR} pJ holds, so 2.01 times it is out and 1.99 times is not")
    table[0, 0] = 2.01 * FLOOR
    assert len(outliers.outliers(table, FLOOR)) == 1
    table[0, 0] = 1.99 * FLOOR
    assert outliers.outliers(table, FLOOR) == []


@pytest.mark.parametrize("table", [smooth(), smooth(-0.001, -0.0035), smooth(-0.002, 0.002)],
                         ids=["positive", "negative", "through zero"])
def test_smooth_tables_pass(table):
    print("check: a smooth table passes, of either sign or through zero")
    assert outliers.outliers(table, FLOOR) == []


def test_two_neighbouring_spikes():
    table = np.full((7, 7), 0.005)
    table[0, 5], table[1, 5] = 0.3589, 0.3
    print("check: two spikes side by side are both out")
    assert sorted((row, column) for row, column, *_ in outliers.outliers(table, FLOOR)) == [(0, 5), (1, 5)]


def test_table_before_exact_edge_times_fails():
    case = json.loads((CASES / "rmux4_d2_fall_power_846c1d5.json").read_text())
    print(f"check: {case['place']} of the Liberty of 846c1d5 shows its 359 fJ entry")
    found = outliers.outliers(case["values"], FLOOR)
    assert (0, 5) in [(row, column) for row, column, *_ in found]


# garbled input

@pytest.mark.parametrize("table", [np.zeros((1, 7)), np.zeros(7), [[0.0, np.nan], [0.0, 0.0]]],
                         ids=["one row", "flat", "nan"])
def test_unusable_table_raises(table):
    print("check: a table without neighbours or with nan raises")
    with pytest.raises(OutlierError):
        outliers.outliers(table, FLOOR)


def test_liberty_without_tables_raises(tmp_path):
    path = tmp_path / "empty.lib"
    path.write_text("library (empty) {\n  cell (x) {\n    area : 1;\n  }\n}\n")
    print("check: a Liberty file with no delay, slew or energy table raises")
    with pytest.raises(OutlierError, match="holds no"):
        outliers.scan(path)
    assert outliers.main([str(path)]) == 2


def test_garbled_liberty_fails(tmp_path):
    path = tmp_path / "cut.lib"
    text = (REPOSITORY / "lib" / "mufar_typ_1p20V_25C.lib").read_text()
    path.write_text(text[: len(text) // 2])
    print("check: a Liberty file cut in half fails")
    assert outliers.main([str(path)]) == 2


# the committed files

@pytest.mark.parametrize("name", ["mufar_typ_1p20V_25C.lib", "mufar_slow_1p08V_125C.lib"])
def test_committed_liberty_has_no_outliers(name):
    corner = name.removeprefix("mufar_").removesuffix(".lib")
    steep = outliers.listed(REPOSITORY / "cells" / "functions.toml", corner)
    found, count, kept = outliers.scan(REPOSITORY / "lib" / name, steep)
    print(f"check: {name}: {count} tables, {len(found)} entries out of their neighbours, {len(kept)} listed as steep")
    for line in found + kept:
        print(f"  {line}")
    assert count >= 100
    assert found == []


# entries listed as steep

STEEP = """\
[cell_a]
inputs = ["A"]
[[cell_a.steep]]
corners = ["typ"]
place = "pin (Y) / timing () / related_pin A / cell_rise (delay)"
entry = [3, 3]
reason = "reproduced by a second run"
"""


def steep_liberty(tmp_path, spike):
    rows = ", ".join('"' + ", ".join(str(0.02 if (i, j) == (3, 3) else 0.005) if spike else "0.005"
                                     for j in range(7)) + '"' for i in range(7))
    text = ("library (mufar_typ) {\n  cell (cell_a) {\n    pin (Y) {\n      timing () {\n"
            "        related_pin : \"A\";\n        cell_rise (delay) {\n"
            f"          values ({rows});\n        }}\n      }}\n    }}\n  }}\n}}\n")
    path = tmp_path / "mufar_typ.lib"
    path.write_text(text)
    return path


def test_listed_entry_is_reported_apart(tmp_path, capsys):
    functions = tmp_path / "functions.toml"
    functions.write_text(STEEP)
    path = steep_liberty(tmp_path, spike=True)
    print("check: a listed entry that is out passes and is printed as steep")
    assert outliers.main([str(path)]) == 1
    assert outliers.main(["--functions", str(functions), str(path)]) == 0
    assert "listed as steep: cell (cell_a)" in capsys.readouterr().out


def test_listing_at_another_corner_does_not_apply(tmp_path):
    functions = tmp_path / "functions.toml"
    functions.write_text(STEEP.replace('corners = ["typ"]', 'corners = ["slow"]'))
    print("check: a listing for another corner leaves the entry out")
    assert outliers.main(["--functions", str(functions), str(steep_liberty(tmp_path, spike=True))]) == 1


def test_other_entry_still_fails(tmp_path):
    functions = tmp_path / "functions.toml"
    functions.write_text(STEEP.replace("entry = [3, 3]", "entry = [3, 4]"))
    print("check: a listing of the neighbouring entry does not cover the spike, and is stale")
    found, _, kept = outliers.scan(steep_liberty(tmp_path, spike=True), outliers.listed(functions, "typ"))
    assert kept == []
    assert any("[3][3] = 0.02" in line for line in found)
    assert any("[3][4] is listed as steep" in line for line in found)


def test_stale_listing_fails(tmp_path):
    functions = tmp_path / "functions.toml"
    functions.write_text(STEEP)
    print("check: a listed entry back within its bound fails as a stale listing")
    assert outliers.main(["--functions", str(functions), str(steep_liberty(tmp_path, spike=False))]) == 1


@pytest.mark.parametrize("garble", ["entry = [3]", "entry = [3.0, 3]", 'reason = " "', "", "[[["])
def test_garbled_listing_fails(tmp_path, garble):
    functions = tmp_path / "functions.toml"
    text = STEEP
    for line in ("entry = [3, 3]", 'reason = "reproduced by a second run"'):
        if garble.split(" ")[0] in line or garble in ("", "[[["):
            text = text.replace(line, garble)
    functions.write_text(text)
    print(f"check: a steep listing with {garble!r} fails to read")
    assert outliers.main(["--functions", str(functions), str(steep_liberty(tmp_path, spike=True))]) == 2


@pytest.mark.parametrize("line, garble", [
    ('reason = "reproduced by a second run"', "reason = 3"),
    ('corners = ["typ"]', 'corners = "typ"'),
    ("entry = [3, 3]", "entry = [true, 3]"),
])
def test_listing_of_the_wrong_type_fails(tmp_path, line, garble):
    functions = tmp_path / "functions.toml"
    functions.write_text(STEEP.replace(line, garble))
    print(f"check: a steep listing with {garble!r} fails with a message, not a crash")
    assert outliers.main(["--functions", str(functions), str(steep_liberty(tmp_path, spike=True))]) == 2


def test_missing_functions_fails(tmp_path):
    print("check: a missing functions file fails, and so does --functions without a path")
    assert outliers.main(["--functions", str(tmp_path / "none.toml"), str(steep_liberty(tmp_path, True))]) == 2
    assert outliers.main(["--functions"]) == 2

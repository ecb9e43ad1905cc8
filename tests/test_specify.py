"""Specify block writer tests."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from mufar import specify
from mufar.specify import DELAY_ENTRY

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
KIT_LIB = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
BENCHES = Path(__file__).parent / "cases" / "verilog"

HEADER = """library (toy) {
  time_unit : "1ns";
  lu_table_template (delay_3x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 0.5");
    index_2 ("0.001, 0.02, 0.05, 0.1");
  }
"""

TRI = """`timescale 1ns / 1ps

module mufar_tri_1 (A, EN, Z);
  input A, EN;
  output Z;
  assign Z = EN ? A : 1'bz;
endmodule
"""


def table(kind, value):
    # a 3x4 table whose entry at DELAY_ENTRY is value and every other entry differs from it
    rows = ", ".join(
        '"' + ", ".join(f"{value + (i - DELAY_ENTRY[0]) / 10 + (j - DELAY_ENTRY[1]) / 100:.4f}"
                        for j in range(4)) + '"' for i in range(3))
    return (f"{kind} (delay_3x4) {{ index_1 (\"0.01, 0.1, 0.5\"); "
            f"index_2 (\"0.001, 0.02, 0.05, 0.1\"); values ({rows}); }}\n")


def timing(related, rise, fall, kind="combinational", when=None):
    condition = f'when : "{when}";' if when else ""
    return (f'timing () {{ related_pin : "{related}"; timing_type : {kind}; {condition}\n'
            + table("cell_rise", rise) + table("cell_fall", fall) + "}\n")


def liberty(tmp_path, cells, name="toy.lib"):
    # cells: {cell: {output: [timing texts]}}
    text = HEADER
    for cell, outputs in cells.items():
        text += f"cell ({cell}) {{\n"
        for output, timings in outputs.items():
            text += f'pin ({output}) {{ direction : "output";\n' + "".join(timings) + "}\n"
        text += "}\n"
    path = tmp_path / name
    path.write_text(text + "}\n")
    return path


def block(tmp_path, lib_path, verilog=TRI, name="mufar_tri_1.v"):
    model = tmp_path / name
    model.write_text(verilog)
    specify.run(lib_path, [model])
    text = model.read_text()
    print(text)
    return [line.strip() for line in text.splitlines() if "=>" in line]


@pytest.fixture(scope="module")
def kit():
    return specify.read_liberty(KIT_LIB)


def kit_entries(kit, cell, related, output):
    plain = [t for t in kit.cell(cell).outputs[output] if t.related_pin == related and t.when is None]
    assert len(plain) == 1
    return [float(plain[0].tables[kind].values[DELAY_ENTRY]) for kind in ("cell_rise", "cell_fall")]


def test_delay_entry_is_kit_transition_and_load(kit):
    rise = kit.cell("sg13g2_nand2_1").outputs["Y"][0].tables["cell_rise"]
    print("entry", DELAY_ENTRY, rise.index_1[DELAY_ENTRY[0]], rise.index_2[DELAY_ENTRY[1]])
    assert rise.values.shape == (7, 7)
    assert (rise.index_1[DELAY_ENTRY[0]], rise.index_2[DELAY_ENTRY[1]]) == (0.0966, 0.0234)


@pytest.mark.parametrize("cell, expected", [
    ("sg13g2_nand2_1", (0.129513, 0.165599)),   # copied from the kit file, cell_rise / cell_fall
    ("sg13g2_xnor2_1", (0.218583, 0.180533)),   # the group without when, not "B" (fall 0.203694)
])
def test_kit_delays(kit, cell, expected):
    paths = {(pin, output): values for pin, output, values in specify.arcs(kit, cell)}
    print(cell, paths)
    assert list(paths[("A", "Y")]) == kit_entries(kit, cell, "A", "Y") == list(expected)
    line = specify.specify_lines(KIT_LIB, [("A", "Y", paths[("A", "Y")])])[2].strip()
    assert line == f"(A => Y) = ({expected[0]:.4g}, {expected[1]:.4g});"


def test_rise_is_cell_rise(tmp_path):
    lib = liberty(tmp_path, {"mufar_tri_1": {"Z": [timing("A", 0.3, 0.7)]}})
    assert block(tmp_path, lib) == ["(A => Z) = (0.3, 0.7);"]


@pytest.mark.parametrize("combinational, first", [(False, "(0.25, 0.26,"), (True, "(0.45, 0.46,")])
def test_three_state(tmp_path, combinational, first):
    arcs = [timing("A", 0.3, 0.7), timing("EN", 0.25, 0.26, "three_state_enable"),
            timing("EN", 0.35, 0.36, "three_state_disable")]
    if combinational:
        arcs.append(timing("EN", 0.45, 0.46))
    lib = liberty(tmp_path, {"mufar_tri_1": {"Z": arcs}})
    # (t01, t10, t0z, tz1, t1z, tz0); disable rise is 0->Z, disable fall is 1->Z
    assert block(tmp_path, lib)[1] == f"(EN => Z) = {first} 0.35, 0.25, 0.36, 0.26);"


def test_three_state_needs_both_arcs(tmp_path):
    lib = liberty(tmp_path, {"mufar_tri_1": {"Z": [timing("EN", 0.25, 0.26, "three_state_enable")]}})
    with pytest.raises(specify.SpecifyError, match="without three_state_disable"):
        block(tmp_path, lib)


@pytest.mark.parametrize("order", [(0.3, 0.5), (0.5, 0.3)])
def test_worst_when(tmp_path, order):
    arcs = [timing("A", value, 1 - value, when=when) for value, when in zip(order, ("EN", "!EN"))]
    lib = liberty(tmp_path, {"mufar_tri_1": {"Z": arcs}})
    assert block(tmp_path, lib) == ["(A => Z) = (0.5, 0.7);"]
    lib = liberty(tmp_path, {"mufar_tri_1": {"Z": arcs + [timing("A", 0.2, 0.2)]}})
    assert block(tmp_path, lib) == ["(A => Z) = (0.2, 0.2);"]


def test_two_plain_groups_on_one_arc(tmp_path):
    lib = liberty(tmp_path, {"mufar_tri_1": {"Z": [timing("A", 0.3, 0.7), timing("A", 0.5, 0.6)]}})
    with pytest.raises(specify.SpecifyError, match="2 combinational timing groups without when"):
        block(tmp_path, lib)


def test_idempotent_and_check(tmp_path, capsys):
    lib = liberty(tmp_path, {"mufar_tri_1": {"Z": [timing("A", 0.3, 0.7)]}})
    model = tmp_path / "mufar_tri_1.v"
    model.write_text(TRI)
    assert specify.main(["--check", str(lib), str(model)]) == 1
    assert model.read_text() == TRI
    assert specify.main([str(lib), str(model)]) == 0
    once = model.read_text()
    assert specify.main([str(lib), str(model)]) == 0
    assert model.read_text() == once
    assert specify.main(["--check", str(lib), str(model)]) == 0
    assert once.count("specify block generated by mufar.specify from toy.lib") == 1
    assert once.index("endspecify") < once.index("end of generated") < once.index("endmodule")

    lib = liberty(tmp_path, {"mufar_tri_1": {"Z": [timing("A", 0.3, 0.8)]}})
    assert specify.main(["--check", str(lib), str(model)]) == 1
    assert f"{model} would change" in capsys.readouterr().err
    assert specify.main([str(lib), str(model)]) == 0
    assert "(A => Z) = (0.3, 0.8);" in model.read_text() and "0.7" not in model.read_text()


@pytest.mark.parametrize("keep", ["begin", "end"])
def test_one_marker_is_an_error(tmp_path, keep):
    lib = liberty(tmp_path, {"mufar_tri_1": {"Z": [timing("A", 0.3, 0.7)]}})
    block(tmp_path, lib)
    model = tmp_path / "mufar_tri_1.v"
    drop = "end of generated" if keep == "begin" else "specify block generated"
    model.write_text("".join(line for line in model.read_text().splitlines(True) if drop not in line))
    with pytest.raises(specify.SpecifyError, match="1 begin and 0 end|0 begin and 1 end"):
        specify.run(lib, [model])
    assert specify.main(["--check", str(lib), str(model)]) == 2


def test_hand_written_specify_is_an_error(tmp_path):
    lib = liberty(tmp_path, {"mufar_tri_1": {"Z": [timing("A", 0.3, 0.7)]}})
    verilog = TRI.replace("endmodule", "  specify\n    (A => Z) = 1;\n  endspecify\nendmodule")
    with pytest.raises(specify.SpecifyError, match="outside the markers"):
        block(tmp_path, lib, verilog)


def test_liberty_pin_missing_from_module(tmp_path):
    lib = liberty(tmp_path, {"mufar_tri_1": {"Z": [timing("B", 0.3, 0.7)]}})
    with pytest.raises(specify.SpecifyError, match="arc B -> Z .* does not match the ports"):
        block(tmp_path, lib)


def test_module_missing_from_liberty(tmp_path, capsys):
    lib = liberty(tmp_path, {"mufar_other_1": {"Z": [timing("A", 0.3, 0.7)]}})
    model = tmp_path / "mufar_tri_1.v"
    model.write_text(TRI)
    assert specify.main([str(lib), str(model)]) == 2
    assert "has no cell mufar_tri_1" in capsys.readouterr().err
    assert model.read_text() == TRI


GOOD = {"mufar_tri_1": {"Z": [timing("A", 0.3, 0.7)]}}


@pytest.mark.parametrize("old, new, message", [
    ("}\n}\n", "}\n", "unbalanced braces"),                        # a group left open
    ("}\n}\n", "}\n}\n}\n", "unbalanced braces"),                  # one brace too many
    ('"0.2900, 0.3000, 0.3100, 0.3200", ', "", "2 rows of values for 3"),
    ("0.3000, 0.3100, 0.3200", "0.3000, 0.3100", "has 3 entries for 4"),
    ("0.3000,", "0.3x00,", "'0.3x00' is not a number"),
    ("0.3000,", "nan,", "'nan' is not a number"),
    ('"0.001, 0.02, 0.05, 0.1"); values', '"0.001, 0.02, 0.05"); values', "has 4 entries for 3"),
    ("variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;",
     "variable_1 : total_output_net_capacitance;\n    variable_2 : input_net_transition;",
     "template variables total_output_net_capacitance, input_net_transition"),
    ("cell_rise (delay_3x4)", "cell_rise (delay_7x7)", "undefined lu_table_template"),
    ("cell (mufar_tri_1)", "cell (mufar_other_1)", "has no cell mufar_tri_1"),
])
def test_garbled_liberty(tmp_path, old, new, message):
    lib = liberty(tmp_path, GOOD)
    text = lib.read_text()
    assert old in text
    head, _, tail = text.rpartition(old)
    lib.write_text(head + new + tail)
    model = tmp_path / "mufar_tri_1.v"
    model.write_text(TRI)
    with pytest.raises(specify.SpecifyError, match=message) as error:
        specify.run(lib, [model])
    print(error.value)
    assert model.read_text() == TRI


@pytest.mark.parametrize("names", ["mufar_tri_1, mufar_other_1", ""], ids=["two", "none"])
def test_cell_needs_one_name(tmp_path, names):
    lib = liberty(tmp_path, {names: GOOD["mufar_tri_1"]})
    with pytest.raises(specify.LibertyError, match="a cell group needs one name"):
        specify.read_liberty(lib)


def test_empty_liberty(tmp_path):
    lib = tmp_path / "empty.lib"
    for text in ("", "library (empty) {\n}\n"):
        lib.write_text(text)
        with pytest.raises(specify.LibertyError, match="no library group|no cells"):
            specify.read_liberty(lib)


@pytest.mark.parametrize("cell", ["mufar_fa28_1", "mufar_rmux4_1"])
def test_written_models_compile_and_pass_benches(tmp_path, cell):
    # -gspecify: without it iverilog skips the specify paths and would pass any block
    if cell == "mufar_fa28_1":
        outputs = {out: [timing(pin, 0.3, 0.4) for pin in ("A", "B", "CI")] for out in ("S", "CO")}
    else:
        outputs = {"Z": [timing(f"D{k}", 0.3, 0.4) for k in range(4)]
                   + [timing(f"S{k}", 0.3, 0.4, kind) for k in range(4)
                      for kind in ("combinational", "three_state_enable", "three_state_disable")]}
    lib = liberty(tmp_path, {cell: outputs})
    lines = block(tmp_path, lib, (ROOT / "cells" / f"{cell}.v").read_text(), f"{cell}.v")
    assert len(lines) == (6 if cell == "mufar_fa28_1" else 8)
    program = tmp_path / f"{cell}.vvp"
    subprocess.run([shutil.which("iverilog"), "-g2012", "-gspecify", "-o", str(program),
                    str(tmp_path / f"{cell}.v"), str(BENCHES / f"tb_{cell}.v")],
                   check=True, capture_output=True, text=True)
    result = subprocess.run([shutil.which("vvp"), "-n", str(program)], check=True,
                            capture_output=True, text=True)
    print(result.stdout.splitlines()[-1])
    assert "errors 0" in result.stdout


def test_committed_models_follow_the_typical_liberty():
    liberty = ROOT / "lib" / "mufar_typ_1p20V_25C.lib"
    models = [ROOT / "cells" / "mufar_fa28_1.v", ROOT / "cells" / "mufar_rmux4_1.v"]
    print(f"checking {len(models)} committed models against {liberty.name}")
    assert specify.run(liberty, models, check=True) == []

    # each delay is the entry at the second input slew and the second load
    library = specify.read_liberty(liberty)
    timing = next(item for item in library.cell("mufar_fa28_1").outputs["CO"] if item.related_pin == "CI")
    rise = timing.tables["cell_rise"]
    assert rise.index_1[DELAY_ENTRY[0]] == pytest.approx(0.0966)
    assert rise.index_2[DELAY_ENTRY[1]] == pytest.approx(0.0234)
    written = f"(CI => CO) = ({specify.delay_text(rise.values[DELAY_ENTRY])}, "
    assert written in models[0].read_text()

"""Block figures check tests."""

import re
from pathlib import Path

import pytest

from mufar import blockfigures, specify

CASES = Path(__file__).parent / "cases" / "blockfigures"
FIGURES = CASES / "figures_typ_1p20V_25C.txt"
DUMP = CASES / "tiny.dump"
LEF = CASES / "tiny.lef"
LIB = CASES / "tiny.lib"
CARRY_PS = 421.0

# report columns by position, as OpenSTA prints them with -digits 4
COLUMNS = {"cap": slice(0, 9), "slew": slice(9, 19), "delay": slice(19, 29)}


def run(capsys, figures=FIGURES, dump=DUMP, lef=LEF, lib=LIB):
    code = blockfigures.main([str(figures), "--dump", str(dump), "--lef", str(lef), "--lib", str(lib)])
    return code, capsys.readouterr().out


def written(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def edited(text, pin, column, value):
    lines = text.splitlines(keepends=True)
    found = [index for index, line in enumerate(lines) if f" {pin} (" in line]
    assert len(found) == 1
    line = lines[found[0]]
    where = COLUMNS[column]
    lines[found[0]] = line[:where.start] + f"{value:.4f}".rjust(where.stop - where.start) + line[where.stop:]
    return "".join(lines)


def with_delay(pin, delay, text=None):
    # Set one line's delay and move carry_ps by as much.
    text = text or FIGURES.read_text()
    old = float(next(line for line in text.splitlines() if f" {pin} (" in line)[COLUMNS["delay"]])
    text = edited(text, pin, "delay", delay)
    return text.replace(f"carry_ps = {CARRY_PS}", f"carry_ps = {CARRY_PS + 1000 * (delay - old):.1f}")


def run_figures(tmp_path, capsys, text, **files):
    return run(capsys, figures=written(tmp_path, FIGURES.name, text), **files)


def tiny_table(related, when=None, kind="cell_rise"):
    library = specify.read_liberty(LIB)
    found = [timing for timing in library.cells["tiny_sel2_1"].outputs["Y"]
             if timing.related_pin == related and timing.when == when
             and timing.timing_type == "combinational"]
    assert len(found) == 1
    return found[0].tables[kind]


# interpolation

@pytest.mark.parametrize("label, related, when, slew, load, expected", [
    ("A inside", "A", None, 0.2, 0.025, 0.2025),
    ("B when E inside, load-first template", "B", "E", 0.15, 0.02, 0.1525),
    ("A above the grid", "A", None, 0.5, 0.05, 0.46),
    ("A below the grid", "A", None, 0.05, 0.005, 0.06625),
    ("B when E above the grid, load-first template", "B", "E", 0.5, 0.05, 0.48),
])
def test_interpolation(label, related, when, slew, load, expected):
    value = blockfigures.interpolate(tiny_table(related, when), slew, load, "tiny.lib")
    print(f"check: {label}, {slew} ns and {load} pF give {value:.5f} ns, expected {expected} ns")
    assert value == pytest.approx(expected, abs=1e-9)


def test_clean_figures_pass(capsys):
    code, out = run(capsys)
    print(f"check: the tiny block's figures agree\n{out}")
    assert code == 0
    assert "2 instances, 1 fill left out" in out
    assert "cell_rise 202.5 ps, report 202.5 ps" in out
    assert "blockfigures: all 6 comparisons agree" in out


# stage delays

@pytest.mark.parametrize("label, delay, passes", [
    ("2.1 % slow", 0.2068, False),
    ("1.9 % slow", 0.2063, True),
    ("2.1 % fast", 0.1982, False),
    ("1.9 % fast", 0.1987, True),
    ("doubled", 0.4050, False),
])
def test_stage_limit(tmp_path, capsys, label, delay, passes):
    code, out = run_figures(tmp_path, capsys, with_delay("sel_0/Y", delay))
    verdict = "passes" if passes else "fails"
    print(f"check: sel_0 reported {label} against its 202.5 ps table, {verdict}\n{out}")
    assert code == (0 if passes else 1)
    assert ("FAIL  stage sel_0" in out) != passes


@pytest.mark.parametrize("label, delay, passes", [
    ("1.1 ps slow", 0.0483, False),
    ("0.9 ps slow", 0.0481, True),
    ("1.1 ps fast", 0.0461, False),
    ("0.9 ps fast", 0.0463, True),
])
def test_stage_floor(tmp_path, capsys, label, delay, passes):
    # 0.02 ns and 0.002 pF extrapolate to 47.2 ps, where 2 % is below the 1 ps floor.
    text = edited(edited(FIGURES.read_text(), "sel_0/A", "slew", 0.02), "sel_0/Y", "cap", 0.002)
    code, out = run_figures(tmp_path, capsys, with_delay("sel_0/Y", delay, text))
    verdict = "passes" if passes else "fails"
    print(f"check: sel_0 reported {label} against its 47.2 ps table, {verdict}\n{out}")
    assert "cell_rise 47.2 ps" in out and "limit 1.0 ps" in out
    assert code == (0 if passes else 1)


def test_rise_with_fall_delay_fails(tmp_path, capsys):
    code, out = run_figures(tmp_path, capsys, with_delay("sel_0/Y", 0.1625))
    print(f"check: a rising sel_0/Y with the cell_fall delay 162.5 ps fails\n{out}")
    assert code == 1 and "FAIL  stage sel_0 (tiny_sel2_1) A ^ -> Y ^" in out


def test_swapped_output_edge_fails(tmp_path, capsys):
    text = with_delay("sel_0/Y", 0.1625).replace("^ sel_0/Y", "v sel_0/Y")
    code, out = run_figures(tmp_path, capsys, text)
    print(f"check: a falling sel_0/Y after a rising A on a positive-unate arc fails\n{out}")
    assert code == 1 and "no data arc for a rising input and falling output" in out


def swapped_when_arcs(text):
    groups = re.findall(r"      timing \(\) \{\n.*?\n      \}\n", text, re.S)
    fast = [group for group in groups if 'when : "E";' in group]
    slow = [group for group in groups if 'when : "!E";' in group]
    assert len(fast) == 1 and len(slow) == 1
    return text.replace(fast[0], "FAST").replace(slow[0], fast[0]).replace("FAST", slow[0])


@pytest.mark.parametrize("order", ["slower arc last", "slower arc first"])
@pytest.mark.parametrize("path_type, delay, passes", [
    ("max", 0.1850, True), ("max", 0.1525, False), ("min", 0.1525, True), ("min", 0.1850, False),
])
def test_arc_pick(tmp_path, capsys, order, path_type, delay, passes):
    text = LIB.read_text()
    if order == "slower arc first":
        text = swapped_when_arcs(text)
        assert text.index('when : "!E"') < text.index('when : "E"')
    lib = written(tmp_path, "tiny.lib", text)
    figures = with_delay("sel_1/Y", delay).replace("Path Type: max", f"Path Type: {path_type}")
    code, out = run_figures(tmp_path, capsys, figures, lib=lib)
    print(f"check: {order}, {path_type} path, B -> Y reported {1000 * delay:.1f} ps "
          f"{'passes' if passes else 'fails'}, the three-state arc on B left out\n{out}")
    expected = ("cell_rise 185.0 ps", "when !E, the greatest") if path_type == "max" else \
        ("cell_rise 152.5 ps", "when E, the least")
    assert all(text in out for text in expected)
    assert code == (0 if passes else 1)


# areas and carry sum

@pytest.mark.parametrize("key, value, passes", [
    ("cell_area_um2", "10.02", False),
    ("cell_area_um2", "9.98", False),
    ("cell_area_um2", "10.005", True),
    ("cell_area_um2", "9.995", True),
    ("core_area_um2", "200.02", False),
    ("core_area_um2", "199.995", True),
    ("utilisation_pct", "5.02", False),
    ("utilisation_pct", "4.995", True),
    ("carry_ps", "421.6", False),
    ("carry_ps", "420.4", False),
    ("carry_ps", "421.4", True),
    ("carry_ps", "420.6", True),
])
def test_figure_limits(tmp_path, capsys, key, value, passes):
    text, count = re.subn(rf"^{key} = .*$", f"{key} = {value}", FIGURES.read_text(), flags=re.M)
    assert count == 1
    code, out = run_figures(tmp_path, capsys, text)
    print(f"check: {key} = {value} {'passes' if passes else 'fails'}\n{out}")
    assert code == (0 if passes else 1)


def test_master_missing_from_lef(tmp_path, capsys):
    text = DUMP.read_text().replace("end 3 0", "inst nand_0 tiny_nand2_1 6 0 8 2\nend 4 0")
    code, out = run(capsys, dump=written(tmp_path, "tiny.dump", text))
    print(f"check: an instance of a master in no LEF fails\n{out}")
    assert code == 1 and "FAIL  master tiny_nand2_1 of instance nand_0 is in none of the LEF files" in out


# bad inputs

def without(pattern):
    text, count = re.subn(pattern, "", FIGURES.read_text(), flags=re.M)
    assert count
    return text


def replaced(old, new):
    text = FIGURES.read_text()
    assert old in text
    return text.replace(old, new)


@pytest.mark.parametrize("label, text, message", [
    ("missing key", lambda: without(r"^utilisation_pct = .*\n"), "no utilisation_pct line"),
    ("repeated key", lambda: replaced("carry_ps", "core_area_um2 = 200.00\ncarry_ps"), "appears twice"),
    ("garbled line", lambda: replaced("cell_area_um2 = 10.00", "cell_area_um2 = 10.00 um2"),
     "not a name = value line"),
    ("value not a number", lambda: replaced("cell_area_um2 = 10.00", "cell_area_um2 = ten"),
     "is not a number"),
    ("unknown key", lambda: replaced("carry_ps", "fmax_mhz = 500\ncarry_ps"), "not a name = value line"),
    ("no report", lambda: FIGURES.read_text().split("Startpoint")[0], "no path report"),
    ("no stages", lambda: without(r"^.* sel_\d/\w+ \(tiny_sel2_1\)\n"), "has no cell stage"),
    ("no input pin lines", lambda: without(r"^.* sel_0/A \(tiny_sel2_1\)\n"),
     "sel_0/Y (tiny_sel2_1) is not an input pin line"),
    ("unparsed line", lambda: replaced("   0.0040", "   garbage\n   0.0040"),
     "16: report line does not parse"),
    ("value off its column", lambda: replaced("    0.1000    0.0005", "   0.1000     0.0005"),
     "a value stands in no report column"),
    ("no arrival line", lambda: without(r"^.*\d   data arrival time\n"), "report line does not parse"),
    ("no Cap column", lambda: replaced("      Cap      Slew", "               Slew"), "no Cap column"),
    ("cell not in the Liberty", lambda: FIGURES.read_text().replace("(tiny_sel2_1)", "(tiny_mux2_1)"),
     "cell tiny_mux2_1 is in none of the Liberty files"),
    ("arc not in the Liberty", lambda: replaced("sel_1/B", "sel_1/C"), "arc C -> Y is not in the Liberty"),
    ("three-state arc only", lambda: replaced("sel_1/B", "sel_1/E"), "no data arc"),
    ("other corner", lambda: replaced("corner = typ_1p20V_25C", "corner = slow_1p08V_125C"),
     "is not of corner slow_1p08V_125C"),
])
def test_bad_figures_fail(tmp_path, capsys, label, text, message):
    code, out = run_figures(tmp_path, capsys, text())
    print(f"check: figures with {label} fail\n{out}")
    assert code == 1 and out.startswith("FAIL  ") and message in out
    assert len(out.splitlines()) == 1


@pytest.mark.parametrize("file", ["figures", "dump", "lef", "lib"])
def test_missing_file_fails(tmp_path, capsys, file):
    code, out = run(capsys, **{file: tmp_path / "none"})
    print(f"check: a missing {file} file fails\n{out}")
    assert code == 1 and out.startswith("FAIL  ") and "not found" in out


def test_dump_without_core_fails(tmp_path, capsys):
    text = DUMP.read_text().replace("core 0 0 20 10\n", "")
    code, out = run(capsys, dump=written(tmp_path, "tiny.dump", text))
    print(f"check: a dump without its core line fails\n{out}")
    assert code == 1 and "no core line" in out

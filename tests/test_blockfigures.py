"""Block figures check tests."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from mufar import blockfigures, specify

CASES = Path(__file__).parent / "cases" / "blockfigures"
FIGURES = CASES / "figures_typ_1p20V_25C.txt"
DUMP = CASES / "tiny.dump"
LEF = CASES / "tiny.lef"
LIB = CASES / "tiny.lib"
ARRIVAL_PS = 421.0

# report columns by position, as OpenSTA prints them with -digits 4
COLUMNS = {"cap": slice(0, 9), "slew": slice(9, 19), "delay": slice(19, 29)}


def run(capsys, figures=FIGURES, dump=DUMP, lef=LEF, lib=LIB, extra=()):
    code = blockfigures.main([str(figures), "--dump", str(dump), "--lef", str(lef), "--lib", str(lib),
                              *map(str, extra)])
    return code, capsys.readouterr().out


def written(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def section(text, edge):
    # Span of one edge's report in a figures text.
    start = text.index(f"edge = {edge}\n")
    end = text.find("edge = ", start + 1)
    return start, len(text) if end < 0 else end


def edited(text, pin, column, value, edge="rise"):
    start, end = section(text, edge)
    lines = text[start:end].splitlines(keepends=True)
    found = [index for index, line in enumerate(lines) if re.search(rf" {re.escape(pin)} \([^()\s]+\)$", line)]
    assert len(found) == 1
    line = lines[found[0]]
    where = COLUMNS[column]
    lines[found[0]] = line[:where.start] + f"{value:.4f}".rjust(where.stop - where.start) + line[where.stop:]
    return text[:start] + "".join(lines) + text[end:]


def with_arrival(text):
    # Set arrival_ps to the greater of the edge reports' sums.
    lines = text.splitlines()
    first = next(number for number, line in enumerate(lines, 1) if line.startswith("edge = "))
    reports = blockfigures.read_reports(Path("edited"), lines, first)
    arrival = max(report.sum_ps() for report in reports.values() if report)
    return re.sub(r"^arrival_ps = .*$", f"arrival_ps = {arrival:.1f}", text, count=1, flags=re.M)


def with_delay(pin, delay, text=None, edge="rise"):
    # Set one line's delay and arrival_ps to match.
    return with_arrival(edited(text or FIGURES.read_text(), pin, "delay", delay, edge))


def run_figures(tmp_path, capsys, text, **files):
    return run(capsys, figures=written(tmp_path, FIGURES.name, text), **files)


def carry_line(out):
    lines = [line for line in out.splitlines() if line.startswith("carry = ")]
    assert len(lines) == 1
    return lines[0]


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
    assert "cell_rise 202.5 ps, report 202.5 ps" in out and "cell_fall 162.5 ps, report 162.5 ps" in out
    assert carry_line(out).startswith("carry = 421.0 ps: the greater of rise 421.0 ps, fall 347.3 ps")
    assert "blockfigures: all 8 comparisons agree" in out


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
    figures = with_delay("sel_1/Y", delay).replace("Path Type: max", f"Path Type: {path_type}", 1)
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
    ("arrival_ps", "421.6", False),
    ("arrival_ps", "420.4", False),
    ("arrival_ps", "421.4", True),
    ("arrival_ps", "420.6", True),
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
    ("repeated key", lambda: replaced("arrival_ps", "core_area_um2 = 200.00\narrival_ps"), "appears twice"),
    ("garbled line", lambda: replaced("cell_area_um2 = 10.00", "cell_area_um2 = 10.00 um2"),
     "not a name = value line"),
    ("value not a number", lambda: replaced("cell_area_um2 = 10.00", "cell_area_um2 = ten"),
     "is not a number"),
    ("unknown key", lambda: replaced("arrival_ps", "fmax_mhz = 500\narrival_ps"), "not a name = value line"),
    ("old carry key", lambda: replaced("arrival_ps", "carry_ps"), "not a name = value line"),
    ("arrival not a number", lambda: replaced("arrival_ps = 421.0", "arrival_ps = open"), "is not a number"),
    ("no report", lambda: FIGURES.read_text().split("edge = rise")[0], "no path report"),
    ("no fall report", lambda: FIGURES.read_text().split("edge = fall")[0], "edges rise, not rise then fall"),
    ("edges swapped", lambda: replaced("edge = rise", "edge = x").replace("edge = fall", "edge = rise")
     .replace("edge = x", "edge = fall"), "edges fall, rise, not rise then fall"),
    ("unknown edge", lambda: replaced("edge = fall", "edge = both"), "edges rise, both"),
    ("repeated edge", lambda: FIGURES.read_text() + "edge = fall\nNo paths found.\n", "edges rise, fall, fall"),
    ("empty report", lambda: FIGURES.read_text().split("edge = fall")[0] + "edge = fall\n", "fall report is empty"),
    ("line after no path", lambda: FIGURES.read_text().split("edge = fall")[0]
     + "edge = fall\nNo paths found.\n   0.1000   co (out)\n", "report line after 'No paths found.'"),
    ("rise report ending falling", lambda: replaced("^ co (out)", "v co (out)"),
     "the rise report does not end with a rising co"),
    ("ports differ", lambda: FIGURES.read_text().replace("Startpoint: ci", "Startpoint: x", 1)
     .replace("ci (in)", "x (in)", 1), "the rise and fall reports run between different ports"),
    ("no stages", lambda: without(r"^.* sel_\d/\w+ \(tiny_sel2_1\)\n"), "has no cell stage"),
    ("no input pin lines", lambda: without(r"^.* sel_0/A \(tiny_sel2_1\)\n"),
     "sel_0/Y (tiny_sel2_1) is not an input pin line"),
    ("unparsed line", lambda: replaced("   0.0040", "   garbage\n   0.0040"),
     "17: report line does not parse"),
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


# OpenSTA's arrival and the carry, the greater edge in both orders

@pytest.mark.parametrize("label, fall_in_ps, arrival, passes, carry", [
    ("rise greater, arrival of the rise", 30.0, "421.0", True, "421.0"),
    ("rise greater, arrival of the fall", 30.0, "347.3", False, None),
    ("fall greater, arrival of the fall", 150.0, "467.3", True, "467.3"),
    ("fall greater, arrival of the rise", 150.0, "421.0", False, None),
])
def test_greater_edge(tmp_path, capsys, label, fall_in_ps, arrival, passes, carry):
    text = edited(FIGURES.read_text(), "ci", "delay", fall_in_ps / 1000, "fall")
    text = re.sub(r"^arrival_ps = .*$", f"arrival_ps = {arrival}", text, flags=re.M)
    code, out = run_figures(tmp_path, capsys, text)
    print(f"check: {label}, {'passes' if passes else 'fails'}\n{out}")
    assert code == (0 if passes else 1)
    if passes:
        assert carry_line(out).startswith(f"carry = {carry} ps: the greater of")
    else:
        assert "FAIL  arrival" in out and "carry = " not in out


def test_arrival_none_with_reports_fails(tmp_path, capsys):
    code, out = run_figures(tmp_path, capsys, FIGURES.read_text().replace("arrival_ps = 421.0", "arrival_ps = none"))
    print(f"check: no worst path with both edge reports fails\n{out}")
    assert code == 1 and "FAIL  arrival: OpenSTA found no worst path" in out


def test_dropped_edge_without_gap_fails(tmp_path, capsys):
    text = FIGURES.read_text().split("edge = fall")[0] + "edge = fall\nNo paths found.\n"
    code, out = run_figures(tmp_path, capsys, text)
    print(f"check: no fall path although every stage has both arcs fails\n{out}")
    assert code == 1 and "FAIL  OpenSTA found no fall path" in out and "carry = " not in out


# carry chain cases, written by chain.py through block/figures.tcl

CHAIN = ["--chain", "add_0", "add_1", "add_2"]
CHAIN_DUMP = CASES / "chain.dump"
CHAIN_LEF = CASES / "chain.lef"
VALUES = CASES / "values.csv"
LIMITS = CASES / "limits.toml"
BENCH = ["--bench-carry", "tiny_fx_1=fx.carry_ps"]


def run_chain(capsys, variant="full", figures=None, lib=None, extra=CHAIN):
    return run(capsys, figures=figures or CASES / f"chain_{variant}.txt", dump=CHAIN_DUMP, lef=CHAIN_LEF,
               lib=lib or CASES / f"chain_{variant}.lib", extra=extra)


def test_chain_full(capsys):
    code, out = run_chain(capsys)
    print(f"check: the complete chain gives the greater edge as its carry\n{out}")
    assert code == 0
    assert "ok    rise path ci -> co runs CI -> CO through add_0, add_1, add_2" in out
    assert "ok    fall path ci -> co runs CI -> CO through add_0, add_1, add_2" in out
    assert carry_line(out).startswith("carry = 745.7 ps: the greater of rise 682.9 ps, fall 745.7 ps")


@pytest.mark.parametrize("variant, expected", [
    ("noarc", ["add_1 (tiny_fx_1) CI -> CO has no rising arc", "add_1 (tiny_fx_1) CI -> CO has no falling arc",
               "OpenSTA times no path"]),
    ("rise", ["add_1 (tiny_fx_1) CI -> CO has no falling arc",
              "OpenSTA's 682.9 ps times only the rise edge and is not the carry"]),
    ("risetable", ["add_1 (tiny_fx_1) CI -> CO has no cell_fall in its arc at",
                   "OpenSTA's 682.9 ps times only the rise edge and is not the carry"]),
])
def test_chain_stage_without_arc_is_open(capsys, variant, expected):
    code, out = run_chain(capsys, variant)
    print(f"check: chain with tiny_fx_1 CI -> CO {variant} gives an open carry\n{out}")
    assert code == 0
    line = carry_line(out)
    assert line.startswith("carry = open: ") and all(text in line for text in expected)
    assert not re.search(r"carry = \d", out)


def test_chain_stage_without_arc_unnamed_fails(capsys):
    code, out = run_chain(capsys, "noarc", extra=())
    print(f"check: without the chain, a block whose ports have no path fails\n{out}")
    assert code == 1 and "FAIL  OpenSTA found no rise path" in out and "carry = " not in out


@pytest.mark.parametrize("label, figures, lib, message", [
    ("full report, no arc", "full", "noarc", "arc CI -> Y is not in the Liberty"),
    ("full report, rise arc only", "full", "rise", "no data arc for a falling input and falling output"),
    ("rise report only, full arcs", "rise", "full", "FAIL  OpenSTA found no fall path"),
    ("no path, full arcs", "noarc", "full", "FAIL  OpenSTA found no rise path"),
])
def test_chain_report_against_other_liberty_fails(capsys, label, figures, lib, message):
    code, out = run_chain(capsys, figures=CASES / f"chain_{figures}.txt", lib=CASES / f"chain_{lib}.lib")
    print(f"check: {label} fails\n{out}")
    assert code == 1 and message.replace("-> Y", "-> CO") in out and "carry = " not in out


@pytest.mark.parametrize("label, chain, message", [
    ("stage not in the database", ["add_0", "add_9", "add_2"], "chain stage add_9 is not in the routed database"),
    ("stages out of order", ["add_1", "add_0", "add_2"], "not through every stage in order"),
])
def test_chain_mismatch_fails(capsys, label, chain, message):
    code, out = run_chain(capsys, extra=["--chain", *chain])
    print(f"check: {label} fails\n{out}")
    assert code == 1 and message in out and "carry = " not in out


def test_path_skipping_a_stage_fails(tmp_path, capsys):
    text, count = re.subn(r"^.* add_1/C\w \(tiny_fx_1\)\n", "", (CASES / "chain_full.txt").read_text(), flags=re.M)
    assert count == 4
    code, out = run_chain(capsys, figures=written(tmp_path, "chain_full.txt", with_arrival(text)))
    print(f"check: reports whose path leaves out add_1 fail\n{out}")
    assert code == 1 and "FAIL  rise path ci -> co runs CI -> CO through add_0, add_2 of the chain" in out
    assert "carry = " not in out


def test_chain_cases_are_openstas_own(tmp_path):
    if not shutil.which("openroad"):
        pytest.fail("openroad is not on PATH, so the chain cases cannot be written again")
    done = subprocess.run([sys.executable, str(CASES / "chain.py"), "--out", str(tmp_path)],
                          capture_output=True, text=True)
    print(f"check: chain.py writes the committed chain cases again\n{done.stdout}{done.stderr}")
    assert done.returncode == 0
    for written_case in sorted(tmp_path.iterdir()):
        assert written_case.read_text() == (CASES / written_case.name).read_text(), written_case.name


# bench carry

def values_text(changes=(), drop=(), extra=""):
    # The values fixture with some slow fx_carry values changed or dropped.
    lines = VALUES.read_text().splitlines(keepends=True)
    result = []
    for line in lines:
        key = line.split(",")[:2]
        if key[0] == "fx_carry" and key[1] in [f"slow_1p08V_125C temp={temp}" for temp in drop]:
            continue
        for temp, value in changes:
            if key == ["fx_carry", f"slow_1p08V_125C temp={temp}"]:
                line = f"fx_carry,slow_1p08V_125C temp={temp},{value},ps,layout\n"
        result.append(line)
    return "".join(result) + extra


def run_bench(tmp_path, capsys, variant="full", values=None, limits=LIMITS, bench=BENCH):
    values = written(tmp_path, "values.csv", values) if isinstance(values, str) else values or VALUES
    return run_chain(capsys, variant, extra=[*CHAIN, *bench, "--values", values, "--limits", limits])


def bench_total(worst_ps, own_ps=1060.0):
    # The greater edge of chain_full.txt with add_1's stage scaled by the bench's worst over its 125 C.
    scale = worst_ps / own_ps
    return max(682.94 + 285.78 * (scale - 1), 745.71 + 312.33 * (scale - 1))


def test_bench_without_values_is_after_signoff(capsys):
    code, out = run_chain(capsys, extra=[*CHAIN, *BENCH])
    print(f"check: a bench carry with no values yet gives no slow carry\n{out}")
    assert code == 0
    line = carry_line(out)
    assert line.startswith("carry = after signoff: the slow stage of add_1 (tiny_fx_1) scales with fx.carry_ps")
    assert "the Liberty sum 745.7 ps is not the block's slow carry" in line


def test_bench_worst_point(tmp_path, capsys):
    code, out = run_bench(tmp_path, capsys)
    print(f"check: add_1's stage scaled by the bench's worst ss point, 27 C, over its 125 C\n{out}")
    assert code == 0
    line = carry_line(out)
    assert line.startswith(f"carry = {bench_total(3800.0):.1f} ps: the greater of rise 1421.7 ps, fall 1553.1 ps")
    assert ("add_1 (tiny_fx_1) stage (rise 285.8 ps, fall 312.3 ps) times 3.585, the 3800.0 ps of fx.carry_ps "
            "at slow_1p08V_125C temp=27 (ss, 1.08 V, 27 C) over its 1060.0 ps at slow_1p08V_125C temp=125 "
            "(ss, 1.08 V, 125 C), on the layout") in line


@pytest.mark.parametrize("label, changes, worst_temp, worst_ps, own_ps", [
    ("-40 C above 27 C", [(-40, "3900.0")], "-40", 3900.0, 1060.0),
    ("27 C above -40 C", [(-40, "3700.0")], "27", 3800.0, 1060.0),
    ("125 C above 27 C", [(125, "3800.5")], "125", 3800.5, 3800.5),
    ("27 C above 125 C", [(125, "3799.5")], "27", 3800.0, 3799.5),
])
def test_bench_worst_of_unequal_points(tmp_path, capsys, label, changes, worst_temp, worst_ps, own_ps):
    code, out = run_bench(tmp_path, capsys, values=values_text(changes))
    print(f"check: {label}, the greater is taken\n{out}")
    assert code == 0
    line = carry_line(out)
    assert line.startswith(f"carry = {bench_total(worst_ps, own_ps):.1f} ps")
    assert f"the {worst_ps:.1f} ps of fx.carry_ps at slow_1p08V_125C temp={worst_temp} (" in line


@pytest.mark.parametrize("label, first, second", [
    ("greater value first", "3900.0", "3800.0"), ("greater value last", "3800.0", "3900.0")])
def test_bench_repeated_point(tmp_path, capsys, label, first, second):
    text = values_text(drop=[27], extra=f"fx_carry,slow_1p08V_125C temp=27,{first},ps,layout\n"
                                        f"fx_carry,slow_1p08V_125C temp=27,{second},ps,layout\n")
    code, out = run_bench(tmp_path, capsys, values=text)
    print(f"check: two values at 27 C, {label}, the greater is taken\n{out}")
    assert code == 0 and carry_line(out).startswith(f"carry = {bench_total(3900.0):.1f} ps")


def test_bench_without_own_point_fails(tmp_path, capsys):
    limits = written(tmp_path, "limits.toml", LIMITS.read_text().replace(
        'figure = "fx.carry_ps"\nmax = 200\nunit = "ps"\ncell = "tiny_fx_1"\nat = {temp = [-40, 27, 125]}',
        'figure = "fx.carry_ps"\nmax = 200\nunit = "ps"\ncell = "tiny_fx_1"\nat = {temp = [-40, 27]}'))
    values = values_text(drop=[125]).replace("fx_carry,typ_1p20V_25C temp=125,455.8,ps,layout\n", "")
    code, out = run_bench(tmp_path, capsys, values=values, limits=limits)
    print(f"check: a bench with no point at the slow Liberty's own temperature fails\n{out}")
    assert code == 1 and "fx.carry_ps has no point at slow_1p08V_125C temp=125, the slow Liberty's own" in out


def test_bench_zero_at_own_point_fails(tmp_path, capsys):
    code, out = run_bench(tmp_path, capsys, values=values_text([(125, "0.0")]))
    print(f"check: a bench figure of 0 ps at 125 C fails\n{out}")
    assert code == 1 and "fx.carry_ps of tiny_fx_1 is 0 ps at slow_1p08V_125C temp=125" in out


@pytest.mark.parametrize("label, value, is_open", [
    ("the missed figure", "1000000.0", True),
    ("past the missed figure", "1000001.0", True),
    ("just short of the missed figure", "999999.0", False),
])
def test_bench_missed_edge(tmp_path, capsys, label, value, is_open):
    code, out = run_bench(tmp_path, capsys, values=values_text([(-40, value)]))
    print(f"check: {label} at ss -40 C {'opens' if is_open else 'does not open'} the carry\n{out}")
    assert code == 0
    line = carry_line(out)
    if is_open:
        assert line.startswith("carry = open: fx.carry_ps of tiny_fx_1 missed a CI to CO edge at "
                               "slow_1p08V_125C temp=-40 (ss, 1.08 V, -40 C)")
        assert "temp=27" not in line and "temp=125" not in line and not re.search(r"carry = \d", out)
    else:
        assert line.startswith(f"carry = {bench_total(999999.0):.1f} ps")


def test_bench_misses_at_two_points(tmp_path, capsys):
    code, out = run_bench(tmp_path, capsys, values=values_text([(-40, "1000000.0"), (27, "1000000.0")]))
    print(f"check: misses at -40 and 27 C are both named\n{out}")
    line = carry_line(out)
    assert code == 0 and "temp=-40 (ss" in line and "temp=27 (ss" in line and "temp=125" not in line


def test_bench_miss_outside_ss_rows_ignored(tmp_path, capsys):
    text = VALUES.read_text().replace("fx_carry,typ_1p20V_25C temp=-40,640.5", "fx_carry,typ_1p20V_25C temp=-40,1000000.0")
    code, out = run_bench(tmp_path, capsys, values=text)
    print(f"check: a miss at tt and the stretch row's miss at ss 150 C leave the slow carry\n{out}")
    assert code == 0 and carry_line(out).startswith(f"carry = {bench_total(3800.0):.1f} ps")


def test_bench_and_stage_gap_both_named(tmp_path, capsys):
    code, out = run_bench(tmp_path, capsys, "rise", values=values_text([(-40, "1000000.0")]))
    print(f"check: a stage without its fall arc and a bench miss are both named\n{out}")
    line = carry_line(out)
    assert code == 0 and "CI -> CO has no falling arc" in line and "temp=-40 (ss" in line


def garbled(text):
    return lambda: text


@pytest.mark.parametrize("label, values, message", [
    ("missing point", lambda: values_text(drop=[27]), "no value of fx_carry at slow_1p08V_125C temp=27"),
    ("two missing points", lambda: values_text(drop=[-40, 125]),
     "no value of fx_carry at slow_1p08V_125C temp=-40, fx_carry at slow_1p08V_125C temp=125"),
    ("empty file", garbled(""), "the header is not row,where,value,unit,netlist"),
    ("header only", garbled("row,where,value,unit,netlist\n"), "no value of fx_carry"),
    ("other header", lambda: VALUES.read_text().replace("netlist", "source", 1), "the header is not"),
    ("short line", lambda: values_text(extra="fx_carry,slow_1p08V_125C temp=27,3800.0\n"), "3 fields, not 5"),
    ("value not a number", lambda: values_text([(27, "slow")]), "value 'slow' of row fx_carry is not a finite"),
    ("value not finite", lambda: values_text([(27, "nan")]), "value 'nan' of row fx_carry is not a finite"),
    ("negative value", lambda: values_text([(27, "-3800.0")]), "not a delay in ps"),
    ("other unit", lambda: VALUES.read_text().replace("temp=27,3800.0,ps", "temp=27,3.8,ns"), "not a delay in ps"),
    ("where without temperature", lambda: VALUES.read_text().replace("slow_1p08V_125C temp=27,3800.0",
                                                                     "slow_1p08V_125C,3800.0"),
     "not at CORNER temp=T"),
    ("unknown corner", lambda: VALUES.read_text().replace("slow_1p08V_125C temp=27,3800.0",
                                                          "nokit_slow temp=27,3800.0"), "a point that"),
    ("unknown temperature", lambda: values_text(extra="fx_carry,slow_1p08V_125C temp=60,3000.0,ps,layout\n"),
     "a point that"),
])
def test_bench_bad_values_fail(tmp_path, capsys, label, values, message):
    code, out = run_bench(tmp_path, capsys, values=values())
    print(f"check: values with {label} fail\n{out}")
    assert code == 1 and out.startswith("FAIL  ") and message in out and len(out.splitlines()) == 1


def test_bench_binary_values_fail(tmp_path, capsys):
    path = tmp_path / "values.csv"
    path.write_bytes(bytes(range(256)) * 4)
    code, out = run_bench(tmp_path, capsys, values=path)
    print(f"check: a values file of binary bytes fails\n{out}")
    assert code == 1 and out.startswith("FAIL  ")


def test_bench_missing_values_fail(tmp_path, capsys):
    code, out = run_bench(tmp_path, capsys, values=tmp_path / "none.csv")
    print(f"check: a missing values file fails\n{out}")
    assert code == 1 and "values file" in out and "not found" in out


def test_values_checked_without_bench_cells(tmp_path, capsys):
    code, out = run_bench(tmp_path, capsys, values="row,value\n", bench=[])
    print(f"check: a garbled values file fails although no chain cell takes a bench figure\n{out}")
    assert code == 1 and "the header is not" in out


@pytest.mark.parametrize("label, limits, bench, message", [
    ("missing limits file", "none", BENCH, "limits file"),
    ("no ss corner", lambda text: text.replace('process = "ss"', 'process = "tt"'), BENCH,
     "no corner of process ss"),
    ("slow corner of another process", lambda text: text.replace('process = "ss"', 'process = "tt"')
     + '\n[[corner]]\nname = "other"\nprocess = "ss"\nvdd = 1.08\ntemp = 125\n', BENCH,
     "corner slow_1p08V_125C is not of process ss"),
    ("no row of the figure", None, ["--bench-carry", "tiny_fx_1=fx.delay_ps"], "no row of figure fx.delay_ps"),
    ("row of another cell", None, ["--bench-carry", "tiny_fa_1=fx.carry_ps"], "is of cell tiny_fx_1, not tiny_fa_1"),
    ("cell not in the chain", None, ["--bench-carry", "tiny_zz_1=fx.carry_ps"], "no chain stage is a tiny_zz_1"),
    ("garbled bench pair", None, ["--bench-carry", "tiny_fx_1"], "takes CELL=BENCH.FIGURE"),
    ("row without temperatures", lambda text: text.replace("at = {temp = [-40, 27, 125]}\n\n[[spec]]\n"
                                                           'name = "fx_carry_150"', '\n[[spec]]\nname = "fx_carry_150"'),
     BENCH, "row fx_carry gives no temperatures"),
    ("other kit", lambda text: text.replace('kit = "ihp-sg13g2"', 'kit = "nokit"'), BENCH, "kit 'nokit'"),
])
def test_bench_bad_limits_fail(tmp_path, capsys, label, limits, bench, message):
    if limits == "none":
        path = tmp_path / "none.toml"
    elif limits is None:
        path = LIMITS
    else:
        text = limits(LIMITS.read_text())
        assert text != LIMITS.read_text()
        path = written(tmp_path, "limits.toml", text)
    code, out = run_bench(tmp_path, capsys, limits=path, bench=bench)
    print(f"check: {label} fails\n{out}")
    assert code == 1 and out.startswith("FAIL  ") and message in out


def test_values_without_limits_fail(capsys):
    code, out = run_chain(capsys, extra=[*CHAIN, *BENCH, "--values", VALUES])
    print(f"check: values without a limits file fail\n{out}")
    assert code == 1 and "a values file needs the limits file" in out


def test_bench_without_chain_fails(capsys):
    code, out = run_chain(capsys, extra=BENCH)
    print(f"check: a bench carry without the chain fails\n{out}")
    assert code == 1 and "a bench carry needs the chain" in out

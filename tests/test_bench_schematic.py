"""Schematic study tests"""

import copy
import dataclasses
import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from mufar.bench import __main__ as command
from mufar.bench import deck, run, schematic, walk
from mufar.bench.run import BenchError

ROOT = Path(__file__).resolve().parents[1]
RESULTS = ROOT / schematic.RESULTS
TABLE = ROOT / schematic.TABLE
LIMITS = ROOT / "signoff" / "mufar.limits.toml"
DRIVER = ROOT / "build" / "extracted" / f"{deck.DRIVER}.spice"
PDK_ROOT = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")

THESIS = schematic.variant("thesis")
VDD = 1.2


def committed():
    assert RESULTS.is_file(), f"{RESULTS} is missing; run make schematic-study"
    return json.loads(RESULTS.read_text())


def copied(tmp_path, one, text):
    """A variant of the same name whose netlist is the given text."""
    path = tmp_path / f"{one.name}.spice"
    path.write_text(text)
    return dataclasses.replace(one, netlist=str(path))


# variant netlists

def test_every_variant_netlist_passes():
    for one in schematic.VARIANTS:
        path = schematic.check(one, ROOT)
        print(f"check: {one.name}: {one.devices} devices at 0.30 um in {path.relative_to(ROOT)}")


GARBLED = {
    "missing .ends": (".ends thesis", ""),
    "other subcircuit name": (".subckt thesis ", ".subckt thesis_a "),
    "ports in another order": ("A B CI S CO VDD VSS", "B A CI S CO VDD VSS"),
    "device dropped": ("XM10 CO P CI VDD sg13_lv_pmos w=0.30u l=0.13u\n", ""),
    "device at 0.42 um": ("XM9 CO P A VSS sg13_lv_nmos w=0.30u", "XM9 CO P A VSS sg13_lv_nmos w=0.42u"),
    "device of another model": ("XM9 CO P A VSS sg13_lv_nmos", "XM9 CO P A VSS sg13_hv_nmos"),
    "resistor line": ("XM10 CO", "R1 CO VSS 1G\nXM10 CO"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_variant_netlist_fails(case, tmp_path):
    old, new = GARBLED[case]
    text = (ROOT / THESIS.netlist).read_text()
    assert old in text
    print(f"check: the thesis netlist with {case} is refused")
    with pytest.raises(BenchError, match="variant thesis"):
        schematic.check(copied(tmp_path, THESIS, text.replace(old, new)), ROOT)


def test_missing_variant_netlist_fails(tmp_path):
    print("check: a variant whose netlist is missing is refused")
    one = dataclasses.replace(THESIS, netlist=str(tmp_path / "thesis.spice"))
    with pytest.raises(BenchError, match="cannot read"):
        schematic.check(one, ROOT)


def test_variant_takes_the_cells_place_in_the_loads():
    kind, cell, loads = run.bench("fa10", "thesis")
    print(f"check: the fa10 bench on the thesis variant loads S and CO with {[load.cell for load in loads]}")
    assert cell == "thesis"
    assert [(load.output, load.cell, load.pin) for load in loads] == [("CO", "thesis", "CI"), ("S", "thesis", "A"),
                                                                       ("S", "thesis", "A")]

    # other load inputs tied low, as for the cell itself
    text = (ROOT / THESIS.netlist).read_text() + "\n.subckt sg13g2_buf_1 X A VDD VSS\n.ends\n"
    lines = deck.circuit(kind, cell, text, loads, VDD, {pin: "DC 0" for pin in kind.inputs})
    assert "Xload0 0 0 co load0_s load0_co vdd_load 0 thesis" in lines
    assert "Xload1 s 0 0 load1_s load1_co vdd_load 0 thesis" in lines


def test_unknown_variant_of_unlisted_cell_fails():
    print("check: a variant of a bench whose cell has no load input list is refused")
    with pytest.raises(BenchError, match="no input list"):
        run.bench("rmux4", "thesis")


# failed runs

def test_failed_run_voices_error(tmp_path, capsys):
    print("check: a run without its driver netlist is written as failed, and the study exits 1")
    one = dataclasses.replace(THESIS, points=((schematic.TYPICAL, 27),))
    records = schematic.study(LIMITS, tmp_path / "work", tmp_path / "extracted", 1, (one,), ROOT)
    assert len(records) == 1 and "figures" not in records[0]
    assert "sg13g2_buf_1.spice is missing" in records[0]["error"]
    assert "failed" in capsys.readouterr().out

    # the table says failed in every column
    data = schematic.results(records, {schematic.TYPICAL: {"process": "tt", "vdd": VDD}}, "abc1234", "2026-01-01",
                             (one,), ROOT)
    table = tmp_path / "table.rst"
    assert schematic.write_table(data, table, (one,)) == [("thesis", schematic.TYPICAL, 27)]
    assert table.read_text().count("     - failed") == len(schematic.COLUMNS)


def test_failed_study_exits_1(tmp_path, monkeypatch):
    one = dataclasses.replace(THESIS, points=((schematic.TYPICAL, 27),))
    monkeypatch.setattr(schematic, "VARIANTS", (one,))
    monkeypatch.chdir(ROOT)
    arguments = ["schematic", "--limits", str(LIMITS), "--extracted", str(tmp_path / "extracted"), "--workers", "1",
                 "--out", str(tmp_path / "work"), "--results", str(tmp_path / "study.json"),
                 "--table", str(tmp_path / "table.rst")]
    print("check: python -m mufar.bench schematic exits 1 when a run fails, and still writes what it has")
    assert command.main(arguments) == 1
    written = json.loads((tmp_path / "study.json").read_text())
    assert "error" in written["runs"][0]


# results and table

def test_table_from_committed_results(tmp_path):
    print(f"check: {schematic.TABLE} is what the generator writes from {schematic.RESULTS}")
    data = committed()
    assert schematic.write_table(data, tmp_path / "table.rst") == []
    assert (tmp_path / "table.rst").read_text() == TABLE.read_text()


def test_committed_results_say_what_made_them():
    first = RESULTS.read_text().splitlines()[1]
    print(f"check: the results begin with {first.strip()[:60]}")
    assert first.startswith(' "generated": "by make schematic-study')
    assert "uncommitted" not in committed()["commit"]


def test_committed_results_match_the_netlists():
    listed = {entry["name"]: entry for entry in committed()["variants"]}
    print(f"check: the results list the {len(schematic.VARIANTS)} variants with the netlists they ran")
    assert list(listed) == [one.name for one in schematic.VARIANTS]
    for one in schematic.VARIANTS:
        entry = listed[one.name]
        assert (entry["netlist"], entry["devices"]) == (one.netlist, one.devices)
        assert entry["sha256"] == schematic.digest(one, ROOT), f"{one.netlist} changed; rerun make schematic-study"


def test_missing_results_entry_fails(tmp_path):
    data = committed()
    dropped = data["runs"].pop(5)
    print(f"check: results without {dropped['variant']} at {dropped['corner']}, {dropped['temp']} C are refused")
    with pytest.raises(BenchError, match=f"no run of {dropped['variant']}"):
        schematic.write_table(data, tmp_path / "table.rst")


@pytest.mark.parametrize("case", ["no figures", "no worst level", "doubled run", "no runs"])
def test_garbled_results_fail(case, tmp_path):
    data = committed()
    if case == "no figures":
        del data["runs"][0]["figures"]
    elif case == "no worst level":
        del data["runs"][0]["worst"]["CO_high"]
    elif case == "doubled run":
        data["runs"].append(copy.deepcopy(data["runs"][0]))
    else:
        del data["runs"]
    print(f"check: results with {case} are refused")
    with pytest.raises(BenchError):
        schematic.write_table(data, tmp_path / "table.rst")


def test_results_file_not_json_fails(tmp_path):
    path = tmp_path / "study.json"
    path.write_text(RESULTS.read_text()[:-40])
    print("check: a results file cut short is refused")
    with pytest.raises(BenchError, match="cannot read"):
        schematic.read_results(path)


def test_results_text_reads_back():
    data = committed()
    print("check: the one-line-a-run results text reads back as the same data")
    assert json.loads(schematic.results_text(data)) == data


# faserf's CO against a deck written here

# The study's lowest CO high of faserf at tt 27 C ends the step from 100 to 110, and CO enters
# that step where the step from 101 left it, short of its DC level. So the deck takes both steps.
HISTORY = ((1, 0, 1), (1, 0, 0), (1, 1, 0))


def hand_deck(states, temp):
    """mufar_faserf_1 with buffered inputs and the bench's kind of load, a 5 ns step to each state in turn."""
    netlist = ROOT / "cells" / "mufar_faserf_1.spice"
    assert DRIVER.is_file(), f"{DRIVER} is missing; run make extract"
    assert re.search(r"^\.subckt sg13g2_buf_1 X A VDD VSS$", DRIVER.read_text(), re.M)
    assert re.search(r"^\.subckt mufar_faserf_1 A B CI S CO VDD VSS$", netlist.read_text(), re.M)
    lines = ["* faserf steps, buffered inputs", ".lib cornerMOSlv.lib mos_tt", f".temp {temp}",
             f".include {netlist}", f".include {DRIVER}", f"VDD vdd 0 {VDD}", f"VLOAD vload 0 {VDD}",
             f"VDRIVE vdrive 0 {VDD}"]

    # inputs, each edge a 50 ps ramp at 1 ns, 6 ns and so on
    for index, pin in enumerate(("a", "b", "ci")):
        points = [f"0 {states[0][index] * VDD}"]
        for step, (before, after) in enumerate(zip(states, states[1:])):
            edge = 1 + 5 * step
            points += [f"{edge}n {before[index] * VDD}", f"{edge + 0.05}n {after[index] * VDD}"]
        lines.append(f"V{pin} {pin}_in 0 PWL({' '.join(points)})")
        lines.append(f"XBUF{pin} {pin} {pin}_in vdrive 0 sg13g2_buf_1")

    # CO into one adder's CI, S into two adders' A
    stop = 1 + 5 * (len(states) - 1)
    lines += [
        "XDUT a b ci s co vdd 0 mufar_faserf_1",
        "XCARRY 0 0 co carry_s carry_co vload 0 mufar_faserf_1",
        "XSUMA s 0 0 suma_s suma_co vload 0 mufar_faserf_1",
        "XSUMB s 0 0 sumb_s sumb_co vload 0 mufar_faserf_1",
        ".control",
        "set num_threads=1",
        f"tran 2p {stop}n 0 5p",
        f"meas tran co_end find v(co) at={stop}n",
        f"meas tran co_start find v(co) at={stop - 5}n",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def test_faserf_co_level_against_hand_deck(tmp_path):
    record = next(one for one in committed()["runs"]
                  if (one["variant"], one["corner"], one["temp"]) == ("mufar_faserf_1", schematic.TYPICAL, 27))
    seen = record["worst"]["CO_high"]
    print(f"check: study's lowest CO high at tt 27 C is {seen['level_pct']:.2f} % in state {seen['state']}, "
          f"step {seen.get('step')} from {seen.get('from')}")
    assert (seen["from"], seen["state"]) == ("100", "110")
    assert walk.adder("faserf").walk[seen["step"] - 1:seen["step"] + 2] == HISTORY

    # both steps in ngspice, with the kit's .spiceinit
    (tmp_path / "steps.cir").write_text(hand_deck(HISTORY, 27))
    shutil.copy(PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", tmp_path / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT), OMP_NUM_THREADS="1")
    print("run: hand deck of two faserf steps", flush=True)
    done = subprocess.run(["ngspice", "-b", "steps.cir"], cwd=tmp_path, env=environment, capture_output=True,
                          text=True, timeout=300)
    log = done.stdout + done.stderr
    assert done.returncode == 0 and "error" not in log.lower(), log[-2000:]
    levels = {name: float(value) for name, value in re.findall(r"^(co_\w+)\s*=\s*(\S+)", log, re.M)}
    assert set(levels) == {"co_end", "co_start"}, log[-2000:]

    # CO starts the step well below where it ends, so a swapped or missing step would land far off.
    hand = 100 * levels["co_end"] / VDD
    print(f"check: CO from {100 * levels['co_start'] / VDD:.2f} % to {hand:.2f} % in the hand deck, "
          f"study {seen['level_pct']:.2f} %")
    assert levels["co_start"] < 0.4 * VDD
    assert abs(hand - seen["level_pct"]) <= 2.0

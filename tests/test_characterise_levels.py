"""States of known wrong level and cells that fail alone."""

import json
import tomllib
from pathlib import Path

import numpy as np
import pytest

from mufar.characterise import __main__ as command
from mufar.characterise import deck, liberty, logic, measure, run
from mufar.characterise.logic import LogicError
from mufar.characterise.run import CharacteriseError

REPOSITORY = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "characterise"
FUNCTIONS = tomllib.loads((REPOSITORY / "cells" / "functions.toml").read_text())
TYPICAL = {"name": "typ_1p20V_25C", "process": "tt", "vdd": 1.2, "temp": 25}

# two slews and two loads, so that every point is a corner point
SMALL_INDEX = ((0.0186, 0.3294), (0.001, 0.0648))

ADDER = {"S": "A^B^CI", "CO": "(A&B)|(CI&(A|B))"}


def adder(wrong_levels=None):
    return logic.Cell("mufar_faserf_1", ["A", "B", "CI"], dict(ADDER), wrong_levels=wrong_levels or {})


def stuck(extra=None):
    """Toy whose Y stops at 0.3 VDD while B is high and whose Z never passes 0.3 VDD."""
    listing = {"Y": {"11": "Y follows A only to 0.3 VDD while B is high."},
               "Z": {"01": "Z follows B only to 0.3 VDD.", "11": "Z follows B only to 0.3 VDD."}}
    for pin, states in (extra or {}).items():
        listing[pin] = {**listing.get(pin, {}), **states}
    return logic.Cell("toy_stuck", ["A", "B"], {"Y": "A", "Z": "B"}, wrong_levels=listing)


def creep():
    """Toy whose high Y stops at 0.9 VDD, with no listing."""
    return logic.Cell("toy_creep", ["A"], {"Y": "A"})


# entries of the functions file

@pytest.mark.parametrize("state", ["1101", "11", "1x0", "", "1 0"])
def test_state_that_is_no_input_state_raises(state):
    print(f"check: wrong level of CO in state '{state}' of A B CI raises")
    with pytest.raises(LogicError, match="no input state"):
        adder({"CO": {state: "measured"}})


def test_illegal_state_raises():
    print("check: a wrong level in a state that the cell's legal expression refuses raises")
    with pytest.raises(LogicError, match="not legal"):
        logic.Cell("toy_select", ["S0", "S1"], {"Y": "S0|S1"}, legal="!(S0&S1)",
                   wrong_levels={"Y": {"11": "measured"}})


def test_unknown_output_raises():
    print("check: a wrong level of an output that the cell lacks raises")
    with pytest.raises(LogicError, match="no output"):
        adder({"COUT": {"110": "measured"}})


@pytest.mark.parametrize("reason", ["", "   ", 1, None, ["measured"]])
def test_missing_reason_raises(reason):
    print(f"check: a wrong level with reason {reason!r} raises")
    with pytest.raises(LogicError, match="no reason"):
        adder({"CO": {"110": reason}})


@pytest.mark.parametrize("listing", [["CO"], {"CO": "110"}, {"CO": {}}, "CO 110"])
def test_garbled_table_raises(listing):
    print(f"check: wrong_levels = {listing!r} raises")
    with pytest.raises(LogicError):
        adder(listing)


def test_reason_that_ends_a_comment_raises():
    print("check: a reason holding */ raises, because the Liberty comment repeats it")
    with pytest.raises(LogicError, match="comment"):
        adder({"CO": {"110": "measured */ library"}})


def test_three_state_output_raises():
    print("check: a wrong level of a three-state output raises, because its arcs carry their own when")
    with pytest.raises(LogicError, match="three-state"):
        logic.Cell("toy_gate", ["D", "S"], {"Z": "D"}, {"Z": "!S"}, disable_nodes={"S": "n"},
                   wrong_levels={"Z": {"11": "measured"}})


def test_committed_serf_entry():
    entry = FUNCTIONS["mufar_faserf_1"]
    cell = logic.Cell("mufar_faserf_1", entry["inputs"], entry["functions"], wrong_levels=entry["wrong_levels"])
    listed = sorted((pin, "".join(map(str, vector))) for pin, states in cell.wrong.items() for vector in states)
    print(f"check: the committed SERF entry lists {listed}")
    assert listed == [("CO", "010"), ("CO", "100"), ("CO", "110"), ("CO", "111"), ("S", "001"), ("S", "111")]
    assert cell.is_wrong("CO", (1, 1, 0)) and not cell.is_wrong("CO", (0, 1, 1))
    assert all("%" in reason and "tt" in reason and "ss" in reason
               for states in cell.wrong.values() for reason in states.values())


def test_committed_fa10_entry_lists_nothing():
    print("check: mufar_fa10_1 is an ordinary cell with the adder's functions")
    entry = FUNCTIONS["mufar_fa10_1"]
    assert "wrong_levels" not in entry
    assert entry["functions"] == FUNCTIONS["mufar_fa28_1"]["functions"]


def test_garbled_entry_fails_its_own_cell(tmp_path):
    lef = tmp_path / "toy.lef"
    lef.write_text("MACRO toy_stuck\n  SIZE 2 BY 3 ;\nEND toy_stuck\nMACRO toy_creep\n  SIZE 1 BY 3 ;\nEND toy_creep\n")
    functions = {
        "toy_stuck": {"inputs": ["A", "B"], "functions": {"Y": "A", "Z": "B"}, "lef": str(lef),
                      "wrong_levels": {"Y": {"2": "measured"}}},
        "toy_creep": {"inputs": ["A"], "functions": {"Y": "A"}, "lef": str(lef)},
        "toy_nolef": {"inputs": ["A"], "functions": {"Y": "A"}},
    }
    print("check: a garbled entry, an entry without lef and a cell without an entry fail alone")
    cells, failed = command.describe(functions, {}, ["toy_stuck", "toy_creep", "toy_nolef", "toy_none"])
    assert [cell.name for cell in cells] == ["toy_creep"]
    assert cells[0].area == pytest.approx(3.0)
    assert set(failed) == {"toy_stuck", "toy_nolef", "toy_none"}
    assert "no input state" in failed["toy_stuck"]
    assert "lef" in failed["toy_nolef"]


# when of the side states kept

def sides_of(cell, pin, texts):
    others = [name for name in cell.inputs if name != pin]
    return {tuple(zip(others, (int(level) for level in text))) for text in texts}


@pytest.mark.parametrize("kept, expected", [
    (["01"], "!B&CI"),
    (["00", "10"], "!CI"),
    (["10", "01"], "A&!B|!A&B"),
    (["00", "01", "10", "11"], ""),
])
def test_cover(kept, expected):
    cell = adder()
    pin = "CI" if expected.startswith("A") else "A"
    every_side = sides_of(cell, pin, ["00", "01", "10", "11"])
    print(f"check: side states {kept} of {pin} read '{expected}'")
    assert logic.cover(sides_of(cell, pin, kept), every_side) == expected


def test_cover_refuses_other_states():
    cell = adder()
    every_side = sides_of(cell, "A", ["00", "01"])
    print("check: a when of no side state, or of one the arc lacks, raises")
    with pytest.raises(LogicError):
        logic.cover(set(), every_side)
    with pytest.raises(LogicError):
        logic.cover(sides_of(cell, "A", ["11"]), every_side)


# listed levels against their rail

@pytest.mark.parametrize("shares, holds", [
    ([1 - measure.SETTLED - 0.001], True),
    ([1 - measure.SETTLED + 0.001], False),
    ([0.5, 0.99], True),
    ([0.99, 0.5], True),
    ([0.985, 0.99], False),
])
def test_listed_high_level_against_its_rail(shares, holds):
    cell = adder({"CO": {"110": "measured"}})
    print(f"check: CO in 110 ending at {shares} of VDD {'holds' if holds else 'is stale'}")
    levels = {("CO", (1, 1, 0)): list(shares)}
    if holds:
        assert run.check_levels(cell, levels) == {("CO", (1, 1, 0)): (min(shares), max(shares))}
    else:
        with pytest.raises(CharacteriseError, match="no longer true"):
            run.check_levels(cell, levels)


@pytest.mark.parametrize("shares, holds", [
    ([measure.SETTLED + 0.001], True),
    ([measure.SETTLED - 0.001], False),
    ([-0.15, 0.01], True),
    ([0.01, -0.15], True),
])
def test_listed_low_level_against_its_rail(shares, holds):
    cell = adder({"CO": {"100": "measured"}})
    print(f"check: CO in 100 ending at {shares} of VDD {'holds' if holds else 'is stale'}")
    levels = {("CO", (1, 0, 0)): list(shares)}
    if holds:
        run.check_levels(cell, levels)
    else:
        with pytest.raises(CharacteriseError, match="no longer true"):
            run.check_levels(cell, levels)


@pytest.mark.parametrize("levels", [{}, {("CO", (1, 1, 0)): []}, {("CO", (0, 1, 0)): [0.3]}])
def test_listed_state_that_no_step_entered_raises(levels):
    cell = adder({"CO": {"110": "measured"}})
    print(f"check: CO in 110 with step-end levels {levels} cannot be checked and raises")
    with pytest.raises(CharacteriseError, match="no step entered"):
        run.check_levels(cell, levels)


# side states with a wrong level

def grid_of(cell, delays, missed=None):
    """Corner-point grid of every event at 50 ps, but those given as {(event, output): [four delays or None]}."""
    every = logic.events(cell)
    points = run.corners(SMALL_INDEX)
    grid = {}
    for number, point in enumerate(points):
        grid[point] = {}
        for index, event in enumerate(every):
            entry = {"delay": {}, "slew": {}, "energy": {}, "missed": {}}
            for change in event.changes:
                value = delays.get((index, change.output), [50e-12] * 4)[number]
                if value is None:
                    entry["missed"][change.output] = (missed or {}).get((index, change.output), "never crosses 50 %")
                else:
                    entry["delay"][change.output] = value
                    entry["slew"][change.output] = 20e-12
                    entry["energy"][change.output] = 1e-15
            grid[point][index] = entry
    return every, grid, points


def event_number(cell, every, pin, before, output):
    vector = tuple(int(level) for level in before)
    return next(number for number, event in enumerate(every) if event.pin == pin and event.before == vector
                and any(change.output == output for change in event.changes))


def test_side_state_into_a_wrong_level_is_left_out():
    cell = adder({"CO": {"110": "measured"}})
    every = logic.events(cell)
    into = event_number(cell, every, "A", "010", "CO")
    back = event_number(cell, every, "A", "110", "CO")
    print("check: A to CO keeps B=0, CI=1 only, when rising into 110 never crosses and falling starts there")
    every, grid, points = grid_of(cell, {(into, "CO"): [None] * 4, (back, "CO"): [None] * 4},
                                  {(back, "CO"): "starts at the wrong level of A B CI = 110"})
    eligible = run.sides(cell, every, grid, points)
    arc = logic.Arc("A", "CO", "combinational", "")
    kept, every_side, why = eligible[arc]
    assert logic.cover(kept, every_side) == "!B&CI"
    assert list(why) == [(("B", 1), ("CI", 0))]
    chosen = run.choose(cell, every, grid, points, eligible)
    assert all(every[number].before[1:] == (0, 1) for numbers in chosen[arc].values() for number in numbers)


@pytest.mark.parametrize("order", [0, 1])
def test_slower_side_state_that_crosses_only_sometimes_is_not_kept(order):
    cell = adder({"S": {"111": "measured"}})
    every = logic.events(cell)
    arc = logic.Arc("A", "S", "combinational", "")
    rising = [every.index(event) for event in logic.arcs(cell)[arc]["rise"] if event.edge == "rise"]
    assert len(rising) == 2
    partial = next(number for number in rising if every[number].after == (1, 1, 1))
    full = next(number for number in rising if number != partial)
    # the side state into 111 is slower wherever it crosses, but misses 50 % at one corner point
    slow = [90e-12, 90e-12, 90e-12, None]
    if order:
        slow = slow[::-1]
    print(f"check: A to S rise keeps event {full} over event {partial}, which is slower but crosses at 3 of 4 "
          f"corner points (order {order})")
    every, grid, points = grid_of(cell, {(partial, "S"): slow, (full, "S"): [60e-12] * 4})
    eligible = run.sides(cell, every, grid, points)
    chosen = run.choose(cell, every, grid, points, eligible)
    assert full in chosen[arc]["rise"] and partial not in chosen[arc]["rise"]
    assert any("at 1 of 4 corner points" in text for texts in eligible[arc][2].values() for text in texts)


@pytest.mark.parametrize("order", [0, 1])
def test_slowest_of_the_side_states_kept(order):
    cell = adder({"CO": {"110": "measured"}})
    every = logic.events(cell)
    arc = logic.Arc("CI", "S", "combinational", "")
    falls = [every.index(event) for event in logic.arcs(cell)[arc]["fall"] if event.edge == "rise"]
    assert len(falls) == 2
    slow, fast = falls if order == 0 else falls[::-1]
    print(f"check: CI to S fall keeps event {slow}, 1 ps slower than {fast}, with a wrong level elsewhere")
    every, grid, points = grid_of(cell, {(slow, "S"): [61e-12] * 4, (fast, "S"): [60e-12] * 4})
    chosen = run.choose(cell, every, grid, points, run.sides(cell, every, grid, points))
    assert slow in chosen[arc]["fall"]


def test_restricted_arc_states_its_when_and_sense():
    cell = adder({"S": {"001": "measured", "111": "measured"}})
    every = logic.events(cell)
    delays = {}
    for number, event in enumerate(every):
        for change in event.changes:
            if change.output == "S" and (cell.is_wrong("S", event.before) or cell.is_wrong("S", event.after)):
                delays[(number, "S")] = [None] * 4
    every, grid, points = grid_of(cell, delays)
    eligible = run.sides(cell, every, grid, points)
    chosen = run.choose(cell, every, grid, points, eligible)
    found = {"grid": grid, "pins": {pin: {"capacitance": 0.001} for pin in cell.inputs},
             "leakage": [("!A", 1.0)], "seconds": 0.0, "points": 0, "reruns": 0}
    result = run.assemble(cell, chosen, found, SMALL_INDEX, eligible)
    arcs = {(arc["pin"], pin["name"]): arc for pin in result["outputs"] for arc in pin["arcs"]}
    print("check: with S wrong in 001 and 111, A to S states !CI and stays non-unate, CI to S states A^B and "
          "is negative unate")
    assert arcs[("A", "S")]["when"] == "!CI" and arcs[("A", "S")]["sense"] == "non_unate"
    assert arcs[("CI", "S")]["when"] == "A&!B|!A&B" and arcs[("CI", "S")]["sense"] == "negative_unate"
    assert arcs[("CI", "CO")]["when"] == "" and arcs[("CI", "CO")]["sense"] == "positive_unate"


def test_kept_event_without_an_edge_at_another_point_raises():
    cell = adder({"CO": {"110": "measured"}})
    every, grid, points = grid_of(cell, {})
    chosen = run.choose(cell, every, grid, points)
    arc = logic.Arc("A", "CO", "combinational", "")
    number = chosen[arc]["rise"][0]
    grid[(1, 1)][number] = {**grid[(1, 1)][number], "delay": {}, "missed": {"CO": "never crosses 50 %"}}
    found = {"grid": grid, "pins": {pin: {"capacitance": 0.001} for pin in cell.inputs},
             "leakage": [("!A", 1.0)], "seconds": 0.0, "points": 0, "reruns": 0}
    print(f"check: kept event {number} that gives no edge at point (1, 1) fails the cell")
    with pytest.raises(CharacteriseError, match="gives no edge at point"):
        run.assemble(cell, chosen, found, SMALL_INDEX)


# crossings of a wrong level

def test_edge_without_50_and_without_swing_differ():
    vdd = 1.2
    time = np.linspace(0, 1e-9, 101)
    print("check: a rise to 40 % has no crossing, a rise from 30 % to VDD crosses 50 % but has no 20 % point")
    with pytest.raises(measure.NoCrossing):
        measure.edge(time, 0.4 * vdd * time / 1e-9, 0, 1e-9, "rise", vdd)
    with pytest.raises(measure.NoSwing):
        measure.edge(time, vdd * (0.3 + 0.7 * time / 1e-9), 0, 1e-9, "rise", vdd)


@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_last_crossing(direction):
    time = np.linspace(0, 1e-9, 11)
    up = np.array([0, 0.5, 0.9, 0.7, 0.9, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0])
    value = up if direction == "rise" else 1 - up
    level = 0.8 if direction == "rise" else 0.2
    # rises through 0.8 at 0.175 ns and again at 0.35 ns
    print(f"check: last {direction} through {level} is at 0.35 ns from 0, and none gives 0")
    assert measure.last_crossing(time, value, 0, 1e-9, level, direction) == pytest.approx(0.35e-9)
    assert measure.last_crossing(time, value, 0.5e-9, 1e-9, level, direction) == 0.0


# toy cells through ngspice

def toy_netlists():
    return {"toy_stuck": CASES / "toy_stuck.spice", "toy_creep": CASES / "toy_creep.spice"}


@pytest.fixture(scope="module")
def toys(tmp_path_factory):
    folder = tmp_path_factory.mktemp("toys")
    print("run: toy_stuck with its listed states and toy_creep without, in one call on 2 workers")
    results, seconds, failed = run.characterise([creep(), stuck()], TYPICAL, toy_netlists(), folder, 2, SMALL_INDEX)
    print(f"  {seconds:.1f} s, failed {sorted(failed)}")
    return {result["name"]: result for result in results}, failed


def test_listed_state_that_never_settles_is_characterised(toys):
    results, _ = toys
    result = results["toy_stuck"]
    arcs = {(arc["pin"], pin["name"]): arc for pin in result["outputs"] for arc in pin["arcs"]}
    print(f"check: toy_stuck keeps A to Y when !B and leaves out B to Z; arcs {sorted(arcs)}")
    assert sorted(arcs) == [("A", "Y")]
    assert arcs[("A", "Y")]["when"] == "!B"
    assert set(arcs[("A", "Y")]["delay"]) == {"rise", "fall"}
    low, high = result["levels"]["Y 11"]
    assert 0.28 < low <= high < 0.32


def written(result):
    """Liberty text of one toy result, and the comment of its cell group."""
    for pin in result["outputs"]:
        pin["max_capacitance"] = SMALL_INDEX[1][-1]
    text = liberty.library("toy", TYPICAL, [result], "toy", SMALL_INDEX)
    start = text.index(f"cell ({result['name']})")
    return text, text[start:text.index("cell_leakage_power", start)]


def test_liberty_names_every_missing_arc(toys):
    results, _ = toys
    text, comment = written(results["toy_stuck"])
    print("check: the cell's comment names the wrong levels, A to Y when B and B to Z")
    assert "Y at A B = 11" in comment and "Z at A B = 01" in comment and "Z at A B = 11" in comment
    assert "A to Y when B, so the arc states when !B" in comment
    assert "Arcs left out whole:" in comment and "B to Z:" in comment
    assert "Y follows A only to 0.3 VDD while B is high." in comment
    assert "when : \"!B\";" in text


def test_unlisted_state_that_never_settles_fails_its_cell_alone(toys):
    results, failed = toys
    print(f"check: toy_creep fails with its error, and toy_stuck still has its tables: {failed}")
    assert list(failed) == ["toy_creep"]
    assert "did not settle" in failed["toy_creep"] and "Y is not settled" in failed["toy_creep"]
    assert list(results) == ["toy_stuck"]


def test_stale_listing_fails_its_cell(tmp_path):
    cell = stuck({"Y": {"10": "Y is listed low in 10, though it reaches VDD there."}})
    print("check: a listing of Y in 10, where Y reaches VDD, is stale and fails the cell")
    results, _, failed = run.characterise([cell], TYPICAL, toy_netlists(), tmp_path, 1, SMALL_INDEX)
    assert results == []
    assert "Y ended within 2% of its rail in every step into A B = 10" in failed["toy_stuck"]


def test_command_writes_the_other_cells_and_exits_non_zero(tmp_path):
    config = tmp_path / "toys.toml"
    config.write_text('[[corner]]\nname = "typ_1p20V_25C"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n')
    lef = tmp_path / "toys.lef"
    lef.write_text("MACRO toy_stuck\n  SIZE 2 BY 3 ;\nEND toy_stuck\nMACRO toy_creep\n  SIZE 1 BY 3 ;\nEND toy_creep\n")
    entries = [
        ("toy_stuck", '["A", "B"]', '{ Y = "A", Z = "B" }',
         '[toy_stuck.wrong_levels.Y]\n"11" = "Y stops at 0.3 VDD."\n'
         '[toy_stuck.wrong_levels.Z]\n"01" = "Z stops at 0.3 VDD."\n"11" = "Z stops at 0.3 VDD."\n'),
        ("toy_creep", '["A"]', '{ Y = "A" }', ""),
        ("toy_garbled", '["A"]', '{ Y = "A" }', '[toy_garbled.wrong_levels.Y]\n"1" = ""\n'),
    ]
    functions = tmp_path / "functions.toml"
    functions.write_text("".join(f'[{name}]\ninputs = {inputs}\nfunctions = {outputs}\nlef = "{lef}"\n{extra}\n'
                                 for name, inputs, outputs, extra in entries))
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    for name, path in toy_netlists().items():
        (netlists / f"{name}.spice").write_text(path.read_text())
    out = tmp_path / "lib" / "toys.lib"
    print("check: the command writes toy_stuck, names toy_creep and toy_garbled in the header and exits 1")
    code = command.main(["--config", str(config), "--functions", str(functions), "--corner", "typ_1p20V_25C",
                         "--out", str(out), "--netlists", str(netlists / "{cell}.spice"), "--work",
                         str(tmp_path / "work"), "--workers", "2", "--slews", "0.0186,0.3294",
                         "--loads", "0.001,0.0648", "toy_stuck", "toy_creep", "toy_garbled"])
    assert code == 1
    text = out.read_text()
    header = text[:text.index("library (")]
    assert "INCOMPLETE" in header and "toy_creep: CharacteriseError" in header and "toy_garbled:" in header
    assert "cell (toy_stuck)" in text and "cell (toy_creep)" not in text and "cell (toy_garbled)" not in text
    times = json.loads(out.with_suffix(".times.json").read_text())
    assert sorted(times["failed"]) == ["toy_creep", "toy_garbled"]
    assert list(times["cells"]) == ["toy_stuck"]


# charge of a load at a known wrong level

@pytest.mark.parametrize("loads, entered, expected", [
    ([100e-15, 7e-15], 0.0, 107e-15),
    ([7e-15, 100e-15], 0.0, 107e-15),
    ([100e-15, 7e-15], 106.9e-15, 0.1e-15),
    ([7e-15, 100e-15], 107.1e-15, 0.0),
    ([100e-15, -50e-15], 0.0, 100e-15),
    ([100e-15], -360e-15, 100e-15),
])
def test_supplied_charge_of_a_wrong_level(loads, entered, expected):
    print(f"check: loads {loads} with {entered} C entered through the inputs leave {expected} C to the supply")
    assert measure.supplied(loads, entered) == pytest.approx(expected, abs=1e-21)


# notes at one corner

def toy_entry(tmp_path, notes):
    lef = tmp_path / "toy.lef"
    lef.write_text("MACRO toy_creep\n  SIZE 1 BY 3 ;\nEND toy_creep\n")
    return {"toy_creep": {"inputs": ["A"], "functions": {"Y": "A"}, "lef": str(lef), "notes": notes}}


def test_note_goes_to_its_own_corner_only(tmp_path):
    print("check: a note for the slow corner heads that corner's comment and no other")
    cells, failed = command.describe(toy_entry(tmp_path, {"slow_1p08V_125C": "The carry is\n  slowest at 27 C."}),
                                     {}, ["toy_creep"])
    assert not failed
    assert run.notes(cells[0], {}, {}, "slow_1p08V_125C") == "The carry is slowest at 27 C."
    assert run.notes(cells[0], {}, {}, "typ_1p20V_25C") == ""


def test_note_comes_before_the_wrong_levels():
    cell = adder({"CO": {"110": "CO stops short."}})
    cell.notes = {"typ_1p20V_25C": "Drawn as published."}
    text = run.notes(cell, {}, {("CO", (1, 1, 0)): (0.2, 0.7)}, "typ_1p20V_25C")
    print(text)
    assert text.startswith("Drawn as published.\nStates of known wrong level")


@pytest.mark.parametrize("notes", [{"slow_1p08V_125C": " "}, {"slow_1p08V_125C": 3}, "slowest at 27 C"])
def test_garbled_note_fails_its_cell(tmp_path, notes):
    print(f"check: notes of {notes!r} fail the cell")
    cells, failed = command.describe(toy_entry(tmp_path, notes), {}, ["toy_creep"])
    assert cells == [] and "notes of toy_creep" in failed["toy_creep"]


# edges beside a listed level

def serf():
    entry = FUNCTIONS["mufar_faserf_1"]
    return logic.Cell("mufar_faserf_1", entry["inputs"], entry["functions"], wrong_levels=entry["wrong_levels"])


def test_serf_edges_from_a_dc_point():
    cell = serf()
    found = sorted((event.pin, event.edge, "".join(map(str, event.before))) for event in logic.events(cell)
                   if logic.from_rest(cell, event))
    print(f"check: the SERF measures {len(found)} events from a DC point: {found}")
    assert found == [("A", "fall", "100"), ("A", "fall", "110"), ("A", "rise", "001"), ("A", "rise", "010"),
                     ("B", "fall", "010"), ("B", "fall", "110"), ("B", "rise", "001"), ("B", "rise", "100"),
                     ("CI", "rise", "010"), ("CI", "rise", "100"), ("CI", "rise", "110")]


def test_edge_of_the_listed_output_alone_is_walked():
    cell = adder({"S": {"001": "measured"}})
    every = {(event.pin, event.edge, event.before): event for event in logic.events(cell)}
    print("check: with S listed in 001, CI falling from 001 moves S alone and is walked, A rising moves CO "
          "too and runs from the DC point; the adder without a listing runs nothing from one")
    assert not logic.from_rest(cell, every[("CI", "fall", (0, 0, 1))])
    assert logic.from_rest(cell, every[("A", "rise", (0, 0, 1))])
    assert not logic.from_rest(cell, every[("A", "rise", (0, 0, 0))])
    assert not any(logic.from_rest(adder(), event) for event in logic.events(adder()))


def figures(delay, slew, energy, missed=None):
    return {"delay": {"S": delay} if delay else {}, "slew": {"S": slew} if delay else {},
            "energy": {"S": energy} if delay else {}, "missed": {"S": missed} if missed else {}}


@pytest.mark.parametrize("walk, rest, expected", [
    (200.0e-12, 200.1e-12, "rest"),
    (200.1e-12, 200.0e-12, "walk"),
    (200.0e-12, 200.0e-12, "walk"),
])
def test_slower_start_keeps_the_later_edge(walk, rest, expected):
    walked, rested = figures(walk, 30e-12, 1e-15), figures(rest, 40e-12, 2e-15)
    print(f"check: S at {walk * 1e12:.1f} ps in the walk and {rest * 1e12:.1f} ps from the DC point keeps the "
          f"{expected} figures")
    result = run.slower_start(walked, rested)
    assert result == (rested if expected == "rest" else walked)


@pytest.mark.parametrize("walk, rest, reason", [
    (None, 200e-12, "never crosses 50 % (in the walk)"),
    (200e-12, None, "never crosses 50 % (from the DC point)"),
    (None, None, "never crosses 50 %"),
])
def test_slower_start_misses_an_edge_that_either_start_misses(walk, rest, reason):
    walked = figures(walk, 30e-12, 1e-15, None if walk else "never crosses 50 %")
    rested = figures(rest, 30e-12, 1e-15, None if rest else "never crosses 50 %")
    print(f"check: S missed as '{reason}'")
    result = run.slower_start(walked, rested)
    assert result["delay"] == {} and result["missed"] == {"S": reason}


def test_slower_start_names_both_reasons_where_they_differ():
    walked = figures(None, 0, 0, "never crosses 50 %")
    rested = figures(None, 0, 0, "crosses 50 % but not both 20 % and 80 %")
    print("check: S missed for two reasons names both starts")
    assert run.slower_start(walked, rested)["missed"] == {
        "S": "never crosses 50 % (in the walk); crosses 50 % but not both 20 % and 80 % (from the DC point)"}


def test_slower_start_without_a_figure_from_the_dc_point_raises():
    print("check: S with a delay in the walk and nothing from the DC point raises")
    with pytest.raises(CharacteriseError, match="neither a delay nor a reason"):
        run.slower_start(figures(200e-12, 30e-12, 1e-15), figures(None, 0, 0))


def ramp_delay(resistance, capacitance, ramp):
    """Delay from the middle of a linear ramp to the 50 % point of an RC low-pass behind it."""
    tau = resistance * capacitance

    def share(time):
        if time <= ramp:
            return (time - tau * (1 - np.exp(-time / tau))) / ramp
        return 1 - tau / ramp * (np.exp(ramp / tau) - 1) * np.exp(-time / tau)

    low, high = 0.0, ramp + 40 * tau
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if share(middle) < 0.5 else (low, middle)
    return (low + high) / 2 - ramp / 2


def test_ramp_delay_at_its_limits():
    # a step gives tau ln 2, and a slow ramp about tau after its middle
    print("check: the RC ramp delay is tau ln 2 for a step and tau for a slow ramp")
    assert ramp_delay(1e3, 1e-12, 1e-15) == pytest.approx(1e-9 * np.log(2), rel=1e-6)
    assert ramp_delay(1e3, 1e-12, 1e-6) == pytest.approx(1e-9, rel=1e-3)


REST_LISTING = {"Z": {"10": "Z follows A only to 0.3 VDD, over 100 us.",
                      "11": "Z follows B only to 0.3 VDD, over 100 us."}}


def rest_toy(name):
    return logic.Cell(name, ["A", "B"], {"Y": "B", "Z": "A"}, wrong_levels=REST_LISTING)


@pytest.fixture(scope="module")
def rest_toys(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rest")
    names = ["toy_rest_slow", "toy_rest_fast", "toy_rest_stall"]
    print(f"run: {', '.join(names)} in one call on 2 workers")
    netlists = {name: CASES / "toy_rest.spice" for name in names}
    results, seconds, failed = run.characterise([rest_toy(name) for name in names], TYPICAL, netlists, folder, 2,
                                                SMALL_INDEX)
    print(f"  {seconds:.1f} s, failed {sorted(failed)}")
    return {result["name"]: result for result in results}, failed


@pytest.mark.parametrize("name", ["toy_rest_slow", "toy_rest_fast"])
def test_edge_beside_a_listed_level_takes_the_slower_start(rest_toys, name):
    # Y sees 7.4 kOhm from the DC point of the slow toy, and in the fast toy's walk, and 2 kOhm otherwise
    results, _ = rest_toys
    arcs = {(arc["pin"], pin["name"]): arc for pin in results[name]["outputs"] for arc in pin["arcs"]}
    arc = arcs[("B", "Y")]
    assert arc["when"] == ""
    for edge in ("rise", "fall"):
        for row, slew in enumerate(SMALL_INDEX[0]):
            for column, load in enumerate(SMALL_INDEX[1]):
                expected = ramp_delay(7.4e3, load * 1e-12, slew * 1e-9 / deck.SLEW_SHARE) * 1e9
                stated = arc["delay"][edge][row, column]
                print(f"check: {name} B to Y {edge} at {slew} ns, {load} pF: {stated:.5f} ns, RC formula "
                      f"{expected:.5f} ns")
                assert stated == pytest.approx(expected, rel=0.01)


def test_liberty_names_the_edges_from_a_dc_point(rest_toys):
    results, _ = rest_toys
    _, comment = written(results["toy_rest_slow"])
    comment = " ".join(line.strip(" /*") for line in comment.splitlines())
    print("check: the comment of toy_rest_slow names B to Y from 10 and 11 as measured from a DC point")
    assert "measured in the walk and from the DC operating point of its start state (A B)" in comment
    assert "B to Y: Y fall on B fall from 11; Y rise on B rise from 10." in comment


def test_edge_that_does_not_settle_from_its_dc_point_fails_its_cell(rest_toys):
    results, failed = rest_toys
    print(f"check: toy_rest_stall fails, and the other two are written: {failed}")
    assert list(failed) == ["toy_rest_stall"]
    assert "did not settle from the DC point" in failed["toy_rest_stall"]
    assert sorted(results) == ["toy_rest_fast", "toy_rest_slow"]

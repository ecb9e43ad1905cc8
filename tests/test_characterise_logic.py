"""Cell function, event and walk tests."""

import itertools
import tomllib
from pathlib import Path

import pytest

from mufar.characterise import logic
from mufar.characterise.logic import Expression, LogicError

REPOSITORY = Path(__file__).resolve().parent.parent
FUNCTIONS = tomllib.loads((REPOSITORY / "cells" / "functions.toml").read_text())

# at most one select high, as in signoff/mufar.toml
RMUX_LEGAL = "!((S0 & S1) | (S0 & S2) | (S0 & S3) | (S1 & S2) | (S1 & S3) | (S2 & S3))"
SELECTS = ("S0", "S1", "S2", "S3")


def cell_of(name, legal=""):
    entry = FUNCTIONS[name]
    return logic.Cell(name, list(entry["inputs"]), dict(entry["functions"]), dict(entry.get("three_state", {})),
                      legal, 0.0, dict(entry.get("disable_nodes", {})))


@pytest.fixture(scope="module")
def adder():
    return cell_of("mufar_fa28_1")


@pytest.fixture(scope="module")
def rmux():
    return cell_of("mufar_rmux4_1", RMUX_LEGAL)


def truth(text, reference, pins=("A", "B", "C")):
    expression = Expression(text)
    for vector in itertools.product((0, 1), repeat=len(pins)):
        levels = dict(zip(pins, vector))
        assert expression(levels) == int(reference(**levels)), f"'{text}' at {levels}"


# Liberty functions

@pytest.mark.parametrize("text, reference", [
    ("!A", lambda A, B, C: not A),
    ("A'", lambda A, B, C: not A),
    ("A&B", lambda A, B, C: A and B),
    ("A*B", lambda A, B, C: A and B),
    ("A B", lambda A, B, C: A and B),
    ("A|B", lambda A, B, C: A or B),
    ("A+B", lambda A, B, C: A or B),
    ("A^B", lambda A, B, C: A != B),
    ("A^B^C", lambda A, B, C: (A + B + C) % 2),
    ("(A|B)&C", lambda A, B, C: (A or B) and C),
    ("A (B|C)", lambda A, B, C: A and (B or C)),
    ("(A B)'", lambda A, B, C: not (A and B)),
    ("!(A&B)|C", lambda A, B, C: not (A and B) or C),
    ("A B' + !A C", lambda A, B, C: (A and not B) or (not A and C)),
    ("!!A", lambda A, B, C: A),
    ("A | 0", lambda A, B, C: A),
    ("A & 1", lambda A, B, C: A),
])
def test_function_evaluates(text, reference):
    print(f"check: '{text}' over every input vector")
    truth(text, reference)


def test_and_binds_tighter_than_or():
    print("check: A|B&C is A|(B&C), and A+B C is A+(B C)")
    truth("A|B&C", lambda A, B, C: A or (B and C))
    truth("A+B C", lambda A, B, C: A or (B and C))
    truth("!A&B", lambda A, B, C: (not A) and B)


def test_xor_binds_tighter_than_and():
    # Liberty applies inversion, then XOR, then AND, then OR, as OpenSTA reads it
    print("check: A&B^C is A&(B^C), and A^B&C is (A^B)&C")
    truth("A&B^C", lambda A, B, C: A and (B != C))
    truth("A^B&C", lambda A, B, C: (A != B) and C)
    truth("A^B|C", lambda A, B, C: (A != B) or C)


@pytest.mark.parametrize("text", ["(A&B", "A&B)", "((A)", "A)(", "", "A&", "A # B"])
def test_unreadable_function_raises(text):
    print(f"check: '{text}' raises")
    with pytest.raises(LogicError):
        Expression(text)


def test_unknown_pin_raises():
    print("check: a function reading a pin the cell lacks raises")
    with pytest.raises(LogicError):
        logic.Cell("mufar_bad_1", ["A"], {"Y": "A&B"})
    with pytest.raises(LogicError):
        logic.Cell("mufar_bad_1", ["A", "B"], {"Y": "A&B"}, legal="!(A&C)")
    with pytest.raises(LogicError):
        Expression("A&B")({"A": 1})


# full adder

def test_adder_events(adder):
    events = logic.events(adder)
    print(f"check: full adder has {len(events)} events, 24 expected")
    assert len(events) == 24
    assert len(adder.states()) == 8


def test_adder_senses(adder):
    arcs = logic.arcs(adder)
    senses = {(arc.pin, arc.output): logic.sense(arc, candidates) for arc, candidates in arcs.items()}
    print(f"check: full adder senses {senses}")
    assert len(arcs) == 6
    for pin in ("A", "B", "CI"):
        assert senses[(pin, "S")] == "non_unate"
        assert senses[(pin, "CO")] == "positive_unate"
    assert all(arc.when == "" and arc.kind == "combinational" for arc in arcs)


# routing mux

def selects_high(cell, vector):
    levels = cell.levels(vector)
    return sum(levels[pin] for pin in SELECTS)


def test_rmux_states_and_events(rmux):
    states, events = rmux.states(), logic.events(rmux)
    print(f"check: routing mux has {len(states)} legal states and {len(events)} events, 80 and 192 expected")
    assert len(states) == 80
    assert len(events) == 192
    kinds = [change.kind for event in events for change in event.changes]
    assert kinds.count("combinational") == 64
    assert kinds.count("three_state_enable") == 64
    assert kinds.count("three_state_disable") == 64


def test_rmux_when(rmux):
    arcs = logic.arcs(rmux)
    by_pin = {}
    for arc in arcs:
        by_pin.setdefault(arc.pin, []).append(arc)
    print(f"check: routing mux arcs of D0 and S0: {by_pin['D0'] + by_pin['S0']}")
    assert by_pin["D0"] == [logic.Arc("D0", "Z", "combinational", "S0&!S1&!S2&!S3")]
    assert {(arc.kind, arc.when) for arc in by_pin["S0"]} == {
        ("three_state_enable", "!S1&!S2&!S3"), ("three_state_disable", "!S1&!S2&!S3")}
    assert len(by_pin["S0"]) == 2


def test_rmux_events_stay_legal(rmux):
    events = logic.events(rmux)
    print(f"check: none of {len(events)} events starts or ends with two selects high")
    for event in events:
        assert selects_high(rmux, event.before) <= 1, event
        assert selects_high(rmux, event.after) <= 1, event


def test_rmux_walk_stays_legal(rmux):
    required = logic.events(rmux)
    start, steps = logic.walk(rmux, required)
    print(f"check: walk of {len(steps)} steps from {rmux.when_text(start)} never has two selects high")
    assert selects_high(rmux, start) <= 1
    vector = start
    for event, _ in steps:
        assert event.before == vector
        assert sum(1 for old, new in zip(event.before, event.after) if old != new) == 1
        assert selects_high(rmux, event.after) <= 1, event
        vector = event.after
    assert {event for event, measured in steps if measured} == set(required)


def test_rmux_walk_enables_from_other_level(rmux):
    start, steps = logic.walk(rmux, logic.events(rmux))
    print("check: every measured enable starts with Z holding the other level")

    # follow the level that the floating output holds
    held = rmux.output(start, "Z")
    held = None if held == "z" else held
    enables = 0
    for event, measured in steps:
        for change in event.changes:
            if measured and change.kind == "three_state_enable":
                new = rmux.output(event.after, "Z")
                assert held == 1 - new, (event, held)
                enables += 1
        level = rmux.output(event.after, "Z")
        if level != "z":
            held = level
    assert enables == 64


@pytest.mark.parametrize("required", ["every", "side"])
def test_rmux_enable_follows_its_own_disable_and_data_edge(rmux, required):
    events = logic.events(rmux) if required == "every" else logic.side_states(rmux)
    start, steps = logic.walk(rmux, events)
    print(f"check: in the walk of {required} events each measured enable of Sk comes right after the disable of "
          "Sk and one edge of Dk, so Z floats on the same path in every walk")
    enables = 0
    for number, (event, measured) in enumerate(steps):
        if measured and any(change.kind == "three_state_enable" for change in event.changes):
            disable, data = steps[number - 2][0], steps[number - 1][0]
            assert disable.pin == event.pin and disable.edge == "fall", (disable, event)
            assert data.pin == "D" + event.pin[1:], (data, event)
            enables += 1
    assert enables == (64 if required == "every" else 8)


def test_enable_after_another_path_does_not_count(rmux):
    print("check: an enable of S1 that takes Z low counts after S1's disable and an edge of D1 with Z held high, "
          "and not after S0's disable, an edge of D0, two more edges, or with Z held low")
    every = logic.events(rmux)
    enable = next(event for event in every if event.pin == "S1" and event.edge == "rise"
                  and event.before == (1, 0, 0, 0, 0, 0, 0, 0))

    def held(level, since):
        return (enable.before, (("Z", (level, since)),))

    assert logic.counts(rmux, enable, held(1, ("S1", "D1")))
    assert not logic.counts(rmux, enable, held(1, ("S0", "D1")))
    assert not logic.counts(rmux, enable, held(1, ("S1", "D0")))
    assert not logic.counts(rmux, enable, held(1, "long"))
    assert not logic.counts(rmux, enable, held(0, ("S1", "D1")))


def test_three_state_without_disable_nodes_raises():
    print("check: a three-state cell without disable_nodes raises")
    entry = FUNCTIONS["mufar_rmux4_1"]
    with pytest.raises(LogicError):
        logic.Cell("mufar_rmux4_1", list(entry["inputs"]), dict(entry["functions"]), dict(entry["three_state"]),
                   RMUX_LEGAL)
    with pytest.raises(LogicError):
        logic.Cell("mufar_tri_1", ["A", "EN"], {"Z": "A"}, {"Z": "!EN"})


# side states

def test_rmux_side_states(rmux):
    walked = logic.side_states(rmux)
    print(f"check: routing mux walks {len(walked)} of {len(logic.events(rmux))} events, 80 expected")
    assert len(walked) == 80
    data = [event for event in walked if event.changes[0].kind == "combinational"]
    selects = [event for event in walked if event.changes[0].kind != "combinational"]
    assert len(data) == 64 and len(selects) == 16

    # a select is walked over its own data input only, every other data input low
    for event in selects:
        number = event.pin[1]
        others = [level for pin, level in zip(rmux.inputs, event.before) if pin.startswith("D") and pin[1] != number]
        assert others == [0, 0, 0], event
    own = {(event.pin, event.edge, rmux.levels(event.before)["D" + event.pin[1]]) for event in selects}
    assert len(own) == 16


def test_adder_walks_every_event(adder):
    walked = logic.side_states(adder)
    print(f"check: the adder walks all {len(walked)} of its events")
    assert walked == logic.events(adder)


def test_reads_skips_illegal_flips(rmux):
    vector = tuple(1 if pin in ("S1", "D1", "D2") else 0 for pin in rmux.inputs)
    print(f"check: in {rmux.when_text(vector)} Z reads D1 and S1 only, since raising another select is illegal")
    assert logic.reads(rmux, vector, "Z") == {"D1", "S1"}

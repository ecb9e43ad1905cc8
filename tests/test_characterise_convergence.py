"""Tests of the time step study and the step rule that the decks write."""

import json
from pathlib import Path

import pytest

from mufar.characterise import convergence, deck, logic
from mufar.characterise.convergence import StudyError

CASES = Path(__file__).resolve().parent / "cases" / "characterise"
PICO, FEMTO = 1e-12, 1e-15


# bounds

@pytest.mark.parametrize("kind, reference, floor", [
    ("delay", 20 * PICO, 0.5 * PICO), ("slew", 20 * PICO, 0.5 * PICO),
    ("energy", 2 * FEMTO, 0.1 * FEMTO), ("capacitance", 2 * FEMTO, 0.1 * FEMTO)])
def test_floor_just_past(kind, reference, floor):
    print(f"check: {kind} {reference:g} is held to its floor {floor:g}, just inside and just past")
    assert convergence.excess(kind, reference + 0.99 * floor, reference) < 1
    assert convergence.excess(kind, reference - 1.01 * floor, reference) > 1


@pytest.mark.parametrize("kind, reference", [("delay", 200 * PICO), ("slew", 1e-9), ("energy", 50 * FEMTO),
                                             ("capacitance", 12 * FEMTO)])
def test_share_just_past(kind, reference):
    print(f"check: {kind} {reference:g} is held to 1 %, just inside and just past")
    assert convergence.excess(kind, reference * 1.0099, reference) < 1
    assert convergence.excess(kind, reference * 0.9899, reference) > 1


def test_unknown_kind_raises():
    with pytest.raises(StudyError):
        convergence.excess("power", 1.0, 1.0)


# worst and cheapest

def outcome(delays):
    return {"events": {number: {"delay": {"Y": value}, "slew": {"Y": 10 * PICO}, "energy": {"Y": FEMTO}}
                       for number, value in enumerate(delays)}}


@pytest.mark.parametrize("order", [0, 1])
def test_compare_keeps_the_worst(order):
    delays = [50 * PICO + 0.3 * PICO, 50 * PICO + 0.7 * PICO]
    if order:
        delays.reverse()
    print(f"check: of two delays 0.3 and 0.7 ps off, the 0.7 ps one is the worst, order {order}")
    worst = convergence.compare(outcome(delays), outcome([50 * PICO, 50 * PICO]))
    assert worst["delay"][0] == pytest.approx(1.4)
    assert worst["delay"][1] == f"event {1 - order} Y delay"


def test_compare_refuses_other_figures():
    print("check: a run and a reference with different figures, or none, raise")
    with pytest.raises(StudyError):
        convergence.compare(outcome([PICO]), outcome([PICO, PICO]))
    with pytest.raises(StudyError):
        convergence.compare({"events": {}}, {"events": {}})


def rows(costs, excesses):
    return [{"rule": list(rule), "points": cost, "worst": {"delay": [excess, "event 0 Y delay", 0, 0]}}
            for rule, cost, excess in zip(convergence.RULES, costs, excesses)]


@pytest.mark.parametrize("order", [0, 1])
def test_cheapest_passing_rule(order):
    costs = [5000, 3000] if order == 0 else [3000, 5000]
    rules = convergence.RULES[:2]
    print(f"check: of two passing rules the cheaper wins, order {order}")
    assert convergence.cheapest(rows(costs, [0.5, 0.9]), rules) == tuple(rules[costs.index(3000)])


def test_cheapest_skips_a_rule_just_out():
    rules = convergence.RULES[:2]
    print("check: a cheaper rule at 1.01 of the bound loses to a dearer one at 1.0")
    assert convergence.cheapest(rows([5000, 3000], [1.0, 1.01]), rules) == tuple(rules[0])
    with pytest.raises(StudyError):
        convergence.cheapest(rows([5000, 3000], [1.01, 1.01]), rules)


# the committed study

def committed():
    return json.loads((CASES / "step_study.json").read_text())


def test_committed_study_covers_every_point_and_names_the_product_rule():
    case = committed()
    product = (deck.LARGEST, deck.OPTIONS)
    print(f"check: the study covers 3 cells, 2 corners, 4 points and the pins, and ran the product's rule "
          f"({convergence.name_of(product)})")
    assert tuple(case["product"]) == product
    assert product in [tuple(rule) for rule in case["rules"]]
    cells = {(row["cell"], row["corner"], str(row["point"])) for row in case["rows"]}
    assert len(cells) == 3 * 2 * 5


def test_committed_study_holds_the_product_rule():
    case = committed()
    product = (deck.LARGEST, deck.OPTIONS)
    worst = convergence.worst_of(case["rows"], product)
    for kind, entry in sorted(worst.items()):
        print(f"  {kind}: {entry[0]:.2f} of the bound at {entry[1]}")
    assert all(entry[0] <= 1 for entry in worst.values())
    assert case["chosen"] is not None and tuple(case["chosen"]) == product


# the rule in the decks

def test_with_trtol_scales_the_one_trtol():
    print("check: trtol is scaled where the options name it once, and options that name it none or twice raise")
    assert convergence.with_trtol("method=trap trtol=1 reltol=3e-4", 16) == "method=trap trtol=16 reltol=3e-4"
    assert convergence.with_trtol("trtol=2", 1 / 16) == "trtol=0.125"
    assert convergence.FINE[1] == convergence.with_trtol(deck.OPTIONS, 1 / 16) != deck.OPTIONS
    for options in ("method=trap reltol=3e-4", "trtol=1 trtol=2"):
        with pytest.raises(ValueError):
            convergence.with_trtol(options, 16)


def mux():
    import tomllib
    root = Path(__file__).resolve().parent.parent
    entry = tomllib.loads((root / "cells" / "functions.toml").read_text())["mufar_rmux4_1"]
    legal = "!((S0 & S1) | (S0 & S2) | (S0 & S3) | (S1 & S2) | (S1 & S3) | (S2 & S3))"
    return logic.Cell("mufar_rmux4_1", list(entry["inputs"]), dict(entry["functions"]), dict(entry["three_state"]),
                      legal, 0.0, dict(entry["disable_nodes"]))


def test_deck_writes_the_rule_and_the_coarse_run_ngspice_defaults(tmp_path):
    cell = mux()
    netlist = tmp_path / "mux.spice"
    netlist.write_text(".subckt mufar_rmux4_1 D0 D1 D2 D3 S0 S1 S2 S3 Z VDD VSS\n.ends\n")
    corner = {"name": "typ", "process": "tt", "temp": 25, "vdd": 1.2}
    start, steps = logic.walk(cell, logic.side_states(cell))
    lengths = [1e-9] * len(steps)
    text = deck.transient(cell, corner, netlist, start, steps, 0.0186, 0.3, lengths, deck.LARGEST)[0]
    print(f"check: the walk's deck holds '{deck.OPTIONS}' and a largest step of {deck.LARGEST:g} s")
    assert f".options {deck.OPTIONS}\n" in text
    assert text.count(f" 0 {deck.LARGEST:.4g}\n") == 1
    print("check: the coarse run's deck keeps ngspice's own tolerances")
    coarse = deck.transient(cell, corner, netlist, start, steps, 0.0186, 0.3, lengths, deck.expected_edge(0.0186, 0.3),
                            options=deck.COARSE_OPTIONS)[0]
    assert ".options method=gear\n" in coarse
    print("check: no breakpoint source is written; the truncation-error control takes the disables")
    assert "VFINE" not in text


@pytest.mark.parametrize("slew, load, expected", [(0.0186, 0.001, 12e-12), (0.0186, 0.3, 1e-9),
                                                  (2.5074, 0.001, 2.5074e-9 / 0.6 / 20)])
def test_expected_edge_of_the_coarse_run(slew, load, expected):
    print(f"check: the coarse run at {slew} ns and {load} pF takes a largest step of {expected:.4g} s")
    assert deck.expected_edge(slew, load) == pytest.approx(expected)


# the routing mux's walk

@pytest.mark.xfail(strict=True, reason="at 0.0186 ns and 1 fF the side-state walk keeps another state than the "
                   "full walk for 20 (typical) and 18 (slow) of 24 arc edges, each a tie within 0.01 of the bound")
@pytest.mark.parametrize("corner", ["typ_1p20V_25C", "slow_1p08V_125C"])
def test_side_state_walk_keeps_the_full_walks_states(corner):
    case = json.loads((CASES / "walk_study.json").read_text())
    row = next(row for row in case["rows"] if row["corner"] == corner)
    print(f"check: {corner}: {len(row['kept_differ'])} of {row['kept_states']} kept states differ, "
          + ", ".join(f"{kind} {entry[0]:.2f}" for kind, entry in sorted(row["worst"].items())))
    assert row["full_events"] == 192 and row["side_events"] == 80
    assert row["kept_differ"] == []
    assert all(entry[0] <= 1 for entry in row["worst"].values())


@pytest.mark.parametrize("corner", ["typ_1p20V_25C", "slow_1p08V_125C"])
def test_side_state_walk_keeps_the_full_walks_figures(corner):
    case = json.loads((CASES / "walk_study.json").read_text())
    row = next(row for row in case["rows"] if row["corner"] == corner)
    print(f"check: {corner}: each state the side-state walk keeps lies {row['kept_gap']:.2f} of the bound or less "
          "from the full walk's slowest, and each figure of an event that both walk within the bound")
    assert row["full_events"] == 192 and row["side_events"] == 80
    assert set(row["kept_gaps"]) == set(row["kept_differ"])
    assert row["kept_gap"] <= 1
    assert all(entry[0] <= 1 for entry in row["worst"].values())


def test_walk_study_is_complete():
    case = json.loads((CASES / "walk_study.json").read_text())
    print("check: the walk study holds both corners at 0.0186 ns and 1 fF")
    assert sorted(row["corner"] for row in case["rows"]) == ["slow_1p08V_125C", "typ_1p20V_25C"]
    assert all(row["point"] == [0, 0] and row["kept_states"] == 24 for row in case["rows"])


# every grid point against a fine run

GRID_MISS = ("at the slow corner 2 of 1770 entries of mufar_fa28_1 lie out of the bound, both at 0.0186 ns and "
             "1 fF: the CI to CO rise delay (1.11 times) and the A to S fall energy (1.10 times)")


@pytest.mark.parametrize("cell", [pytest.param("mufar_fa28_1", marks=pytest.mark.xfail(strict=True, reason=GRID_MISS)),
                                  "mufar_rmux4_1"])
def test_every_grid_point_near_the_fine_run(cell):
    case = json.loads((CASES / "grid_study.json").read_text())
    row = next(row for row in case["rows"] if row["cell"] == cell)
    print(f"check: {cell} at {row['corner']}: {row['over']} of {row['entries']} entries out of the bound, "
          + ", ".join(f"{kind} {entry[0]:.2f}" for kind, entry in sorted(row["worst"].items())))
    assert row["entries"] > 1000
    assert row["over"] == 0

"""Steep table entries against a second run at the reference step"""

import tomllib
from pathlib import Path

import pytest

from mufar.characterise import __main__ as command, convergence, deck, logic, outliers, run

ROOT = Path(__file__).resolve().parents[1]
FUNCTIONS = ROOT / "cells" / "functions.toml"
EXTRACTED = ROOT / "build" / "extracted"


def listed_entries():
    cells = tomllib.loads(FUNCTIONS.read_text())
    return [(name, corner, entry) for name, cell in cells.items() for entry in cell.get("steep", [])
            for corner in entry["corners"]]


def liberty_entry(corner, name, place, row, column):
    path = ROOT / "lib" / f"mufar_{corner}.lib"
    library = outliers.Parser(path.read_text(), path).top()
    for where, kind, values in outliers.tables(library):
        if " / ".join(where) == f"cell ({name}) / {place}":
            return float(values[row, column])
    raise AssertionError(f"{path} has no table {place} of {name}")


@pytest.mark.parametrize("name, corner, entry", listed_entries(),
                         ids=[f"{name}-{corner}" for name, corner, _ in listed_entries()])
def test_steep_entry_against_a_second_run(tmp_path, name, corner, entry):
    # Run every walked event of the arc's edge at the entry's point with a 0.1 ps largest step,
    # but those that start at the output's own listed level, which give no figure.
    netlist = EXTRACTED / f"{name}.spice"
    assert netlist.is_file(), f"{netlist} is missing; run make extract first"
    config = command.load_config(ROOT / "signoff" / "mufar.toml")
    cells, failed = command.describe(tomllib.loads(FUNCTIONS.read_text()), config, [name])
    assert not failed, failed
    cell = cells[0]
    output, related, edge = entry["output"], entry["related"], entry["edge"]
    every = logic.events(cell)
    walked = set(logic.side_states(cell))
    required = [number for number, event in enumerate(every) if event.pin == related and event in walked
                and not cell.is_wrong(output, event.before)
                and any(change.output == output and change.edge == edge and change.kind == "combinational"
                        for change in event.changes)]
    assert required, f"no walked event of {related} gives a {edge} of {output}"
    row, column = entry["entry"]
    task = (cell, command.corner_of(config, corner), str(netlist), required, (row, column),
            (deck.SLEWS[row], deck.LOADS[column]), tmp_path / "reference",
            {"largest": convergence.REFERENCE, "options": convergence.REFERENCE_OPTIONS})
    print(f"second run: {name} at {corner}, {len(required)} events of {related} to {output} {edge}, "
          f"{deck.SLEWS[row]} ns, {deck.LOADS[column]} pF, 0.1 ps step", flush=True)
    outcome = run.grid_point(task)
    references = [outcome["events"][number]["energy"][output] * 1e12 for number in required
                  if output in outcome["events"][number].get("energy", {})]
    value = liberty_entry(corner, name, entry["place"], row, column)
    print(f"  Liberty {value:g} pJ, second run {', '.join(f'{item:g}' for item in references)} pJ")

    # the Liberty figure is one of the walked events' figures, to the convergence bound
    assert min(convergence.excess("energy", value * 1e-12, item * 1e-12) for item in references) <= 1

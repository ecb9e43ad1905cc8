"""Characterise cells into a Liberty library"""

import argparse
import json
import os
import re
import sys
import tomllib
from pathlib import Path

from . import deck, liberty, logic, measure, run

def load_config(path):
    """A signoff configuration with its includes."""
    path = Path(path)
    try:
        config = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SystemExit(f"characterise: cannot read {path}: {error}")
    included = config.get("include")
    for name in ([included] if isinstance(included, str) else included or []):
        other = load_config(name)
        for key, value in other.items():
            if isinstance(value, list) and isinstance(config.get(key), list):
                config[key] = value + config[key]
            else:
                config.setdefault(key, value)
    return config


def corner_of(config, name):
    merged = {}
    for entry in config.get("corner", []):
        if entry.get("name") == name:
            merged.update(entry)
    missing = {"process", "vdd", "temp"} - set(merged)
    if missing:
        raise SystemExit(f"characterise: corner {name} lacks {sorted(missing)}")
    return merged


class EntryError(Exception):
    pass


def lef_area(path, cell):
    path = Path(os.path.expandvars(path))
    try:
        text = path.read_text()
    except OSError as error:
        raise EntryError(f"cannot read {path}: {error.strerror}")
    match = re.search(rf"MACRO\s+{re.escape(cell)}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S)
    if not match:
        raise EntryError(f"{path} gives no size for {cell}")
    return float(match.group(1)) * float(match.group(2))


def describe_one(functions, legal, name):
    """One cell object from its entry of the functions file; raises on a missing or garbled entry."""
    if name not in functions:
        raise EntryError(f"no function for {name}")
    entry = functions[name]
    missing = {"inputs", "functions", "lef"} - set(entry)
    if missing:
        raise EntryError(f"the entry of {name} lacks {sorted(missing)}")
    # notes by corner, for the cell group's comment
    notes = entry.get("notes", {})
    if not isinstance(notes, dict) or not all(isinstance(text, str) and text.strip() for text in notes.values()):
        raise EntryError(f"the notes of {name} must map corner names to text")
    return logic.Cell(name, list(entry["inputs"]), dict(entry["functions"]), dict(entry.get("three_state", {})),
                      legal.get(name, entry.get("legal", "")), lef_area(entry["lef"], name),
                      dict(entry.get("disable_nodes", {})), entry.get("wrong_levels", {}),
                      {corner: " ".join(text.split()) for corner, text in notes.items()})


def describe(functions, config, names):
    """Cell objects from the function file, with legal states from the signoff configuration, and the
    error of each cell whose entry cannot be read, by name."""
    legal = {entry["name"]: entry.get("legal", "") for entry in config.get("cell", []) if "name" in entry}
    cells, failed = [], {}
    for name in names:
        try:
            cells.append(describe_one(functions, legal, name))
        except (EntryError, logic.LogicError) as error:
            failed[name] = run.described(error)
    return cells, failed


def numbers(text):
    values = tuple(float(value) for value in text.split(","))
    if len(values) < 2 or any(later <= earlier for earlier, later in zip(values, values[1:])) or values[0] <= 0:
        raise argparse.ArgumentTypeError(f"'{text}' is no rising list of positive numbers")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mufar.characterise")
    parser.add_argument("--config", required=True, help="signoff configuration with the corners")
    parser.add_argument("--functions", required=True, help="TOML of cell functions")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", required=True, help="Liberty file to write")
    parser.add_argument("--netlists", default="build/extracted/{cell}.spice")
    parser.add_argument("--work", default="build/characterise")
    parser.add_argument("--workers", type=int)
    parser.add_argument("--slews", type=numbers, default=deck.SLEWS, help="input slews of the index, ns")
    parser.add_argument("--loads", type=numbers, default=deck.LOADS, help="loads of the index, pF")
    parser.add_argument("cells", nargs="+")
    arguments = parser.parse_args(argv)

    config = load_config(arguments.config)
    corner = corner_of(config, arguments.corner)
    try:
        functions = tomllib.loads(Path(arguments.functions).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SystemExit(f"characterise: cannot read {arguments.functions}: {error}")
    cells, failed = describe(functions, config, arguments.cells)
    netlists = {cell.name: arguments.netlists.format(cell=cell.name) for cell in cells}
    for cell in list(cells):
        if not Path(netlists[cell.name]).is_file():
            failed[cell.name] = f"no netlist {netlists[cell.name]}; run signoff extract first"
            cells.remove(cell)

    name = Path(arguments.out).stem
    folder = Path(arguments.work) / name
    index = (arguments.slews, arguments.loads)
    results, elapsed = [], 0.0
    if cells:
        results, elapsed, lost = run.characterise(cells, corner, netlists, folder, arguments.workers, index)
        failed.update(lost)

    # state the largest load that the cell drives within the index from a sharp input
    for result in list(results):
        for pin in result["outputs"]:
            rows = [arc["slew"][edge][0] for arc in pin["arcs"] if arc["kind"] != "three_state_disable"
                    for edge in arc["slew"]]
            try:
                pin["max_capacitance"] = measure.max_load(rows, arguments.loads, arguments.slews[-1])
            except measure.MeasureError as error:
                failed[result["name"]] = f"{pin['name']}: {run.described(error)}"
                results.remove(result)
                break

    # Write every cell that was characterised, and name the others in the header, so that
    # one cell's fault leaves the other cells' tables to read.
    source = arguments.netlists.replace("{cell}", "*")
    order = {cell: number for number, cell in enumerate(arguments.cells)}
    failed = dict(sorted(failed.items(), key=lambda item: order.get(item[0], len(order))))
    text = liberty.library(name, {**corner, "name": name}, results, source, index, failed)
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text(text)
    times = {"corner": arguments.corner, "seconds": round(elapsed, 1),
             "workers": arguments.workers or len(os.sched_getaffinity(0)),
             "cells": {result["name"]: round(result["seconds"], 1) for result in results},
             "points": {result["name"]: result["points"] for result in results},
             "reruns": {result["name"]: result["reruns"] for result in results},
             "levels": {result["name"]: result["levels"] for result in results if result.get("levels")},
             "failed": failed}
    Path(arguments.out).with_suffix(".times.json").write_text(json.dumps(times, indent=2) + "\n")
    for result in results:
        print(f"{result['name']} at {arguments.corner}: {result['seconds']:.0f} s of worker time, "
              f"{result['points']} time points, {result['reruns']} extra runs")
    print(f"wrote {arguments.out} ({elapsed:.0f} s on {times['workers']} workers)")
    if failed:
        for cell, error in failed.items():
            print(f"characterise: {cell} failed at {arguments.corner}: {error}", file=sys.stderr)
        print(f"characterise: {len(failed)} of {len(arguments.cells)} cells failed; {arguments.out} holds the "
              "others and names the failed ones in its header", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

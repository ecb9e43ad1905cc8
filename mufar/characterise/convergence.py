"""Time step convergence study"""

import argparse
import json
import os
import re
import sys
import time as clock
import tomllib
from pathlib import Path

import numpy as np

from . import __main__ as command, deck, logic, measure, run

# rules to try (largest step in seconds, ngspice options), and the reference: a 0.1 ps largest
# step with gear integration and ngspice's own tolerances
RULES = ((0.25e-9, "method=gear"), (0.25e-9, "method=gear chgtol=1e-18 trtol=1 reltol=1e-4"),
         (0.25e-9, "method=trap chgtol=1e-18 trtol=1"), (0.25e-9, "method=trap chgtol=1e-18 trtol=1 reltol=5e-4"),
         (1e-9, "method=trap chgtol=1e-18 trtol=1 reltol=5e-4"), (1e-9, "method=trap chgtol=1e-17 trtol=1 reltol=4e-4"),
         (1e-9, "method=trap chgtol=1e-17 trtol=1 reltol=3e-4"))
REFERENCE = 0.1e-12
REFERENCE_OPTIONS = "method=gear"



def with_trtol(options, factor):
    """ngspice options with trtol times factor; the step of the control goes as trtol's root at
    second order, so a factor of 16 lets each step be four times as long."""
    found = re.findall(r"\btrtol=(\S+)", options)
    if len(found) != 1:
        raise ValueError(f"options '{options}' name trtol {len(found)} times")
    return re.sub(r"\btrtol=\S+", f"trtol={float(found[0]) * factor:g}", options)


# finer rule of the grid study, on long steps: a tenth of the product's largest step and a
# sixteenth of its trtol, which lets each step be a quarter as long at second order
FINE = (deck.LARGEST / 10, with_trtol(deck.OPTIONS, 1 / 16))

# bound of a figure against the reference: share of the reference, or a floor in its unit
BOUNDS = {"delay": (0.01, 0.5e-12), "slew": (0.01, 0.5e-12), "energy": (0.01, 0.1e-15),
          "capacitance": (0.01, 0.1e-15)}

CELLS = (("mufar_fa28_1", "signoff/mufar.toml", "cells/functions.toml"),
         ("mufar_rmux4_1", "signoff/mufar.toml", "cells/functions.toml"),
         ("sg13g2_inv_1", "signoff/kitref.toml", "tech/kitref_functions.toml"))


class StudyError(Exception):
    pass


def excess(kind, value, reference):
    """How far value lies from reference, as a share of the bound; above 1 is out."""
    if kind not in BOUNDS:
        raise StudyError(f"no bound for {kind}")
    share, floor = BOUNDS[kind]
    bound = max(share * abs(reference), floor)
    return abs(value - reference) / bound


def figures(outcome):
    """Flat list of (name, kind, value in SI units) of one grid point's or pin run's result."""
    result = []
    if "events" in outcome:
        for number, measured in sorted(outcome["events"].items()):
            for kind in ("delay", "slew", "energy"):
                for pin, value in sorted(measured[kind].items()):
                    # energy per pin is in J, as the writer takes it before scaling
                    result.append((f"event {number} {pin} {kind}", kind, value))
    else:
        for pin, values in sorted(outcome.items()):
            for key in ("rise_capacitance", "fall_capacitance"):
                result.append((f"{pin} {key}", "capacitance", values[key] * 1e-12))
    return result


def compare(outcome, reference):
    """Worst excess by kind, with the figure that gives it, of one run against its reference."""
    ours, theirs = figures(outcome), figures(reference)
    if [name for name, _, _ in ours] != [name for name, _, _ in theirs]:
        raise StudyError("the run and its reference hold different figures")
    if not ours:
        raise StudyError("no figures to compare")
    worst = {}
    for (name, kind, value), (_, _, base) in zip(ours, theirs):
        apart = excess(kind, value, base)
        if kind not in worst or apart > worst[kind][0]:
            worst[kind] = (apart, name, value, base)
    return worst


def name_of(rule):
    largest, options = rule
    return f"largest {largest * 1e12:g} ps, {options}"


def worst_of(rows, rule):
    """Greatest excess of each kind over the rows of one rule."""
    result = {}
    for row in rows:
        if tuple(row["rule"]) != tuple(rule):
            continue
        for kind, entry in row["worst"].items():
            if kind not in result or entry[0] > result[kind][0]:
                result[kind] = entry
    return result


def cost(rows, rule, key="points"):
    """Time points (or seconds) of every grid run of one rule; pin runs count none."""
    return sum(row[key] for row in rows if tuple(row["rule"]) == tuple(rule) and row.get(key) is not None)


def cheapest(rows, rules):
    """Rule of the fewest time points whose every figure keeps within its bound."""
    passing = []
    for rule in rules:
        found = worst_of(rows, rule)
        if not found:
            raise StudyError(f"no rows for {name_of(rule)}")
        if all(entry[0] <= 1 for entry in found.values()):
            passing.append((cost(rows, rule), tuple(rule)))
    if not passing:
        raise StudyError("no rule keeps within the bound")
    return min(passing)[1]


def load_cells(root):
    cells = {}
    for name, config_path, functions_path in CELLS:
        config = command.load_config(root / config_path)
        functions = tomllib.loads((root / functions_path).read_text())
        found, failed = command.describe(functions, config, [name])
        if failed:
            raise StudyError(f"cannot describe {name}: {failed[name]}")
        cells[name] = (found[0], config)
    return cells


def study(root, work, corners, workers, rules=RULES, names=None, reuse=False):
    """Every figure at the corner points of the index at each rule against the reference step."""
    cells = {name: value for name, value in load_cells(root).items() if not names or name in names}
    points = run.corners((deck.SLEWS, deck.LOADS))
    cases = []
    for corner_name in corners:
        for name, (cell, config) in cells.items():
            every = logic.events(cell)
            cases.append({"name": name, "cell": cell, "corner_name": corner_name,
                          "corner": command.corner_of(config, corner_name),
                          "netlist": str(root / "build" / "extracted" / f"{name}.spice"),
                          "walked": [every.index(event) for event in logic.side_states(cell)],
                          "folder": Path(work) / corner_name / name})

    def grid(case, required, point, label, plan):
        return (case["cell"], case["corner"], case["netlist"], required, point,
                (deck.SLEWS[point[0]], deck.LOADS[point[1]]), case["folder"] / f"{label}_{point[0]}_{point[1]}",
                {**plan, "reuse": reuse})

    # product runs at the corner points, for the kept states
    tasks = [grid(case, case["walked"], point, "product", {}) for case in cases for point in points]
    print(f"study: {len(tasks)} product runs at the corner points", flush=True)
    outcomes = iter(run.pool_map(run.grid_point, tasks, workers))
    for case in cases:
        grid_of = {}
        for _ in points:
            outcome = next(outcomes)
            grid_of[outcome["point"]] = outcome["events"]
        chosen = run.choose(case["cell"], logic.events(case["cell"]), grid_of, points)
        case["kept"] = sorted({number for by_edge in chosen.values() for numbers in by_edge.values()
                               for number in numbers})
        print(f"study: {case['name']} at {case['corner_name']} keeps {len(case['kept'])} events", flush=True)

    # kept walks, whose coarse runs give the lengths that every rule and the reference share
    tasks = [grid(case, case["kept"], point, "kept", {}) for case in cases for point in points]
    outcomes = iter(run.pool_map(run.grid_point, tasks, workers))
    for case in cases:
        case["lengths"] = {}
        for _ in points:
            outcome = next(outcomes)
            case["lengths"][outcome["point"]] = outcome["lengths"]

    # every rule and the reference, the long reference runs first so the pool ends together
    jobs = []
    pin_point = (deck.SLEWS[0], deck.LOADS[0])
    for number_case, case in enumerate(cases):
        for point in points:
            lengths = case["lengths"][point]
            jobs.append(("grid", (number_case, "reference", point),
                         grid(case, case["kept"], point, "reference",
                              {"lengths": lengths, "largest": REFERENCE, "options": REFERENCE_OPTIONS})))
            for number, (largest, options) in enumerate(rules):
                jobs.append(("grid", (number_case, number, point),
                             grid(case, case["kept"], point, f"rule_{number}",
                                  {"lengths": lengths, "largest": largest, "options": options})))
        base = (case["cell"], case["corner"], case["netlist"], pin_point)
        jobs.append(("pins", (number_case, "reference", "pins"),
                     base + (case["folder"] / "pins_reference",
                             {"largest": REFERENCE, "options": REFERENCE_OPTIONS})))
        for number, (largest, options) in enumerate(rules):
            jobs.append(("pins", (number_case, number, "pins"),
                         base + (case["folder"] / f"pins_{number}", {"largest": largest, "options": options})))
    jobs.sort(key=lambda job: (job[1][1] != "reference", -sum(job[2][-1].get("lengths", [0]))))
    print(f"study: {len(jobs)} runs of the rules and the reference", flush=True)
    results = dict(zip([key for _, key, _ in jobs],
                       run.pool_map(run.dispatch, [(kind, task) for kind, _, task in jobs], workers)))

    rows = []
    for number_case, case in enumerate(cases):
        for point in list(points) + ["pins"]:
            reference = results[(number_case, "reference", point)]
            for number, rule in enumerate(rules):
                outcome = results[(number_case, number, point)]
                worst = compare(outcome, reference)
                seconds = outcome.get("seconds")
                rows.append({"cell": case["name"], "corner": case["corner_name"],
                             "point": list(point) if point != "pins" else "pins", "rule": list(rule),
                             "seconds": round(seconds, 2) if seconds is not None else None,
                             "points": outcome.get("points"),
                             "reference_seconds": round(reference["seconds"], 1) if "seconds" in reference else None,
                             "worst": {kind: list(entry) for kind, entry in worst.items()}})
                print(f"study: {case['name']} {case['corner_name']} {point} {name_of(rule)}: "
                      + ", ".join(f"{kind} {entry[0]:.2f}" for kind, entry in sorted(worst.items())), flush=True)
    return rows


def slowest_states(cell, every, events, walked):
    """(arc, output edge, input edge) -> slowest walked event at one point."""
    result = {}
    for arc, by_edge in logic.arcs(cell).items():
        for edge, candidates in by_edge.items():
            for input_edge in ("rise", "fall"):
                numbers = [every.index(event) for event in candidates if event.edge == input_edge]
                numbers = [number for number in numbers if number in walked and number in events]
                if numbers:
                    key = (arc.pin, arc.output, arc.kind, edge, input_edge)
                    result[key] = measure.slowest([(number, events[number]["delay"][arc.output])
                                                       for number in numbers])
    return result


def walks(root, work, corners, workers, point=(0, 0), reuse=False):
    """The routing mux at one point: every event against the side-state walk, kept states and figures."""
    cell, config = load_cells(root)["mufar_rmux4_1"]
    every = logic.events(cell)
    side = [every.index(event) for event in logic.side_states(cell)]
    full = list(range(len(every)))
    netlist = str(root / "build" / "extracted" / "mufar_rmux4_1.spice")
    tasks = []
    for corner_name in corners:
        corner = command.corner_of(config, corner_name)
        for label, required in (("full", full), ("side", side)):
            tasks.append((cell, corner, netlist, required, point, (deck.SLEWS[point[0]], deck.LOADS[point[1]]),
                          Path(work) / corner_name / f"walk_{label}", {"reuse": reuse}))
    outcomes = run.pool_map(run.grid_point, tasks, workers)
    rows = []
    for number, corner_name in enumerate(corners):
        whole, part = outcomes[2 * number], outcomes[2 * number + 1]
        kept_whole = slowest_states(cell, every, whole["events"], set(full))
        kept_part = slowest_states(cell, every, part["events"], set(side))
        differ = sorted(" ".join(key) for key in kept_part if kept_whole.get(key) != kept_part[key])
        # how far the state the side walk keeps lies from the full walk's slowest, both in the full walk
        gaps = {}
        for key in kept_part:
            if kept_whole.get(key) != kept_part[key]:
                output = key[1]
                slowest = whole["events"][kept_whole[key]]["delay"][output]
                gaps[" ".join(key)] = float(excess("delay", whole["events"][kept_part[key]]["delay"][output], slowest))
        common = {"events": {key: value for key, value in whole["events"].items() if key in part["events"]}}
        worst = compare(part, common)
        rows.append({"corner": corner_name, "point": list(point), "full_events": len(full), "side_events": len(side),
                     "full_seconds": round(whole["seconds"], 1), "side_seconds": round(part["seconds"], 1),
                     "kept_states": len(kept_part), "kept_differ": differ,
                     "kept_gap": max(gaps.values(), default=0.0), "kept_gaps": gaps,
                     "worst": {kind: list(entry) for kind, entry in worst.items()}})
        print(f"walks: {corner_name} {point}: {len(differ)} of {len(kept_part)} kept states differ, "
              f"the furthest {max(gaps.values(), default=0.0):.2f} of the bound from the full walk's slowest, "
              + ", ".join(f"{kind} {entry[0]:.2f}" for kind, entry in sorted(worst.items())), flush=True)
    return rows


def tables_of(result):
    """Flat (name, kind, value in SI units) of one cell's Liberty figures."""
    scale = {"delay": 1e-9, "slew": 1e-9, "energy": 1e-12}
    found = []
    for pin in result["outputs"]:
        for arc in pin["arcs"]:
            for kind in ("delay", "slew", "energy"):
                for edge, values in sorted(arc[kind].items()):
                    for (row, column), value in np.ndenumerate(values):
                        found.append((f"{pin['name']} {arc['pin']} {arc['kind']} {arc['when']} {edge} {kind} "
                                      f"[{row}][{column}]", kind, value * scale[kind]))
    for pin in result["inputs"]:
        for key in ("rise_capacitance", "fall_capacitance"):
            found.append((f"{pin['name']} {key}", "capacitance", pin[key] * 1e-12))
    return found


def grid(root, work, corner_name, workers, rule=FINE, reuse=False):
    """Every Liberty entry of the drawn cells at one corner against a run of long steps and a finer rule."""
    cells = load_cells(root)
    names = ("mufar_fa28_1", "mufar_rmux4_1")
    config = cells[names[0]][1]
    corner = command.corner_of(config, corner_name)
    netlists = {name: str(root / "build" / "extracted" / f"{name}.spice") for name in names}
    chosen = [cells[name][0] for name in names]
    product, product_seconds, failed = run.characterise(chosen, corner, netlists, Path(work) / "product", workers,
                                                        plan={"reuse": reuse})
    if failed:
        raise StudyError(f"product run failed: {failed}")
    largest, options = rule
    fine, fine_seconds, failed = run.characterise(chosen, corner, netlists, Path(work) / "fine", workers,
                                                  plan={"long": True, "largest": largest, "options": options,
                                                        "reuse": reuse})
    if failed:
        raise StudyError(f"fine run failed: {failed}")
    rows = []
    for ours, theirs in zip(product, fine):
        mine, reference = tables_of(ours), tables_of(theirs)
        if [name for name, _, _ in mine] != [name for name, _, _ in reference]:
            raise StudyError(f"{ours['name']}: the two runs hold different tables")
        worst, over = {}, 0
        for (name, kind, value), (_, _, base) in zip(mine, reference):
            apart = float(excess(kind, value, base))
            over += int(apart > 1)
            if kind not in worst or apart > worst[kind][0]:
                worst[kind] = [apart, name, float(value), float(base)]
        rows.append({"cell": ours["name"], "corner": corner_name, "entries": len(mine), "over": over,
                     "seconds": round(ours["seconds"], 1), "fine_seconds": round(theirs["seconds"], 1),
                     "worst": worst})
        print(f"grid: {ours['name']} {corner_name}: {over} of {len(mine)} entries out of bound, "
              + ", ".join(f"{kind} {entry[0]:.2f}" for kind, entry in sorted(worst.items())), flush=True)
    return {"fine": list(rule), "product_seconds": round(product_seconds), "fine_seconds": round(fine_seconds),
            "rows": rows}


def rst_table(case):
    """Text of the study's tables for the user guide, from a committed case."""
    product = tuple(case["product"])
    lines = [".. Generated by python -m mufar.characterise.convergence table from "
             "tests/cases/characterise/step_study.json; do not edit.", "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 34 11 11 11 11 11 11", "",
             "   * - Rule", "     - delay", "     - slew", "     - energy", "     - capacitance",
             "     - time points", "     - holds"]
    for rule in case["rules"]:
        worst = worst_of(case["rows"], rule)
        marks = " (product)" if tuple(rule) == product else ""
        lines.append(f"   * - {name_of(rule)}{marks}")
        for kind in ("delay", "slew", "energy", "capacitance"):
            lines.append(f"     - {worst[kind][0]:.2f}" if kind in worst else "     - none")
        lines.append(f"     - {cost(case['rows'], rule):,}")
        lines.append(f"     - {'yes' if all(entry[0] <= 1 for entry in worst.values()) else 'no'}")
    lines += ["", ".. list-table::", "   :header-rows: 1", "   :widths: 20 16 12 13 13 13 13", "",
              "   * - Cell", "     - Corner", "     - Point", "     - delay", "     - slew", "     - energy",
              "     - capacitance"]
    for row in case["rows"]:
        if tuple(row["rule"]) != product:
            continue
        point = "pins" if row["point"] == "pins" else f"({row['point'][0]}, {row['point'][1]})"
        lines.append(f"   * - ``{row['cell']}``")
        lines.append(f"     - {row['corner']}")
        lines.append(f"     - {point}")
        for kind in ("delay", "slew", "energy", "capacitance"):
            entry = row["worst"].get(kind)
            lines.append(f"     - {entry[0]:.2f}" if entry else "     -")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mufar.characterise.convergence")
    parser.add_argument("mode", nargs="?", default="rules", choices=("rules", "walks", "grid", "table"),
                        help="the step rules at the corner points, the mux walks, or every grid point")
    parser.add_argument("--out", required=True, help="JSON case to write")
    parser.add_argument("--work", default="build/convergence")
    parser.add_argument("--workers", type=int)
    parser.add_argument("--corners", default="typ_1p20V_25C,slow_1p08V_125C")
    parser.add_argument("--cells", help="comma-separated subset of the study's cells")
    parser.add_argument("--merge", help="an earlier case whose rows of the other cells are kept")
    parser.add_argument("--case", help="the study case that the table mode reads")
    parser.add_argument("--reuse", action="store_true",
                        help="read the waveforms of a deck that already ran to its end in the work folder again")
    parser.add_argument("--seconds-from", help="the case whose run times stand for the runs read again")
    arguments = parser.parse_args(argv)
    if arguments.mode == "table":
        Path(arguments.out).write_text(rst_table(json.loads(Path(arguments.case).read_text())))
        print(f"wrote {arguments.out}")
        return 0
    root = Path.cwd()
    workers = arguments.workers or len(os.sched_getaffinity(0))
    corners = arguments.corners.split(",")
    started = clock.monotonic()
    result = {"generated": f"python -m mufar.characterise.convergence {arguments.mode}", "workers": workers,
              "product": [deck.LARGEST, deck.OPTIONS]}
    status = 0
    if arguments.mode == "walks":
        result["rows"] = walks(root, Path(arguments.work), corners, workers, reuse=arguments.reuse)
    elif arguments.mode == "grid":
        result.update(grid(root, Path(arguments.work), corners[-1], workers, reuse=arguments.reuse))
    else:
        names = arguments.cells.split(",") if arguments.cells else None
        rows = study(root, Path(arguments.work), corners, workers, names=names, reuse=arguments.reuse)
        if arguments.seconds_from:
            timed = {(row["cell"], row["corner"], str(row["point"]), str(row["rule"])): row
                     for row in json.loads(Path(arguments.seconds_from).read_text())["rows"]}
            for row in rows:
                source = timed[(row["cell"], row["corner"], str(row["point"]), str(row["rule"]))]
                row["seconds"], row["reference_seconds"] = source["seconds"], source["reference_seconds"]
            result["seconds_from"] = arguments.seconds_from
        if arguments.merge:
            earlier = json.loads(Path(arguments.merge).read_text())
            studied = {row["cell"] for row in rows}
            kept = [row for row in earlier["rows"] if row["cell"] not in studied]
            print(f"study: {len(kept)} rows of other cells kept from {arguments.merge}")
            rows = kept + rows
            result["merged"] = {"from": arguments.merge, "cells": sorted({row["cell"] for row in kept}),
                                "seconds": earlier.get("seconds")}
        try:
            chosen = list(cheapest(rows, RULES))
        except StudyError as error:
            print(f"study: {error}")
            chosen, status = None, 1
        result.update({"reference_step": REFERENCE, "rules": [list(rule) for rule in RULES],
                       "bounds": {kind: list(bound) for kind, bound in BOUNDS.items()}, "chosen": chosen,
                       "rows": rows})
        print(f"study: cheapest rule {chosen}")
    result["seconds"] = round(clock.monotonic() - started)
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text(json.dumps(result, indent=1) + "\n")
    print(f"wrote {arguments.out}")
    return status


if __name__ == "__main__":
    sys.exit(main())

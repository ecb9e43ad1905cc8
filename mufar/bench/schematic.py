"""Schematic study of the thesis adders"""

import dataclasses
import datetime
import hashlib
import json
import math
import os
import re
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from . import deck, figures, own, run, table

CASES = "tests/cases/schematic"
RESULTS = f"{CASES}/study.json"
TABLE = "doc/study/cells_table.rst"
COMMAND = "make schematic-study"

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
WIDTH = "0.30u"
LENGTH = "0.13u"

TYPICAL = "typ_1p20V_25C"
SLOW = "slow_1p08V_125C"

# tt 27 C and ss 125 C are where fa10 must be correct; ss 27 C and ss -40 C show where it is not
FOUR = ((TYPICAL, 27), (SLOW, 125), (SLOW, 27), (SLOW, -40))
GRID = tuple((corner, temp) for corner in (TYPICAL, SLOW) for temp in (-40, 27, 125, 150))


@dataclasses.dataclass(frozen=True)
class Variant:
    """One schematic run in a bench's place: its subcircuit, file, device count and points."""

    name: str
    bench: str
    netlist: str
    devices: int
    about: str
    points: tuple = FOUR


VARIANTS = (
    Variant("mufar_faserf_1", "faserf", "cells/mufar_faserf_1.spice", 10, "SERF adder as published", GRID),
    Variant("thesis", "fa10", f"{CASES}/thesis.spice", 10, "thesis adder as reconstructed"),
    Variant("thesis_output_pairs", "fa10", f"{CASES}/thesis_output_pairs.spice", 18,
            "thesis adder, two inverters on each output"),
    Variant("mufar_fa10_1", "fa10", "cells/mufar_fa10_1.spice", 17, "thesis adder with restored outputs",
            GRID + ((SLOW, 100),)),
    Variant("fa10_no_m13", "fa10", f"{CASES}/fa10_no_m13.spice", 16, "mufar_fa10_1 without M13"),
    Variant("fa10_no_a_inverter", "fa10", f"{CASES}/fa10_no_a_inverter.spice", 16,
            "mufar_fa10_1 without M11 and M12, so without M13, CO through two inverters"),
    Variant("fa10_no_s_inverter", "fa10", f"{CASES}/fa10_no_s_inverter.spice", 15,
            "mufar_fa10_1 without M14 and M15, the sum multiplexer passing CI and CIN"),
    Variant("fa10_no_co_inverter", "fa10", f"{CASES}/fa10_no_co_inverter.spice", 15,
            "mufar_fa10_1 without M16 and M17, the carry multiplexer passing A and CI"),
    Variant("fa10_no_complements", "fa10", f"{CASES}/fa10_no_complements.spice", 21,
            "mufar_fa10_1 passing CI, CIN and A, two inverters on each output"),
)

# figures that the results keep, each a finite number; the levels of each output go apart with their states
KEPT = ("high_pct", "low_pct", "carry_ps", "sum_ps", "uncrossed", "unsettled", "energy_fj", "settle_nw", "leak_nw")

# significant digits of the results file
DIGITS = 6


def variant(name, variants=VARIANTS):
    for one in variants:
        if one.name == name:
            return one
    raise run.BenchError(f"no variant {name}")


def subckt_lines(text, name):
    """Lines of one subcircuit, continuations joined, without comments."""
    joined = re.sub(r"\n\+", " ", text)
    lines = [line.strip() for line in joined.splitlines() if line.strip() and not line.lstrip().startswith("*")]
    starts = [i for i, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(name)}\s", line, re.I)]
    if len(starts) != 1:
        return None
    for i in range(starts[0] + 1, len(lines)):
        if re.match(r"\.ends\b", lines[i], re.I):
            return lines[starts[0]:i + 1]
    return None


def check(one, root="."):
    """Refuse a variant netlist that is missing, lacks its subcircuit or ports, or has other devices."""
    path = Path(root) / one.netlist
    try:
        text = path.read_text()
    except OSError as error:
        raise run.BenchError(f"variant {one.name}: cannot read {path}: {error.strerror}") from error
    lines = subckt_lines(text, one.name)
    if lines is None:
        raise run.BenchError(f"variant {one.name}: {path} holds no single .subckt {one.name} closed by .ends")

    # ports of the bench's cell, from its schematic
    _, cell, _ = run.bench(one.bench)
    try:
        cell_ports = deck.ports((Path(root) / f"cells/{cell}.spice").read_text(), cell)
    except (OSError, ValueError) as error:
        raise run.BenchError(f"variant {one.name}: no ports of {cell}: {error}") from error
    ports = lines[0].split()[2:]
    if ports != cell_ports:
        raise run.BenchError(f"variant {one.name}: ports {' '.join(ports)}, not those of {cell}")

    # devices, every one at the study's width
    devices = [line for line in lines[1:-1] if line[0] in "xX"]
    others = [line for line in lines[1:-1] if line[0] not in "xX"]
    if others:
        raise run.BenchError(f"variant {one.name}: line not understood: {others[0]}")
    for line in devices:
        words = line.split()
        if len(words) != 8 or words[5] not in DEVICES or words[6] != f"w={WIDTH}" or words[7] != f"l={LENGTH}":
            raise run.BenchError(f"variant {one.name}: device not at w={WIDTH} l={LENGTH}: {line}")
    if len(devices) != one.devices:
        raise run.BenchError(f"variant {one.name}: {len(devices)} devices, {one.devices} expected")
    return path.resolve()


def rounded(value):
    return float(f"{value:.{DIGITS}g}")


def state_text(state):
    return "".join(str(level) for level in state)


def worst_levels(kind, walk_run, points, vdd):
    """Lowest high and highest low of each output with where it was seen."""
    dc_levels, _ = figures.operating(kind, points, vdd)
    found = {}
    for output, senses in figures.extremes(kind, walk_run["levels"], dc_levels, vdd).items():
        for sense, (level, state, where) in senses.items():
            seen = {"level_pct": rounded(level), "state": state_text(state)}
            if where != "dc":
                seen |= {"step": where, "from": state_text(kind.walk[where])}
            found[f"{output}_{sense}"] = seen
    return found


def one_point(task):
    """Every kept figure of one variant at one point, or the error that stopped it."""
    one, corner, temp, folder, extracted, root = task
    record = {"variant": one.name, "corner": corner["name"], "temp": temp}
    try:
        netlist = check(one, root)
        driver = Path(extracted) / f"{deck.DRIVER}.spice"
        if not driver.is_file():
            raise run.BenchError(f"{driver} is missing; make extract writes it")
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(deck.header(corner["process"], temp, corner["vdd"], os.environ.get("PDK_ROOT", "/opt/pdk")))
        kind, walk_run, points, seconds = run.walked(one.bench, folder, header.resolve(), [netlist, driver.resolve()],
                                                     corner["vdd"], own_init=True, variant=one.name)
        try:
            values = figures.figures(kind, walk_run, points, corner["vdd"])
            worst = worst_levels(kind, walk_run, points, corner["vdd"])
        except figures.FigureError as error:
            raise run.BenchError(f"{folder}: {error}") from error
        kept = {}
        for key in KEPT:
            if key not in values or not math.isfinite(values[key]):
                raise run.BenchError(f"{folder}: figure {key} is {values.get(key, 'missing')}")
            kept[key] = rounded(values[key])
        seconds = {key: round(value, 1) for key, value in seconds.items()}
        return record | {"figures": kept, "worst": worst, "seconds": seconds}
    except run.BenchError as error:
        return record | {"error": str(error)}


def tasks(variants, corners, out, extracted, root):
    found = []
    for one in variants:
        for corner_name, temp in one.points:
            if corner_name not in corners:
                raise run.BenchError(f"variant {one.name}: no corner {corner_name} in the limits file")
            folder = Path(out) / f"{one.name}_{corner_name}_{temp}"
            found.append((one, corners[corner_name], temp, folder, extracted, root))
    return found


def study(limits, out, extracted, workers, variants=VARIANTS, root="."):
    """Run every variant at its points, each run reported as it ends."""
    corners, _ = own.read_limits(limits)
    for one in variants:
        check(one, root)
    work = tasks(variants, corners, out, extracted, root)
    print(f"schematic study: {len(work)} runs on {workers} workers", flush=True)
    records = [None] * len(work)
    with ProcessPoolExecutor(max_workers=workers) as executor:
        started = {executor.submit(one_point, task): number for number, task in enumerate(work)}
        for done in as_completed(started):
            record = done.result()
            where = f"{record['variant']} at {record['corner']}, {record['temp']} C"
            if "error" in record:
                print(f"{where}: failed: {record['error']}", flush=True)
            else:
                values = record["figures"]
                print(f"{where}: high {values['high_pct']:.1f} %, low {values['low_pct']:.1f} %, "
                      f"carry {values['carry_ps']:.4g} ps, {record['seconds']['tran']:.0f} s", flush=True)
            records[started[done]] = record
    return records


def digest(one, root="."):
    """SHA-256 of a variant's netlist, so that results can be matched to the netlists they came from."""
    try:
        return hashlib.sha256((Path(root) / one.netlist).read_bytes()).hexdigest()
    except OSError as error:
        raise run.BenchError(f"variant {one.name}: cannot read {one.netlist}: {error.strerror}") from error


def results(records, corners, commit, date, variants=VARIANTS, root="."):
    """The results file's content, saying what made it."""
    return {
        "generated": f"by {COMMAND} (python -m mufar.bench schematic); remake it with {COMMAND}, do not edit",
        "commit": commit,
        "date": date,
        "corners": {name: {"process": corner["process"], "vdd": corner["vdd"]} for name, corner in corners.items()},
        "variants": [{"name": one.name, "netlist": one.netlist, "devices": one.devices, "about": one.about,
                      "sha256": digest(one, root)} for one in variants],
        "runs": records,
    }


# table

COLUMNS = (
    ("high_pct", "high_pct", "{:.1f}"),
    ("low_pct", "low_pct", "{:.1f}"),
    ("S_high", "S lowest high (%)", "{:.1f}"),
    ("S_low", "S highest low (%)", "{:.1f}"),
    ("CO_high", "CO lowest high (%)", "{:.1f}"),
    ("CO_low", "CO highest low (%)", "{:.1f}"),
    ("carry_ps", "carry_ps", "{:.0f}"),
    ("uncrossed", "uncrossed", "{:.0f}"),
    ("leak_nw", "leak_nw", "{:.3g}"),
)


def row_cells(record):
    """The table's figures of one run; a failed run says so in every column."""
    if "error" in record:
        return ["failed"] * len(COLUMNS)
    values = record["figures"]
    texts = []
    for key, _, form in COLUMNS:
        if key in values:
            value = values[key]
        elif key in record["worst"]:
            value = record["worst"][key]["level_pct"]
        else:
            raise run.BenchError(f"{record['variant']} at {record['corner']}, {record['temp']} C has no {key}")
        text = form.format(value)

        # Print a level a few microvolts below zero as 0.0, not -0.0.
        if float(text) == 0:
            text = form.format(0.0)
        texts.append("missed" if key == "carry_ps" and value >= figures.MISSED else text)
    return texts


def found_runs(data, variants):
    """Runs by (variant, corner, temp); a missing or doubled run fails."""
    try:
        runs = data["runs"]
        found = {}
        for record in runs:
            key = (record["variant"], record["corner"], record["temp"])
            if key in found:
                raise run.BenchError(f"results hold {key[0]} at {key[1]}, {key[2]} C twice")
            if "error" not in record and not {"figures", "worst"} <= record.keys():
                raise run.BenchError(f"results of {key[0]} at {key[1]}, {key[2]} C hold no figures")
            found[key] = record
    except (KeyError, TypeError) as error:
        raise run.BenchError(f"results are garbled: {error!r}") from error
    for one in variants:
        for corner_name, temp in one.points:
            if (one.name, corner_name, temp) not in found:
                raise run.BenchError(f"results hold no run of {one.name} at {corner_name}, {temp} C")
    return found


def point_text(data, corner_name, temp):
    corner = data.get("corners", {}).get(corner_name)
    if not corner:
        raise run.BenchError(f"results name no corner {corner_name}")
    return f"{corner['process']} {corner['vdd']:g} V, {temp} C"


def list_table(data, found, caption, rows):
    lines = [f".. list-table:: {caption}", "   :header-rows: 1", "", "   * - variant (devices)", "     - point"]
    lines += [f"     - {heading}" for _, heading, _ in COLUMNS]
    for one, corner_name, temp in rows:
        lines.append(f"   * - ``{one.name}`` ({one.devices})")
        lines.append(f"     - {point_text(data, corner_name, temp)}")
        lines += [f"     - {text}" for text in row_cells(found[(one.name, corner_name, temp)])]
    return lines


def write_table(data, path, variants=VARIANTS):
    """The study's two tables from its results: every variant at the four points, and the grid."""
    found = found_runs(data, variants)
    made = f"{COMMAND} on commit {data['commit']}, {data['date']}"
    four = [(one, corner_name, temp) for one in variants for corner_name, temp in FOUR if (corner_name, temp) in one.points]
    grid = [(one, corner_name, temp) for one in variants if set(one.points) - set(FOUR)
            for corner_name, temp in one.points]
    lines = [f".. Generated by python -m mufar.bench schematic-table from {RESULTS}, which {made} wrote;",
             f"   remake both with {COMMAND}.", ""]
    lines += list_table(data, found, f"Variants at the four study points, from {made}", four)
    if grid:
        lines += [""]
        lines += list_table(data, found, f"The committed adders over the binding grid, from {made}", grid)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
    failed = [key for key, record in found.items() if "error" in record]
    return failed


def results_text(data):
    """The results as JSON, one line a run."""
    head = json.dumps({key: value for key, value in data.items() if key != "runs"}, indent=1, allow_nan=False)
    runs = ",\n".join("  " + json.dumps(record, allow_nan=False) for record in data["runs"])
    return head[:-2] + ',\n "runs": [\n' + runs + "\n ]\n}\n"


def read_results(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise run.BenchError(f"cannot read {path}: {error}") from error


def main_study(limits, out, extracted, workers, results_path, table_path, root="."):
    """Run the study, write the results and the table; return the number of failed runs."""
    corners, _ = own.read_limits(limits)
    records = study(limits, out, extracted, workers, VARIANTS, root)
    data = results(records, corners, table.commit(), datetime.date.today().isoformat(), VARIANTS, root)
    Path(results_path).parent.mkdir(parents=True, exist_ok=True)
    Path(results_path).write_text(results_text(data))
    failed = write_table(data, table_path, VARIANTS)
    print(f"wrote {results_path} and {table_path}")
    return len(failed)

"""Routed block figures, counted again."""

import csv
import math
import re
import sys
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

import numpy as np

from mufar import masters, specify
from mufar.bench import own, run
from mufar.bench.figures import MISSED
from mufar.masters import MastersError
from mufar.rules import Lef, RuleError, size_part

KEYS = ("corner", "cell_area_um2", "core_area_um2", "utilisation_pct", "arrival_ps")
NUMBER = masters.NUMBER
NAME_VALUE = re.compile(r"^(?P<name>\w+) = (?P<value>\S+)$")
NO_ARRIVAL = "none"

# one report for each edge at the end port, in this order
EDGES = ("rise", "fall")
EDGE_MARKS = {"rise": "^", "fall": "v"}
EDGE_LINE = re.compile(r"^edge = (?P<edge>\S+)$")
NO_PATH = "No paths found."

# chain stages are adders timed from carry in to carry out
CHAIN_PINS = ("CI", "CO")

# bench values as signoff writes them, one ss point of a row per line
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
WHERE = re.compile(r"^(?P<corner>\S+) temp=(?P<temp>-?\d+(?:\.\d+)?)$")
BENCH_PROCESS = "ss"
BENCH_UNIT = "ps"

AREA_LIMIT = Decimal("0.01")
STAGE_LIMIT = 0.02
STAGE_FLOOR_PS = 1.0
CARRY_LIMIT_PS = 0.5

FILL_CLASS = ["CORE", "SPACER"]
SLEW = "input_net_transition"
LOAD = "total_output_net_capacitance"
EDGE_TABLES = {"^": "cell_rise", "v": "cell_fall"}
EDGE_WORDS = {"^": "rising", "v": "falling"}

# data arc types and the output edges they time
DATA_ARCS = {"combinational": "^v", "combinational_rise": "^", "combinational_fall": "v"}

# report columns, as -fields {slew cap input_pins} prints them
COLUMNS = ("Fanout", "Cap", "Slew", "Delay", "Time")
NEEDED_COLUMNS = ("Cap", "Slew", "Delay", "Time")
HEAD_LINE = re.compile(r"^(?P<name>Startpoint|Endpoint|Path Group|Path Type): (?P<value>.+)$")
DASHES = re.compile(r"^-+$")

# descriptions of the arrival part and of the required part
CLOCK_LINE = r"clock \S+ \((rise|fall) edge\)|clock network delay \((ideal|propagated)\)"
ARRIVAL_LINE = re.compile(rf"^(?:{CLOCK_LINE}|input external delay)$")
REQUIRED_LINE = re.compile(rf"^(?:{CLOCK_LINE}|clock reconvergence pessimism|clock uncertainty"
                           r"|output external delay|library (setup|hold) time"
                           r"|data (required|arrival) time|slack \((MET|VIOLATED)\))$")
PORT_LINE = re.compile(r"^(?P<name>\S+) \((?P<direction>in|out|inout)\)$")
PIN_LINE = re.compile(r"^(?P<instance>\S+)/(?P<pin>[^/\s]+) \((?P<cell>[^()\s]+)\)$")


class FiguresError(Exception):
    pass


@dataclass
class Row:
    number: int
    values: dict
    edge: str | None
    text: str
    instance: str = ""
    pin: str = ""
    cell: str = ""


@dataclass
class Stage:
    into: Row
    out: Row


@dataclass
class Report:
    edge: str
    start: str
    end: str
    path_type: str
    arrival: list
    stages: list

    def sum_ps(self):
        return 1000 * sum(row.values["Delay"] for row in self.arrival)


@dataclass
class Figures:
    path: Path
    values: dict
    reports: dict


# figures file

def read_figures(path):
    path = readable(path, "figures file")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise FiguresError(f"cannot read figures file {path}: {error}") from None

    # name = value lines up to the first edge line
    values = {}
    first = None
    for number, line in enumerate(lines, 1):
        if EDGE_LINE.match(line.strip()):
            first = number
            break
        if not line.strip() or (not values and line.startswith("#")):
            continue
        match = NAME_VALUE.match(line.strip())
        if match is None or match["name"] not in KEYS:
            raise FiguresError(f"{path}:{number}: not a name = value line of the figures: {line!r}")
        name, value = match["name"], match["value"]
        if name in values:
            raise FiguresError(f"{path}:{number}: {name} appears twice")
        if name == "corner":
            values[name] = value
        elif name == "arrival_ps" and value == NO_ARRIVAL:
            values[name] = None
        elif NUMBER.fullmatch(value):
            values[name] = Decimal(value)
        else:
            raise FiguresError(f"{path}:{number}: {name} is not a number: {line!r}")
    missing = [name for name in KEYS if name not in values]
    if missing:
        raise FiguresError(f"{path}: no {', '.join(missing)} line")
    if first is None:
        raise FiguresError(f"{path}: no path report, the edge = {EDGES[0]} line is missing")
    return Figures(path, values, read_reports(path, lines, first))


def read_reports(path, lines, first):
    # Split the rest at the edge lines, one report or "No paths found." each.
    parts = []
    for number, line in enumerate(lines[first - 1:], first):
        match = EDGE_LINE.match(line.strip())
        if match:
            parts.append((match["edge"], number, []))
        elif line.strip():
            parts[-1][2].append((number, line))
    edges = [edge for edge, _, _ in parts]
    if edges != list(EDGES):
        raise FiguresError(f"{path}: the reports are for the edges {', '.join(edges)}, "
                           f"not {' then '.join(EDGES)}")

    reports = {}
    for edge, number, body in parts:
        if not body:
            raise FiguresError(f"{path}:{number}: the {edge} report is empty")
        if body[0][1].strip() == NO_PATH:
            if len(body) > 1:
                raise FiguresError(f"{path}:{body[1][0]}: report line after {NO_PATH!r}: {body[1][1]!r}")
            reports[edge] = None
            continue
        reports[edge] = read_report(path, edge, body)

    # Both reports must run between the same ports.
    ends = {(report.start, report.end) for report in reports.values() if report}
    if len(ends) > 1:
        raise FiguresError(f"{path}: the rise and fall reports run between different ports, "
                           f"{' and '.join(f'{start} -> {end}' for start, end in sorted(ends))}")
    return reports


def column_edges(line, path, number):
    # Map the right edge of each column title to its column, as OpenSTA right-aligns values.
    edges = {}
    for match in re.finditer(r"\S+", line):
        if match.group() == "Description":
            break
        if match.group() not in COLUMNS:
            raise FiguresError(f"{path}:{number}: unknown report column {match.group()!r}")
        edges[match.end()] = match.group()
    missing = [name for name in NEEDED_COLUMNS if name not in edges.values()]
    if missing:
        raise FiguresError(f"{path}:{number}: the report has no {', '.join(missing)} column, "
                           "it needs report_checks -fields {slew cap input_pins}")
    return edges


def value_row(line, edges, path, number):
    values, end = {}, 0
    for match in re.finditer(r"\S+", line):
        if not NUMBER.fullmatch(match.group()):
            break
        column = edges.get(match.end())
        if column is None or column in values:
            raise FiguresError(f"{path}:{number}: a value stands in no report column: {line!r}")
        values[column] = float(match.group())
        end = match.end()
    text = line[end:].strip()
    if not values or not text:
        raise FiguresError(f"{path}:{number}: report line does not parse: {line!r}")
    edge = None
    if text[:2] in ("^ ", "v "):
        edge, text = text[0], text[2:].strip()
    return Row(number, values, edge, text)


def arrival_row(row, path, line):
    if "Delay" not in row.values or "Time" not in row.values:
        raise FiguresError(f"{path}:{row.number}: arrival line without a delay and a time: {line!r}")
    if ARRIVAL_LINE.match(row.text) or PORT_LINE.match(row.text):
        return row
    match = PIN_LINE.match(row.text)
    if match is None:
        raise FiguresError(f"{path}:{row.number}: report line does not parse: {line!r}")
    row.instance, row.pin, row.cell = match["instance"], match["pin"], match["cell"]
    if row.edge is None:
        raise FiguresError(f"{path}:{row.number}: pin line without an edge: {line!r}")
    return row


def stages_of(arrival, path):
    # Pair each input pin line with the output line of the same instance after it.
    stages, index = [], 0
    while index < len(arrival):
        row = arrival[index]
        if not row.pin:
            index += 1
            continue
        after = arrival[index + 1] if index + 1 < len(arrival) else None
        if after is None or after.instance != row.instance or not after.pin:
            raise FiguresError(f"{path}:{row.number}: pin line {row.text} is not an input pin line "
                               "followed by its instance's output, the report needs -fields input_pins")
        if "Slew" not in row.values:
            raise FiguresError(f"{path}:{row.number}: input pin line {row.text} has no slew")
        if "Cap" not in after.values:
            raise FiguresError(f"{path}:{after.number}: output pin line {after.text} has no cap")
        stages.append(Stage(row, after))
        index += 2
    return stages


def read_report(path, edge, body):
    head, edges, arrival, arrived = {}, None, [], False
    for number, line in body:

        # path head and column titles
        match = HEAD_LINE.match(line)
        if match and edges is None:
            if match["name"] in head:
                raise FiguresError(f"{path}:{number}: {match['name']} appears twice")
            head[match["name"]] = match["value"]
            continue
        if edges is None:
            if "Description" not in line.split():
                raise FiguresError(f"{path}:{number}: report line does not parse: {line!r}")
            edges = column_edges(line, path, number)
            continue
        if DASHES.match(line.strip()):
            continue

        # arrival lines, then required lines
        row = value_row(line, edges, path, number)
        if not arrived and row.text == "data arrival time":
            arrived = True
        elif not arrived:
            arrival.append(arrival_row(row, path, line))
        elif not REQUIRED_LINE.match(row.text):
            raise FiguresError(f"{path}:{number}: report line does not parse: {line!r}")

    where = f"{path}: the {edge} report"
    missing = [name for name in ("Startpoint", "Endpoint", "Path Type") if name not in head]
    if missing:
        raise FiguresError(f"{where} has no {', '.join(missing)} line")
    if head["Path Type"] not in ("max", "min"):
        raise FiguresError(f"{where}: path type {head['Path Type']!r} is neither max nor min")
    if not arrived:
        raise FiguresError(f"{where} has no data arrival time line")
    stages = stages_of(arrival, path)
    start, end = head["Startpoint"].split()[0], head["Endpoint"].split()[0]
    if not stages:
        raise FiguresError(f"{where}: the path from {start} to {end} has no cell stage")

    # The path must end at the end port with the report's own edge.
    last = arrival[-1]
    port = PORT_LINE.match(last.text)
    if port is None or port["name"] != end or last.edge != EDGE_MARKS[edge]:
        raise FiguresError(f"{path}:{last.number}: the {edge} report does not end with a "
                           f"{EDGE_WORDS[EDGE_MARKS[edge]]} {end}: {last.text!r}")
    return Report(edge, start, end, head["Path Type"], arrival, stages)


# LEF sizes and dump

def readable(path, what):
    try:
        return masters.readable(path, what)
    except MastersError as error:
        raise FiguresError(str(error)) from None


def read_lefs(paths):
    macros = {}
    for path in paths:
        path = readable(path, "LEF file")
        try:
            lef = Lef(path.read_text().splitlines(), str(path))
        except (OSError, UnicodeDecodeError) as error:
            raise FiguresError(f"cannot read LEF file {path}: {error}") from None
        except RuleError as error:
            raise FiguresError(str(error)) from None
        names = {statement.path[0] for statement in lef.statements
                 if statement.path and statement.path[0].startswith("MACRO ")}
        for key in sorted(names):
            name = key.split()[1]
            sizes = lef.find((key,), "SIZE")
            size = [size_part(n)(sizes[0], lef) for n in (0, 1)] if len(sizes) == 1 else [None]
            if None in size:
                raise FiguresError(f"{path}: macro {name} has no single SIZE w BY h")
            classes = lef.find((key,), "CLASS")
            kind = [word.upper() for word in classes[0].words[1:]] if classes else []
            found = (Decimal(size[0]), Decimal(size[1]), kind)
            if name in macros and macros[name][0] != found:
                raise FiguresError(f"macro {name} differs between {macros[name][1]} and {path}")
            macros.setdefault(name, (found, path))
    return {name: found for name, (found, _) in macros.items()}


def read_dump(odb=None, dump=None):
    try:
        if odb is not None:
            return masters.read_database(odb)
        path = masters.readable(dump, "dump")
        lines = path.read_text().splitlines(keepends=True)

        # Leave out the comment lines that head a committed dump.
        while lines and lines[0].startswith("#"):
            lines.pop(0)
        return masters.parse_dump("".join(lines))
    except MastersError as error:
        raise FiguresError(str(error)) from None
    except (OSError, UnicodeDecodeError) as error:
        raise FiguresError(f"cannot read dump {dump}: {error}") from None


# Liberty tables

def read_libraries(paths, corner):
    libraries = []
    for path in paths:
        try:
            library = specify.read_liberty(readable(path, "Liberty file"))
        except specify.SpecifyError as error:
            raise FiguresError(str(error)) from None
        if library.time_unit.replace(" ", "").strip('"') != "1ns":
            raise FiguresError(f"{path}: time_unit is {library.time_unit}, the report is read in ns")
        if not library.name.endswith(f"_{corner}"):
            raise FiguresError(f"{path}: library {library.name} is not of corner {corner}")
        libraries.append(library)
    return libraries


def segment(axis, value, where):
    # Take the grid step that holds the value, or the end step outside, so its slope carries on.
    if len(axis) < 2 or np.any(np.diff(axis) <= 0):
        raise FiguresError(f"{where}: index {list(axis)} is not two or more rising values")
    step = int(np.clip(np.searchsorted(axis, value, side="right") - 1, 0, len(axis) - 2))
    return step, (value - axis[step]) / (axis[step + 1] - axis[step])


def interpolate(table, slew, load, where):
    if sorted(table.variables) != sorted((SLEW, LOAD)):
        raise FiguresError(f"{where}: table variables {', '.join(table.variables)} are not "
                           f"{SLEW} and {LOAD}")
    first, second = ({SLEW: slew, LOAD: load}[name] for name in table.variables)
    i, u = segment(table.index_1, first, where)
    j, v = segment(table.index_2, second, where)
    values = table.values
    return float((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
                 + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def find_cell(libraries, name):
    holders = [library for library in libraries if name in library.cells]
    if not holders:
        raise FiguresError(f"cell {name} is in none of the Liberty files")
    if len(holders) > 1:
        raise FiguresError(f"cell {name} is in {holders[0].path} and {holders[1].path}")
    return holders[0], holders[0].cells[name]


def sense_allows(sense, into, out, where):
    if sense == "positive_unate":
        return into == out
    if sense == "negative_unate":
        return into != out
    if sense in ("non_unate", ""):
        return True
    raise FiguresError(f"{where}: unknown timing_sense {sense}")


def stage_arcs(libraries, stage):
    into, out = stage.into, stage.out
    library, cell = find_cell(libraries, out.cell)
    where = f"{library.path}: cell {out.cell}, arc {into.pin} -> {out.pin}"
    related = [timing for timing in cell.outputs.get(out.pin, []) if timing.related_pin == into.pin]
    if not related:
        raise FiguresError(f"{where} is not in the Liberty")
    arcs = [timing for timing in related if out.edge in DATA_ARCS.get(timing.timing_type, "")
            and sense_allows(timing.timing_sense, into.edge, out.edge, where)]
    if not arcs:
        kinds = ", ".join(sorted({f"{timing.timing_type} {timing.timing_sense}".strip()
                                  for timing in related}))
        raise FiguresError(f"{where}: no data arc for a {EDGE_WORDS[into.edge]} input and "
                           f"{EDGE_WORDS[out.edge]} output among its {kinds} arcs")
    table = EDGE_TABLES[out.edge]
    for timing in arcs:
        if table not in timing.tables:
            raise FiguresError(f"{where}: the arc at line {timing.line} has no {table}")
    return where, table, arcs


# comparisons

def stage_limit_ps(table_ps):
    return max(STAGE_LIMIT * abs(table_ps), STAGE_FLOOR_PS)


def when_text(timing):
    return f"when {timing.when}" if timing.when else "no when"


def stage_comparison(libraries, stage, path_type):
    where, table, arcs = stage_arcs(libraries, stage)
    slew, load = stage.into.values["Slew"], stage.out.values["Cap"]
    delays = [1000 * interpolate(timing.tables[table], slew, load, f"{where}, line {timing.line}")
              for timing in arcs]

    # Take the slowest arc for a max path and the fastest for a min path, as OpenSTA does.
    pick = max if path_type == "max" else min
    chosen = delays.index(pick(delays))
    note = when_text(arcs[chosen])
    if len(arcs) > 1:
        word = "greatest" if path_type == "max" else "least"
        note = (f"{note}, the {word} of {len(arcs)} arcs "
                f"({', '.join(f'{when_text(t)} {d:.1f} ps' for t, d in zip(arcs, delays))}) "
                f"as a {path_type} path takes it")
    table_ps, report_ps = delays[chosen], 1000 * stage.out.values["Delay"]
    limit = stage_limit_ps(table_ps)
    into, out = stage.into, stage.out
    return (abs(report_ps - table_ps) <= limit,
            f"stage {out.instance} ({out.cell}) {into.pin} {into.edge} -> {out.pin} {out.edge} "
            f"at {slew:.4f} ns, {load:.4f} pF: {table} {table_ps:.1f} ps, report {report_ps:.1f} ps, "
            f"off {round(report_ps - table_ps, 1) + 0.0:+.1f} ps, limit {limit:.1f} ps; {note}")


def comparisons(figures, dump, macros, libraries):
    values = figures.values
    result = []

    # cell area without fill
    area, cells, fill = Decimal(0), 0, 0
    for placed in dump.instances.values():
        if placed.master not in macros:
            raise FiguresError(f"master {placed.master} of instance {placed.name} "
                               "is in none of the LEF files")
        width, height, kind = macros[placed.master]
        if kind == FILL_CLASS:
            fill += 1
            continue
        area += width * height
        cells += 1
    result.append((abs(area - values["cell_area_um2"]) <= AREA_LIMIT,
                   f"cell area {values['cell_area_um2']} um2 reported, {area} um2 from the LEF sizes "
                   f"of {cells} instances, {fill} fill left out"))

    # core and utilisation
    if dump.core is None:
        raise FiguresError("the odb reader gave no core line")
    x0, y0, x1, y1 = dump.core
    core = Decimal((x1 - x0) * (y1 - y0)) / 1000000
    if core <= 0:
        raise FiguresError(f"the core box {dump.core} nm is empty")
    result.append((abs(core - values["core_area_um2"]) <= AREA_LIMIT,
                   f"core area {values['core_area_um2']} um2 reported, {core} um2 from the core box "
                   f"{' '.join(str(Decimal(v) / 1000) for v in dump.core)} um"))
    utilisation = 100 * area / core
    result.append((abs(utilisation - values["utilisation_pct"]) <= AREA_LIMIT,
                   f"utilisation {values['utilisation_pct']} % reported, {utilisation:.4f} % computed"))

    # stages against their tables and the database
    for report in present(figures.reports):
        for stage in report.stages:
            result.append(stage_comparison(libraries, stage, report.path_type))
            placed = dump.instances.get(stage.out.instance)
            if placed is None or placed.master != stage.out.cell:
                master = placed.master if placed else "missing"
                result.append((False, f"stage {stage.out.instance} is {stage.out.cell} in the "
                                      f"{report.edge} report, {master} in the database"))

    # OpenSTA's worst arrival as the greater of the edge sums
    sums = {report.edge: report.sum_ps() for report in present(figures.reports)}
    edges = ", ".join(f"{edge} {sums[edge]:.1f} ps" if edge in sums else f"{edge} no path"
                      for edge in EDGES)
    arrival = values["arrival_ps"]
    if arrival is None:
        result.append((not sums, f"arrival: OpenSTA found no worst path, the edge reports give {edges}"))
    else:
        greatest = max(sums.values(), default=None)
        good = greatest is not None and abs(greatest - float(arrival)) <= CARRY_LIMIT_PS
        result.append((good, f"arrival {arrival} ps reported, the edge reports give {edges}, "
                             f"limit {CARRY_LIMIT_PS} ps"))
    return result


def present(reports):
    return [report for report in reports.values() if report is not None]


# carry chain

def missing_edges(libraries, instance, cell_name, into_pin, out_pin):
    """Texts naming each output edge of an arc that the Liberty does not time."""
    library, cell = find_cell(libraries, cell_name)
    if out_pin not in cell.outputs:
        raise FiguresError(f"{library.path}: cell {cell_name} has no output pin {out_pin}")
    related = [timing for timing in cell.outputs[out_pin]
               if timing.related_pin == into_pin and timing.timing_type in DATA_ARCS]
    name = f"{instance} ({cell_name}) {into_pin} -> {out_pin}"
    gaps = []
    for mark in "^v":
        table = EDGE_TABLES[mark]
        arcs = [timing for timing in related if mark in DATA_ARCS[timing.timing_type]]
        lacking = [timing for timing in arcs if table not in timing.tables]
        if not arcs:
            gaps.append(f"{name} has no {EDGE_WORDS[mark]} arc in {library.path}")
        elif lacking:
            gaps.append(f"{name} has no {table} in its arc at {library.path}:{lacking[0].line} "
                        f"({when_text(lacking[0])})")
    return gaps


def chain_cells(chain, dump):
    cells = []
    for name in chain:
        placed = dump.instances.get(name)
        if placed is None:
            raise FiguresError(f"chain stage {name} is not in the routed database")
        cells.append((name, placed.master))
    return cells


def carry_gaps(libraries, chain, reports):
    # Scan the chain's stages and every reported stage, since a path may skip a stage.
    arcs = [(name, cell, *CHAIN_PINS) for name, cell in chain]
    arcs += [(stage.out.instance, stage.out.cell, stage.into.pin, stage.out.pin)
             for report in present(reports) for stage in report.stages]
    gaps = []
    for arc in dict.fromkeys(arcs):
        gaps += missing_edges(libraries, *arc)
    return gaps


def chain_comparison(report, chain):
    names = [name for name, _ in chain]
    through = [stage.out.instance for stage in report.stages
               if (stage.into.pin, stage.out.pin) == CHAIN_PINS and stage.out.instance in names]
    good = through == names
    return (good, f"{report.edge} path {report.start} -> {report.end} runs {' -> '.join(CHAIN_PINS)} "
                  f"through {', '.join(through) or 'no stage'} of the chain {', '.join(names)}"
                  + ("" if good else ", not through every stage in order"))


# bench values

@dataclass
class BenchPoint:
    row: str
    corner: str
    temp: float
    value: float
    netlist: str

    def where(self, corners):
        corner = corners[self.corner]
        return (f"{self.corner} temp={self.temp:g} ({corner['process']}, {corner['vdd']} V, "
                f"{self.temp:g} C)")


def read_values(path):
    path = readable(path, "values file")
    try:
        with open(path, newline="") as stream:
            records = list(csv.reader(stream))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise FiguresError(f"cannot read values file {path}: {error}") from None
    if not records or records[0] != VALUES_HEADER:
        raise FiguresError(f"{path}:1: the header is not {','.join(VALUES_HEADER)}")
    found = []
    for number, record in enumerate(records[1:], 2):
        if len(record) != len(VALUES_HEADER):
            raise FiguresError(f"{path}:{number}: {len(record)} fields, not {len(VALUES_HEADER)}: "
                               f"{','.join(record)!r}")
        row, where, text, unit, netlist = record
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise FiguresError(f"{path}:{number}: value {text!r} of row {row} is not a finite number")
        found.append((number, row, where, value, unit, netlist))
    return path, found


def bench_points(values, limits_path, cell, figure, at_corner):
    """Corners of the limits file, and the worst value of the figure at each ss point."""
    limits_path = readable(limits_path, "limits file")
    try:
        corners, rows = own.read_limits(limits_path)
    except run.BenchError as error:
        raise FiguresError(str(error)) from None
    chosen = [row for row in rows.values() if row.get("figure") == figure and not row.get("stretch")]
    if not chosen:
        raise FiguresError(f"{limits_path}: no row of figure {figure}")
    for row in chosen:
        if row.get("cell") != cell:
            raise FiguresError(f"{limits_path}: row {row['name']} of figure {figure} is of cell "
                               f"{row.get('cell')}, not {cell}")
    slow = [name for name, corner in corners.items() if corner["process"] == BENCH_PROCESS]
    if not slow:
        raise FiguresError(f"{limits_path}: no corner of process {BENCH_PROCESS}")
    if at_corner not in slow:
        raise FiguresError(f"corner {at_corner} is not of process {BENCH_PROCESS} in {limits_path}, "
                           f"so the bench carry of {cell} does not apply")

    # each row's temperatures at every ss corner
    temps, expected = {}, {}
    for row in chosen:
        listed = row.get("at", {}).get("temp")
        if not listed or not all(isinstance(temp, (int, float)) for temp in listed):
            raise FiguresError(f"{limits_path}: row {row['name']} gives no temperatures")
        temps[row["name"]] = {float(temp) for temp in listed}
        for corner in slow:
            for temp in listed:
                expected[(row["name"], corner, float(temp))] = []

    path, records = values
    for number, row, where, value, unit, netlist in records:
        if row not in temps:
            continue
        match = WHERE.match(where)
        if match is None:
            raise FiguresError(f"{path}:{number}: row {row} at {where!r}, not at CORNER temp=T")
        corner, temp = match["corner"], float(match["temp"])
        if corner not in corners or temp not in temps[row]:
            raise FiguresError(f"{path}:{number}: row {row} at {where}, a point that {limits_path} "
                               "does not name")
        if unit != BENCH_UNIT or value < 0:
            raise FiguresError(f"{path}:{number}: row {row} gives {value} {unit}, "
                               f"not a delay in {BENCH_UNIT}")
        if corner in slow:
            expected[(row, corner, temp)].append((value, number, netlist))

    missing = [f"{row} at {corner} temp={temp:g}" for (row, corner, temp), found in expected.items()
               if not found]
    if missing:
        raise FiguresError(f"{path}: no value of {', '.join(missing)}")

    # Take the greatest value printed at a point, as signoff judges its worst, over the rows.
    points = {}
    for (row, corner, temp), found in expected.items():
        value, _, netlist = max(found)
        if (corner, temp) not in points or value > points[(corner, temp)].value:
            points[(corner, temp)] = BenchPoint(row, corner, temp, value, netlist)
    return corners, list(points.values())


# the carry figure

@dataclass
class Carry:
    state: str
    value_ps: float | None
    text: str


def carry_of(figures, libraries, chain, bench, values, limits):
    reports = figures.reports
    corner = figures.values["corner"]
    sums = {report.edge: report.sum_ps() for report in present(reports)}
    arrival = figures.values["arrival_ps"]
    if arrival is None:
        sta = "OpenSTA times no path"
    elif len(sums) < len(EDGES):
        sta = f"OpenSTA's {arrival} ps times only the {' and '.join(sums)} edge and is not the carry"
    else:
        sta = f"OpenSTA's {arrival} ps is not the carry"
    reasons = carry_gaps(libraries, chain, reports)

    # cells whose slow carry comes from their bench
    used = [cell for _, cell in chain]
    for cell in bench:
        if cell not in used:
            raise FiguresError(f"no chain stage is a {cell}, which the bench carry names")
    taken = [(name, cell) for name, cell in chain if cell in bench]
    scales = {}
    for cell in dict.fromkeys(cell for _, cell in taken):
        if values is None:
            continue
        corners, points = bench_points(values, limits, cell, bench[cell], corner)
        missed = [point for point in points if point.value >= MISSED]
        for point in missed:
            reasons.append(f"{bench[cell]} of {cell} missed a CI to CO edge at {point.where(corners)}, "
                           f"printed as {point.value:g} ps on the {point.netlist}")

        # The Liberty's own point is the corner's temperature.
        own = [point for point in points if point.corner == corner and point.temp == corners[corner]["temp"]]
        if not own:
            raise FiguresError(f"{limits}: {bench[cell]} has no point at {corner} temp="
                               f"{corners[corner]['temp']}, the slow Liberty's own")
        if own[0].value <= 0:
            raise FiguresError(f"{bench[cell]} of {cell} is {own[0].value:g} ps at {own[0].where(corners)}")
        worst = max(points, key=lambda point: point.value)
        scales[cell] = (worst, own[0], corners)

    if reasons:
        return Carry("open", None, "; ".join(reasons) + f"; {sta}")
    if taken and values is None:
        names = ", ".join(f"{name} ({cell})" for name, cell in taken)
        return Carry("after signoff", None,
                     f"the slow stage of {names} scales with "
                     f"{', '.join(dict.fromkeys(bench[cell] for _, cell in taken))} at the bench's worst "
                     f"{BENCH_PROCESS} point, which signoff writes; the Liberty sum "
                     f"{max(sums.values()):.1f} ps is not the block's slow carry")

    # Scale each bench cell's Liberty stage by its bench's worst ss point over the
    # Liberty's own point, so the stage keeps the block's slew and load.
    totals, stages = {}, {}
    for report in present(reports):
        total = report.sum_ps()
        for name, cell in taken:
            worst, own, _ = scales[cell]
            stage = next(stage for stage in report.stages if stage.out.instance == name)
            stage_ps = 1000 * stage.out.values["Delay"]
            total += stage_ps * (worst.value / own.value - 1)
            stages.setdefault(name, []).append(f"{report.edge} {stage_ps:.1f} ps")
        totals[report.edge] = total
    notes = []
    for name, cell in taken:
        worst, own, corners = scales[cell]
        notes.append(f"{name} ({cell}) stage ({', '.join(stages[name])}) times "
                     f"{worst.value / own.value:.3f}, the {worst.value:.1f} ps of {bench[cell]} at "
                     f"{worst.where(corners)} over its {own.value:.1f} ps at {own.where(corners)}, "
                     f"on the {worst.netlist}")
    edge = max(totals, key=lambda edge: totals[edge])
    source = "; ".join(notes) if notes else f"OpenSTA at the {corner} Liberty"
    return Carry("figure", totals[edge],
                 f"the greater of {', '.join(f'{e} {v:.1f} ps' for e, v in totals.items())}; {source}")


def check(figures_path, lefs, libs, odb=None, dump=None, chain=(), bench=None, values=None,
          limits=None):
    figures = read_figures(figures_path)
    macros = read_lefs(lefs)
    libraries = read_libraries(libs, figures.values["corner"])
    bench = bench or {}
    if bench and not chain:
        raise FiguresError("a bench carry needs the chain")
    if values is not None and limits is None:
        raise FiguresError("a values file needs the limits file")
    values = read_values(values) if values is not None else None
    database = read_dump(odb, dump)
    title = (f"{figures.path}: corner {figures.values['corner']}, libraries "
             f"{', '.join(library.name for library in libraries)}")
    results = comparisons(figures, database, macros, libraries)

    # every reported path through the chain, and no edge dropped without a gap
    stages = chain_cells(chain, database)
    if stages:
        results += [chain_comparison(report, stages) for report in present(figures.reports)]
    gaps = carry_gaps(libraries, stages, figures.reports)
    for edge, report in figures.reports.items():
        if report is None and not gaps:
            results.append((False, f"OpenSTA found no {edge} path at the end port although "
                                   "every stage has arcs for both edges"))
    if not all(good for good, _ in results):
        return title, results, None
    return title, results, carry_of(figures, libraries, stages, bench, values, limits)


def bench_pair(text):
    cell, equals, figure = text.partition("=")
    if not equals or not cell or not re.fullmatch(r"\w+\.\w+", figure):
        raise MastersError(f"--bench-carry takes CELL=BENCH.FIGURE, not {text!r}")
    return cell, figure


def main(argv=None):
    parser = masters.Parser(prog="python -m mufar.blockfigures",
                            description="Count the area, utilisation and carry delay of a routed "
                                        "block again, from its LEF sizes and Liberty tables.")
    parser.add_argument("figures", help="figures file, build/block/figures_<corner>.txt")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--odb", help="routed database, build/block/6_final.odb")
    source.add_argument("--dump", help="text of mufar/masters_dump.py, in place of --odb")
    parser.add_argument("--lef", nargs="+", required=True, help="cell LEF files")
    parser.add_argument("--lib", nargs="+", required=True, help="Liberty files of the corner")
    parser.add_argument("--chain", nargs="+", default=[], metavar="INSTANCE",
                        help="adders of the carry chain in order, each timed CI to CO")
    parser.add_argument("--bench-carry", nargs="+", default=[], metavar="CELL=BENCH.FIGURE",
                        help="chain cells whose slow carry comes from the bench's worst ss point")
    parser.add_argument("--values", help="signoff's bench values, build/signoff/<name>/spec/values.csv")
    parser.add_argument("--limits", help="limits file with the corners and the bench rows")
    try:
        args = parser.parse_args(argv)
        bench = dict(bench_pair(text) for text in args.bench_carry)
        title, results, carry = check(args.figures, args.lef, args.lib, args.odb, args.dump,
                                      args.chain, bench, args.values, args.limits)
    except (FiguresError, MastersError) as error:
        print(f"FAIL  {error}")
        return 1
    except Exception as error:
        print(f"FAIL  unexpected {type(error).__name__}: {error}")
        return 1

    print(title)
    for good, text in results:
        print(f"{'ok  ' if good else 'FAIL'}  {text}")
    failed = sum(not good for good, _ in results)
    if failed:
        print(f"blockfigures: {failed} of {len(results)} comparisons fail")
        return 1
    figure = f"{carry.value_ps:.1f} ps" if carry.state == "figure" else carry.state
    print(f"carry = {figure}: {carry.text}")
    print(f"blockfigures: all {len(results)} comparisons agree")
    return 0


if __name__ == "__main__":
    sys.exit(main())

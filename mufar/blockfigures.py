"""Routed block figures, counted again."""

import re
import sys
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

import numpy as np

from mufar import masters, specify
from mufar.masters import MastersError
from mufar.rules import Lef, RuleError, size_part

KEYS = ("corner", "cell_area_um2", "core_area_um2", "utilisation_pct", "carry_ps")
NUMBER = masters.NUMBER
NAME_VALUE = re.compile(r"^(?P<name>\w+) = (?P<value>\S+)$")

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
class Figures:
    path: Path
    values: dict
    start: str
    end: str
    path_type: str
    arrival: list
    stages: list


# figures file

def read_figures(path):
    path = readable(path, "figures file")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise FiguresError(f"cannot read figures file {path}: {error}") from None

    # name = value lines up to the report
    values = {}
    report = None
    for number, line in enumerate(lines, 1):
        if line.startswith("Startpoint:"):
            report = number
            break
        if not line.strip():
            continue
        match = NAME_VALUE.match(line.strip())
        if match is None or match["name"] not in KEYS:
            raise FiguresError(f"{path}:{number}: not a name = value line of the figures: {line!r}")
        name, value = match["name"], match["value"]
        if name in values:
            raise FiguresError(f"{path}:{number}: {name} appears twice")
        if name != "corner" and not NUMBER.fullmatch(value):
            raise FiguresError(f"{path}:{number}: {name} is not a number: {line!r}")
        values[name] = value if name == "corner" else Decimal(value)
    missing = [name for name in KEYS if name not in values]
    if missing:
        raise FiguresError(f"{path}: no {', '.join(missing)} line")
    if report is None:
        raise FiguresError(f"{path}: no path report, the Startpoint line is missing")
    return read_report(path, values, lines, report)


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


def read_report(path, values, lines, first):
    head, edges, arrival, arrived = {}, None, [], False
    for number, line in enumerate(lines[first - 1:], first):
        if not line.strip():
            continue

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

    missing = [name for name in ("Startpoint", "Endpoint", "Path Type") if name not in head]
    if missing:
        raise FiguresError(f"{path}: the report has no {', '.join(missing)} line")
    if head["Path Type"] not in ("max", "min"):
        raise FiguresError(f"{path}: path type {head['Path Type']!r} is neither max nor min")
    if not arrived:
        raise FiguresError(f"{path}: the report has no data arrival time line")
    stages = stages_of(arrival, path)
    start, end = head["Startpoint"].split()[0], head["Endpoint"].split()[0]
    if not stages:
        raise FiguresError(f"{path}: the path from {start} to {end} has no cell stage")
    return Figures(path, values, start, end, head["Path Type"], arrival, stages)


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
        return masters.parse_dump(path.read_text())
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

    # stages against their tables
    result.extend(stage_comparison(libraries, stage, figures.path_type) for stage in figures.stages)

    # carry delay as the sum of the report's delays
    total = 1000 * sum(row.values["Delay"] for row in figures.arrival)
    result.append((abs(total - float(values["carry_ps"])) <= CARRY_LIMIT_PS,
                   f"carry {figures.start} -> {figures.end} {values['carry_ps']} ps reported, "
                   f"{total:.1f} ps summed over {len(figures.arrival)} report lines, "
                   f"limit {CARRY_LIMIT_PS} ps"))
    return result


def check(figures_path, lefs, libs, odb=None, dump=None):
    figures = read_figures(figures_path)
    macros = read_lefs(lefs)
    libraries = read_libraries(libs, figures.values["corner"])
    title = (f"{figures.path}: corner {figures.values['corner']}, libraries "
             f"{', '.join(library.name for library in libraries)}")
    return title, comparisons(figures, read_dump(odb, dump), macros, libraries)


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
    try:
        args = parser.parse_args(argv)
        title, results = check(args.figures, args.lef, args.lib, args.odb, args.dump)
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
    print(f"blockfigures: all {len(results)} comparisons agree")
    return 0


if __name__ == "__main__":
    sys.exit(main())

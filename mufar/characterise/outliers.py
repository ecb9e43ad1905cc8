"""Table entries far out of their neighbours"""

import sys
import tomllib
from pathlib import Path

import numpy as np

from ..specify import Group, LibertyError, Parser, numbers

# an entry is out when it lies further than this many times its neighbours' median from it
FACTOR = 2.0

# floor of that median by table, in the library's units (ns and pJ)
FLOORS = {"cell_rise": 0.005, "cell_fall": 0.005, "rise_transition": 0.005, "fall_transition": 0.005,
          "rise_power": 0.0005, "fall_power": 0.0005}


class OutlierError(Exception):
    pass


def outliers(values, floor, factor=FACTOR):
    """(row, column, value, median) of every entry out of its 3 x 3 neighbourhood."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 2 or min(values.shape) < 2:
        raise OutlierError(f"a table of shape {values.shape} has too few neighbours")
    if not np.all(np.isfinite(values)):
        raise OutlierError("the table holds nan or inf")
    found = []
    rows, columns = values.shape
    for row in range(rows):
        for column in range(columns):
            window = values[max(row - 1, 0):row + 2, max(column - 1, 0):column + 2].ravel().tolist()
            window.remove(values[row, column])
            median = float(np.median(window))
            if abs(values[row, column] - median) > factor * max(abs(median), floor):
                found.append((row, column, float(values[row, column]), median))
    return found


def tables(group, where=()):
    """(place, kind, values) of every two-dimensional table below group."""
    for child in group.groups:
        place = where + (f"{child.kind} ({', '.join(child.args)})",)
        if child.kind in FLOORS:
            rows = child.attributes.get("values")
            if rows is None or isinstance(rows, str):
                raise OutlierError(f"{' / '.join(place)} has no rows of values")
            yield place, child.kind, np.array([numbers(row, " / ".join(place)) for row in rows])
        else:
            label = child.attributes.get("related_pin")
            yield from tables(child, place + ((f"related_pin {label}",) if label else ()))


def scan(path, steep=None):
    """Every out entry of every delay, slew and energy table of a Liberty file, as text lines.

    steep maps (place, row, column) to the reason of an entry that a second run reproduced;
    such an entry is reported apart, and a listed entry that is no longer out is stale.
    """
    path = Path(path)
    steep = steep or {}
    try:
        library = Parser(path.read_text(), path).top()
    except (OSError, UnicodeDecodeError) as error:
        raise OutlierError(f"cannot read {path}: {error}") from None
    found, kept, count = [], [], 0
    seen, places = set(), set()
    for place, kind, values in tables(library):
        count += 1
        where = " / ".join(place)
        places.add(where)
        for row, column, value, median in outliers(values, FLOORS[kind]):
            line = f"{where} [{row}][{column}] = {value:g}, neighbours' median {median:g}"
            if (where, row, column) in steep:
                seen.add((where, row, column))
                kept.append(line)
            else:
                found.append(line)
    if count == 0:
        raise OutlierError(f"{path} holds no delay, slew or energy table")
    for where, row, column in sorted(set(steep) - seen):
        if where not in places:
            found.append(f"{where} is listed as steep, but {path.name} has no such table")
            continue
        found.append(f"{where} [{row}][{column}] is listed as steep but lies within its neighbours' bound: stale listing")
    return found, count, kept


def listed(functions, corner):
    """(place, row, column) -> reason of the steep entries that a functions file lists for one corner."""
    path = Path(functions)
    try:
        cells = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise OutlierError(f"cannot read {path}: {error}") from None
    result = {}
    for name, cell in cells.items():
        for number, entry in enumerate(cell.get("steep", [])):
            try:
                corners, place, (row, column), reason = entry["corners"], entry["place"], entry["entry"], entry["reason"]
            except (KeyError, TypeError, ValueError):
                raise OutlierError(f"{path}: steep entry {number} of {name} needs corners, place, entry = [row, column] "
                                   "and reason") from None
            numbers = all(isinstance(value, int) and not isinstance(value, bool) for value in (row, column))
            if not (numbers and isinstance(reason, str) and reason.strip() and isinstance(corners, list)):
                raise OutlierError(f"{path}: steep entry {number} of {name} has a garbled entry, a corners value that is not a list, or an empty reason")
            if corner in corners:
                result[(f"cell ({name}) / {place}", row, column)] = reason
    return result


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else list(argv)
    functions = None
    if arguments[:1] == ["--functions"]:
        if len(arguments) < 2:
            arguments = []
        else:
            functions, arguments = arguments[1], arguments[2:]
    if not arguments:
        print("usage: python -m mufar.characterise.outliers [--functions FUNCTIONS.toml] LIBERTY...")
        return 2
    failed = False
    for path in arguments:
        try:
            # the corner is the end of the library's file name, as in mufar_typ_1p20V_25C.lib
            corner = Path(path).stem.split("_", 1)[-1]
            steep = listed(functions, corner) if functions else {}
            found, count, kept = scan(path, steep)
        except (OutlierError, LibertyError) as error:
            print(f"outliers: {error}")
            return 2
        print(f"{path}: {count} tables, {len(found)} entries out of their neighbours, {len(kept)} listed as steep")
        for line in found:
            print(f"  {line}")
        for line in kept:
            print(f"  listed as steep: {line}")
        failed = failed or bool(found)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

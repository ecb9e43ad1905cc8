"""Table entries far out of their neighbours"""

import sys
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


def scan(path):
    """Every out entry of every delay, slew and energy table of a Liberty file, as text lines."""
    path = Path(path)
    try:
        library = Parser(path.read_text(), path).top()
    except (OSError, UnicodeDecodeError) as error:
        raise OutlierError(f"cannot read {path}: {error}") from None
    found, count = [], 0
    for place, kind, values in tables(library):
        count += 1
        for row, column, value, median in outliers(values, FLOORS[kind]):
            found.append(f"{' / '.join(place)} [{row}][{column}] = {value:g}, neighbours' median {median:g}")
    if count == 0:
        raise OutlierError(f"{path} holds no delay, slew or energy table")
    return found, count


def main(argv=None):
    paths = sys.argv[1:] if argv is None else argv
    if not paths:
        print("usage: python -m mufar.characterise.outliers LIBERTY...")
        return 2
    failed = False
    for path in paths:
        try:
            found, count = scan(path)
        except (OutlierError, LibertyError) as error:
            print(f"outliers: {error}")
            return 2
        print(f"{path}: {count} tables, {len(found)} entries out of their neighbours")
        for line in found:
            print(f"  {line}")
        failed = failed or bool(found)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

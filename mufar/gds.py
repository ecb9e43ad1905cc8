"""GDS reading and numbers in nanometres."""

import os
import sys

import gdstk
import numpy as np

GRID_TOLERANCE = 1e-6


def um(value, digits=3):
    sign = "-" if value < 0 else ""
    whole, fraction = divmod(abs(int(value)), 10 ** digits)
    text = f"{sign}{whole}"
    if fraction:
        text += f".{fraction:0{digits}d}".rstrip("0")
    return text


def point_text(x, y):
    return f"({um(x)}, {um(y)})"


def rect_text(rect):
    return f"({um(rect[0])}, {um(rect[1])})-({um(rect[2])}, {um(rect[3])})"


def to_nm(points, what, error):
    scaled = np.asarray(points, dtype=float) * 1000
    rounded = np.rint(scaled)
    if np.any(np.abs(scaled - rounded) > GRID_TOLERANCE):
        raise error(f"{what} is off the 1 nm grid")
    return rounded.astype(np.int64)


def is_manhattan(points):
    steps = np.roll(points, -1, axis=0) - points
    return not np.any((steps[:, 0] != 0) & (steps[:, 1] != 0))


def as_rect(points):
    if not is_manhattan(points):
        return None
    x0, y0 = points.min(axis=0)
    x1, y1 = points.max(axis=0)
    x, y = points[:, 0], points[:, 1]
    area = abs(int(np.dot(x, np.roll(y, -1)) - np.dot(y, np.roll(x, -1)))) // 2
    if area == 0 or area != (x1 - x0) * (y1 - y0):
        return None
    return (int(x0), int(y0), int(x1), int(y1))


def read_quietly(path):
    """Read a GDS library with gdstk's own messages on fd 2 silenced."""

    # gdstk prints its reason before it raises, and every caller reports a single line of its own
    sys.stderr.flush()
    saved = os.dup(2)
    try:
        with open(os.devnull, "w") as null:
            os.dup2(null.fileno(), 2)
            return gdstk.read_gds(str(path), unit=1e-6)
    finally:
        os.dup2(saved, 2)
        os.close(saved)


def top_cell(library, path, error):
    tops = library.top_level()
    if len(tops) != 1:
        names = ", ".join(sorted(cell.name for cell in tops)) or "none"
        raise error(f"{path.name} has {len(tops)} top cells ({names}), expected exactly one")
    return tops[0]

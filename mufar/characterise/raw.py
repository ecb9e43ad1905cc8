"""ngspice binary raw files"""

import numpy as np


class RawError(Exception):
    pass


def read(path):
    """Return a dict of vector name -> numpy array from a real binary raw file."""
    try:
        data = open(path, "rb").read()
    except OSError as error:
        raise RawError(f"{path}: {error.strerror}") from error
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RawError(f"{path}: no binary section")
    header = data[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    names = []
    for index, line in enumerate(header):
        key, _, value = line.partition(":")
        if key == "Variables":
            for entry in header[index + 1:]:
                parts = entry.split()
                if len(parts) < 3 or not parts[0].isdigit():
                    break
                names.append(parts[1].lower())
        elif key in ("Flags", "No. Variables", "No. Points", "Plotname"):
            fields[key] = value.strip()

    # check what the header promises
    if "complex" in fields.get("Flags", ""):
        raise RawError(f"{path}: complex data")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise RawError(f"{path}: garbled header") from error
    if count != len(names) or count == 0 or points == 0:
        raise RawError(f"{path}: header lists {len(names)} of {count} variables and {points} points")
    body = data[marker + len("Binary:\n"):]
    if len(body) != 8 * count * points:
        raise RawError(f"{path}: {len(body)} bytes of data, expected {8 * count * points}")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise RawError(f"{path}: data holds nan or inf")
    return {name: table[:, column].copy() for column, name in enumerate(names)}

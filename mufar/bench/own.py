"""Bench runs outside signoff: the study, and the lifted leakage limit"""

import itertools
import os
import re
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import deck, kitnet, run

KIT = "ihp-sg13g2"
KIT_ADDER = Path("study/kit_adder_mapped.v")


def read_limits(path):
    """Kit, corners by name and rows by name of a limits file."""
    try:
        limits = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise run.BenchError(f"cannot read {path}: {error}") from error
    if limits.get("kit") != KIT:
        raise run.BenchError(f"{path}: kit {limits.get('kit')!r}, and the benches run only on {KIT}")
    corners = {}
    for corner in limits.get("corner", []):
        if not {"name", "process", "vdd", "temp"} <= corner.keys():
            raise run.BenchError(f"{path}: corner {corner.get('name', '?')} lacks process, vdd or temp")
        corners[corner["name"]] = corner
    if not corners:
        raise run.BenchError(f"{path}: no corner")
    rows = {}
    for row in limits.get("spec", []):
        if row.get("name") in rows:
            raise run.BenchError(f"{path}: row {row['name']} stands twice")
        rows[row.get("name")] = row
    return corners, rows


def binding_points(path, row_name):
    """(corner, temperature) of every point where a row binds."""
    corners, rows = read_limits(path)
    if row_name not in rows:
        raise run.BenchError(f"{path}: no row {row_name}")
    temps = rows[row_name].get("at", {}).get("temp")
    if not temps:
        raise run.BenchError(f"{path}: row {row_name} gives no temperatures")
    return [(corners[name], temp) for name in corners for temp in temps]


def netlists(name, folder, extracted):
    """The netlist files that a bench of this name includes, outside signoff."""
    kind, cell, loads = run.bench(name)
    cells = {cell, deck.DRIVER, *(load.cell for load in loads)}
    files = []
    if "kit_adder" in cells:
        try:
            mapped = kitnet.read_verilog(KIT_ADDER.read_text())
            text = kitnet.subckt(mapped, kitnet.extracted(extracted))
        except (OSError, ValueError) as error:
            raise run.BenchError(f"kit adder: {error}") from error
        path = Path(folder) / "kit_adder.spice"
        path.write_text(text)
        files.append(path.resolve())
        cells.discard("kit_adder")
        cells |= {instance.cell for instance in mapped.instances}
    for one in sorted(cells):
        path = Path(extracted) / f"{one}.spice"
        if not path.exists():
            raise run.BenchError(f"{path} is missing; make extract writes it")
        files.append(path.resolve())
    return files


def prepare(name, corner, temp, folder, extracted):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(
        deck.header(corner["process"], temp, corner["vdd"], os.environ.get("PDK_ROOT", "/opt/pdk")))
    return folder, folder / "header.spice", netlists(name, folder, extracted)


def leak_point(task):
    name, corner, temp, folder, extracted = task
    folder, header, files = prepare(name, corner, temp, folder, extracted)
    return run.leakage(name, folder, header.resolve(), files, corner["vdd"], own_init=True)


def full_point(task):
    name, corner, temp, folder, extracted = task
    folder, header, files = prepare(name, corner, temp, folder, extracted)
    values, seconds = run.full(name, folder, header.resolve(), files, corner["vdd"], own_init=True)
    return values, seconds


def pool(function, tasks, workers):
    with ProcessPoolExecutor(max_workers=workers) as executor:
        return list(executor.map(function, tasks))


def leak_at_points(name, points, out, extracted, workers):
    """leak_nw of the DC-only deck at each (corner, temperature)."""
    tasks = [(name, corner, temp, Path(out) / f"{name}_{corner['name']}_{temp}", extracted) for corner, temp in points]
    return pool(leak_point, tasks, workers)


def with_max(text, row_name, limit, where):
    """The limits text with one row's max line replaced."""
    lines = text.split("\n")
    starts = [i for i, line in enumerate(lines) if line.strip() == "[[spec]]"]
    found = []
    for start, end in zip(starts, [*starts[1:], len(lines)]):
        block = range(start + 1, end)
        if any(lines[i].strip() == f'name = "{row_name}"' for i in block):
            found += [i for i in block if re.match(r"\s*max\s*=", lines[i])]
            if not any(re.match(r"\s*max\s*=", lines[i]) for i in block):
                raise run.BenchError(f"{where}: row {row_name} has no max line")
    if len(found) != 1:
        raise run.BenchError(f"{where}: found {len(found)} max lines of row {row_name}")
    lines[found[0]] = f"max = {limit:.6g}"
    return "\n".join(lines)


def lift(limits, row_name, name, out, extracted, workers, share=0.01):
    """Write the row's limit the given share below the worst point's leakage."""
    points = binding_points(limits, row_name)
    values = leak_at_points(name, points, out, extracted, workers)
    for (corner, temp), value in zip(points, values):
        print(f"{name} leak at {corner['name']} {temp} C: {value:.6g} nW")
    limit = max(values) * (1 - share)
    lowered = with_max(Path(limits).read_text(), row_name, limit, limits)
    Path(limits).write_text(lowered)
    print(f"row {row_name}: max set to {limit:.6g} nW, {share:.0%} below the worst point")
    return limit


def over_limit(limits, row_name, name, out, extracted, workers):
    """Points whose leakage is over the row's limit."""
    points = binding_points(limits, row_name)
    _, rows = read_limits(limits)
    limit = rows[row_name].get("max")
    if isinstance(limit, bool) or not isinstance(limit, (int, float)):
        raise run.BenchError(f"{limits}: row {row_name} has no max")
    values = leak_at_points(name, points, out, extracted, workers)
    over = []
    for (corner, temp), value in zip(points, values):
        print(f"{name} leak at {corner['name']} {temp} C: {value:.6g} nW (limit {limit:g})")
        if value > limit:
            over.append((corner["name"], temp, value))
    return over, limit


STUDY_TEMPS = (-40, 27, 125, 150)


def study(names, limits, out, extracted, workers):
    """Every figure of each named bench at both corners and every study temperature."""
    corners, _ = read_limits(limits)
    points = list(itertools.product(names, corners.values(), STUDY_TEMPS))
    tasks = [(name, corner, temp, Path(out) / f"{name}_{corner['name']}_{temp}", extracted) for name, corner, temp in points]
    results = pool(full_point, tasks, workers)
    return [(name, corner["name"], temp, values, seconds) for (name, corner, temp), (values, seconds) in zip(points, results)]

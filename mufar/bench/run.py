"""Bench runs in ngspice"""

import os
import shutil
import subprocess
import time as clock
from pathlib import Path

from ..characterise import raw
from . import deck, figures, walk

BENCHES = {
    "fa28": ("adder", "mufar_fa28_1", (("CO", "mufar_fa28_1", "CI"), ("S", "mufar_fa28_1", "A"), ("S", "mufar_fa28_1", "A"))),
    "fa10": ("adder", "mufar_fa10_1", (("CO", "mufar_fa10_1", "CI"), ("S", "mufar_fa10_1", "A"), ("S", "mufar_fa10_1", "A"))),
    "faserf": ("adder", "mufar_faserf_1",
               (("CO", "mufar_faserf_1", "CI"), ("S", "mufar_faserf_1", "A"), ("S", "mufar_faserf_1", "A"))),
    "kit": ("adder", "kit_adder", (("CO", "kit_adder", "CI"), ("S", "kit_adder", "A"), ("S", "kit_adder", "A"))),
    "rmux4": ("rmux4", "mufar_rmux4_1", (("Z", "mufar_fa28_1", "A"),)),
}

# longest ngspice run, s; a run that takes longer fails
TIME_LIMIT = 1800


class BenchError(Exception):
    pass


def bench(name, variant=None):
    """The kind, cell and loads of a named bench.

    A variant is a subcircuit with the cell's ports. It takes the cell's place under test and in
    every load that is the cell, and keeps the cell's list of load inputs.
    """
    if name not in BENCHES:
        raise BenchError(f"no bench {name}; the benches are {', '.join(BENCHES)}")
    kind_name, cell, loads = BENCHES[name]
    kind = walk.adder(name) if kind_name == "adder" else walk.rmux4(name)
    loads = [deck.Load(*load) for load in loads]
    if variant is None or variant == cell:
        return kind, cell, loads
    try:
        inputs = deck.input_pins(cell)
    except ValueError as error:
        raise BenchError(str(error)) from error
    loads = [deck.Load(load.output, variant, load.pin, inputs) if load.cell == cell else load for load in loads]
    return kind, variant, loads


def check_log(text, returncode, folder):
    """Raise on a failed run: an error line, a step too small or the exit code."""
    for line in text.splitlines():
        lowered = line.strip().lower()
        if "timestep too small" in lowered or lowered.startswith("error") or "error:" in lowered \
                or "simulation interrupted" in lowered or "aborted" in lowered:
            raise BenchError(f"{folder}: {line.strip()[:160]}")
    if returncode != 0:
        raise BenchError(f"{folder}: ngspice exited with {returncode}")


def spice(folder, name, text, own_init):
    """Run one deck in the folder; return the seconds it took."""
    folder = Path(folder)
    (folder / f"{name}.cir").write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    if own_init:
        shutil.copy(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
        environment["PDK"] = "ihp-sg13g2"
        environment.setdefault("PDK_ROOT", "/opt/pdk")
    if not shutil.which("ngspice"):
        raise BenchError("ngspice is not on PATH")
    started = clock.monotonic()
    try:
        with open(folder / f"{name}.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=folder, env=environment,
                                  stdout=log, stderr=subprocess.STDOUT, timeout=TIME_LIMIT)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{folder}: {name} ran past {TIME_LIMIT} s") from error
    check_log((folder / f"{name}.log").read_text(errors="replace"), done.returncode, folder)
    return clock.monotonic() - started


def read_raw(path):
    try:
        return raw.read(path)
    except raw.RawError as error:
        raise BenchError(str(error)) from error


def netlist_text(netlists):
    try:
        return "\n".join(Path(path).read_text() for path in netlists)
    except OSError as error:
        raise BenchError(f"cannot read {error.filename}: {error.strerror}") from error


def written(kind, cell, text, loads, vdd, header, netlists, writer, *extra):
    """A deck from one of the deck writers, its refusals as bench errors."""
    try:
        return writer(kind, cell, text, loads, vdd, header, netlists, *extra)
    except ValueError as error:
        raise BenchError(str(error)) from error


def operating_points(name, folder, header, netlists, vdd, own_init, variant=None):
    """Static figures of every input state, from the DC-only deck."""
    kind, cell, loads = bench(name, variant)
    text = netlist_text(netlists)
    seconds = spice(folder, "dc", written(kind, cell, text, loads, vdd, header, netlists, deck.dc), own_init)
    points = [read_raw(Path(folder) / f"op{number}.raw") for number in range(len(kind.states))]
    return kind, points, seconds


def leakage(name, folder, header, netlists, vdd, own_init, variant=None):
    """leak_nw of the DC-only deck."""
    kind, points, _ = operating_points(name, folder, header, netlists, vdd, own_init, variant)
    try:
        _, static = figures.operating(kind, points, vdd)
    except figures.FigureError as error:
        raise BenchError(f"{folder}: {error}") from error
    return sum(static) / len(static) * 1e9


def walked(name, folder, header, netlists, vdd, own_init, max_step=deck.MAX_STEP, variant=None):
    """The DC-only deck, then the walk: the kind, the walk's levels and delays, the points and the run times."""
    kind, points, dc_seconds = operating_points(name, folder, header, netlists, vdd, own_init, variant)
    _, cell, loads = bench(name, variant)
    text = netlist_text(netlists)
    tran, starts, stop = written(kind, cell, text, loads, vdd, header, netlists, deck.transient, max_step)
    tran_seconds = spice(folder, "tran", tran, own_init)
    waveforms = read_raw(Path(folder) / "tran.raw")
    try:
        run = figures.transient(kind, waveforms, starts, stop, vdd)
    except figures.FigureError as error:
        raise BenchError(f"{folder}: {error}") from error
    return kind, run, points, {"dc": dc_seconds, "tran": tran_seconds}


def full(name, folder, header, netlists, vdd, own_init, max_step=deck.MAX_STEP, variant=None):
    """Every figure of one bench run: the DC-only deck, then the walk."""
    kind, run, points, seconds = walked(name, folder, header, netlists, vdd, own_init, max_step, variant)
    try:
        result = figures.figures(kind, run, points, vdd)
    except figures.FigureError as error:
        raise BenchError(f"{folder}: {error}") from error
    return result, seconds

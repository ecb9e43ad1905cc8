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
    "kit": ("adder", "kit_adder", (("CO", "kit_adder", "CI"), ("S", "kit_adder", "A"), ("S", "kit_adder", "A"))),
    "rmux4": ("rmux4", "mufar_rmux4_1", (("Z", "mufar_fa28_1", "A"),)),
}

# longest ngspice run, s; a run that takes longer fails
TIME_LIMIT = 1800


class BenchError(Exception):
    pass


def bench(name):
    """The kind, cell and loads of a named bench."""
    if name not in BENCHES:
        raise BenchError(f"no bench {name}; the benches are {', '.join(BENCHES)}")
    kind_name, cell, loads = BENCHES[name]
    kind = walk.adder(name) if kind_name == "adder" else walk.rmux4(name)
    return kind, cell, [deck.Load(*load) for load in loads]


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


def operating_points(name, folder, header, netlists, vdd, own_init):
    """Static figures of every input state, from the DC-only deck."""
    kind, cell, loads = bench(name)
    text = "\n".join(Path(path).read_text() for path in netlists)
    seconds = spice(folder, "dc", deck.dc(kind, cell, text, loads, vdd, header, netlists), own_init)
    points = [read_raw(Path(folder) / f"op{number}.raw") for number in range(len(kind.states))]
    return kind, points, seconds


def leakage(name, folder, header, netlists, vdd, own_init):
    """leak_nw of the DC-only deck."""
    kind, points, _ = operating_points(name, folder, header, netlists, vdd, own_init)
    try:
        _, static = figures.operating(kind, points, vdd)
    except figures.FigureError as error:
        raise BenchError(f"{folder}: {error}") from error
    return sum(static) / len(static) * 1e9


def full(name, folder, header, netlists, vdd, own_init, max_step=deck.MAX_STEP):
    """Every figure of one bench run: the DC-only deck, then the walk."""
    kind, points, dc_seconds = operating_points(name, folder, header, netlists, vdd, own_init)
    _, cell, loads = bench(name)
    text = "\n".join(Path(path).read_text() for path in netlists)
    tran, starts, stop = deck.transient(kind, cell, text, loads, vdd, header, netlists, max_step)
    tran_seconds = spice(folder, "tran", tran, own_init)
    waveforms = read_raw(Path(folder) / "tran.raw")
    try:
        run = figures.transient(kind, waveforms, starts, stop, vdd)
        result = figures.figures(kind, run, points, vdd)
    except figures.FigureError as error:
        raise BenchError(f"{folder}: {error}") from error
    return result, {"dc": dc_seconds, "tran": tran_seconds}

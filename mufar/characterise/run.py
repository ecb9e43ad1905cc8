"""Characterisation runs and the tables they give"""

import os
import shutil
import subprocess
import time as clock
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from . import deck, logic, measure, raw


def corners(index):
    """Grid points where every side state is walked."""
    last_slew, last_load = len(index[0]) - 1, len(index[1]) - 1
    return ((0, 0), (0, last_load), (last_slew, 0), (last_slew, last_load))

# longer steps for a point whose outputs did not settle, by factor
RETRIES = (1, 2, 4)


class CharacteriseError(Exception):
    pass


def spice(folder, deck_text, stop=None):
    """Run one ngspice deck in its own folder; return the log text."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    init = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    shutil.copy(init, folder / ".spiceinit")
    (folder / "run.cir").write_text(deck_text)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    if not shutil.which("ngspice"):
        raise CharacteriseError("ngspice is not on PATH")
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.cir"], cwd=folder, env=environment,
                                stdout=log, stderr=subprocess.STDOUT, timeout=3600)
    text = (folder / "run.log").read_text(errors="replace")
    check_log(text, result.returncode, folder)
    return text


def check_log(text, returncode, folder):
    """Raise on a failed run: its exit code, an error line or a step too small."""
    # Name a stalled step before the exit code, so that the caller can retry it.
    for line in text.splitlines():
        lowered = line.strip().lower()
        if "timestep too small" in lowered:
            raise CharacteriseError(f"{folder}: timestep too small: {line.strip()[-120:]}")
        if lowered.startswith("error") or "error:" in lowered or "simulation interrupted" in lowered:
            raise CharacteriseError(f"{folder}: {line.strip()}")
    if returncode != 0:
        raise CharacteriseError(f"{folder}: ngspice exited with {returncode}")


def reached(waveforms, stop, folder):
    """Raise unless the transient ran to its stop time."""
    last = waveforms["time"][-1]
    if last < stop * (1 - 1e-9):
        raise CharacteriseError(f"{folder}: transient stopped at {last:.6g} s of {stop:.6g} s")


# one grid point

def grid_point(task):
    """Walk the required events at one grid point; return measurements by event index."""
    cell, corner, netlist, required, (slew_index, load_index), (slew, load), folder = task
    every = logic.events(cell)
    start, steps = logic.walk(cell, [every[index] for index in required])
    started = clock.monotonic()
    last_error = None
    for factor in RETRIES:
        text, times, length, stop = deck.transient(cell, corner, netlist, start, steps, slew, load, factor)
        try:
            spice(folder, text)
        except CharacteriseError as error:
            if "timestep too small" not in str(error).lower():
                raise
            # Retry once with half the time step, because ngspice can stall at a ramp corner.
            print(f"{folder}: {error}; once more with half the time step", flush=True)
            text, times, length, stop = deck.transient(cell, corner, netlist, start, steps, slew, load, factor, 0.5)
            spice(folder, text)
        waveforms = raw.read(Path(folder) / "run.raw")
        reached(waveforms, stop, folder)
        try:
            result = measure_walk(cell, corner, waveforms, steps, times, length, slew, load, every)
        except measure.MeasureError as error:
            if "not settled" not in str(error):
                raise CharacteriseError(f"{folder}: {error}") from error
            last_error = error
            continue
        return {"point": (slew_index, load_index), "events": result, "seconds": clock.monotonic() - started,
                "factor": factor}
    raise CharacteriseError(f"{folder}: outputs did not settle with steps {RETRIES[-1]} times longer: {last_error}")


def measure_walk(cell, corner, waveforms, steps, times, length, slew, load, every):
    vdd = corner["vdd"]
    time = waveforms["time"]
    ramp = slew * 1e-9 / deck.SLEW_SHARE
    supply = -waveforms["i(vvdd)"]
    index_of = {event: number for number, event in enumerate(every)}
    result = {}
    for (event, measured), begin in zip(steps, times):
        end = begin + length

        # check every driven output at the end of the step
        for pin in cell.outputs:
            level = cell.output(event.after, pin)
            if level != "z":
                measure.settled(time, waveforms[f"v({pin.lower()})"], end, level, vdd, pin)
        if not measured:
            continue

        # held level of an output that is enabled
        for change in event.changes:
            if change.kind == "three_state_enable":
                other = 0 if change.edge == "rise" else 1
                measure.held(time, waveforms[f"v({change.output.lower()})"], begin, other, vdd, change.output)

        middle = begin + ramp / 2
        static = float(np.interp(end, time, supply))
        supply_charge = measure.charge(time, supply, begin, end)
        delays, slews = {}, {}
        for change in event.changes:
            if change.kind == "three_state_disable":
                # take the turn-off time from the node that the cell description names
                node = waveforms[f"v(xdut.{cell.disable_nodes[event.pin].lower()})"]
                crossing, transition = measure.turn_off(time, node, begin, end, vdd)
            else:
                crossing, transition = measure.edge(time, waveforms[f"v({change.output.lower()})"], begin, end,
                                                    change.edge, vdd)
            delays[change.output] = crossing - middle
            slews[change.output] = transition
        rising = sum(1 for change in event.changes if change.kind != "three_state_disable" and change.edge == "rise")
        energy = measure.internal_energy(supply_charge, static, length, vdd, load * 1e-12, rising)
        driven = [change.output for change in event.changes if change.kind != "three_state_disable"]
        result[index_of[event]] = {
            "delay": delays,
            "slew": slews,
            "energy": {pin: energy / len(driven) for pin in driven} if driven else {},
        }
    return result


# leakage and pin charge

def leakage(task):
    """Power from every source of each copy, in pW, so that current through a pass gate counts."""
    cell, corner, netlist, folder = task
    states = cell.states()
    text = spice(folder, deck.leakage(cell, corner, netlist, states))
    currents = {}
    for line in text.splitlines():
        parts = line.replace("=", " ").split()
        if len(parts) == 2 and parts[0].startswith("i(v"):
            try:
                currents[parts[0]] = float(parts[1])
            except ValueError as error:
                raise CharacteriseError(f"{folder}: cannot read '{line.strip()}'") from error
            if not np.isfinite(currents[parts[0]]):
                raise CharacteriseError(f"{folder}: {line.strip()}")
    if "leakage done" not in text:
        raise CharacteriseError(f"{folder}: the leakage run did not finish")
    result = []
    vdd = corner["vdd"]
    for number, vector in enumerate(states):
        names = [f"i(vsupply_{number})"] + [f"i(vin_{pin.lower()}_{number})" for pin in cell.inputs]
        missing = [name for name in names if name not in currents]
        if missing:
            raise CharacteriseError(f"{folder}: no {', '.join(missing)}")
        # supply current flows into the copy, input source current out of the copy
        power = vdd * currents[names[0]]
        power -= sum(level * vdd * currents[name] for level, name in zip(vector, names[1:]))
        result.append((cell.when_text(vector), power * 1e12))
    return result


def pins(task):
    """Charge over swing of every input in a state where it drives an arc, and of each floating output."""
    cell, corner, netlist, (slew, load), folder = task
    vdd = corner["vdd"]
    length = deck.step_length(slew, load)
    bases = {}
    for pin in cell.inputs:
        rising = [event.before for event in logic.events(cell) if event.pin == pin and event.edge == "rise"]
        bases[pin] = rising[0] if rising else tuple(0 if name == pin else level
                                                    for name, level in zip(cell.inputs, cell.states()[0]))
    text, windows, stop = deck.pin_charge(cell, corner, netlist, bases, slew, load, length)
    result = charges(folder / "inputs", text, windows, stop, vdd)

    # three-state outputs, driven from outside while no input enables them
    base = cell.states()[0]
    floating = [pin for pin in cell.three_state if cell.output(base, pin) == "z"]
    if floating:
        text, windows, stop = deck.output_charge(cell, corner, netlist, base, floating, slew, load, length)
        result.update(charges(folder / "outputs", text, windows, stop, vdd))
    return result


def charges(folder, text, windows, stop, vdd):
    spice(folder, text)
    waveforms = raw.read(Path(folder) / "run.raw")
    reached(waveforms, stop, folder)
    result = {}
    for pin, rise, fall, end in windows:
        current = waveforms[f"i(vprobe_{pin.lower()})"]
        # charge into the pin over each full step, in pF; the series source reads current into the pin
        rise_cap = measure.charge(waveforms["time"], current, rise, fall) / vdd * 1e12
        fall_cap = -measure.charge(waveforms["time"], current, fall, end) / vdd * 1e12
        if rise_cap <= 0 or fall_cap <= 0:
            raise CharacteriseError(f"{folder}: {pin} took no charge ({rise_cap:.3g}, {fall_cap:.3g} pF)")
        result[pin] = {"rise_capacitance": rise_cap, "fall_capacitance": fall_cap,
                       "capacitance": (rise_cap + fall_cap) / 2}
    return result


# whole cells

def pool_map(function, tasks, workers):
    if workers == 1:
        return [function(task) for task in tasks]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(function, tasks))


def characterise(cells, corner, netlists, folder, workers=None, index=(deck.SLEWS, deck.LOADS)):
    """Run every point of every cell at one corner; return cell result dicts for the writer."""
    workers = workers or len(os.sched_getaffinity(0))
    slews, loads = index
    corner_points = corners(index)
    folder = Path(folder)
    every = {cell.name: logic.events(cell) for cell in cells}
    started = clock.monotonic()

    # corner points in every side state, leakage, pin charge
    first = []
    for cell in cells:
        required = list(range(len(every[cell.name])))
        for slew_index, load_index in corner_points:
            first.append(("grid", cell, (cell, corner, netlists[cell.name], required, (slew_index, load_index),
                                         (slews[slew_index], loads[load_index]),
                                         folder / cell.name / f"point_{slew_index}_{load_index}")))
        first.append(("leakage", cell, (cell, corner, netlists[cell.name], folder / cell.name / "leakage")))
        first.append(("pins", cell, (cell, corner, netlists[cell.name], (slews[0], loads[0]),
                                     folder / cell.name / "pins")))
    print(f"characterise {corner['name']}: {len(first)} runs on {workers} workers, corner points first", flush=True)
    outcomes = pool_map(dispatch, [(kind, task) for kind, _, task in first], workers)
    found = {cell.name: {"grid": {}, "seconds": 0.0} for cell in cells}
    for (kind, cell, _), outcome in zip(first, outcomes):
        store(found[cell.name], kind, outcome)

    # pick the slowest state of every arc edge, then the other points in that state
    chosen = {}
    second = []
    for cell in cells:
        chosen[cell.name] = choose(cell, every[cell.name], found[cell.name]["grid"], corner_points)
        required = sorted({number for by_edge in chosen[cell.name].values() for kept in by_edge.values()
                           for number in kept})
        for slew_index, slew in enumerate(slews):
            for load_index, load in enumerate(loads):
                if (slew_index, load_index) in corner_points:
                    continue
                second.append(("grid", cell, (cell, corner, netlists[cell.name], required, (slew_index, load_index),
                                              (slew, load), folder / cell.name / f"point_{slew_index}_{load_index}")))
    print(f"characterise {corner['name']}: {len(second)} runs in the slowest states", flush=True)
    outcomes = pool_map(dispatch, [(kind, task) for kind, _, task in second], workers)
    for (kind, cell, _), outcome in zip(second, outcomes):
        store(found[cell.name], kind, outcome)
    elapsed = clock.monotonic() - started
    print(f"characterise {corner['name']}: {elapsed:.0f} s", flush=True)
    return [assemble(cell, chosen[cell.name], found[cell.name], index) for cell in cells], elapsed


def dispatch(item):
    kind, task = item
    return {"grid": grid_point, "leakage": leakage, "pins": pins}[kind](task)


def store(found, kind, outcome):
    if kind == "grid":
        found["grid"][outcome["point"]] = outcome["events"]
        found["seconds"] += outcome["seconds"]
    else:
        found[kind] = outcome


def choose(cell, every, grid, points):
    """Arc -> {output edge: event indices kept, one for each input edge that gives that output edge}.

    Side states that move the output the same way are near twins and are decided at the
    corner points. States of the other sense take another path through the cell, whose
    delay can overtake anywhere in the grid, so each sense keeps its own slowest state.
    """
    index_of = {event: number for number, event in enumerate(every)}
    result = {}
    for arc, by_edge in logic.arcs(cell).items():
        result[arc] = {}
        for edge, candidates in by_edge.items():
            kept = []
            for input_edge in ("rise", "fall"):
                totals = [(index_of[event], sum(grid[point][index_of[event]]["delay"][arc.output] for point in points))
                          for event in candidates if event.edge == input_edge]
                if totals:
                    kept.append(measure.slowest(totals))
            result[arc][edge] = kept
    return result


def assemble(cell, chosen, found, index):
    """Cell result dict for the Liberty writer."""
    grid = found["grid"]
    candidates_of = logic.arcs(cell)
    outputs = []
    for pin in cell.outputs:
        arcs = []
        for arc in sorted(chosen, key=lambda item: (cell.inputs.index(item.pin), item.kind, item.when)):
            if arc.output != pin:
                continue
            entry = {"pin": arc.pin, "kind": arc.kind, "when": arc.when,
                     "sense": logic.sense(arc, candidates_of[arc]), "delay": {}, "slew": {}, "energy": {}}
            for edge, kept in chosen[arc].items():
                shape = (len(index[0]), len(index[1]))
                delay, slew, energy = np.zeros(shape), np.zeros(shape), np.zeros(shape)
                for slew_index in range(shape[0]):
                    for load_index in range(shape[1]):
                        point = (slew_index, load_index)
                        # take the slower of the kept states, one for each sense
                        pick = measure.slowest([(number, grid[point][number]["delay"][pin]) for number in kept])
                        values = grid[point][pick]
                        delay[point] = values["delay"][pin] * 1e9
                        slew[point] = values["slew"][pin] * 1e9
                        if arc.kind != "three_state_disable":
                            energy[point] = values["energy"][pin] * 1e12
                entry["delay"][edge], entry["slew"][edge] = delay, slew
                if arc.kind != "three_state_disable":
                    entry["energy"][edge] = energy
            arcs.append(entry)
        outputs.append({"name": pin, "function": cell.functions[pin], "three_state": cell.three_state.get(pin),
                        "arcs": arcs, **found["pins"].get(pin, {})})
    inputs = [{"name": pin, **found["pins"][pin]} for pin in cell.inputs]
    leakage = found["leakage"]
    return {"name": cell.name, "area": cell.area, "outputs": outputs, "inputs": inputs, "leakage": leakage,
            "leakage_mean": sum(value for _, value in leakage) / len(leakage), "seconds": found["seconds"]}

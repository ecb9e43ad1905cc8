"""Characterisation runs and the tables they give"""

import os
import shutil
import subprocess
import textwrap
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

# runs of one step from a DC point before its cell fails, and the time before its edge
REST_TRIES = 4
REST_LEAD = 0.1e-9

# Make the first step from a DC point longer than a walk's step on the walk's settle time,
# because the SERF's outputs settle up to a third later from the DC point, though in 95 %
# of its events by a tenth or less.
REST_FIRST = 1.15

# a step must last this many times its own settle time
ACCEPT = 1.5

# upper slew threshold, as a share of VDD; a known wrong level settles at its last crossing
FAR_RISE = 0.8

# width of the lines of a cell's Liberty comment
NOTE_WIDTH = 96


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

def grid_point(task, first=None):
    """Walk the required events at one grid point; return measurements by event index.

    plan may give "settle" (predicted settle time by event index), "lengths" (one for each
    step), "long" (generous steps), "largest" (largest time step in seconds), "options"
    (ngspice options), "static" (supply current by state) or "reuse" (read a deck that
    already ran). With none of the first three a coarse run sets the lengths. first gives
    the step lengths, waveforms, begins and ends of a walk that already ran at this point.
    An event beside a listed level also runs from its DC point (see rested and slower_start).
    """
    cell, corner, netlist, required, (slew_index, load_index), (slew, load), folder, plan = task
    every = logic.events(cell)
    static = plan.get("static") or operating((cell, corner, netlist, Path(folder) / "static"))["static"]
    start, steps = logic.walk(cell, [every[index] for index in required])
    largest = plan.get("largest") or deck.LARGEST
    started = clock.monotonic()
    base = given_lengths(every, steps, slew, load, plan)
    generous = {}
    if base is None:
        base, generous = coarse_lengths(cell, corner, netlist, start, steps, slew, load, Path(folder) / "coarse",
                                        every)
    adapt = not ("lengths" in plan or plan.get("long"))
    last_error = None
    factor_index = 0
    reruns = 0
    while factor_index < len(RETRIES):
        factor = RETRIES[factor_index]
        lengths = [factor * length for length in base]
        try:
            if first is not None and lengths == first[0]:
                waveforms, times, ends = first[1:]
                first = None
            else:
                waveforms, times, ends = walk_once(cell, corner, netlist, start, steps, slew, load, lengths, largest,
                                                   folder, plan.get("options"), reuse=plan.get("reuse", False))
        except CharacteriseError as error:
            if "timestep too small" not in str(error).lower():
                raise
            # Retry once with half the time step, because ngspice can stall at a ramp corner.
            print(f"{folder}: {error}; once more with half the time step", flush=True)
            waveforms, times, ends = walk_once(cell, corner, netlist, start, steps, slew, load, lengths,
                                               largest / 2, folder, plan.get("options"))
        try:
            result, settles, levels = measure_walk(cell, corner, waveforms, steps, times, ends, slew, load, every,
                                                   static)
            # Keep the wrong levels of generous steps only, because a step into a wrong level
            # may end as soon as the other outputs settle.
            levels = levels if plan.get("long") else generous
        except measure.MeasureError as error:
            if "not settled" not in str(error):
                raise CharacteriseError(f"{folder}: {error}") from error
            last_error = error
            factor_index += 1
            continue

        # Run once more on the settle times just measured if a step ended too soon after settling,
        # because the band check alone passes a step that is still creeping.
        short = [number for number, (length, settle) in enumerate(zip(lengths, settles))
                 if length < ACCEPT * settle]
        if adapt and short and reruns == 0:
            print(f"{folder}: {len(short)} steps ended within {ACCEPT:g} times their settle time; "
                  "once more on the measured times", flush=True)
            base = [max(length, deck.settle_length(settle, slew)) for length, settle in zip(base, settles)]
            reruns += 1
            continue
        if adapt and short:
            raise CharacteriseError(f"{folder}: steps {short[:5]} still end within {ACCEPT:g} times their settle time")
        by_event = {}
        for (event, _), settle in zip(steps, settles):
            if event in every:
                number = every.index(event)
                by_event[number] = max(by_event.get(number, 0.0), settle)

        # edges beside a listed level: the later of the walk's start and the DC point
        beside = [number for number in required if logic.from_rest(cell, every[number])]
        points = len(waveforms["time"])
        if beside:
            figures, extra = rested(cell, corner, netlist, beside, slew, load, Path(folder) / "rested", plan, static,
                                    by_event)
            for number in beside:
                result[number] = slower_start(result[number], figures[number])
            points += extra
        return {"point": (slew_index, load_index), "events": result, "settle": by_event, "lengths": lengths,
                "seconds": clock.monotonic() - started, "points": points, "factor": factor,
                "reruns": reruns + factor_index, "levels": levels}
    raise CharacteriseError(f"{folder}: outputs did not settle with steps {RETRIES[-1]} times longer: {last_error}")


def rested(cell, corner, netlist, numbers, slew, load, folder, plan, static, settles):
    """Figures of the events given by number, each from the DC operating point of its start state.

    Each event is one step after a short lead, all of them as transients of one ngspice process.
    The first step is REST_FIRST times as long as a walk's step on the event's settle time in
    the walk (settles, by event number). Its figures are read over the length that a walk's
    step would take from the settle time of this run, and an event whose step is shorter than
    that runs again on that length, or twice as long where it did not settle at all. Returns
    the figures by event number and the time points taken.
    """
    every = logic.events(cell)
    largest = plan.get("largest") or deck.LARGEST
    figures, points = {}, 0
    lengths = {number: REST_FIRST * deck.settle_length(settles[number], slew) for number in numbers}
    for attempt in range(REST_TRIES):
        if not lengths:
            break
        place = Path(folder) / f"try_{attempt}"

        def decks(step):
            return [(number, *deck.transient(cell, corner, netlist, every[number].before, [(every[number], True)],
                                             slew, load, [length], step, options=plan.get("options"),
                                             lead=REST_LEAD))
                    for number, length in lengths.items()]

        runs = decks(largest)
        try:
            spice(place, deck.batch([text for _, text, *_ in runs]))
        except CharacteriseError as error:
            if "timestep too small" not in str(error).lower():
                raise
            # Run once more with half the time step, as a walk does.
            print(f"{place}: {error}; once more with half the time step", flush=True)
            runs = decks(largest / 2)
            spice(place, deck.batch([text for _, text, *_ in runs]))

        longer = {}
        for position, (number, _, times, ends, stop) in enumerate(runs):
            waveforms = raw.read(place / f"run_{position}.raw")
            reached(waveforms, stop, place)
            points += len(waveforms["time"])
            event = every[number]

            # Read the figures over the step that a walk would give this edge, because the
            # energy of a step into a creeping listed level grows with the step's length.
            settle = settle_times(cell, corner, waveforms, [(event, True)], times, ends)[0]
            end = times[0] + deck.settle_length(settle, slew)
            if end > ends[0] * (1 + 1e-12):
                longer[number] = max(deck.settle_length(settle, slew), 2 * lengths[number])
                continue
            try:
                result, _, _ = measure_walk(cell, corner, waveforms, [(event, True)], times, [end], slew, load, every,
                                            static)
            except measure.MeasureError as error:
                raise CharacteriseError(f"{place}: event {number}: {error}") from error
            figures[number] = result[number]
        if longer:
            print(f"{place}: {len(longer)} steps from a DC point were too short; once more on longer steps", flush=True)
        lengths = longer
    if lengths:
        raise CharacteriseError(f"{folder}: events {sorted(lengths)[:5]} did not settle from the DC point of their "
                                f"start state in {REST_TRIES} runs")
    return figures, points


def slower_start(walked, rested):
    """Figures of one event from the walk and from the DC point of its start state.

    Each output takes the delay, slew and energy of the start that gives it the later edge.
    An output that either start leaves without a full edge is missed, with the reason of each
    start that misses it, and with no start named where both give the same reason.
    """
    result = {"delay": {}, "slew": {}, "energy": {}, "missed": {}}
    for pin in set(walked["missed"]) | set(rested["missed"]):
        reasons = [(walked["missed"].get(pin), "in the walk"), (rested["missed"].get(pin), "from the DC point")]
        if reasons[0][0] == reasons[1][0]:
            result["missed"][pin] = reasons[0][0]
        else:
            result["missed"][pin] = "; ".join(f"{why} ({start})" for why, start in reasons if why)
    for pin in walked["delay"]:
        if pin in result["missed"]:
            continue
        if pin not in rested["delay"]:
            raise CharacteriseError(f"{pin} has a delay in the walk but neither a delay nor a reason from the DC point")
        later = rested if rested["delay"][pin] > walked["delay"][pin] else walked
        for key in ("delay", "slew", "energy"):
            if pin in later[key]:
                result[key][pin] = later[key][pin]
    return result


def given_lengths(every, steps, slew, load, plan):
    """Step lengths that the plan sets, or None where a coarse run has to find them."""
    if "lengths" in plan:
        return list(plan["lengths"])
    if plan.get("long"):
        return [deck.long_length(slew, load)] * len(steps)
    if "settle" in plan:
        return predicted_lengths(every, steps, plan["settle"], slew)
    return None


def grid_row(tasks):
    """Walk several grid points of one cell in one ngspice process, one transient after another.

    Loading the kit's models takes about a quarter of a second a process, longer than the whole
    walk of the kit inverter. Each point then goes on as grid_point does, and a point that
    needs another run gets a process of its own. Every task's plan must set its lengths.
    """
    started = clock.monotonic()
    cell, corner, netlist = tasks[0][:3]
    every = logic.events(cell)
    runs = []
    for task in tasks:
        _, _, _, required, _, (slew, load), _, plan = task
        start, steps = logic.walk(cell, [every[index] for index in required])
        lengths = given_lengths(every, steps, slew, load, plan)
        if lengths is None:
            raise CharacteriseError(f"{task[6]}: a point in a row needs its lengths from its plan")
        text, times, ends, stop = deck.transient(cell, corner, netlist, start, steps, slew, load, lengths,
                                                 plan.get("largest") or deck.LARGEST, options=plan.get("options"))
        runs.append((text, lengths, times, ends, stop))
    folder = Path(tasks[0][6]).parent / f"row_{tasks[0][4][0]}_{tasks[0][4][1]}"
    try:
        spice(folder, deck.batch([text for text, *_ in runs]))
        firsts = []
        for number, (_, lengths, times, ends, stop) in enumerate(runs):
            waveforms = raw.read(folder / f"run_{number}.raw")
            reached(waveforms, stop, folder)
            firsts.append((lengths, waveforms, times, ends))
    except CharacteriseError as error:
        # a stalled step or a short run: each point on its own, with its own retries
        print(f"{folder}: {error}; each point on its own", flush=True)
        firsts = [None] * len(tasks)
    shared = clock.monotonic() - started
    outcomes = [grid_point(task, first) for task, first in zip(tasks, firsts)]
    # share the process's time among its points by their time points
    total = sum(outcome["points"] for outcome in outcomes)
    for outcome in outcomes:
        outcome["seconds"] += shared * outcome["points"] / total
    return outcomes


def walk_once(cell, corner, netlist, start, steps, slew, load, lengths, largest, folder, options=None, reuse=False):
    text, times, ends, stop = deck.transient(cell, corner, netlist, start, steps, slew, load, lengths, largest,
                                             options=options)
    if not (reuse and same_run(folder, text)):
        spice(folder, text)
    waveforms = raw.read(Path(folder) / "run.raw")
    reached(waveforms, stop, folder)
    return waveforms, times, ends


def same_run(folder, text):
    """True where a study already ran this very deck to its end in folder."""
    folder = Path(folder)
    try:
        done = (folder / "run.cir").read_text() == text and "stop time" in (folder / "run.log").read_text()
    except OSError:
        return False
    if done:
        print(f"{folder}: the same deck ran here before, its waveforms are read again", flush=True)
    return done and (folder / "run.raw").is_file()


def coarse_lengths(cell, corner, netlist, start, steps, slew, load, folder, every):
    """Step lengths from the settle times of a coarse run with generous steps."""
    lengths = [deck.long_length(slew, load)] * len(steps)
    largest = deck.expected_edge(slew, load)
    try:
        waveforms, times, ends = walk_once(cell, corner, netlist, start, steps, slew, load, lengths, largest, folder,
                                           deck.COARSE_OPTIONS)
    except CharacteriseError as error:
        if "timestep too small" not in str(error).lower():
            raise
        print(f"{folder}: {error}; once more with a tenth of the time step", flush=True)
        waveforms, times, ends = walk_once(cell, corner, netlist, start, steps, slew, load, lengths, largest / 10,
                                           folder, deck.COARSE_OPTIONS)
    settles = settle_times(cell, corner, waveforms, steps, times, ends)
    return [deck.settle_length(settle, slew) for settle in settles], wrong_levels(cell, corner, waveforms, steps, ends)


def wrong_levels(cell, corner, waveforms, steps, ends):
    """Step-end level of each output in a state of known wrong level, as shares of VDD by (output, state)."""
    levels = {}
    for (event, _), end in zip(steps, ends):
        for pin in cell.wrong:
            if cell.is_wrong(pin, event.after):
                value = measure.level_at(waveforms["time"], waveforms[f"v({pin.lower()})"], end)
                levels.setdefault((pin, event.after), []).append(value / corner["vdd"])
    return levels


def predicted_lengths(every, steps, settle, slew):
    """Step lengths from predicted settle times; an event without one takes the longest."""
    longest = max(settle.values()) if settle else 0.0
    lengths = []
    for event, _ in steps:
        if event in every:
            lengths.append(deck.settle_length(settle.get(every.index(event), longest), slew))
        else:
            # a step that moves no output
            lengths.append(deck.settle_length(0.0, slew))
    return lengths


def settle_times(cell, corner, waveforms, steps, times, ends):
    """Time from each step's begin until every driven output and turn-off node stays within the band.

    An output that the cell lists as of wrong level in the step's state has no band to enter,
    so it counts until its last crossing of the far slew threshold, or not at all.
    """
    vdd = corner["vdd"]
    time = waveforms["time"]
    result = []
    for (event, _), begin, end in zip(steps, times, ends):
        settle = 0.0
        for pin in cell.outputs:
            level = cell.output(event.after, pin)
            value = waveforms[f"v({pin.lower()})"]
            if level == "z":
                continue
            if cell.is_wrong(pin, event.after):
                far, direction = (FAR_RISE, "rise") if level else (1 - FAR_RISE, "fall")
                settle = max(settle, measure.last_crossing(time, value, begin, end, far * vdd, direction))
            else:
                settle = max(settle, measure.settle_time(time, value, begin, end, level, vdd))
        for change in event.changes:
            if change.kind == "three_state_disable":
                node = waveforms[f"v(xdut.{cell.disable_nodes[event.pin].lower()})"]
                level = 1 if measure.level_at(time, node, end) > vdd / 2 else 0
                settle = max(settle, measure.settle_time(time, node, begin, end, level, vdd))
        result.append(settle)
    return result


def measure_walk(cell, corner, waveforms, steps, times, ends, slew, load, every, static):
    """Figures of each measured event, the settle time of each step, and the step-end level of each
    output in a state of known wrong level, as a share of VDD, by (output, state)."""
    vdd = corner["vdd"]
    time = waveforms["time"]
    ramp = slew * 1e-9 / deck.SLEW_SHARE
    integral = waveforms["v(qdd)"]
    index_of = {event: number for number, event in enumerate(every)}
    result = {}
    for (event, measured), begin, end in zip(steps, times, ends):

        # check every driven output at the end of the step, but for a known wrong level
        for pin in cell.outputs:
            level = cell.output(event.after, pin)
            if level != "z" and not cell.is_wrong(pin, event.after):
                measure.settled(time, waveforms[f"v({pin.lower()})"], end, level, vdd, pin)
        if not measured:
            continue

        # held level of an output that is enabled
        for change in event.changes:
            if change.kind == "three_state_enable":
                other = 0 if change.edge == "rise" else 1
                measure.held(time, waveforms[f"v({change.output.lower()})"], begin, other, vdd, change.output)

        middle = begin + ramp / 2
        supply_charge = deck.CHARGE_FARAD * (measure.level_at(time, integral, end)
                                             - measure.level_at(time, integral, begin))
        delays, slews, missed = {}, {}, {}
        for change in event.changes:
            if change.kind == "three_state_disable":
                # take the turn-off time from the node that the cell description names
                node = waveforms[f"v(xdut.{cell.disable_nodes[event.pin].lower()})"]
                crossing, transition = measure.turn_off(time, node, begin, end, vdd)
            elif cell.is_wrong(change.output, event.before):
                # Leave out an edge that starts at a known wrong level, because that level hangs on
                # how long the walk stayed in the state before.
                missed[change.output] = f"starts at the wrong level of {cell.state_text(event.before)}"
                continue
            else:
                try:
                    crossing, transition = measure.edge(time, waveforms[f"v({change.output.lower()})"], begin, end,
                                                        change.edge, vdd)
                except measure.MeasureError as error:
                    if not cell.is_wrong(change.output, event.after):
                        raise
                    short = "never crosses 50 %" if isinstance(error, measure.NoCrossing) else \
                        "crosses 50 % but not both 20 % and 80 %"
                    missed[change.output] = f"{short} into the wrong level of {cell.state_text(event.after)}"
                    continue
            delays[change.output] = crossing - middle
            slews[change.output] = transition

        # Take off the charge that the loads took, rise or the tail of the last step, so a step
        # that ends soon after settling leaves no load charge in its figure or the next one's.
        rising = {change.output for change in event.changes
                  if change.kind != "three_state_disable" and change.edge == "rise"}
        taken, wrong = [], []
        for pin in cell.outputs:
            if cell.output(event.after, pin) == "z":
                continue
            value = waveforms[f"v({pin.lower()})"]
            if pin in rising:
                charge = load * 1e-12 * (measure.level_at(time, value, end) - measure.level_at(time, value, begin))
            elif cell.output(event.before, pin) != "z":
                charge = load * 1e-12 * measure.rise_before(time, value, begin, middle)
            else:
                continue
            if cell.is_wrong(pin, event.before) or cell.is_wrong(pin, event.after):
                wrong.append(charge)
            else:
                taken.append(charge)

        # Credit the charge that entered through each input to the loads at a known wrong level,
        # because the SERF's CO fills from A and CI through pass devices, while its S in 001 and
        # 111 fills partly from VDD through P. An input that takes charge out of the cell gives none.
        if wrong:
            entered = sum(max(measure.charge(time, waveforms[f"i(vprobe_{pin.lower()})"], begin, end), 0.0)
                          for pin in cell.inputs)
            taken.append(measure.supplied(wrong, entered))
        energy = measure.internal_energy(supply_charge, static[event.after], end - begin, vdd, taken)
        driven = [change.output for change in event.changes
                  if change.kind != "three_state_disable" and change.output in delays]
        result[index_of[event]] = {
            "delay": delays,
            "slew": slews,
            "energy": {pin: energy / len(driven) for pin in driven} if driven else {},
            "missed": missed,
        }
    return (result, settle_times(cell, corner, waveforms, steps, times, ends),
            wrong_levels(cell, corner, waveforms, steps, ends))


# leakage and pin charge

def operating(task):
    """Leakage power of every legal state, and the supply current of each, from one operating point."""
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
    result, static = [], {}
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
        static[vector] = currents[names[0]]
    return {"leakage": result, "static": static}


def leakage(task):
    """Power from every source of each copy, in pW, so that current through a pass gate counts."""
    return operating(task)["leakage"]


def pins(task):
    """Charge over swing of every input in a state where it drives an arc, and of each floating output."""
    cell, corner, netlist, (slew, load), folder, plan = task
    vdd = corner["vdd"]
    length = deck.long_length(slew, load)
    largest = plan.get("largest") or deck.LARGEST
    bases = {}
    for pin in cell.inputs:
        rising = [event.before for event in logic.events(cell) if event.pin == pin and event.edge == "rise"]
        bases[pin] = rising[0] if rising else tuple(0 if name == pin else level
                                                    for name, level in zip(cell.inputs, cell.states()[0]))
    text, windows, stop = deck.pin_charge(cell, corner, netlist, bases, slew, load, length, largest,
                                          plan.get("options"))
    result = charges(folder / "inputs", text, windows, stop, vdd)

    # three-state outputs, driven from outside while no input enables them
    base = cell.states()[0]
    floating = [pin for pin in cell.three_state if cell.output(base, pin) == "z"]
    if floating:
        text, windows, stop = deck.output_charge(cell, corner, netlist, base, floating, slew, load, length, largest,
                                                 plan.get("options"))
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


def pool_try(function, tasks, workers):
    """Each task's (outcome, None) or (None, error), so that one task's failure stops no other."""
    if workers == 1:
        result = []
        for task in tasks:
            try:
                result.append((function(task), None))
            except Exception as error:
                result.append((None, error))
        return result
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(function, task) for task in tasks]
        result = []
        for future in futures:
            try:
                result.append((future.result(), None))
            except Exception as error:
                result.append((None, error))
        return result


def described(error):
    return f"{type(error).__name__}: {str(error).strip() or 'no message'}"


def characterise(cells, corner, netlists, folder, workers=None, index=(deck.SLEWS, deck.LOADS), plan=None):
    """Run every point of every cell at one corner.

    Returns the cell result dicts for the writer, the seconds taken and the error of each cell
    that failed, by name. A cell that fails drops out alone, and the others go on.
    """
    workers = workers or len(os.sched_getaffinity(0))
    plan = plan or {}
    slews, loads = index
    corner_points = corners(index)
    folder = Path(folder)
    every = {cell.name: logic.events(cell) for cell in cells}
    walked = {cell.name: logic.side_states(cell) for cell in cells}
    started = clock.monotonic()
    failed = {}

    def fail(cell, error):
        if cell.name not in failed:
            failed[cell.name] = described(error)
            print(f"characterise {corner['name']}: {cell.name} failed: {failed[cell.name]}", flush=True)

    def alive():
        return [cell for cell in cells if cell.name not in failed]

    # operating point of every state, for the leakage and the static current of each step
    found, static = {}, {}
    tasks = [(cell, corner, netlists[cell.name], folder / cell.name / "leakage") for cell in cells]
    for cell, (outcome, error) in zip(cells, pool_try(operating, tasks, workers)):
        if error is not None:
            fail(cell, error)
            continue
        found[cell.name] = {"grid": {}, "settle": {}, "seconds": 0.0, "points": 0, "reruns": 0,
                            "leakage": outcome["leakage"], "levels": {}}
        static[cell.name] = outcome["static"]

    # corner points in every side state that can move an arc, leakage, pin charge
    first = []
    for cell in alive():
        required = [every[cell.name].index(event) for event in walked[cell.name]]
        for slew_index, load_index in corner_points:
            first.append(("grid", cell, (cell, corner, netlists[cell.name], required, (slew_index, load_index),
                                         (slews[slew_index], loads[load_index]),
                                         folder / cell.name / f"point_{slew_index}_{load_index}",
                                         {**plan, "static": static[cell.name]})))
        first.append(("pins", cell, (cell, corner, netlists[cell.name], (slews[0], loads[0]),
                                     folder / cell.name / "pins", plan)))
    print(f"characterise {corner['name']}: {len(first)} runs on {workers} workers, corner points first", flush=True)
    outcomes = pool_try(dispatch, [(kind, task) for kind, _, task in first], workers)
    for (kind, cell, _), (outcome, error) in zip(first, outcomes):
        if error is not None:
            fail(cell, error)
        elif cell.name not in failed:
            store(found[cell.name], kind, outcome)

    # pick the slowest state of every arc edge, then the other points in that state
    chosen, eligible = {}, {}
    second = []
    for cell in alive():
        try:
            eligible[cell.name] = sides(cell, every[cell.name], found[cell.name]["grid"], corner_points)
            chosen[cell.name] = choose(cell, every[cell.name], found[cell.name]["grid"], corner_points,
                                       eligible[cell.name])
        except Exception as error:
            fail(cell, error)
            continue
        required = sorted({number for by_edge in chosen[cell.name].values() for kept in by_edge.values()
                           for number in kept})
        if not required:
            continue
        for slew_index, slew in enumerate(slews):
            for load_index, load in enumerate(loads):
                if (slew_index, load_index) in corner_points:
                    continue
                settle = interpolate(found[cell.name]["settle"], corner_points, index, (slew_index, load_index))
                second.append(("grid", cell, (cell, corner, netlists[cell.name], required, (slew_index, load_index),
                                              (slew, load), folder / cell.name / f"point_{slew_index}_{load_index}",
                                              {**plan, "settle": settle, "static": static[cell.name]})))
    # each slew row of a cell in one process, unless the plan reads earlier runs again
    if not plan.get("reuse"):
        rows = {}
        for _, cell, task in second:
            rows.setdefault((cell.name, task[4][0]), (cell, []))[1].append(task)
        # longest walks first, so that the workers end together
        second = sorted([("row", cell, tasks) for cell, tasks in rows.values()],
                        key=lambda item: -len(item[2]) * len(item[2][0][3]))
    print(f"characterise {corner['name']}: {sum(len(task) if kind == 'row' else 1 for kind, _, task in second)} "
          f"points in the slowest states, {len(second)} runs", flush=True)
    outcomes = pool_try(dispatch, [(kind, task) for kind, _, task in second], workers)
    for (kind, cell, _), (outcome, error) in zip(second, outcomes):
        if error is not None:
            fail(cell, error)
            continue
        if cell.name in failed:
            continue
        for each in (outcome if kind == "row" else [outcome]):
            store(found[cell.name], "grid", each)

    # check the listed wrong levels, then the tables
    results = []
    for cell in alive():
        try:
            ranges = check_levels(cell, found[cell.name]["levels"])
            result = assemble(cell, chosen[cell.name], found[cell.name], index, eligible[cell.name])
            result["comment"] = notes(cell, eligible[cell.name], ranges, corner["name"])
            result["levels"] = {f"{pin} {''.join(map(str, vector))}": [round(low, 4), round(high, 4)]
                                for (pin, vector), (low, high) in sorted(ranges.items())}
        except Exception as error:
            fail(cell, error)
            continue
        results.append(result)
    elapsed = clock.monotonic() - started
    print(f"characterise {corner['name']}: {elapsed:.0f} s", flush=True)
    return results, elapsed, failed


def interpolate(settles, points, index, point):
    """Settle time of each event at a grid point, bilinear in slew and load between the corner points."""
    slews, loads = index
    (low_slew, low_load), _, _, (high_slew, high_load) = points
    across = (slews[point[0]] - slews[low_slew]) / (slews[high_slew] - slews[low_slew])
    up = (loads[point[1]] - loads[low_load]) / (loads[high_load] - loads[low_load])
    weights = {(low_slew, low_load): (1 - across) * (1 - up), (low_slew, high_load): (1 - across) * up,
               (high_slew, low_load): across * (1 - up), (high_slew, high_load): across * up}
    shared = set.intersection(*(set(settles[corner]) for corner in weights))
    return {number: sum(weight * settles[corner][number] for corner, weight in weights.items())
            for number in sorted(shared)}


def dispatch(item):
    kind, task = item
    return {"grid": grid_point, "row": grid_row, "leakage": leakage, "operating": operating, "pins": pins}[kind](task)


def store(found, kind, outcome):
    if kind == "grid":
        found["grid"][outcome["point"]] = outcome["events"]
        found["settle"][outcome["point"]] = outcome["settle"]
        found["seconds"] += outcome["seconds"]
        found["points"] += outcome["points"]
        found["reruns"] += outcome["reruns"]
        for key, shares in outcome.get("levels", {}).items():
            found["levels"].setdefault(key, []).extend(shares)
    else:
        found[kind] = outcome


# states of known wrong level

def check_levels(cell, levels):
    """Lowest and highest step-end level, as a share of VDD, of each listed output and state.

    Raises where no step entered a listed state, or where every step into it ended within
    the settle band of the rail, because then the listing is stale.
    """
    ranges = {}
    for pin, states in cell.wrong.items():
        for vector in states:
            shares = levels.get((pin, vector))
            if not shares:
                raise CharacteriseError(f"{cell.name}: no step entered {cell.state_text(vector)}, so the wrong "
                                        f"level of {pin} there is not checked")
            rail = cell.output(vector, pin)
            farthest = max(shares, key=lambda share: abs(share - rail))
            if abs(farthest - rail) <= measure.SETTLED:
                raise CharacteriseError(f"{cell.name}: {pin} ended within {measure.SETTLED:.0%} of its rail in "
                                        f"every step into {cell.state_text(vector)} (at worst {farthest:.1%} of "
                                        "VDD), so its wrong level is no longer true: drop it from the functions file")
            ranges[(pin, vector)] = (min(shares), max(shares))
    return ranges


def sides(cell, every, grid, points):
    """Arc -> (side states kept, every side state walked, {side state left out: why}).

    A side state is kept where every event of the arc in it gives a full edge at each corner
    point. An edge that does not cross raises while it is measured, unless it moves into or
    out of a state of known wrong level, so only those states leave a side state out.
    """
    index_of = {event: number for number, event in enumerate(every)}
    walked = set(logic.side_states(cell))
    result = {}
    for arc, by_edge in logic.arcs(cell).items():
        every_side, why = set(), {}
        for edge, candidates in by_edge.items():
            for event in candidates:
                if event not in walked:
                    continue
                side = logic.side_of(cell, arc.pin, event.before)
                every_side.add(side)
                misses = [grid[point][index_of[event]].get("missed", {}).get(arc.output, "gives no edge")
                          for point in points if arc.output not in grid[point][index_of[event]]["delay"]]
                if not misses:
                    continue
                text = f"{arc.output} {edge} on {arc.pin} {event.edge} " + "; ".join(sorted(set(misses)))
                if len(misses) < len(points):
                    text += f" (at {len(misses)} of {len(points)} corner points)"
                why.setdefault(side, []).append(text)
        if why and arc.kind != "combinational":
            raise CharacteriseError(f"{cell.name}: {arc.kind} arc {arc.pin} to {arc.output} gives no edge in "
                                    f"{len(why)} side states")
        result[arc] = (every_side - set(why), every_side, why)
    return result


def notes(cell, eligible, ranges, corner_name):
    """Comment of a cell: its note at this corner, then, with states of known wrong level, the states,
    their levels and the arcs left out."""
    lines = []

    def add(text, indent=""):
        lines.extend(textwrap.wrap(text, NOTE_WIDTH, initial_indent=indent,
                                   subsequent_indent=indent + "  " if indent else ""))

    note = cell.notes.get(corner_name)
    if note:
        add(note)
    if not cell.wrong:
        return "\n".join(lines)

    add(f"States of known wrong level (cells/functions.toml), with the levels at {corner_name} at the end of "
        "the generous steps (the ramp, 0.6 ns and 100 kOhm times the load) at the corner points of the index:")
    for (pin, vector), (low, high) in sorted(ranges.items()):
        add(f"{pin} at {cell.state_text(vector)}: {low * 100:.1f} to {high * 100:.1f} % of VDD. "
            f"{cell.wrong[pin][vector]}", "  ")
    partial, whole = [], []
    order = sorted(eligible.items(), key=lambda item: (item[0].output, cell.inputs.index(item[0].pin)))
    for arc, (kept, every_side, why) in order:
        if not why:
            continue
        reasons = "; ".join(text for side in sorted(why) for text in why[side])
        if kept:
            partial.append(f"{arc.pin} to {arc.output} when {logic.cover(set(why), every_side)}, so the arc "
                           f"states when {logic.cover(kept, every_side)}: {reasons}.")
        else:
            whole.append(f"{arc.pin} to {arc.output}: {reasons}.")
    add("Arcs left out in some side states, because an edge there starts at a wrong level or gives no full "
        "20 to 80 % edge:" if partial else "No arc is left out in some side states only.")
    for text in partial:
        add(text, "  ")
    add("Arcs left out whole:" if whole else "No arc is left out whole.")
    for text in whole:
        add(text, "  ")

    # edges of the kept side states also measured from the DC point
    walked = set(logic.side_states(cell))
    rested_edges = []
    for arc, (kept, _, _) in order:
        texts = [f"{arc.output} {edge} on {arc.pin} {event.edge} from {''.join(map(str, event.before))}"
                 for edge, events_ in sorted(logic.arcs(cell)[arc].items()) for event in events_
                 if event in walked and logic.side_of(cell, arc.pin, event.before) in kept
                 and logic.from_rest(cell, event)]
        if texts:
            rested_edges.append(f"{arc.pin} to {arc.output}: {'; '.join(texts)}.")
    if rested_edges:
        add(f"Edges that start where another output sits at its listed level, because that level creeps for "
            f"microseconds: each is measured in the walk and from the DC operating point of its start state "
            f"({' '.join(cell.inputs)}), and the later edge is kept:")
        for text in rested_edges:
            add(text, "  ")
    return "\n".join(lines)


def choose(cell, every, grid, points, eligible=None):
    """Arc -> {output edge: event indices kept, one for each input edge that gives that output edge}.

    Side states that move the output the same way are near twins and are decided at the
    corner points. States of the other sense take another path through the cell, whose
    delay can overtake anywhere in the grid, so each sense keeps its own slowest state.
    Only side states that eligible keeps (see sides) are candidates, and an arc with none
    is left out.
    """
    eligible = eligible or sides(cell, every, grid, points)
    index_of = {event: number for number, event in enumerate(every)}
    walked = set(logic.side_states(cell))
    result = {}
    for arc, by_edge in logic.arcs(cell).items():
        kept_sides = eligible[arc][0]
        picked = {}
        for edge, candidates in by_edge.items():
            kept = []
            for input_edge in ("rise", "fall"):
                totals = [(index_of[event], sum(grid[point][index_of[event]]["delay"][arc.output] for point in points))
                          for event in candidates if event.edge == input_edge and event in walked
                          and logic.side_of(cell, arc.pin, event.before) in kept_sides]
                if totals:
                    kept.append(measure.slowest(totals))
            if kept:
                picked[edge] = kept
        if picked:
            result[arc] = picked
    return result


def assemble(cell, chosen, found, index, eligible=None):
    """Cell result dict for the Liberty writer."""
    grid = found["grid"]
    candidates_of = logic.arcs(cell)
    outputs = []
    for pin in cell.outputs:
        arcs = []
        for arc in sorted(chosen, key=lambda item: (cell.inputs.index(item.pin), item.kind, item.when)):
            if arc.output != pin:
                continue
            when, members = arc.when, candidates_of[arc]
            if eligible and eligible[arc][0] != eligible[arc][1]:
                kept_sides, every_side, _ = eligible[arc]
                when = logic.cover(kept_sides, every_side)
                members = {edge: [event for event in events_ if logic.side_of(cell, arc.pin, event.before)
                                  in kept_sides] for edge, events_ in members.items()}
                members = {edge: events_ for edge, events_ in members.items() if events_}
            entry = {"pin": arc.pin, "kind": arc.kind, "when": when,
                     "sense": logic.sense(arc, members), "delay": {}, "slew": {}, "energy": {}}
            for edge, kept in chosen[arc].items():
                shape = (len(index[0]), len(index[1]))
                delay, slew, energy = np.zeros(shape), np.zeros(shape), np.zeros(shape)
                picks = {}
                for slew_index in range(shape[0]):
                    for load_index in range(shape[1]):
                        point = (slew_index, load_index)
                        for number in kept:
                            if pin not in grid[point][number]["delay"]:
                                missed = grid[point][number].get("missed", {}).get(pin, "no edge")
                                raise CharacteriseError(f"{cell.name}: kept event {number} of {arc.pin} to {pin} "
                                                        f"gives no edge at point {point}: {missed}")
                        # take the slower of the kept states, one for each sense
                        picks[point] = measure.slowest([(number, grid[point][number]["delay"][pin])
                                                        for number in kept])
                        values = grid[point][picks[point]]
                        delay[point] = values["delay"][pin] * 1e9
                        slew[point] = values["slew"][pin] * 1e9

                # Take the energy from one state, the slower at most points, because two senses of a
                # non-unate arc can swap near a tie and their energies differ by three times.
                if arc.kind != "three_state_disable":
                    counts = [list(picks.values()).count(number) for number in kept]
                    steady = kept[counts.index(max(counts))]
                    for point in picks:
                        energy[point] = grid[point][steady]["energy"][pin] * 1e12
                entry["delay"][edge], entry["slew"][edge] = delay, slew
                if arc.kind != "three_state_disable":
                    entry["energy"][edge] = energy
            arcs.append(entry)
        outputs.append({"name": pin, "function": cell.functions[pin], "three_state": cell.three_state.get(pin),
                        "arcs": arcs, **found["pins"].get(pin, {})})
    inputs = [{"name": pin, **found["pins"][pin]} for pin in cell.inputs]
    leakage = found["leakage"]
    return {"name": cell.name, "area": cell.area, "outputs": outputs, "inputs": inputs, "leakage": leakage,
            "leakage_mean": sum(value for _, value in leakage) / len(leakage), "seconds": found["seconds"],
            "points": found["points"], "reruns": found["reruns"]}

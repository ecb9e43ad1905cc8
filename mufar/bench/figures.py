"""Bench figures from waveforms and operating points"""

import math

import numpy as np

from . import deck
from .walk import changed

# carry figure when an expected CI to CO edge never crosses
MISSED = 1e6

# a step end this far from its DC level counts as unsettled, share of VDD
UNSETTLED = 0.01

# settling power is the mean over this last part of each step
SETTLE_WINDOW = 100e-12


class FigureError(Exception):
    pass


def vector(waveforms, name):
    if name not in waveforms:
        raise FigureError(f"the run saved no {name}")
    return waveforms[name]


def crossing(time, value, level, rising, start, stop):
    """Last time in [start, stop] where value crosses level in the given sense, or None."""
    keep = (time >= start) & (time <= stop)
    t, v = time[keep], value[keep]
    if len(t) < 2:
        raise FigureError(f"no time points between {start:.6g} and {stop:.6g} s")
    above = v >= level
    found = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    if len(found) == 0:
        return None
    i = found[-1]
    return float(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))


def energy(time, power, starts, stop):
    """Integral of power over each step, J."""
    cumulative = np.concatenate(([0.0], np.cumsum(np.diff(time) * (power[1:] + power[:-1]) / 2)))
    edges = np.interp([*starts, stop], time, cumulative)
    return np.diff(edges)


def transient(kind, waveforms, starts, stop, vdd):
    """Levels at step ends, delays, energy and settling power of one walk."""
    time = vector(waveforms, "time")
    if time[-1] < stop * (1 - 1e-9):
        raise FigureError(f"the transient stopped at {time[-1]:.6g} s of {stop:.6g} s")
    own = -vector(waveforms, "i(vdut)") * vdd
    drivers = -(vector(waveforms, "i(vdrv)") - vector(waveforms, "i(vtwin)")) * vdd
    ends = [*starts[1:], stop]
    levels, delays, uncrossed = [], {}, 0

    # A floating output keeps the level it was last driven to.
    held = {output: level for output, level in kind.expect(kind.walk[0]).items()}

    for number, (start, end) in enumerate(zip(starts, ends)):
        before, after = kind.walk[number], kind.walk[number + 1]
        moved = changed(kind, before, after)
        new = kind.expect(after)
        for output in kind.outputs:
            level = float(np.interp(end, time, vector(waveforms, f"v({deck.node(output)})")))
            old = held[output]
            if new[output] is None:
                continue
            held[output] = new[output]
            levels.append((number, after, output, new[output], level))

            # expected edges: a missed one counts, a single-input one gives an arc delay
            if old is None or old == new[output]:
                continue
            rising = new[output] == 1
            out_time = crossing(time, vector(waveforms, f"v({deck.node(output)})"), vdd / 2, rising, start, end)
            if out_time is None:
                uncrossed += 1
            if len(moved) != 1:
                continue
            pin = moved[0]
            in_rising = after[kind.inputs.index(pin)] == 1
            in_time = crossing(time, vector(waveforms, f"v({deck.node(pin)})"), vdd / 2, in_rising, start, end)
            if in_time is None:
                raise FigureError(f"input {pin} never crossed 50 % in the step at {start:.6g} s")
            key = (pin, output, "rise" if rising else "fall")
            delay = MISSED if out_time is None else (out_time - in_time) * 1e12
            delays[key] = max(delays[key], delay) if key in delays else delay

    own_energy = energy(time, own, starts, stop)
    driver_energy = energy(time, drivers, starts, stop)
    settle = [float(energy(time, own, [end - SETTLE_WINDOW], end)[0]) / SETTLE_WINDOW for end in ends]
    return {
        "levels": levels,
        "delays": delays,
        "uncrossed": uncrossed,
        "energy_fj": float(np.sum(own_energy + driver_energy)) / len(starts) * 1e15,
        "settle": settle,
    }


def operating(kind, points, vdd):
    """DC levels and static power of every input state."""
    if len(points) != len(kind.states):
        raise FigureError(f"{len(points)} operating points for {len(kind.states)} states")
    levels, power = {}, []
    for state, point in zip(kind.states, points):
        for output, expected in kind.expect(state).items():
            if expected is not None:
                levels[(state, output)] = (expected, float(vector(point, f"v({deck.node(output)})")[0]))
        own = -float(vector(point, "i(vdut)")[0]) * vdd
        drivers = -(float(vector(point, "i(vdrv)")[0]) - float(vector(point, "i(vtwin)")[0])) * vdd
        power.append(own + drivers)
    return levels, power


def swing(kind, step_levels, dc_levels, vdd):
    """Lowest high and highest low in % of VDD over DC points and step ends, and the unsettled count."""
    highs = [level for _, _, _, expected, level in step_levels if expected == 1]
    lows = [level for _, _, _, expected, level in step_levels if expected == 0]
    highs += [level for expected, level in dc_levels.values() if expected == 1]
    lows += [level for expected, level in dc_levels.values() if expected == 0]
    unsettled_steps = set()
    for number, state, output, _, level in step_levels:
        if (state, output) not in dc_levels:
            raise FigureError(f"no operating point of state {state}")
        if abs(level - dc_levels[(state, output)][1]) > UNSETTLED * vdd:
            unsettled_steps.add(number)
    high = 100 * min(highs) / vdd if highs else math.nan
    low = 100 - 100 * max(lows) / vdd if lows else math.nan
    return high, low, unsettled_steps


def extremes(kind, step_levels, dc_levels, vdd):
    """Lowest high and highest low of each output in % of VDD, each with its state and where it was seen.

    Where is "dc" for an operating point, or the number of the step whose end it is.
    """
    seen = {output: {} for output in kind.outputs}
    found = [(expected, level, state, output, "dc") for (state, output), (expected, level) in dc_levels.items()]
    found += [(expected, level, state, output, number) for number, state, output, expected, level in step_levels]
    for expected, level, state, output, where in found:
        sense = "high" if expected == 1 else "low"
        worst = seen[output].get(sense)
        if worst is None or (level < worst[0] if expected == 1 else level > worst[0]):
            seen[output][sense] = (level, state, where)
    return {output: {sense: (100 * level / vdd, state, where) for sense, (level, state, where) in senses.items()}
            for output, senses in seen.items()}


def figures(kind, run, points, vdd):
    """Every printed figure of one bench run, by name."""
    dc_levels, static = operating(kind, points, vdd)
    high, low, unsettled = swing(kind, run["levels"], dc_levels, vdd)
    by_output = extremes(kind, run["levels"], dc_levels, vdd)
    result = {
        "high_pct": high,
        "low_pct": low,
        "unsettled": len(unsettled),
        "uncrossed": run["uncrossed"],
        "energy_fj": run["energy_fj"],
        "settle_nw": float(np.mean(run["settle"])) * 1e9,
        "settle_worst_nw": float(np.max(run["settle"])) * 1e9,
        "leak_nw": float(np.mean(static)) * 1e9,
        "leak_worst_nw": float(np.max(static)) * 1e9,
    }
    for output, senses in by_output.items():
        result[f"high_{output.lower()}_pct"] = senses["high"][0] if "high" in senses else math.nan
        result[f"low_{output.lower()}_pct"] = 100 - senses["low"][0] if "low" in senses else math.nan
    for (pin, output, edge), delay in sorted(run["delays"].items()):
        result[f"delay_{pin.lower()}_{output.lower()}_{edge}_ps"] = delay
    if kind.carry:
        pin, output = kind.carry
        carry = [run["delays"].get((pin, output, edge)) for edge in ("rise", "fall")]
        result["carry_ps"] = MISSED if None in carry else max(carry)
    if kind.sum_output:
        sums = [delay for (_, output, _), delay in run["delays"].items() if output == kind.sum_output]
        result["sum_ps"] = max(sums) if sums else MISSED
    return result

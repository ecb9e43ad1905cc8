"""Delays, slews, energies and charges from waveforms"""

import numpy as np

# output must lie this close to its rail at the end of a step, as a share of VDD
SETTLED = 0.02

# enabled output must start this close to the other rail
FLOAT_HELD = 0.1


class MeasureError(Exception):
    pass


class NoCrossing(MeasureError):
    """The output does not cross 50 % in the window."""


class NoSwing(MeasureError):
    """The output crosses 50 % but not both slew thresholds around it."""


def crossings(time, value, level, edge):
    """Times where value crosses level in the direction of edge, by linear interpolation."""
    index = brackets(value, level, edge)
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def brackets(value, level, edge):
    """Index of the time point before each crossing of level in the direction of edge."""
    above = value >= level
    if edge == "rise":
        return np.nonzero(~above[:-1] & above[1:])[0]
    return np.nonzero(above[:-1] & ~above[1:])[0]


def cubic_crossings(time, value, level, edge):
    """Times where value crosses level in the direction of edge, on the cubic through the two
    time points either side of each crossing, or on the straight line where fewer than four.

    Each crossing stays between the two time points around it, because the cubic passes
    through both and bisection keeps the change of sign between them.
    """
    index = brackets(value, level, edge)
    if len(time) < 4 or len(index) == 0:
        return crossings(time, value, level, edge)
    rows = np.clip(index - 1, 0, len(time) - 4)[:, None] + np.arange(4)
    start, width = time[index], time[index + 1] - time[index]
    nodes = (time[rows] - start[:, None]) / width[:, None]
    try:
        # the cubic's coefficients in the share of the interval, lowest first
        c0, c1, c2, c3 = np.linalg.solve(nodes[:, :, None] ** np.arange(4), (value[rows] - level)[:, :, None])[..., 0].T
    except np.linalg.LinAlgError:
        return crossings(time, value, level, edge)
    low, high = np.zeros(len(index)), np.ones(len(index))
    for _ in range(40):
        middle = (low + high) / 2
        at = ((c3 * middle + c2) * middle + c1) * middle + c0
        before = at < 0 if edge == "rise" else at >= 0
        low, high = np.where(before, middle, low), np.where(before, high, middle)
    return start + (low + high) / 2 * width


def window(time, start, stop):
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform")
    keep = (time >= start) & (time <= stop)
    return keep


def level_at(time, value, when):
    return float(np.interp(when, time, value))


def edge(time, value, start, stop, direction, vdd, low=0.2, middle=0.5, high=0.8):
    """Last crossing of the middle level in the window, and the slew between low and high around it."""
    keep = window(time, start, stop)
    t, v = time[keep], value[keep]
    middles = cubic_crossings(t, v, middle * vdd, direction)
    if len(middles) == 0:
        raise NoCrossing(f"no {direction} through {middle:.0%} between {start:.4g} and {stop:.4g} s")
    t50 = middles[-1]
    first, second = (low, high) if direction == "rise" else (high, low)
    before = cubic_crossings(t, v, first * vdd, direction)
    after = cubic_crossings(t, v, second * vdd, direction)
    before = before[before <= t50]
    after = after[after >= t50]
    if len(before) == 0 or len(after) == 0:
        raise NoSwing(f"{direction} at {t50:.4g} s does not pass {low:.0%} and {high:.0%} in its window")
    return t50, after[0] - before[-1]


def turn_off(time, value, start, stop, vdd):
    """Last mid-rail crossing of a gate node in the window and its slew, in the way the node moves."""
    keep = window(time, start, stop)
    direction = "rise" if value[keep][-1] > value[keep][0] else "fall"
    return edge(time, value, start, stop, direction, vdd)


def settled(time, value, when, level, vdd, name):
    """Raise unless value sits within SETTLED of its rail at time when."""
    near(time, value, when, level, vdd, SETTLED, f"{name} is not settled")


def settle_time(time, value, start, stop, level, vdd, share=SETTLED):
    """Time from start after which value stays within share of VDD of its rail, up to stop."""
    keep = window(time, start, stop)
    t, v = time[keep], value[keep]
    if len(t) == 0:
        raise MeasureError(f"no sample between {start:.4g} and {stop:.4g} s")
    target = level * vdd
    outside = np.abs(v - target) > share * vdd
    if not outside.any():
        return 0.0
    last = int(np.nonzero(outside)[0][-1])
    if last == len(t) - 1:
        return stop - start

    # interpolate where it enters the band for good
    edge = target + share * vdd if v[last] > target else target - share * vdd
    entry = t[last] + (edge - v[last]) * (t[last + 1] - t[last]) / (v[last + 1] - v[last])
    return float(entry - start)


def last_crossing(time, value, start, stop, level, direction):
    """Time from start to the last crossing of level in direction within the window; 0 if none."""
    keep = window(time, start, stop)
    found = crossings(time[keep], value[keep], level, direction)
    return float(found[-1] - start) if len(found) else 0.0


def held(time, value, when, level, vdd, name):
    """Raise unless a floating output holds within FLOAT_HELD of the other rail before an enable."""
    near(time, value, when, level, vdd, FLOAT_HELD, f"floating {name} does not hold its level")


def near(time, value, when, level, vdd, share, problem):
    actual = level_at(time, value, when)
    if abs(actual - level * vdd) > share * vdd:
        raise MeasureError(f"{problem}: {actual:.4g} V at {when:.4g} s, not within {share:.0%} of {level * vdd:.4g} V")


def charge(time, current, start, stop):
    """Integral of current over the window, by the trapezoid rule on the samples."""
    keep = window(time, start, stop)
    t, i = time[keep], current[keep]
    # add the window's ends, which seldom fall on a sample
    t = np.concatenate(([start], t, [stop]))
    i = np.concatenate(([np.interp(start, time, current)], i, [np.interp(stop, time, current)]))
    return float(np.sum((t[1:] - t[:-1]) * (i[1:] + i[:-1]) / 2))


def rise_before(time, value, start, stop):
    """How far value climbs above its level at start before stop, in V; 0 if it never does."""
    keep = window(time, start, stop)
    first = level_at(time, value, start)
    highest = max([first, level_at(time, value, stop)] + list(value[keep]))
    return highest - first


def internal_energy(supply_charge, static_current, length, vdd, load_charges):
    """Energy that the cell's own supply spends on one step, less leakage and the charge its loads took.

    The supply pays for a load's charge only as far as its own charge covers it, so a load
    charged through a pass gate from the data input costs the supply nothing.
    """
    net = supply_charge - static_current * length
    energy = vdd * net
    for load_charge in load_charges:
        share = min(max(net, 0.0), max(load_charge, 0.0))
        net -= share
        energy -= vdd * share
    return energy


def supplied(load_charges, entered):
    """Part of the loads' charge left for the supply once the charge that entered through the
    inputs has filled them; never below zero."""
    return max(sum(max(charge, 0.0) for charge in load_charges) - max(entered, 0.0), 0.0)


def slowest(candidates):
    """Key of the largest value; the first of equal ones."""
    if not candidates:
        raise MeasureError("nothing to pick the slowest of")
    best_key, best_value = None, None
    for key, value in candidates:
        if value is None or not np.isfinite(value):
            raise MeasureError(f"no delay for {key}")
        if best_value is None or value > best_value:
            best_key, best_value = key, value
    return best_key


def max_load(slew_rows, loads, limit):
    """Largest load whose output slew stays within limit on every row given, by linear interpolation.

    Each row holds an output's slews over the loads at one input slew.
    """
    best = loads[-1]
    for slews in slew_rows:
        if len(slews) != len(loads):
            raise MeasureError(f"{len(slews)} slews for {len(loads)} loads")
        if slews[0] > limit:
            raise MeasureError(f"slew {slews[0]:.4g} ns exceeds {limit} ns at the smallest load")
        for index in range(1, len(loads)):
            if slews[index] > limit:
                share = (limit - slews[index - 1]) / (slews[index] - slews[index - 1])
                best = min(best, loads[index - 1] + share * (loads[index] - loads[index - 1]))
                break
    return best

"""Characteriser measurement tests."""

import math

import numpy as np
import pytest

from mufar.characterise import deck, measure
from mufar.characterise.measure import MeasureError

VDD = 1.2
NS = 1e-9
FEMTO = 1e-15



def sampled(corners, values, step=0.01):
    """A piecewise straight waveform sampled every step ns, its corners among the samples, so that
    four samples around a crossing away from a corner lie on one line."""
    time = np.unique(np.concatenate([np.arange(corners[0], corners[-1], step), corners]).round(9))
    return time * NS, np.interp(time, corners, values)


# a rising edge with a knee: 0 to 0.9 V in 0.5 ns, then 0.9 to 1.2 V in 1.5 ns
KNEE_TIME, KNEE_RISE = sampled([0.0, 1.0, 1.5, 3.0, 4.0], [0.0, 0.0, 0.9, 1.2, 1.2])

# 50 % (0.6 V) in the first segment, 20 % (0.24 V) in the first, 80 % (0.96 V) in the second
KNEE_MIDDLE = (1.0 + 0.6 / 0.9 * 0.5) * NS
KNEE_LOW = (1.0 + 0.24 / 0.9 * 0.5) * NS
KNEE_HIGH = (1.5 + 0.06 / 0.3 * 1.5) * NS


# crossings

def test_crossings_both_ways():
    print("check: crossings of a triangle wave at 0.25 V, rising and falling")
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 0.0, 1.0])
    assert np.allclose(measure.crossings(time, value, 0.25, "rise"), [0.25, 2.25])
    assert np.allclose(measure.crossings(time, value, 0.25, "fall"), [1.75])
    assert len(measure.crossings(time, value, 2.0, "rise")) == 0


# edges

def test_edge_rise_by_hand():
    print(f"check: rising knee, 50 % at {KNEE_MIDDLE / NS:.4f} ns, slew {(KNEE_HIGH - KNEE_LOW) / NS:.4f} ns")
    middle, slew = measure.edge(KNEE_TIME, KNEE_RISE, 0.0, 4 * NS, "rise", VDD)
    assert middle == pytest.approx(KNEE_MIDDLE, rel=1e-9, abs=0)
    assert slew == pytest.approx(KNEE_HIGH - KNEE_LOW, rel=1e-9, abs=0)


def test_edge_fall_by_hand():
    print("check: falling knee, the mirror of the rising one")
    middle, slew = measure.edge(KNEE_TIME, VDD - KNEE_RISE, 0.0, 4 * NS, "fall", VDD)
    assert middle == pytest.approx(KNEE_MIDDLE, rel=1e-9, abs=0)
    assert slew == pytest.approx(KNEE_HIGH - KNEE_LOW, rel=1e-9, abs=0)


def test_edge_takes_last_crossing():
    print("check: a glitch through 50 % before the real edge is passed over")
    time, value = sampled([0.0, 1.0, 1.2, 1.4, 3.0, 4.0, 5.0], [0.0, 0.0, 0.8, 0.0, 0.0, 1.2, 1.2])
    middle, slew = measure.edge(time, value, 0.0, 5 * NS, "rise", VDD)
    assert middle == pytest.approx(3.5 * NS, rel=1e-9, abs=0)
    assert slew == pytest.approx(0.6 * NS, rel=1e-9, abs=0)


def test_edge_without_crossing_raises():
    print("check: an output that never crosses 50 % raises")
    time = np.array([0.0, 1.0, 2.0]) * NS
    value = np.array([0.0, 0.5, 0.5])
    with pytest.raises(MeasureError):
        measure.edge(time, value, 0.0, 2 * NS, "rise", VDD)
    with pytest.raises(MeasureError):
        measure.edge(time, VDD - value, 0.0, 2 * NS, "rise", VDD)


def test_edge_without_low_or_high_raises():
    print("check: crossing 50 % but not 20 % or 80 % in the window raises, both edges")
    time = np.array([0.0, 1.0, 2.0, 3.0]) * NS

    # starts above 20 %
    value = np.array([0.3, 0.3, 1.2, 1.2])
    with pytest.raises(MeasureError):
        measure.edge(time, value, 0.0, 3 * NS, "rise", VDD)

    # stops short of 80 %
    value = np.array([0.0, 0.0, 0.9, 0.9])
    with pytest.raises(MeasureError):
        measure.edge(time, value, 0.0, 3 * NS, "rise", VDD)
    with pytest.raises(MeasureError):
        measure.edge(time, VDD - value, 0.0, 3 * NS, "fall", VDD)

    # the 80 % crossing lies past the window's end
    value = np.array([0.0, 0.0, 0.7, 1.2])
    with pytest.raises(MeasureError):
        measure.edge(time, value, 0.0, 2 * NS, "rise", VDD)


def test_window_outside_raises():
    print("check: a window before the start or past the end of the waveform raises")
    with pytest.raises(MeasureError):
        measure.window(KNEE_TIME, -0.1 * NS, 2 * NS)
    with pytest.raises(MeasureError):
        measure.window(KNEE_TIME, 0.0, 4.1 * NS)
    with pytest.raises(MeasureError):
        measure.edge(KNEE_TIME, KNEE_RISE, 0.0, 5 * NS, "rise", VDD)
    with pytest.raises(MeasureError):
        measure.charge(KNEE_TIME, KNEE_RISE, -1 * NS, 2 * NS)
    assert measure.window(KNEE_TIME, 0.0, 4 * NS).all()


def test_turn_off_follows_the_node():
    print("check: turn_off picks the direction in which the gate node moves")
    middle, slew = measure.turn_off(KNEE_TIME, KNEE_RISE, 0.0, 4 * NS, VDD)
    assert middle == pytest.approx(KNEE_MIDDLE, rel=1e-9, abs=0)
    assert slew == pytest.approx(KNEE_HIGH - KNEE_LOW, rel=1e-9, abs=0)
    middle, slew = measure.turn_off(KNEE_TIME, VDD - KNEE_RISE, 0.0, 4 * NS, VDD)
    assert middle == pytest.approx(KNEE_MIDDLE, rel=1e-9, abs=0)
    assert slew == pytest.approx(KNEE_HIGH - KNEE_LOW, rel=1e-9, abs=0)


# crossings on the cubic through four time points

def smooth_step(u):
    """A rise from 0 to VDD over u from 0 to 1, itself a cubic."""
    return VDD * (3 * u ** 2 - 2 * u ** 3)


def smooth_root(share):
    """u where the smooth step reaches share of VDD, by bisection to full precision."""
    low, high = 0.0, 1.0
    for _ in range(80):
        middle = (low + high) / 2
        low, high = (middle, high) if smooth_step(middle) < share * VDD else (low, middle)
    return (low + high) / 2


@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_cubic_crossings_exact_on_a_cubic(direction):
    print(f"check: a cubic {direction} sampled every 0.125 ns gives its 20, 50 and 80 % times exactly, "
          "where the straight line is off by more than 1 ps")
    u = np.linspace(0.0, 1.0, 9)
    value = smooth_step(u) if direction == "rise" else VDD - smooth_step(u)
    for share in (0.2, 0.5, 0.8):
        level = share * VDD if direction == "rise" else (1 - share) * VDD
        exact = smooth_root(share) * NS
        found = measure.cubic_crossings(u * NS, value, level, direction)
        straight = measure.crossings(u * NS, value, level, direction)
        assert found == pytest.approx([exact], rel=0, abs=1e-18)
        if share != 0.5:
            assert abs(straight[0] - exact) > 1e-12


def test_cubic_crossings_stay_between_their_time_points():
    print("check: a step with an overshoot keeps each cubic crossing between the two time points around it")
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * NS
    value = np.array([0.0, 0.0, 1.2, 1.5, 1.2])
    found = measure.cubic_crossings(time, value, 0.6, "rise")
    assert len(found) == 1 and 1.0 * NS < found[0] < 2.0 * NS


def test_cubic_crossings_with_three_points_take_the_line():
    print("check: a waveform of three time points is crossed on the straight line")
    time, value = np.array([0.0, 1.0, 2.0]) * NS, np.array([0.0, 0.4, 1.2])
    assert measure.cubic_crossings(time, value, 0.8, "rise") == pytest.approx([1.5 * NS], rel=1e-12)


def test_cubic_crossings_both_ways_and_none():
    print("check: a rise and a fall of a smooth pulse are each found once, and a level never reached gives none")
    u = np.linspace(0.0, 2.0, 17)
    value = np.where(u <= 1, smooth_step(np.minimum(u, 1)), VDD - smooth_step(np.clip(u - 1, 0, 1)))
    assert len(measure.cubic_crossings(u * NS, value, 0.6, "rise")) == 1
    assert len(measure.cubic_crossings(u * NS, value, 0.6, "fall")) == 1
    assert len(measure.cubic_crossings(u * NS, value, 2.0, "rise")) == 0


# settled and held levels

def flat(level):
    return np.array([0.0, 1.0]) * NS, np.array([level, level])


@pytest.mark.parametrize("check, share", [(measure.settled, measure.SETTLED), (measure.held, measure.FLOAT_HELD)])
@pytest.mark.parametrize("rail", [0, 1])
@pytest.mark.parametrize("side", [-1, 1])
def test_level_band(check, share, rail, side):
    band = share * VDD
    print(f"check: {check.__name__} at rail {rail}, 1 mV inside and outside the {band * 1e3:.0f} mV band, "
          f"side {side:+d}")
    time, value = flat(rail * VDD + side * (band - 1e-3))
    check(time, value, 0.5 * NS, rail, VDD, "Y")
    time, value = flat(rail * VDD + side * (band + 1e-3))
    with pytest.raises(MeasureError):
        check(time, value, 0.5 * NS, rail, VDD, "Y")


@pytest.mark.parametrize("rail", [0, 1])
def test_level_on_band_edge(rail):
    print(f"check: a level exactly on the band edge at rail {rail} passes, the next float past it raises")

    # Use 1 V and a quarter share so that the band edge is exact in binary
    edge = abs(rail - 0.25)
    time, value = flat(edge)
    measure.near(time, value, 0.5 * NS, rail, 1.0, 0.25, "Y is off")
    time, value = flat(np.nextafter(edge, 1 - rail))
    with pytest.raises(MeasureError):
        measure.near(time, value, 0.5 * NS, rail, 1.0, 0.25, "Y is off")


def test_charge_constant_current():
    print("check: 1 mA for 2 ns, window ends between samples, is 2 pC")
    time = np.linspace(0.0, 5.0, 11) * NS
    current = np.full(time.shape, 1e-3)
    assert measure.charge(time, current, 0.75 * NS, 2.75 * NS) == pytest.approx(2e-12, rel=1e-9, abs=0)


def test_charge_triangle_pulse():
    print("check: a 2 mA triangle 2 ns wide is 2 pC, 1 pC to its peak, 1.5 pC over its middle 1 ns")
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * NS
    current = np.array([0.0, 0.0, 2e-3, 0.0, 0.0])
    assert measure.charge(time, current, 0.0, 4 * NS) == pytest.approx(2e-12, rel=1e-9, abs=0)
    assert measure.charge(time, current, 0.0, 2 * NS) == pytest.approx(1e-12, rel=1e-9, abs=0)

    # the window's ends fall between samples, at 1 mA
    dense = np.linspace(0.0, 4.0, 9) * NS
    assert measure.charge(dense, np.interp(dense, time, current), 1.5 * NS, 2.5 * NS) \
        == pytest.approx(1.5e-12, rel=1e-9, abs=0)


# internal energy

LOAD = 5 * FEMTO
LOAD_CHARGE = LOAD * VDD


def test_energy_inverter_rise():
    print("check: rising inverter edge, supply charge C*VDD + 2 fC gives VDD * 2 fC")
    energy = measure.internal_energy(LOAD_CHARGE + 2 * FEMTO, 0.0, 1 * NS, VDD, [LOAD_CHARGE])
    assert energy == pytest.approx(VDD * 2 * FEMTO, rel=1e-9, abs=0)


def test_energy_pass_gate_rise():
    print("check: rising pass-gate edge, supply charge about 0 gives about 0, never minus the load")
    for supply_charge in (0.0, 0.05 * FEMTO, -0.05 * FEMTO):
        energy = measure.internal_energy(supply_charge, 0.0, 1 * NS, VDD, [LOAD_CHARGE])
        assert abs(energy) <= VDD * 0.05 * FEMTO * (1 + 1e-9)
        assert energy > -0.5 * VDD * LOAD_CHARGE


def test_energy_fall_subtracts_nothing():
    print("check: falling edge keeps the whole supply charge")
    energy = measure.internal_energy(LOAD_CHARGE + 2 * FEMTO, 0.0, 1 * NS, VDD, [])
    assert energy == pytest.approx(VDD * (LOAD_CHARGE + 2 * FEMTO), rel=1e-9, abs=0)


def test_energy_less_leakage():
    print("check: 1 uA of static current over 1 ns (1 fC) is taken off, rising and falling")
    static, length = 1e-6, 1 * NS
    energy = measure.internal_energy(LOAD_CHARGE + 3 * FEMTO, static, length, VDD, [LOAD_CHARGE])
    assert energy == pytest.approx(VDD * 2 * FEMTO, rel=1e-9, abs=0)
    energy = measure.internal_energy(3 * FEMTO, static, length, VDD, [])
    assert energy == pytest.approx(VDD * 2 * FEMTO, rel=1e-9, abs=0)


def test_energy_takes_off_a_tail():
    print("check: a falling step whose load first climbs 1 mV more takes C x 1 mV off, "
          "and no more than the supply gave")
    tail = LOAD * 1e-3
    energy = measure.internal_energy(tail + 2 * FEMTO, 0.0, 1 * NS, VDD, [tail])
    assert energy == pytest.approx(VDD * 2 * FEMTO, rel=1e-9, abs=0)
    assert measure.internal_energy(0.5 * tail, 0.0, 1 * NS, VDD, [tail]) == pytest.approx(0.0, abs=1e-30)


@pytest.mark.parametrize("order", [0, 1])
def test_rise_before(order):
    time = np.linspace(0.0, 4.0, 5) * NS
    value = np.array([1.190, 1.196, 1.199, 0.6, 0.0]) if order == 0 else np.array([1.190, 1.199, 1.196, 0.6, 0.0])
    print(f"check: the highest level before the stop, 1.199 V, is 9 mV above the start, order {order}")
    assert measure.rise_before(time, value, 0.0, 3 * NS) == pytest.approx(0.009, abs=1e-12)
    print("check: a level that only falls climbs by nothing")
    assert measure.rise_before(time, value[::-1] * 0 + np.linspace(1.2, 0.0, 5), 0.0, 3 * NS) == 0.0


# slowest

def test_slowest_picks_larger():
    print("check: slowest of two unequal delays, both orders")
    assert measure.slowest([("a", 1.0), ("b", 2.0)]) == "b"
    assert measure.slowest([("b", 2.0), ("a", 1.0)]) == "b"


def test_slowest_first_of_equal():
    print("check: slowest of equal delays is the first")
    assert measure.slowest([("a", 1.0), ("b", 1.0)]) == "a"
    assert measure.slowest([("b", 1.0), ("a", 1.0)]) == "b"


@pytest.mark.parametrize("candidates", [[], [("a", 1.0), ("b", math.nan)], [("a", math.inf)], [("a", None)]],
                         ids=["empty", "nan", "inf", "none"])
def test_slowest_raises(candidates):
    print(f"check: slowest of {candidates} raises")
    with pytest.raises(MeasureError):
        measure.slowest(candidates)


# largest load

LIMIT = 1.0


def test_max_load_just_under_at_grid_point():
    loads = deck.LOADS
    row = [0.1, 0.3, 0.5, LIMIT - 0.001, 1.5, 2.0, 3.0]
    expected = loads[3] + 0.001 / (1.5 - (LIMIT - 0.001)) * (loads[4] - loads[3])
    print(f"check: 1 ps under the limit at {loads[3]} pF gives {expected:.6f} pF")
    assert measure.max_load([row], loads, LIMIT) == pytest.approx(expected, rel=1e-12, abs=0)
    assert loads[3] < expected < loads[3] + 0.001


def test_max_load_just_over_at_grid_point():
    loads = deck.LOADS
    row = [0.1, 0.3, 0.5, LIMIT + 0.001, 1.5, 2.0, 3.0]
    expected = loads[2] + (LIMIT - 0.5) / (LIMIT + 0.001 - 0.5) * (loads[3] - loads[2])
    print(f"check: 1 ps over the limit at {loads[3]} pF gives {expected:.6f} pF")
    assert measure.max_load([row], loads, LIMIT) == pytest.approx(expected, rel=1e-12, abs=0)
    assert loads[3] - 0.001 < expected < loads[3]


def test_max_load_within_limit_everywhere():
    print("check: a row within the limit everywhere gives the largest load")
    assert measure.max_load([[0.1] * 7], deck.LOADS, LIMIT) == deck.LOADS[-1]


def test_max_load_over_at_smallest_load_raises():
    print("check: a row over the limit at the smallest load raises")
    with pytest.raises(MeasureError):
        measure.max_load([[LIMIT + 0.001] + [2.0] * 6], deck.LOADS, LIMIT)


def test_max_load_wrong_length_raises():
    print("check: a row of six slews for seven loads raises")
    with pytest.raises(MeasureError):
        measure.max_load([[0.1] * 6], deck.LOADS, LIMIT)


def test_max_load_smaller_wins():
    loads = deck.LOADS
    early = [0.1, 0.5, 1.5, 2.0, 2.5, 3.0, 3.5]
    late = [0.1, 0.2, 0.3, 0.4, 0.5, 1.5, 2.0]
    expected = loads[1] + (LIMIT - 0.5) / (1.5 - 0.5) * (loads[2] - loads[1])
    print(f"check: of two rows the smaller load, {expected:.6f} pF, wins in both orders")
    assert measure.max_load([early, late], loads, LIMIT) == pytest.approx(expected, rel=1e-12, abs=0)
    assert measure.max_load([late, early], loads, LIMIT) == pytest.approx(expected, rel=1e-12, abs=0)


# settle time

SETTLE_TIME = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * NS


@pytest.mark.parametrize("rail", [0, 1])
def test_settle_time_interpolates_the_entry(rail):
    # 1 V supply, 2 % band: 0.1, 0.05 and 0.01 V off the rail at 1, 2 and 3 ns
    off = np.array([0.5, 0.1, 0.05, 0.01, 0.0])
    value = off if rail == 0 else 1.0 - off
    print(f"check: rail {rail}, the band (20 mV) is entered at 2.75 ns, from 50 mV at 2 ns to 10 mV at 3 ns")
    assert measure.settle_time(SETTLE_TIME, value, 0.0, 4 * NS, rail, 1.0) == pytest.approx(2.75 * NS, rel=1e-9)


def test_settle_time_inside_the_band_from_the_start():
    print("check: a level that never leaves the band settles at once")
    value = np.full(5, 0.015)
    assert measure.settle_time(SETTLE_TIME, value, 0.0, 4 * NS, 0, 1.0) == 0.0


def test_settle_time_out_at_the_end():
    print("check: a level outside the band at the end settles at the end")
    value = np.array([0.5, 0.1, 0.05, 0.03, 0.025])
    assert measure.settle_time(SETTLE_TIME, value, 0.0, 4 * NS, 0, 1.0) == pytest.approx(4 * NS)


def test_settle_time_last_entry_counts():
    print("check: a level that leaves the band again settles at its last entry")
    value = np.array([0.5, 0.01, 0.05, 0.01, 0.0])
    assert measure.settle_time(SETTLE_TIME, value, 0.0, 4 * NS, 0, 1.0) == pytest.approx(2.75 * NS, rel=1e-9)


def test_settle_time_outside_the_waveform_raises():
    print("check: a window past the waveform raises")
    with pytest.raises(measure.MeasureError):
        measure.settle_time(SETTLE_TIME, np.zeros(5), 0.0, 5 * NS, 0, 1.0)

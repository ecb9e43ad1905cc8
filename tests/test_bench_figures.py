"""Bench figure tests."""

import itertools
import re
import shutil
import tomllib
from collections import Counter
from pathlib import Path

import numpy as np
import pytest

from mufar.bench import __main__ as command
from mufar.bench import deck, figures, own, run, walk
from mufar.bench.figures import FigureError
from mufar.bench.run import BenchError

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "mufar.limits.toml"

VDD = 1.2
DELAY = 40e-12
GRID = 10e-12

# levels 1 mV either side of the 95 % line
ABOVE_95 = 0.95 * VDD + 1e-3
BELOW_95 = 0.95 * VDD - 1e-3


# fake adder

def adder_waves(delay=None, high=VDD, low=0.0, reach=None, current=0.0, driver=0.0, twin=0.0):
    """Walk waveforms of an ideal adder; delay and reach override the delay and end level of (step, output)."""
    kind = walk.adder("fa28")
    starts, stop = deck.times(kind)
    delay, reach = delay or {}, reach or {}
    first = kind.expect(kind.walk[0])
    knots = {pin: [(0.0, kind.walk[0][index] * VDD)] for index, pin in enumerate(kind.inputs)}
    knots |= {output: [(0.0, high if first[output] else low)] for output in kind.outputs}

    for number, start in enumerate(starts):
        before, after = kind.walk[number], kind.walk[number + 1]

        # ramp the inputs at the step start
        for index, pin in enumerate(kind.inputs):
            if before[index] != after[index]:
                knots[pin] += [(start, before[index] * VDD), (start + deck.RAMP, after[index] * VDD)]

        # ramp the outputs from where they are, late by their delay
        for output, level in kind.expect(after).items():
            old = knots[output][-1][1]
            new = reach.get((number, output), high if level else low)
            if new != old:
                late = start + delay.get((number, output), DELAY)
                knots[output] += [(late, old), (late + deck.RAMP, new)]

    # sample on a grid that holds every knot, so crossings are exact
    corners = [t for points in knots.values() for t, _ in points]
    time = np.unique(np.concatenate([corners, np.arange(0.0, stop, GRID), [stop]]))
    waves = {"time": time}
    for name, points in knots.items():
        points = np.array(points)
        waves[f"v({deck.node(name)})"] = np.interp(time, points[:, 0], points[:, 1])
    waves["i(vdut)"] = np.full_like(time, -current)
    waves["i(vdrv)"] = np.full_like(time, -driver)
    waves["i(vtwin)"] = np.full_like(time, -twin)
    return kind, waves, starts, stop


def adder_points(kind, high=VDD, low=0.0, current=0.0):
    points = []
    for state in kind.states:
        point = {f"v({deck.node(output)})": np.array([high if level else low])
                 for output, level in kind.expect(state).items()}
        point |= {"i(vdut)": np.array([-current]), "i(vdrv)": np.array([0.0]), "i(vtwin)": np.array([0.0])}
        points.append(point)
    return points


def measure(kind, waves, starts, stop, points=None):
    result = figures.transient(kind, waves, starts, stop, VDD)
    return figures.figures(kind, result, points or adder_points(kind), VDD)


def arc_steps(kind, pin, output, rising):
    """Steps where only pin moves and output moves with it in the given sense."""
    steps = []
    for number, (before, after) in enumerate(zip(kind.walk, kind.walk[1:])):
        old, new = kind.expect(before)[output], kind.expect(after)[output]
        if walk.changed(kind, before, after) == [pin] and old != new and new == int(rising):
            steps.append(number)
    return steps


def output_steps(kind, output, level):
    return [number for number, after in enumerate(kind.walk[1:]) if kind.expect(after)[output] == level]


def write_raw(path, vectors, binary_line=True):
    names = list(vectors)
    lines = ["Title: fake run", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(vectors[names[0]])}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    if binary_line:
        lines.append("Binary:")
    data = np.column_stack([vectors[name] for name in names]).astype("<f8").tobytes()
    path.write_bytes(("\n".join(lines) + "\n").encode() + data)
    return path


def limits_copy(tmp_path):
    path = tmp_path / "mufar.limits.toml"
    shutil.copy(LIMITS, path)
    return path


# clean run

def test_ideal_adder_gives_every_figure():
    print("check: an ideal adder with 40 ps outputs gives full swing, 40 ps arcs and nothing missed")
    values = measure(*adder_waves())
    assert values["high_pct"] == pytest.approx(100)
    assert values["low_pct"] == pytest.approx(100)
    assert values["unsettled"] == 0
    assert values["uncrossed"] == 0
    assert values["carry_ps"] == pytest.approx(40)
    assert values["sum_ps"] == pytest.approx(40)
    for pin, output, edge in itertools.product(("a", "b", "ci"), ("s", "co"), ("rise", "fall")):
        assert values[f"delay_{pin}_{output}_{edge}_ps"] == pytest.approx(40)


# 95 % line

@pytest.mark.parametrize("level, passes", [(ABOVE_95, True), (BELOW_95, False)])
def test_high_either_side_of_95(level, passes):
    print(f"check: highs at {level * 1e3:.0f} mV {'pass' if passes else 'drop below'} 95 %")
    kind, waves, starts, stop = adder_waves(high=level)
    values = measure(kind, waves, starts, stop, adder_points(kind, high=level))
    assert values["high_pct"] == pytest.approx(100 * level / VDD)
    assert (values["high_pct"] >= 95) == passes


@pytest.mark.parametrize("level, passes", [(VDD - ABOVE_95, True), (VDD - BELOW_95, False)])
def test_low_either_side_of_95(level, passes):
    print(f"check: lows at {level * 1e3:.0f} mV {'pass' if passes else 'drop below'} 95 %")
    kind, waves, starts, stop = adder_waves(low=level)
    values = measure(kind, waves, starts, stop, adder_points(kind, low=level))
    assert values["low_pct"] == pytest.approx(100 - 100 * level / VDD)
    assert (values["low_pct"] >= 95) == passes


@pytest.mark.parametrize("worse", ["DC point", "step end"])
def test_worse_of_dc_and_step_end_high(worse):
    print(f"check: a high of {BELOW_95 * 1e3:.0f} mV only at the {worse} drops below 95 %")
    step_high, dc_high = (VDD, BELOW_95) if worse == "DC point" else (BELOW_95, VDD)
    kind, waves, starts, stop = adder_waves(high=step_high)
    values = measure(kind, waves, starts, stop, adder_points(kind, high=dc_high))
    assert values["high_pct"] == pytest.approx(100 * BELOW_95 / VDD)
    assert values["high_pct"] < 95


@pytest.mark.parametrize("worse", ["DC point", "step end"])
def test_worse_of_dc_and_step_end_low(worse):
    level = VDD - BELOW_95
    print(f"check: a low of {level * 1e3:.0f} mV only at the {worse} drops below 95 %")
    step_low, dc_low = (0.0, level) if worse == "DC point" else (level, 0.0)
    kind, waves, starts, stop = adder_waves(low=step_low)
    values = measure(kind, waves, starts, stop, adder_points(kind, low=dc_low))
    assert values["low_pct"] == pytest.approx(100 - 100 * level / VDD)
    assert values["low_pct"] < 95


# carry edge at 50 %

def stall_step(kind):
    """A single-input CI to CO step whose next step keeps CO, so a stalled edge is missed only once."""
    for rising in (True, False):
        for number in arc_steps(kind, "CI", "CO", rising):
            if kind.expect(kind.walk[number + 2])["CO"] == int(rising):
                return number, rising
    raise AssertionError("no CI to CO step is followed by a steady CO")


def test_carry_short_of_50_is_missed():
    kind = walk.adder("fa28")
    number, rising = stall_step(kind)
    short = VDD / 2 - 1e-3 if rising else VDD / 2 + 1e-3
    print(f"check: CO stopping at {short * 1e3:.0f} mV in step {number} is uncrossed and carry_ps is 1e6")
    values = measure(*adder_waves(reach={(number, "CO"): short}))
    assert values["uncrossed"] == 1
    assert values["carry_ps"] == figures.MISSED
    assert values["sum_ps"] == pytest.approx(40)
    assert values["unsettled"] == 1
    if rising:
        assert values["high_pct"] == pytest.approx(100 * short / VDD)
    else:
        assert values["low_pct"] == pytest.approx(100 - 100 * short / VDD)
    assert np.isfinite(values["energy_fj"]) and np.isfinite(values["leak_nw"])


def test_carry_past_50_crosses():
    kind = walk.adder("fa28")
    number, rising = stall_step(kind)
    past = VDD / 2 + 1e-3 if rising else VDD / 2 - 1e-3
    print(f"check: CO stopping at {past * 1e3:.0f} mV in step {number} crosses with a finite delay")
    values = measure(*adder_waves(reach={(number, "CO"): past}))

    # The ramp to 1 mV past 50 % crosses near its end, so the delay is about 25 ps over the 40 ps.
    crossed = DELAY + deck.RAMP * (VDD / 2) / (VDD / 2 + 1e-3) - deck.RAMP / 2
    edge = "rise" if rising else "fall"
    assert values["uncrossed"] == 0
    assert values["carry_ps"] == pytest.approx(crossed * 1e12)
    assert values[f"delay_ci_co_{edge}_ps"] == pytest.approx(crossed * 1e12)


# worst of unequal values

@pytest.mark.parametrize("which", ["first", "last"])
def test_worst_arc_delay(which):
    kind = walk.adder("fa28")
    steps = arc_steps(kind, "CI", "CO", True)
    slow = steps[0] if which == "first" else steps[-1]
    print(f"check: CI to CO rise over steps {steps} takes 90 ps when the {which} one is slow")
    values = measure(*adder_waves(delay={(slow, "CO"): 90e-12}))
    assert len(steps) == 2
    assert values["delay_ci_co_rise_ps"] == pytest.approx(90)
    assert values["delay_ci_co_fall_ps"] == pytest.approx(40)
    assert values["carry_ps"] == pytest.approx(90)


@pytest.mark.parametrize("which", ["first", "last"])
def test_lowest_high(which):
    kind = walk.adder("fa28")
    steps = output_steps(kind, "S", 1)
    levels = (1.15, 1.17) if which == "first" else (1.17, 1.15)
    print(f"check: S ends at {levels[0]} V in step {steps[0]} and {levels[1]} V in step {steps[-1]}; lowest high is 1.15 V")
    values = measure(*adder_waves(reach={(steps[0], "S"): levels[0], (steps[-1], "S"): levels[1]}))
    assert values["high_pct"] == pytest.approx(100 * 1.15 / VDD)


@pytest.mark.parametrize("which", ["first", "last"])
def test_highest_low(which):
    kind = walk.adder("fa28")
    steps = output_steps(kind, "CO", 0)
    levels = (0.05, 0.03) if which == "first" else (0.03, 0.05)
    print(f"check: CO ends at {levels[0]} V in step {steps[0]} and {levels[1]} V in step {steps[-1]}; highest low is 50 mV")
    values = measure(*adder_waves(reach={(steps[0], "CO"): levels[0], (steps[-1], "CO"): levels[1]}))
    assert values["low_pct"] == pytest.approx(100 - 100 * 0.05 / VDD)


@pytest.mark.parametrize("which", ["first", "last"])
def test_lowest_high_of_each_output(which):
    kind = walk.adder("fa28")
    s_steps, co_steps = output_steps(kind, "S", 1), output_steps(kind, "CO", 1)
    s_levels, co_levels = ((1.15, 1.17), (1.10, 1.12)) if which == "first" else ((1.17, 1.15), (1.12, 1.10))
    print(f"check: S ends at {s_levels} V and CO at {co_levels} V in their first and last high steps; "
          "each output keeps its own lowest")
    reach = {(s_steps[0], "S"): s_levels[0], (s_steps[-1], "S"): s_levels[1],
             (co_steps[0], "CO"): co_levels[0], (co_steps[-1], "CO"): co_levels[1]}
    kind, waves, starts, stop = adder_waves(reach=reach)
    result = figures.transient(kind, waves, starts, stop, VDD)
    values = figures.figures(kind, result, adder_points(kind), VDD)
    assert values["high_s_pct"] == pytest.approx(100 * 1.15 / VDD)
    assert values["high_co_pct"] == pytest.approx(100 * 1.10 / VDD)
    assert values["high_pct"] == pytest.approx(100 * 1.10 / VDD)

    # where each was seen
    dc_levels, _ = figures.operating(kind, adder_points(kind), VDD)
    seen = figures.extremes(kind, result["levels"], dc_levels, VDD)
    s_step = s_steps[0] if which == "first" else s_steps[-1]
    co_step = co_steps[0] if which == "first" else co_steps[-1]
    assert seen["S"]["high"] == (pytest.approx(100 * 1.15 / VDD), kind.walk[s_step + 1], s_step)
    assert seen["CO"]["high"] == (pytest.approx(100 * 1.10 / VDD), kind.walk[co_step + 1], co_step)


@pytest.mark.parametrize("which", ["first", "last"])
def test_highest_low_of_each_output(which):
    kind = walk.adder("fa28")
    s_steps, co_steps = output_steps(kind, "S", 0), output_steps(kind, "CO", 0)
    s_levels, co_levels = ((0.05, 0.03), (0.08, 0.06)) if which == "first" else ((0.03, 0.05), (0.06, 0.08))
    print(f"check: S ends at {s_levels} V and CO at {co_levels} V in their first and last low steps; "
          "each output keeps its own highest")
    values = measure(*adder_waves(reach={(s_steps[0], "S"): s_levels[0], (s_steps[-1], "S"): s_levels[1],
                                         (co_steps[0], "CO"): co_levels[0], (co_steps[-1], "CO"): co_levels[1]}))
    assert values["low_s_pct"] == pytest.approx(100 - 100 * 0.05 / VDD)
    assert values["low_co_pct"] == pytest.approx(100 - 100 * 0.08 / VDD)
    assert values["low_pct"] == pytest.approx(100 - 100 * 0.08 / VDD)


@pytest.mark.parametrize("worse", ["DC point", "step end"])
def test_output_level_at_dc_point(worse):
    kind = walk.adder("fa28")
    level = BELOW_95
    print(f"check: a CO high of {level * 1e3:.0f} mV only at the {worse} sets high_co_pct and leaves S alone")
    step_high, dc_high = (VDD, level) if worse == "DC point" else (level, VDD)
    steps = output_steps(kind, "CO", 1)
    reach = {(number, "CO"): step_high for number in steps}
    kind, waves, starts, stop = adder_waves(reach=reach)
    points = adder_points(kind)
    for state, point in zip(kind.states, points):
        if kind.expect(state)["CO"] == 1:
            point["v(co)"] = np.array([dc_high])
    values = measure(kind, waves, starts, stop, points)
    assert values["high_co_pct"] == pytest.approx(100 * level / VDD)
    assert values["high_s_pct"] == pytest.approx(100)


@pytest.mark.parametrize("values", [[25.0, 12.0, 14.0, 11.0, 13.0, 10.0], [10.0, 12.0, 14.0, 11.0, 13.0, 25.0]])
def test_lift_below_worst_point(values, tmp_path, monkeypatch):
    print(f"check: leakage {values} nW lifts fa28_leak to 24.75 nW and changes nothing else")
    limits = limits_copy(tmp_path)
    original = limits.read_text()
    monkeypatch.setattr(own, "leak_at_points", lambda *arguments: values)
    limit = own.lift(limits, "fa28_leak", "fa28", tmp_path, tmp_path, 1)
    assert limit == pytest.approx(0.99 * 25.0)

    # check that only that row's max moved
    before, after = tomllib.loads(original), tomllib.loads(limits.read_text())
    assert after["spec"][[row["name"] for row in after["spec"]].index("fa28_leak")]["max"] == pytest.approx(24.75)
    for row in before["spec"] + after["spec"]:
        if row["name"] == "fa28_leak":
            row.pop("max")
    assert before == after
    changed = [pair for pair in zip(original.splitlines(), limits.read_text().splitlines()) if pair[0] != pair[1]]
    assert changed == [("max = 21", "max = 24.75")]


def test_lift_refuses_row_without_max(tmp_path, monkeypatch):
    print("check: lifting fa28_high, which has a min and no max, fails and leaves the file alone")
    limits = limits_copy(tmp_path)
    original = limits.read_text()
    monkeypatch.setattr(own, "leak_at_points", lambda *arguments: [25.0] * 6)
    try:
        with pytest.raises(BenchError):
            own.lift(limits, "fa28_high", "fa28", tmp_path, tmp_path, 1)
    finally:
        assert limits.read_text() == original


# leak check

@pytest.mark.parametrize("values, code, said, unsaid", [
    ([20.0] * 6, 0, "no point over", "exactly one"),
    ([20.0, 20.0, 22.0, 20.0, 20.0, 20.0], 1, "exactly one point over", "no point over"),
    ([22.0, 20.0, 20.0, 20.0, 20.0, 23.0], 1, "2 points over", "exactly one"),
])
def test_leak_check(values, code, said, unsaid, tmp_path, monkeypatch, capsys):
    print(f"check: leakage {values} nW against 21 nW exits {code} and says '{said}'")
    limits = limits_copy(tmp_path)
    monkeypatch.setattr(own, "leak_at_points", lambda *arguments: values)
    arguments = ["leak-check", "--limits", str(limits), "--row", "fa28_leak", "--name", "fa28",
                 "--out", str(tmp_path), "--extracted", str(tmp_path), "--workers", "1"]
    assert command.main(arguments) == code
    out = capsys.readouterr().out
    assert said in out
    assert unsaid not in out


# missing, cut or garbled input

@pytest.mark.parametrize("name", ["time", "v(ci)", "v(co)", "i(vdut)", "i(vtwin)"])
def test_missing_vector_fails(name):
    print(f"check: waveforms without {name} fail")
    kind, waves, starts, stop = adder_waves()
    del waves[name]
    with pytest.raises(FigureError, match=re.escape(f"saved no {name}")):
        figures.transient(kind, waves, starts, stop, VDD)


def test_short_transient_fails():
    print("check: a transient that stops 1 ns early fails")
    kind, waves, starts, stop = adder_waves()
    keep = waves["time"] <= stop - 1e-9
    with pytest.raises(FigureError, match="stopped"):
        figures.transient(kind, {name: wave[keep] for name, wave in waves.items()}, starts, stop, VDD)


def test_missing_operating_vector_fails():
    print("check: an operating point without v(s) fails")
    kind = walk.adder("fa28")
    points = adder_points(kind)
    del points[3]["v(s)"]
    with pytest.raises(FigureError, match="v\\(s\\)"):
        figures.operating(kind, points, VDD)


def test_too_few_operating_points_fail():
    print("check: seven operating points for eight states fail")
    kind = walk.adder("fa28")
    with pytest.raises(FigureError, match="7 operating points for 8 states"):
        figures.operating(kind, adder_points(kind)[:-1], VDD)


def test_raw_reads_back(tmp_path):
    print("check: a written raw file reads back")
    vectors = {"time": np.array([0.0, 1e-9, 2e-9]), "v(co)": np.array([0.0, 0.6, 1.2])}
    waves = run.read_raw(write_raw(tmp_path / "tran.raw", vectors))
    assert set(waves) == set(vectors)
    assert np.array_equal(waves["v(co)"], vectors["v(co)"])


def test_raw_missing_fails(tmp_path):
    print("check: a missing raw file fails")
    with pytest.raises(BenchError):
        run.read_raw(tmp_path / "tran.raw")


def test_raw_cut_short_fails(tmp_path):
    print("check: a raw file 8 bytes short fails")
    path = write_raw(tmp_path / "tran.raw", {"time": np.array([0.0, 1e-9]), "v(co)": np.array([0.0, 1.2])})
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(BenchError, match="bytes of data"):
        run.read_raw(path)


def test_raw_without_binary_line_fails(tmp_path):
    print("check: a raw file without its Binary: line fails")
    path = write_raw(tmp_path / "tran.raw", {"time": np.array([0.0, 1e-9]), "v(co)": np.array([0.0, 1.2])},
                     binary_line=False)
    with pytest.raises(BenchError, match="no binary section"):
        run.read_raw(path)


@pytest.mark.parametrize("log, code", [
    ("doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-21: trouble with node \"co\"\n", 0),
    ("Error on line 12 :\n  xdut a b ci s co vdd_dut 0 mufar_fa28_1\n", 0),
    ("Circuit: * bench fa28\nDoing analysis at TEMP = 27.000000\n", 1),
])
def test_failed_log(log, code, tmp_path):
    print(f"check: log starting '{log.splitlines()[0][:40]}' with exit {code} fails")
    with pytest.raises(BenchError):
        run.check_log(log, code, tmp_path)


def test_clean_log_passes(tmp_path):
    print("check: a clean log with exit 0 passes")
    run.check_log("Circuit: * bench fa28\nDoing analysis at TEMP = 27.000000\n", 0, tmp_path)


def test_wrong_kit_refused(tmp_path):
    print("check: a limits file of kit nokit is refused")
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS.read_text().replace('kit = "ihp-sg13g2"', 'kit = "nokit"'))
    with pytest.raises(BenchError, match="nokit"):
        own.read_limits(path)


def test_limits_not_toml_refused(tmp_path):
    print("check: a limits file that is not TOML is refused")
    path = tmp_path / "limits.toml"
    path.write_text('kit = "ihp-sg13g2"\n[[corner]\nname = typ\n')
    with pytest.raises(BenchError, match="cannot read"):
        own.read_limits(path)


def test_row_without_temperatures_refused(tmp_path):
    print("check: a row with no temperatures is refused")
    path = tmp_path / "limits.toml"
    path.write_text('kit = "ihp-sg13g2"\n\n[[corner]]\nname = "typ"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n\n'
                    '[[spec]]\nname = "fa28_leak"\nmax = 21\n')
    with pytest.raises(BenchError, match="no temperatures"):
        own.binding_points(path, "fa28_leak")


# walks

def test_adder_walk_takes_every_pair_once():
    kind = walk.adder("fa28")
    pairs = Counter(zip(kind.walk, kind.walk[1:]))
    print(f"check: the adder walk takes {len(pairs)} ordered pairs once each and ends where it began")
    assert set(pairs) == set(itertools.permutations(kind.states, 2))
    assert set(pairs.values()) == {1}
    assert kind.walk[0] == kind.walk[-1]


def test_rmux4_walk_reaches_every_select():
    kind = walk.rmux4("rmux4")
    print(f"check: the rmux4 walk of {len(kind.walk)} states holds every select with both data levels and all off")
    for k in range(4):
        selected = {(state[k], tuple(level for i, level in enumerate(state[:4]) if i != k))
                    for state in kind.walk if state[4:] == tuple(int(i == k) for i in range(4))}
        assert selected >= {(own_level, (rest,) * 3) for own_level in (0, 1) for rest in (0, 1)}
    assert any(state[4:] == (0, 0, 0, 0) for state in kind.walk)


# energy

@pytest.mark.parametrize("driver, twin", [(0.0, 0.0), (3e-6, 1e-6)])
def test_energy_per_transition(driver, twin):
    current = 10e-6
    print(f"check: {current * 1e6:g} uA own and {(driver - twin) * 1e6:g} uA driver less twin give I x VDD x 5 ns")
    values = measure(*adder_waves(current=current, driver=driver, twin=twin))
    assert values["energy_fj"] == pytest.approx((current + driver - twin) * VDD * deck.STEP * 1e15)
    assert values["settle_nw"] == pytest.approx(current * VDD * 1e9)


# PWL text

def test_pwl_keeps_full_precision():
    late = deck.LEAD + 300 * deck.STEP + 1.234e-15
    print(f"check: a step at {late!r} s reads back exactly from the PWL text")
    text = deck.pwl([0, 1, 0], [1e-9, late], VDD)
    numbers = [float(token) for token in text.removeprefix("PWL(").removesuffix(")").split()]
    assert numbers[0::2] == [0.0, 1e-9, 1e-9 + deck.RAMP, late, late + deck.RAMP]
    assert numbers[1::2] == [0.0, 0.0, VDD, VDD, 0.0]
    assert f"{late:g}" != repr(late)

"""Characterisation run tests."""

import subprocess
from pathlib import Path

import numpy as np
import pytest

from mufar.characterise import convergence, deck, logic, run
from mufar.characterise.raw import RawError
from mufar.characterise.run import CharacteriseError

REPOSITORY = Path(__file__).resolve().parent.parent
INVERTER = REPOSITORY / "build" / "extracted" / "sg13g2_inv_1.spice"
CASES = Path(__file__).resolve().parent / "cases" / "characterise"
TYPICAL = {"name": "typ_1p20V_25C", "process": "tt", "vdd": 1.2, "temp": 25}

# a clean ngspice log of the kit inverter
CLEAN_LOG = (CASES / "clean_inv.txt").read_text()


def inverter():
    return logic.Cell("sg13g2_inv_1", ["A"], {"Y": "!A"})


def adder():
    return logic.Cell("mufar_fa28_1", ["A", "B", "CI"], {"S": "A^B^CI", "CO": "(A&B)|(CI&(A|B))"})


# ngspice logs

def test_check_log_clean():
    print("check: a clean ngspice log passes")
    run.check_log(CLEAN_LOG, 0, "clean")


def test_check_log_exit_code():
    print("check: a non-zero exit code raises, even with a clean log")
    with pytest.raises(CharacteriseError):
        run.check_log(CLEAN_LOG, 1, "exit")


@pytest.mark.parametrize("line", [
    "Error: no such vector v(y)",
    "Error on line 12 : vin_a a_drive 0 pwl( 0 0",
    "doAnalyses: TRAN:  Timestep too small; time = 1.23456e-09, timestep = 1.25e-22: trouble with node \"y\"",
])
def test_check_log_failures(line):
    print(f"check: a log with '{line[:40]}' raises")
    text = CLEAN_LOG.replace("No. of Data Rows", line + "\nNo. of Data Rows", 1)
    assert line in text
    with pytest.raises(CharacteriseError):
        run.check_log(text, 0, "failed")


def test_reached():
    stop = 2.462e-9
    print(f"check: a transient to {stop} s passes, one 1 ps short raises")
    run.reached({"time": np.array([0.0, 1e-9, stop])}, stop, "full")
    with pytest.raises(CharacteriseError):
        run.reached({"time": np.array([0.0, 1e-9, stop - 1e-12])}, stop, "short")


# leakage

def write_netlist(folder):
    path = Path(folder) / "sg13g2_inv_1.spice"
    path.write_text(INVERTER_NETLIST)
    return path


INVERTER_NETLIST = """* sg13g2_inv_1 for the leakage reader
.subckt sg13g2_inv_1 Y A VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends sg13g2_inv_1
"""

LEAKAGE_LOG = """
No. of Data Rows : 1
i(vsupply_0) = 2.500000e-11
i(vin_a_0) = 1.000000e-11
i(vsupply_1) = 4.000000e-11
i(vin_a_1) = -2.000000e-11
leakage done
"""


def leak(monkeypatch, tmp_path, text):
    monkeypatch.setattr(run, "spice", lambda folder, deck_text, stop=None: text)
    return run.leakage((inverter(), TYPICAL, write_netlist(tmp_path), tmp_path / "leakage"))


def test_leakage_by_hand(monkeypatch, tmp_path):
    # A low: 1.2 V x 25 pA; A high: 1.2 V x 40 pA plus 1.2 V x 20 pA from the input source
    expected = [("!A", 30.0), ("A", 72.0)]
    print(f"check: leakage of a complete log is {expected} pW")
    result = leak(monkeypatch, tmp_path, LEAKAGE_LOG)
    assert [when for when, _ in result] == [when for when, _ in expected]
    assert [value for _, value in result] == pytest.approx([value for _, value in expected], rel=1e-9, abs=0)


@pytest.mark.parametrize("name", ["i(vsupply_0)", "i(vin_a_0)", "i(vsupply_1)", "i(vin_a_1)", "leakage done"])
def test_leakage_missing_line_raises(monkeypatch, tmp_path, name):
    print(f"check: a leakage log without '{name}' raises")
    text = "\n".join(line for line in LEAKAGE_LOG.splitlines() if not line.startswith(name))
    assert name not in text
    with pytest.raises(CharacteriseError):
        leak(monkeypatch, tmp_path, text)


@pytest.mark.parametrize("number", ["4.0000x0e-11", "-", "nan"])
def test_leakage_garbled_number_raises(monkeypatch, tmp_path, number):
    print(f"check: a leakage log with i(vsupply_1) = {number} raises")
    text = LEAKAGE_LOG.replace("4.000000e-11", number)
    with pytest.raises(CharacteriseError):
        leak(monkeypatch, tmp_path, text)


# slowest side state

def adder_grid(cell, delays):
    """Grid of the four corner points, every delay 50 ps but those given by (event, output)."""
    every = logic.events(cell)
    points = run.corners((deck.SLEWS, deck.LOADS))
    grid = {}
    for number, point in enumerate(points):
        grid[point] = {}
        for index in range(len(every)):
            grid[point][index] = {"delay": {"S": 50e-12, "CO": 50e-12}}
        for (index, output), values in delays.items():
            grid[point][index]["delay"][output] = values[number]
    return every, grid, points


def candidates(cell, every, pin, output, output_edge, input_edge):
    arc = logic.Arc(pin, output, "combinational", "")
    found = [every.index(event) for event in logic.arcs(cell)[arc][output_edge] if event.edge == input_edge]
    return arc, found


@pytest.mark.parametrize("order", [0, 1])
def test_choose_keeps_slowest_unate(order):
    cell = adder()
    every = logic.events(cell)
    arc, (first, second) = candidates(cell, every, "A", "CO", "rise", "rise")
    slow, fast = (first, second) if order == 0 else (second, first)
    print(f"check: A to CO rise keeps event {slow}, slower than {fast} at all four corners")
    every, grid, points = adder_grid(cell, {(slow, "CO"): [61e-12, 62e-12, 63e-12, 64e-12],
                                            (fast, "CO"): [60e-12, 61e-12, 62e-12, 63e-12]})
    chosen = run.choose(cell, every, grid, points)
    assert chosen[arc]["rise"] == [slow]


@pytest.mark.parametrize("order", [0, 1])
def test_choose_keeps_slowest_of_each_sense(order):
    cell = adder()
    every = logic.events(cell)
    arc, rising = candidates(cell, every, "B", "S", "fall", "rise")
    _, falling = candidates(cell, every, "B", "S", "fall", "fall")
    assert len(rising) == 2 and len(falling) == 2
    if order:
        rising, falling = rising[::-1], falling[::-1]
    print(f"check: B to S fall keeps {rising[0]} of {rising} and {falling[0]} of {falling}")
    delays = {(rising[0], "S"): [80e-12] * 4, (rising[1], "S"): [70e-12] * 4,
              (falling[0], "S"): [90e-12] * 4, (falling[1], "S"): [85e-12] * 4}
    every, grid, points = adder_grid(cell, delays)
    chosen = run.choose(cell, every, grid, points)
    assert sorted(chosen[arc]["fall"]) == sorted([rising[0], falling[0]])


# real runs of the kit inverter

def require_inverter():
    if not INVERTER.is_file():
        print(f"extract {INVERTER.name} first")
        subprocess.run(["signoff", "extract", "signoff/mufar.toml", "sg13g2_inv_1"],
                       cwd=REPOSITORY, check=True)
    return INVERTER


def inverter_point(folder, slew=0.0186, load=0.001, plan=None):
    cell = inverter()
    task = (cell, TYPICAL, require_inverter(), [0, 1], (0, 0), (slew, load), folder, plan or {})
    return cell, run.grid_point(task)


# The point where the truncation-error control has most to do: a slow ramp into a small load,
# whose output edge is a hundred times shorter than the ramp.
SLOW_SHARP = (2.5074, 0.001)


@pytest.fixture(scope="module")
def inverter_reference(tmp_path_factory):
    """Lengths of the product's run at SLOW_SHARP and a run on them at the reference step."""
    folder = tmp_path_factory.mktemp("inverter")
    _, product = inverter_point(folder / "product", *SLOW_SHARP)
    lengths = product["lengths"]
    _, fine = inverter_point(folder / "fine", *SLOW_SHARP,
                             plan={"lengths": lengths, "largest": convergence.REFERENCE,
                                   "options": convergence.REFERENCE_OPTIONS})
    return lengths, fine


def worst_against_fine(tmp_path, reference, largest, options):
    """Worst excess by kind of the inverter at the product's lengths and a rule, against a 0.1 ps step."""
    lengths, fine = reference
    _, ours = inverter_point(tmp_path / "rule", *SLOW_SHARP, plan={"lengths": lengths, "largest": largest,
                                                                   "options": options})
    worst = convergence.compare(ours, fine)
    for kind, (excess, name, value, reference) in sorted(worst.items()):
        print(f"  {kind} {excess:.2f} of the bound at {name} ({value:.5g} against {reference:.5g})")
    return worst


def test_time_step_within_bound(tmp_path, inverter_reference):
    print(f"check: kit inverter at {SLOW_SHARP[0]} ns and {SLOW_SHARP[1]} pF, largest step {deck.LARGEST:g} s and "
          f"'{deck.OPTIONS}', against a 0.1 ps step")
    worst = worst_against_fine(tmp_path, inverter_reference, deck.LARGEST, deck.OPTIONS)
    assert set(worst) == {"delay", "slew", "energy"}
    assert all(excess <= 1 for excess, *_ in worst.values()), worst


def four_times_longer():
    """The product's rule with a four times longer largest step, and trtol sixteen times larger, which
    lets the control take a four times longer step at second order, where it goes as trtol's root."""
    return 4 * deck.LARGEST, convergence.with_trtol(deck.OPTIONS, 16)


def test_four_times_the_step_is_out_of_bound(tmp_path, inverter_reference):
    largest, options = four_times_longer()
    print(f"check: the same point at a largest step of {largest:g} s and '{options}' leaves the bound")
    worst = worst_against_fine(tmp_path, inverter_reference, largest, options)
    assert max(excess for excess, *_ in worst.values()) > 1, worst


def row_tasks(folder, loads=(0.001, 0.0648, 0.3)):
    """Inverter points of one slew row, with settle times from a coarse run of the first."""
    cell = inverter()
    static = run.operating((cell, TYPICAL, require_inverter(), folder / "static"))["static"]
    return [(cell, TYPICAL, require_inverter(), [0, 1], (0, number), (0.0186, load), folder / f"point_0_{number}",
             {"settle": {0: 100e-12 + 3e3 * load * 1e-12, 1: 100e-12 + 3e3 * load * 1e-12}, "static": static})
            for number, load in enumerate(loads)]


def test_row_in_one_process_matches_each_point_on_its_own(tmp_path):
    print("check: three inverter points run in one ngspice process give every figure within a tenth of the "
          "study's bound of the same points run one by one")
    together = run.grid_row(row_tasks(tmp_path / "row"))
    alone = [run.grid_point(task) for task in row_tasks(tmp_path / "alone")]
    assert (tmp_path / "row" / "row_0_0" / "run_2.raw").is_file()
    for ours, theirs in zip(together, alone):
        worst = convergence.compare(ours, theirs)
        print("  " + ", ".join(f"{kind} {entry[0]:.3f}" for kind, entry in sorted(worst.items())))
        assert all(entry[0] <= 0.1 for entry in worst.values()), worst


def test_row_that_stalls_runs_each_point_on_its_own(monkeypatch, tmp_path):
    print("check: a row whose process stalls runs every point in a process of its own")
    spice = run.spice

    def stalled(folder, text, stop=None):
        if Path(folder).name.startswith("row_"):
            raise CharacteriseError(f"{folder}: timestep too small")
        return spice(folder, text, stop)

    monkeypatch.setattr(run, "spice", stalled)
    outcomes = run.grid_row(row_tasks(tmp_path, loads=(0.001, 0.3)))
    assert [outcome["point"] for outcome in outcomes] == [(0, 0), (0, 1)]
    assert all((tmp_path / f"point_0_{number}" / "run.raw").is_file() for number in range(2))


def test_row_needs_lengths_from_its_plan(tmp_path):
    print("check: a row point whose plan sets no lengths raises, because a coarse run belongs to a point alone")
    tasks = row_tasks(tmp_path, loads=(0.001,))
    task = tasks[0][:-1] + ({"static": tasks[0][-1]["static"]},)
    with pytest.raises(CharacteriseError, match="lengths"):
        run.grid_row([task])


def test_batch_refuses_decks_beyond_waveforms_and_loads(tmp_path):
    print("check: decks of two corners, or of two option sets, are not run in one process")
    cell = inverter()
    start, steps = logic.walk(cell, logic.events(cell))
    netlist = tmp_path / "inv.spice"
    netlist.write_text(".subckt sg13g2_inv_1 A Y VDD VSS\n.ends\n")
    slow = dict(TYPICAL, name="slow", process="ss", temp=125, vdd=1.08)

    def text(corner=TYPICAL, options=None, load=0.001):
        return deck.transient(cell, corner, netlist, start, steps, 0.0186, load, [1e-9] * len(steps), deck.LARGEST,
                              options=options)[0]

    assert "alter cly 0.3p" in deck.batch([text(), text(load=0.3)])
    with pytest.raises(ValueError):
        deck.batch([text(), text(corner=slow)])
    with pytest.raises(ValueError):
        deck.batch([text(), text(options="method=gear")])


def test_leakage_real_run(tmp_path):
    print("check: kit inverter leakage from a real operating point is positive and small")
    result = run.leakage((inverter(), TYPICAL, require_inverter(), tmp_path / "leakage"))
    assert [when for when, _ in result] == ["!A", "A"]
    assert all(0 < value < 1e4 for _, value in result)


def test_missing_netlist_raises(tmp_path):
    print("check: a missing netlist raises in a grid point, the leakage run and the pin run")
    cell, missing = inverter(), tmp_path / "nowhere" / "sg13g2_inv_1.spice"
    with pytest.raises((CharacteriseError, OSError, ValueError)):
        run.grid_point((cell, TYPICAL, missing, [0, 1], (0, 0), (0.0186, 0.001), tmp_path / "point", {}))
    with pytest.raises((CharacteriseError, OSError, ValueError)):
        run.leakage((cell, TYPICAL, missing, tmp_path / "leakage"))
    with pytest.raises((CharacteriseError, OSError, ValueError)):
        run.pins((cell, TYPICAL, missing, (0.0186, 0.001), tmp_path / "pins", {}))


def test_stalled_step_is_named_before_the_exit_code(tmp_path):
    print("check: a stalled step names itself even though ngspice exited with 1")
    text = ("Reference value :  1.62228e-08doAnalyses: TRAN:  Timestep too small; time = 1.7082e-08, "
            "timestep = 1.5e-24: trouble with node \"vprobe_s2#branch\"\ntran simulation(s) aborted\n")
    with pytest.raises(run.CharacteriseError, match="timestep too small"):
        run.check_log(text, 1, tmp_path)


# step lengths

STATIC = {(0,): 0.0, (1,): 0.0}

def test_cut_short_run_raises(monkeypatch, tmp_path):
    print("check: a transient that ngspice ends at half its stop time fails the point")
    writer = deck.transient

    def halved(*args, **keywords):
        text, times, ends, stop = writer(*args, **keywords)
        return text.replace(f"{deck.exact(stop)} 0", f"{deck.exact(stop / 2)} 0"), times, ends, stop

    monkeypatch.setattr(deck, "transient", halved)
    with pytest.raises(CharacteriseError, match="transient stopped"):
        inverter_point(tmp_path / "short", plan={"settle": {0: 100e-12, 1: 100e-12}, "static": STATIC})


def test_garbled_run_raises(monkeypatch, tmp_path):
    print("check: a raw file cut in its data fails the point")

    def garbled(folder, text, stop=None):
        spice(folder, text)
        path = Path(folder) / "run.raw"
        path.write_bytes(path.read_bytes()[:-12])

    spice = run.spice
    monkeypatch.setattr(run, "spice", garbled)
    with pytest.raises(RawError, match="bytes of data"):
        inverter_point(tmp_path / "garbled", plan={"settle": {0: 100e-12, 1: 100e-12}, "static": STATIC})


def fake_walk(monkeypatch, settles_by_run):
    """grid_point on fake runs whose steps settle as given, one list a run; returns the lengths each run had."""
    seen = []

    def walk_once(cell, corner, netlist, start, steps, slew, load, lengths, largest, folder, options=None,
                  reuse=False):
        seen.append(list(lengths))
        return {"time": [0.0]}, [0.0] * len(steps), list(lengths)

    def measure_walk(cell, corner, waveforms, steps, times, ends, slew, load, every, static):
        return {}, settles_by_run[len(seen) - 1], {}

    monkeypatch.setattr(run, "walk_once", walk_once)
    monkeypatch.setattr(run, "measure_walk", measure_walk)
    return seen


def test_step_too_short_for_its_settle_is_run_again(monkeypatch, tmp_path):
    cell = inverter()
    settle = {0: 100e-12, 1: 100e-12}
    first = deck.settle_length(100e-12, 0.0186)
    late = first / run.ACCEPT * 1.01
    print(f"check: a step of {first * 1e12:.0f} ps that settles at {late * 1e12:.1f} ps, just past 1/{run.ACCEPT:g} "
          "of it, runs once more on the measured settle")
    seen = fake_walk(monkeypatch, [[late, 100e-12], [late, 100e-12]])
    task = (cell, TYPICAL, "unused", [0, 1], (0, 0), (0.0186, 0.001), tmp_path / "point",
            {"settle": settle, "static": STATIC})
    result = run.grid_point(task)
    assert len(seen) == 2
    assert seen[1][0] == pytest.approx(deck.settle_length(late, 0.0186))
    assert seen[1][1] == pytest.approx(first)
    assert result["reruns"] == 1


def test_step_just_long_enough_is_kept(monkeypatch, tmp_path):
    cell = inverter()
    first = deck.settle_length(100e-12, 0.0186)
    inside = first / run.ACCEPT * 0.99
    print(f"check: a step of {first * 1e12:.0f} ps that settles at {inside * 1e12:.1f} ps is kept after one run")
    seen = fake_walk(monkeypatch, [[inside, inside]])
    task = (cell, TYPICAL, "unused", [0, 1], (0, 0), (0.0186, 0.001), tmp_path / "point",
            {"settle": {0: 100e-12, 1: 100e-12}, "static": STATIC})
    assert run.grid_point(task)["reruns"] == 0
    assert len(seen) == 1


def test_step_still_too_short_after_the_rerun_raises(monkeypatch, tmp_path):
    cell = inverter()
    print("check: a step that still ends too soon after running on its measured settle fails the point")
    seen = fake_walk(monkeypatch, [[1e-9, 0.0], [3e-9, 0.0]])
    task = (cell, TYPICAL, "unused", [0, 1], (0, 0), (0.0186, 0.001), tmp_path / "point",
            {"settle": {0: 100e-12, 1: 100e-12}, "static": STATIC})
    with pytest.raises(CharacteriseError, match="still end within"):
        run.grid_point(task)
    assert len(seen) == 2


def test_predicted_lengths():
    cell = adder()
    every = logic.events(cell)
    start, steps = logic.walk(cell, every[:2])
    print(f"check: a walk of {len(steps)} steps takes each event's own settle, and the longest for one without")
    settle = {0: 200e-12, 1: 400e-12}
    lengths = run.predicted_lengths(every, steps, {number: settle[number] for number in (0, 1)}, 0.0186)
    for (event, _), length in zip(steps, lengths):
        number = every.index(event)
        expected = settle.get(number, 400e-12)
        assert length == pytest.approx(deck.settle_length(expected, 0.0186))


@pytest.mark.parametrize("order", [0, 1])
def test_interpolate_is_bilinear(order):
    index = (deck.SLEWS, deck.LOADS)
    points = run.corners(index)
    values = [100e-12, 300e-12] if order == 0 else [300e-12, 100e-12]

    # a plane in slew and load is met exactly
    def plane(point):
        return values[0] + 1e-9 * deck.SLEWS[point[0]] + values[1] * 1e3 * deck.LOADS[point[1]]

    settles = {point: {0: plane(point), 1: 2 * plane(point)} for point in points}
    print(f"check: settle times on a plane in slew and load come back exactly at (3, 2), order {order}")
    found = run.interpolate(settles, points, index, (3, 2))
    assert found[0] == pytest.approx(plane((3, 2)), rel=1e-12)
    assert found[1] == pytest.approx(2 * plane((3, 2)), rel=1e-12)


def test_interpolate_keeps_only_events_of_every_corner():
    index = (deck.SLEWS, deck.LOADS)
    points = run.corners(index)
    settles = {point: {0: 1e-10, 1: 1e-10} for point in points}
    del settles[points[2]][1]
    print("check: an event missing at one corner gets no interpolated settle")
    assert set(run.interpolate(settles, points, index, (1, 1))) == {0}


# slowest side state of the routing mux

RMUX_LEGAL = "!((S0 & S1) | (S0 & S2) | (S0 & S3) | (S1 & S2) | (S1 & S3) | (S2 & S3))"


def rmux():
    import tomllib
    entry = tomllib.loads((REPOSITORY / "cells" / "functions.toml").read_text())["mufar_rmux4_1"]
    return logic.Cell("mufar_rmux4_1", list(entry["inputs"]), dict(entry["functions"]), dict(entry["three_state"]),
                      RMUX_LEGAL, 0.0, dict(entry["disable_nodes"]))


@pytest.mark.parametrize("order", [0, 1])
def test_choose_ignores_states_not_walked(order):
    cell = rmux()
    every = logic.events(cell)
    walked = set(logic.side_states(cell))
    arc = next(arc for arc in logic.arcs(cell) if arc.pin == "S2" and arc.kind == "three_state_enable")
    candidates = [every.index(event) for event in logic.arcs(cell)[arc]["rise"]]
    inside = [number for number in candidates if every[number] in walked]
    outside = [number for number in candidates if every[number] not in walked]
    assert len(inside) == 1 and len(outside) == 7
    points = run.corners((deck.SLEWS, deck.LOADS))
    # the state outside the walk is the slowest and must not be kept
    slow, other = (outside[0], inside[0]) if order == 0 else (outside[-1], inside[0])
    print(f"check: S2 enable rise keeps walked event {other} though event {slow} outside the walk is slower")
    grid = {point: {number: {"delay": {"Z": 50e-12}} for number in range(len(every))} for point in points}
    for point in points:
        grid[point][slow]["delay"]["Z"] = 90e-12
    chosen = run.choose(cell, every, grid, points)
    assert chosen[arc]["rise"] == [other]


@pytest.mark.parametrize("order", [0, 1])
def test_choose_keeps_slower_data_side_state(order):
    cell = rmux()
    every = logic.events(cell)
    arc = next(arc for arc in logic.arcs(cell) if arc.pin == "D1" and arc.kind == "combinational")
    candidates = [every.index(event) for event in logic.arcs(cell)[arc]["fall"]]
    assert len(candidates) == 8
    first, second = candidates[2], candidates[5]
    slow, fast = (first, second) if order == 0 else (second, first)
    print(f"check: D1 to Z fall keeps side state {slow}, 1 ps slower than {fast} at every corner point")
    points = run.corners((deck.SLEWS, deck.LOADS))
    grid = {point: {number: {"delay": {"Z": 50e-12}} for number in range(len(every))} for point in points}
    for point in points:
        grid[point][slow]["delay"]["Z"] = 61e-12
        grid[point][fast]["delay"]["Z"] = 60e-12
    assert run.choose(cell, every, grid, points)[arc]["fall"] == [slow]


# energy of a non-unate arc

@pytest.mark.parametrize("order", [0, 1])
def test_energy_follows_the_state_slower_at_most_points(order):
    cell = adder()
    every = logic.events(cell)
    arc, rising = candidates(cell, every, "B", "S", "fall", "rise")
    _, falling = candidates(cell, every, "B", "S", "fall", "fall")
    mostly, seldom = (rising[0], falling[0]) if order == 0 else (falling[0], rising[0])
    index = (deck.SLEWS, deck.LOADS)
    print(f"check: B to S fall, state {mostly} slower at 45 points and {seldom} at 4, takes {mostly}'s energy "
          "everywhere and each point's slower delay")
    grid = {}
    for slew_index in range(7):
        for load_index in range(7):
            point = (slew_index, load_index)
            late = point in ((3, 1), (6, 1), (6, 2), (6, 3))
            grid[point] = {number: {"delay": {"S": 50e-12, "CO": 50e-12}, "slew": {"S": 20e-12, "CO": 20e-12},
                                    "energy": {"S": 1e-15, "CO": 1e-15}} for number in range(len(every))}
            grid[point][mostly] = {"delay": {"S": 60e-12 if not late else 55e-12}, "slew": {"S": 20e-12},
                                   "energy": {"S": 2.3e-15}}
            grid[point][seldom] = {"delay": {"S": 58e-12 if not late else 61e-12}, "slew": {"S": 20e-12},
                                   "energy": {"S": 7.8e-15}}
    chosen = {arc: {"fall": [rising[0], falling[0]]}}
    found = {"grid": grid, "pins": {pin: {"capacitance": 0.001} for pin in cell.inputs},
             "leakage": [("!A", 1.0)], "seconds": 0.0, "points": 0, "reruns": 0}
    result = run.assemble(cell, chosen, found, index)
    entry = result["outputs"][0]["arcs"][0]
    assert entry["delay"]["fall"][3, 1] == pytest.approx(0.061)
    assert entry["delay"]["fall"][0, 0] == pytest.approx(0.060)
    assert np.all(entry["energy"]["fall"] == pytest.approx(0.0023))


def test_same_run_needs_the_very_deck_run_to_its_end(tmp_path):
    print("check: a study reads a folder's waveforms again only for the same deck that ran to its end")
    folder = tmp_path / "point"
    folder.mkdir()
    (folder / "run.cir").write_text("* deck\n")
    (folder / "run.log").write_text("stop time 1e-08\n")
    (folder / "run.raw").write_bytes(b"")
    assert run.same_run(folder, "* deck\n")
    assert not run.same_run(folder, "* other deck\n")
    (folder / "run.log").write_text("Error: no such vector\n")
    assert not run.same_run(folder, "* deck\n")
    assert not run.same_run(tmp_path / "nowhere", "* deck\n")

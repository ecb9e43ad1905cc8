"""Characterisation run tests."""

import subprocess
from pathlib import Path

import numpy as np
import pytest

from mufar.characterise import deck, logic, run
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


def inverter_point(folder, slew=0.0186, load=0.001):
    cell = inverter()
    task = (cell, TYPICAL, require_inverter(), [0, 1], (0, 0), (slew, load), folder)
    return cell, run.grid_point(task)


def test_time_step_small_enough(monkeypatch, tmp_path):
    print(f"check: kit inverter at 0.0186 ns and 0.001 pF, max step {deck.max_step(0.0186, 0.001) * 1e12:.2g} ps "
          "against 0.1 ps")
    cell, product = inverter_point(tmp_path / "product")
    monkeypatch.setattr(deck, "max_step", lambda slew, load: 0.1e-12)
    _, fine = inverter_point(tmp_path / "fine")
    every = logic.events(cell)
    assert set(product["events"]) == set(fine["events"]) == {0, 1}

    # compare every edge before judging, so the log shows all four
    apart = []
    for index, event in enumerate(every):
        for quantity in ("delay", "slew"):
            ours, reference = product["events"][index][quantity]["Y"], fine["events"][index][quantity]["Y"]
            error = ours / reference - 1
            print(f"  A {event.edge}: {quantity} {ours * 1e12:.3f} ps against {reference * 1e12:.3f} ps ({error:+.1%})")
            assert 0 < reference < 100e-12
            if abs(error) > 0.02:
                apart.append(f"A {event.edge} {quantity} {error:+.1%}")
    assert not apart, f"more than 2 % from the 0.1 ps run: {', '.join(apart)}"


def test_leakage_real_run(tmp_path):
    print("check: kit inverter leakage from a real operating point is positive and small")
    result = run.leakage((inverter(), TYPICAL, require_inverter(), tmp_path / "leakage"))
    assert [when for when, _ in result] == ["!A", "A"]
    assert all(0 < value < 1e4 for _, value in result)


def test_missing_netlist_raises(tmp_path):
    print("check: a missing netlist raises in a grid point, the leakage run and the pin run")
    cell, missing = inverter(), tmp_path / "nowhere" / "sg13g2_inv_1.spice"
    with pytest.raises((CharacteriseError, OSError, ValueError)):
        run.grid_point((cell, TYPICAL, missing, [0, 1], (0, 0), (0.0186, 0.001), tmp_path / "point"))
    with pytest.raises((CharacteriseError, OSError, ValueError)):
        run.leakage((cell, TYPICAL, missing, tmp_path / "leakage"))
    with pytest.raises((CharacteriseError, OSError, ValueError)):
        run.pins((cell, TYPICAL, missing, (0.0186, 0.001), tmp_path / "pins"))


def test_stalled_step_is_named_before_the_exit_code(tmp_path):
    print("check: a stalled step names itself even though ngspice exited with 1")
    text = ("Reference value :  1.62228e-08doAnalyses: TRAN:  Timestep too small; time = 1.7082e-08, "
            "timestep = 1.5e-24: trouble with node \"vprobe_s2#branch\"\ntran simulation(s) aborted\n")
    with pytest.raises(run.CharacteriseError, match="timestep too small"):
        run.check_log(text, 1, tmp_path)

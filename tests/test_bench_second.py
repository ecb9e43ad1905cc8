"""Second runs of the bench figures"""

import csv
import dataclasses
import os
import re
import shutil
import subprocess
import time as clock
from pathlib import Path

import numpy as np
import pytest

from mufar.bench import deck, figures, own, run, walk
from mufar.characterise import raw

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "bench" / "second"
EXTRACTED = ROOT / "build" / "extracted"
LIMITS = ROOT / "signoff" / "mufar.limits.toml"
VALUES = ROOT / "build" / "signoff" / "mufar" / "spec" / "values.csv"
PDK_ROOT = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")

ADDER = "mufar_fa28_1"
ADDER_PORTS = "A B CI S CO VDD VSS"
DRIVER_PORTS = "X A VDD VSS"
TYPICAL = "typ_1p20V_25C"
VDD = 1.2

# CI moves both ways while A and B differ, so CO follows CI
CARRY_WALK = ((1, 0, 0), (1, 0, 1), (1, 0, 0))


def corner(name):
    corners, _ = own.read_limits(LIMITS)
    return corners[name]


def extracted(cell):
    """Extracted netlist of a cell, failing when it is missing."""
    path = EXTRACTED / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing; run make extract"
    return path.resolve()


def port_line(path, cell, expected):
    """Fail when a hand deck would connect the cell in the wrong order."""
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", path.read_text(), re.M | re.I)
    assert match and match.group(1).split() == expected.split(), f"{path}: {cell} ports are not {expected}"


def adder_logic(state):
    total = sum(state)
    return {"S": total % 2, "CO": int(total >= 2)}


# product runs, one folder each

def product_points(folder, kind, cell, netlists, loads, process, temp):
    """Operating points of every state from the product's DC-only deck."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(deck.header(process, temp, VDD, PDK_ROOT))
    text = "\n".join(path.read_text() for path in netlists)
    print(f"run: {cell} DC deck, {process} {temp} C", flush=True)
    seconds = run.spice(folder, "dc", deck.dc(kind, cell, text, loads, VDD, header, netlists), own_init=True)
    print(f"run: {cell} DC deck took {seconds:.1f} s", flush=True)
    return [raw.read(folder / f"op{number}.raw") for number in range(len(kind.states))]


def product_walk(folder, kind, cell, netlists, loads, process, temp, max_step=deck.MAX_STEP):
    """Waveforms and transient figures of the product's walk deck."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(deck.header(process, temp, VDD, PDK_ROOT))
    text = "\n".join(path.read_text() for path in netlists)
    tran, starts, stop = deck.transient(kind, cell, text, loads, VDD, header, netlists, max_step)
    print(f"run: {cell} walk of {len(starts)} steps, largest step {max_step * 1e12:g} ps", flush=True)
    seconds = run.spice(folder, "tran", tran, own_init=True)
    print(f"run: {cell} walk took {seconds:.1f} s", flush=True)
    waveforms = raw.read(folder / "tran.raw")
    return figures.transient(kind, waveforms, starts, stop, VDD), waveforms, starts, stop


def made_up_bench(folder, cell, temp):
    """Every figure of the full adder walk on a made-up cell with no loads."""
    netlists = [(CASES / f"{cell}.spice").resolve(), extracted(deck.DRIVER)]
    kind = walk.adder(cell)
    points = product_points(folder / "dc", kind, cell, netlists, [], "tt", temp)
    result, waveforms, starts, stop = product_walk(folder / "tran", kind, cell, netlists, [], "tt", temp)
    return kind, figures.figures(kind, result, points, VDD), waveforms, [*starts[1:], stop]


def fa28_bench():
    kind, cell, loads = run.bench("fa28")
    return kind, cell, loads, [extracted(ADDER), extracted(deck.DRIVER)]


# hand-written decks

def hand_run(folder, name, text):
    """Run a hand deck in ngspice with the kit's .spiceinit and return its log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.cir").write_text(text)
    shutil.copy(PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT), OMP_NUM_THREADS="1")
    print(f"run: hand deck {name}", flush=True)
    done = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    failed = [line for line in log.splitlines() if line.lower().startswith("error")]
    assert done.returncode == 0 and not failed, f"{folder / name}.log: ngspice failed {failed[:1]}"
    return log


def printed(log, names):
    """Values of each printed vector, one list a name, in the order of the prints."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.M)
        assert found, f"ngspice printed no {name}"
        values[name] = [float(value) for value in found]
    return values


def adder_op_deck(title, temp, states, buffered):
    """fa28 with the bench loads at each state, its inputs from ideal sources or through buffers."""
    adder, driver = extracted(ADDER), extracted(deck.DRIVER)
    port_line(adder, ADDER, ADDER_PORTS)
    port_line(driver, deck.DRIVER, DRIVER_PORTS)
    lines = [f"* {title}", ".lib cornerMOSlv.lib mos_tt", f".temp {temp}", f".include {adder}", f".include {driver}",
             f"VDD vdd 0 {VDD}", f"VLOAD vload 0 {VDD}", f"VDRIVE vdrive 0 {VDD}"]

    # inputs
    for pin in ("a", "b", "ci"):
        if buffered:
            lines += [f"V{pin} {pin}_in 0 DC 0", f"XBUF{pin} {pin} {pin}_in vdrive 0 {deck.DRIVER}"]
        else:
            lines.append(f"V{pin} {pin} 0 DC 0")

    # adder and its loads, the load inputs that the bench leaves alone tied low
    lines += [
        f"XDUT a b ci s co vdd 0 {ADDER}",
        f"XCARRY 0 0 co carry_s carry_co vload 0 {ADDER}",
        f"XSUMA s 0 0 suma_s suma_co vload 0 {ADDER}",
        f"XSUMB s 0 0 sumb_s sumb_co vload 0 {ADDER}",
        ".control",
        "set num_threads=1",
        "set numdgt=12",
    ]
    for state in states:
        lines += [f"alter v{pin} dc = {level * VDD}" for pin, level in zip(("a", "b", "ci"), state)]
        lines += ["op", "print v(s) v(co) i(vdd) i(va) i(vb) i(vci)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# shared fa28 run at tt 27 C

@pytest.fixture(scope="module")
def typical_walk(tmp_path_factory):
    """DC points of every state and the short carry walk at the product's largest step."""
    kind, cell, loads, netlists = fa28_bench()
    kind = dataclasses.replace(kind, walk=CARRY_WALK)
    points = product_points(tmp_path_factory.mktemp("fa28_dc_27"), kind, cell, netlists, loads, "tt", 27)
    result, waveforms, starts, stop = product_walk(tmp_path_factory.mktemp("fa28_walk_27"), kind, cell,
                                                   netlists, loads, "tt", 27)
    return kind, points, result, waveforms, starts, stop


# energy

def test_energy_of_known_capacitor(tmp_path):
    cell_text = (CASES / "cap_adder.spice").read_text()
    farads = float(re.search(r"^CA A VSS (\S+)f$", cell_text, re.M).group(1)) * 1e-15
    kind, values, _, _ = made_up_bench(tmp_path, "cap_adder", 27)

    # count rising A edges
    steps = list(zip(kind.walk, kind.walk[1:]))
    rises = sum(1 for before, after in steps if before[0] == 0 and after[0] == 1)
    expected = rises * farads * VDD ** 2 / len(steps) * 1e15

    # The loaded driver draws about 0.3 fJ an edge more short-circuit charge than its twin, so the
    # capacitor is 20 fF to keep that near 3 % of the hand figure.
    print(f"check: energy_fj {values['energy_fj']:.4f} against {rises} rises x {farads * 1e15:g} fF x "
          f"{VDD} V^2 / {len(steps)} = {expected:.4f}")
    assert values["energy_fj"] == pytest.approx(expected, rel=0.05)


# leakage

def test_leakage_against_ideal_sources(tmp_path):
    states = ((0, 0, 0), (1, 1, 1))
    kind, cell, loads, netlists = fa28_bench()
    points = product_points(tmp_path / "bench", kind, cell, netlists, loads, "tt", 125)
    _, static = figures.operating(kind, points, VDD)

    # power of the same states with ideal sources on the inputs
    log = hand_run(tmp_path / "hand", "leak", adder_op_deck("fa28 leakage, ideal inputs", 125, states, False))
    currents = printed(log, ["i(vdd)", "i(va)", "i(vb)", "i(vci)"])
    for number, state in enumerate(states):
        hand_own = -VDD * currents["i(vdd)"][number] * 1e9
        hand_inputs = sum(-level * VDD * currents[f"i(v{pin})"][number] * 1e9
                          for pin, level in zip(("a", "b", "ci"), state))
        point = points[kind.states.index(state)]
        bench_own = -VDD * point["i(vdut)"][0] * 1e9
        bench_inputs = -VDD * (point["i(vdrv)"][0] - point["i(vtwin)"][0]) * 1e9
        bench = static[kind.states.index(state)] * 1e9
        label = "".join(map(str, state))
        print(f"check: state {label} at tt 125 C: bench {bench:.5g} nW, ideal sources {hand_own + hand_inputs:.5g} nW")
        print(f"check: state {label} inputs: drivers less twins {bench_inputs:.4g} nW, "
              f"ideal sources {hand_inputs:.4g} nW")
        assert bench == pytest.approx(hand_own + hand_inputs, rel=0.10)
        assert bench_own == pytest.approx(hand_own, rel=0.10)

        # The input share is a few % of the whole, so check it on its own to catch a lost or negated term.
        assert bench_inputs == pytest.approx(hand_inputs, rel=0.10, abs=1e-3)


# delay

def test_carry_delay_against_fine_step(tmp_path, typical_walk):
    kind, points, coarse, _, _, _ = typical_walk
    _, cell, loads, netlists = fa28_bench()
    _, waveforms, starts, _ = product_walk(tmp_path, kind, cell, netlists, loads, "tt", 27, max_step=1e-12)
    time = waveforms["time"]

    def first_crossing(vector, after, rising):
        """First time after the given one that the vector crosses VDD / 2 in the given sense."""
        keep = time >= after
        t, v = time[keep], waveforms[vector][keep]
        side = v > VDD / 2 if rising else v < VDD / 2
        i = int(np.argmax(side))
        assert side[i] and i > 0, f"{vector} never crosses after {after:.4g} s"
        return t[i - 1] + (VDD / 2 - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1])

    # measure each CI edge of the 1 ps run apart from the product code
    fine = {}
    for start, before, after in zip(starts, kind.walk, kind.walk[1:]):
        rising = after[2] == 1
        edge = "rise" if rising else "fall"
        assert before[2] != after[2] and adder_logic(after)["CO"] == after[2]
        ci_time = first_crossing("v(ci)", start, rising)
        fine[edge] = (first_crossing("v(co)", ci_time, rising) - ci_time) * 1e12

    # compare with the product at 20 ps
    for edge in ("rise", "fall"):
        product = coarse["delays"][("CI", "CO", edge)]
        print(f"check: CI to CO {edge}: product at 20 ps {product:.2f} ps, hand at 1 ps {fine[edge]:.2f} ps")
        assert abs(product - fine[edge]) <= max(0.02 * fine[edge], 1.0)

    # carry figure, the worse edge
    values = figures.figures(kind, coarse, points, VDD)
    print(f"check: carry_ps {values['carry_ps']:.2f} against the slower hand edge {max(fine.values()):.2f}")
    assert abs(values["carry_ps"] - max(fine.values())) <= max(0.02 * max(fine.values()), 1.0)

    # Rise and fall must be far enough apart that a swap would fail above.
    gap = abs(fine["rise"] - fine["fall"])
    print(f"check: rise and fall differ by {gap:.1f} ps")
    assert gap > 3 * max(0.02 * max(fine.values()), 1.0)


# swing

def test_high_level_is_lowest_of_dc_and_step_ends(tmp_path, typical_walk):
    kind, points, result, waveforms, starts, stop = typical_walk
    values = figures.figures(kind, result, points, VDD)

    # DC levels of every state from a hand deck
    log = hand_run(tmp_path, "levels", adder_op_deck("fa28 levels through buffers", 27, kind.states, True))
    levels = printed(log, ["v(s)", "v(co)"])
    dc_highs, dc_lows = {}, {}
    for number, state in enumerate(kind.states):
        for output, expected in adder_logic(state).items():
            level = levels[f"v({output.lower()})"][number]
            (dc_highs if expected else dc_lows)[(state, output)] = level

    # step-end levels from the product's waveforms
    end_highs, end_lows = [], []
    for end, state in zip([*starts[1:], stop], kind.walk[1:]):
        for output, expected in adder_logic(state).items():
            level = float(np.interp(end, waveforms["time"], waveforms[f"v({output.lower()})"]))
            (end_highs if expected else end_lows).append(level)

    lowest = min(dc_highs, key=dc_highs.get)
    highest = max(dc_lows, key=dc_lows.get)
    print(f"check: lowest DC high is {lowest[1]} in state {''.join(map(str, lowest[0]))} at "
          f"{dc_highs[lowest]:.9f} V, lowest step end {min(end_highs):.9f} V")
    print(f"check: highest DC low is {highest[1]} in state {''.join(map(str, highest[0]))} at "
          f"{dc_lows[highest]:.9f} V, highest step end {max(end_lows):.9f} V")

    # Check the DC points on their own first, because the step ends set both figures of this walk.
    dc_levels, _ = figures.operating(kind, points, VDD)
    dc_high, dc_low, _ = figures.swing(kind, [], dc_levels, VDD)
    hand_high = 100 * dc_highs[lowest] / VDD
    hand_low = 100 - 100 * dc_lows[highest] / VDD
    print(f"check: DC points only, high {dc_high:.8f} against hand {hand_high:.8f}, "
          f"low {dc_low:.8f} against hand {hand_low:.8f}")
    assert 100 - dc_high == pytest.approx(100 - hand_high, rel=0.01, abs=1e-7)
    assert 100 - dc_low == pytest.approx(100 - hand_low, rel=0.01, abs=1e-7)

    # whole figures, over DC points and step ends
    high = 100 * min(dc_highs[lowest], *end_highs) / VDD
    low = 100 - 100 * max(dc_lows[highest], *end_lows) / VDD
    print(f"check: high_pct {values['high_pct']:.8f} against hand {high:.8f}")
    print(f"check: low_pct {values['low_pct']:.8f} against hand {low:.8f}")
    assert 100 - values["high_pct"] == pytest.approx(100 - high, rel=0.01, abs=1e-7)
    assert 100 - values["low_pct"] == pytest.approx(100 - low, rel=0.01, abs=1e-7)


# settling

def test_slow_pass_node_settles_above_leakage(tmp_path):
    _, values, waveforms, ends = made_up_bench(tmp_path, "pass_adder", 27)
    ratio = values["settle_nw"] / values["leak_nw"]
    print(f"check: pass_adder settle_nw {values['settle_nw']:.4g} nW, leak_nw {values['leak_nw']:.4g} nW, "
          f"ratio {ratio:.0f}")
    assert values["settle_nw"] >= 10 * values["leak_nw"]

    # average own supply power over the last 100 ps of each step, apart from the product code
    window = 100e-12
    time, power = waveforms["time"], -VDD * waveforms["i(vdut)"]
    means = []
    for end in ends:
        inside = (time > end - window) & (time < end)
        t = np.concatenate(([end - window], time[inside], [end]))
        means.append(np.trapezoid(np.interp(t, time, power), t) / window * 1e9)
    print(f"check: settle_nw {values['settle_nw']:.4g} against hand {np.mean(means):.4g}, "
          f"settle_worst_nw {values['settle_worst_nw']:.4g} against hand {max(means):.4g}")
    assert values["settle_nw"] == pytest.approx(np.mean(means), rel=0.02)
    assert values["settle_worst_nw"] == pytest.approx(max(means), rel=0.02)


# study against signoff

@pytest.mark.parametrize("corner_name", [TYPICAL, "slow_1p08V_125C"])
def test_study_leakage_matches_signoff(tmp_path, corner_name):
    assert VALUES.is_file(), f"{VALUES} is missing; run make signoff"
    where = f"{corner_name} temp=125"
    with VALUES.open(newline="") as handle:
        stated = [float(row["value"]) for row in csv.DictReader(handle)
                  if row["row"] == "fa28_leak" and row["where"] == where]
    assert stated, f"{VALUES} has no fa28_leak at {where}; run make signoff"

    # leakage on the study path
    extracted(ADDER)
    extracted(deck.DRIVER)
    print(f"run: fa28 DC deck on the study path at {where}", flush=True)
    started = clock.monotonic()
    study, = own.leak_at_points("fa28", [(corner(corner_name), 125)], tmp_path, EXTRACTED, workers=1)
    print(f"run: took {clock.monotonic() - started:.1f} s", flush=True)
    for value in stated:
        print(f"check: fa28 leak_nw at {where}: study {study:.6g} nW, signoff {value:.6g} nW")
        assert study == pytest.approx(value, rel=0.01)

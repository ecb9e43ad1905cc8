"""Second runs of unsimulated Liberty figures"""

import re
from pathlib import Path

import pytest

from mufar.characterise import run

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
LIB = ROOT / "lib"

TYPICAL = {"process": "tt", "vdd": 1.2, "temp": 25}
SLOW = {"process": "ss", "vdd": 1.08, "temp": 125}


def netlist(cell):
    path = EXTRACTED / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing; run make extract first"
    return path


def liberty_cell(corner, cell):
    text = (LIB / f"mufar_{corner}.lib").read_text()
    start = text.index(f"cell ({cell})")
    following = text.find("\n  cell (", start + 1)
    return text[start:following if following > 0 else len(text)]


def table_entry(block, row, column):
    """Entry of a Liberty table block at index_1 position row and index_2 position column."""
    values = re.search(r"values \((.*?)\);", block, re.S).group(1)
    rows = re.findall(r'"([^"]+)"', values)
    return float(rows[row].split(",")[column])


def timing_table(cell_text, related, kind, table):
    for group in re.finditer(r"timing \(\) \{(.*?)\n      \}", cell_text, re.S):
        body = group.group(1)
        if f'related_pin : "{related}"' in body and f"timing_type : {kind};" in body:
            return body[body.index(f"{table} ("):]
    raise AssertionError(f"no {kind} {table} from {related}")


def measured(text, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", text, re.M | re.I)
    assert match, f"ngspice printed no {name}"
    return float(match.group(1))


def simulate(tmp_path, name, corner, body):
    deck = "\n".join([
        f"* {name}",
        f".lib cornerMOSlv.lib mos_{corner['process']}",
        f".temp {corner['temp']}",
        ".options method=gear",
        f"VDD VDD 0 {corner['vdd']}",
        "VSS VSS 0 0",
        body,
        ".end",
    ]) + "\n"
    print(f"second simulation {name}")
    return run.spice(tmp_path / name, deck)


# disable

def disable_deck(level, pull_ohms=None):
    """S0 falls after 1 ns with a 0.0966 ns slew while D0 holds Z at level; Z loaded by 1 fF."""
    ramp = 0.0966 / 0.6
    pull = ""
    if pull_ohms:
        pull = f"VP P 0 {(1 - level) * 1.2}\nRP Z P {pull_ohms}"
    return f"""
.include {netlist('mufar_rmux4_1')}
VD0 D0 0 {level * 1.2}
VD1 D1 0 0
VD2 D2 0 0
VD3 D3 0 0
VS0 S0 0 PWL(0 1.2 1n 1.2 {1 + ramp}n 0)
VS1 S1 0 0
VS2 S2 0 0
VS3 S3 0 0
X1 D0 D1 D2 D3 S0 S1 S2 S3 Z VDD VSS mufar_rmux4_1
CZ Z 0 1f
{pull}
.control
set num_threads=1
tran 0.1p 3n 0 0.2p
let data = abs(i(vd0))
meas tran on_current find data at=0.9n
let drop = data - on_current / 2
meas tran node when v(x1.s0_n)=0.6 cross=last
meas tran release when drop=0 cross=last
print node - {1 + ramp / 2}n
.endc
"""


@pytest.mark.parametrize("level, table", [(0, "cell_rise"), (1, "cell_fall")])
def test_disable_delay_against_a_second_run(tmp_path, level, table):
    cell = liberty_cell("typ_1p20V_25C", "mufar_rmux4_1")
    stated = table_entry(timing_table(cell, "S0", "three_state_disable", table), 1, 0)
    text = simulate(tmp_path, f"disable_{level}", TYPICAL, disable_deck(level))
    second = measured(text, r"node - [0-9.]+n") * 1e9
    print(f"Z from {level} to z: table {stated:.4f} ns, second run {second:.4f} ns")
    assert second == pytest.approx(stated, rel=0.10)


LOW_LEVEL_MISS = ("listed miss: the table times the PMOS gate node, but a low level is released by the NMOS, "
                  "whose gate is the select itself; against a 20 kOhm pull to VDD the data current halves "
                  "about 30 ps before the select's 50 % point")


@pytest.mark.parametrize("level, table", [
    pytest.param(0, "cell_rise", marks=pytest.mark.xfail(strict=True, reason=LOW_LEVEL_MISS)),
    (1, "cell_fall"),
])
def test_disable_releases_the_level_near_the_stated_time(tmp_path, level, table):
    cell = liberty_cell("typ_1p20V_25C", "mufar_rmux4_1")
    stated = table_entry(timing_table(cell, "S0", "three_state_disable", table), 1, 0)
    ramp = 0.0966 / 0.6
    text = simulate(tmp_path, f"release_{level}", TYPICAL, disable_deck(level, "20k"))
    release = measured(text, "release") * 1e9 - (1 + ramp / 2)
    print(f"Z from {level} to z: table {stated:.4f} ns, pull release {release:.4f} ns")
    assert stated / 2 <= release <= stated * 2


# max_capacitance

def capacitance_deck(load_pf, output, side):
    """A rises at 1 ns and falls at 11 ns with an 18.6 ps slew, the other inputs held as side gives."""
    ramp = 0.0186 / 0.6
    b, ci = side
    return f"""
.include {netlist('mufar_fa28_1')}
VA A 0 PWL(0 0 1n 0 {1 + ramp}n 1.08 11n 1.08 {11 + ramp}n 0)
VB B 0 {b * 1.08}
VCI CI 0 {ci * 1.08}
X1 A B CI S CO VDD VSS mufar_fa28_1
CS S 0 {load_pf}p
CCO CO 0 {load_pf}p
.control
set num_threads=1
tran 1p 21n 0 20p
meas tran up_low when v({output})=0.216 rise=1
meas tran up_high when v({output})=0.864 rise=1
meas tran down_high when v({output})=0.864 fall=1
meas tran down_low when v({output})=0.216 fall=1
print up_high-up_low down_low-down_high
.endc
"""


@pytest.mark.parametrize("output, side", [("CO", (1, 0)), ("S", (0, 0))])
def test_max_capacitance_against_a_second_run(tmp_path, output, side):
    cell = liberty_cell("slow_1p08V_125C", "mufar_fa28_1")
    pin = cell[cell.index(f"pin ({output})"):]
    stated = float(re.search(r"max_capacitance : ([0-9.e-]+);", pin).group(1))
    text = simulate(tmp_path, f"max_load_{output}", SLOW, capacitance_deck(stated, output.lower(), side))
    worst = max(measured(text, r"up_high-up_low"), measured(text, r"down_low-down_high")) * 1e9
    print(f"{output} at {stated:.4f} pF: slowest edge {worst:.3f} ns against 2.5074 ns")
    assert worst == pytest.approx(2.5074, rel=0.10)


# energy of a pass-gate output

SLOW = {"process": "ss", "vdd": 1.08, "temp": 125}


def serf_cycle_deck():
    """CI rises at 1 ns and falls at 6 ns with an 18.6 ps slew while A is high and B low; S and CO loaded by 1 fF."""
    ramp = 0.0186 / 0.6
    return f"""
.include {netlist('mufar_faserf_1')}
VA A 0 1.08
VB B 0 0
VCI CI 0 PWL(0 0 1n 0 {1 + ramp}n 1.08 6n 1.08 {6 + ramp}n 0)
X1 A B CI S CO VDD VSS mufar_faserf_1
CS S 0 1f
CCO CO 0 1f
.control
set num_threads=1
tran 0.1p 11n 0 1p
let supply = -i(vdd)
meas tran charge_rise integ supply from=1n to=6n
meas tran charge_fall integ supply from=6n to=11n
meas tran still_high avg supply from=5.7n to=6n
meas tran still_low avg supply from=10.7n to=11n
meas tran s_high find v(s) at=11n
.endc
"""


def test_serf_ci_to_s_energy_against_a_second_run(tmp_path):
    # The supply pays for S's load once a cycle, when S rises through M5 and M6; CO fills from CI through M10.
    cell = liberty_cell("slow_1p08V_125C", "mufar_faserf_1")
    start = cell.index("pin (S)")
    block = cell[start:cell.index("pin (CO)", start)]
    group = block[block.index('related_pin : "CI";', block.index("internal_power ()")):]
    stated = table_entry(group[group.index("rise_power"):], 0, 0) + table_entry(group[group.index("fall_power"):], 0, 0)
    text = simulate(tmp_path, "serf_cycle", SLOW, serf_cycle_deck())
    charge = (measured(text, "charge_rise") - measured(text, "still_high") * 5e-9
              + measured(text, "charge_fall") - measured(text, "still_low") * 5e-9)
    second = (1.08 * charge - 1e-15 * 1.08 ** 2) * 1e12
    print(f"CI to S rise plus fall energy at ss: table {stated * 1e3:.3f} fJ, second run {second * 1e3:.3f} fJ, "
          f"S ends at {measured(text, 's_high'):.3f} V")
    assert second == pytest.approx(stated, rel=0.10)


# arcs of the SERF that start beside another output's wrong level

def pin_block(cell_text, pin):
    start = cell_text.index(f"pin ({pin})")
    following = cell_text.find("\n    pin (", start + 1)
    return cell_text[start:following if following > 0 else len(cell_text)]


def rested_deck(related, rises, sides, slew_ns, load_pf, output, edge, level, stop_ns):
    """related moves once at 1 ns from the DC point of its start state, the other inputs held at sides."""
    ramp = slew_ns / 0.6
    start, end = (0, level) if rises else (level, 0)
    sources = [f"V{related} {related} 0 PWL(0 {start} 1n {start} {1 + ramp}n {end})"]
    sources += [f"V{pin} {pin} 0 {value * level}" for pin, value in sides.items()]
    return f"""
.include {netlist('mufar_faserf_1')}
{chr(10).join(sources)}
X1 A B CI S CO VDD VSS mufar_faserf_1
CS S 0 {load_pf}p
CCO CO 0 {load_pf}p
.control
set num_threads=1
tran 0.1p {stop_ns}n 0 1p
meas tran edge when v({output.lower()})={level / 2} {edge}=last
print edge - {1 + ramp / 2}n
.endc
"""


SERF_RESTED = {
    # A to CO rise from 001, where S sits at its listed level
    "CO rise on A rise from 001": ("CO", "A", "cell_rise", 0, 3, [(True, {"B": 0, "CI": 1})]),
    # A to S fall from 010 and 100, where CO sits at its listed level; the table holds the slower
    "S fall on A rise from 010 or A fall from 100": ("S", "A", "cell_fall", 3, 0,
                                                     [(True, {"B": 1, "CI": 0}), (False, {"B": 0, "CI": 0})]),
}


@pytest.mark.parametrize("case", list(SERF_RESTED))
def test_serf_edge_beside_a_wrong_level_from_its_dc_point(tmp_path, case):
    output, related, table, slew_index, load_index, starts = SERF_RESTED[case]
    slew, load = (0.0186, 0.0966, 0.174, 0.3294)[slew_index], (0.001, 0.0234, 0.039, 0.0648)[load_index]
    block = pin_block(liberty_cell("slow_1p08V_125C", "mufar_faserf_1"), output)
    stated = table_entry(timing_table(block, related, "combinational", table), slew_index, load_index)
    delays = []
    for number, (rises, sides) in enumerate(starts):
        edge = "rise" if table == "cell_rise" else "fall"
        deck = rested_deck(related, rises, sides, slew, load, output, edge, SLOW["vdd"], 5)
        text = simulate(tmp_path, f"rested_{output}_{number}", SLOW, deck)
        delays.append(measured(text, r"edge - [0-9.]+n") * 1e9)
    second = max(delays)
    print(f"{case} at ss, {slew} ns, {load} pF: table {stated:.4f} ns, second runs {delays} ns")
    assert abs(second - stated) <= max(0.05 * second, 0.002)

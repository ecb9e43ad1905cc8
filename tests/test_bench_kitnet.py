"""Kit adder netlist converter tests."""

import itertools
import os
import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import pytest

from mufar.bench import kitnet

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "bench"
MAPPED = ROOT / "study" / "kit_adder_mapped.v"
EXTRACTED = ROOT / "build" / "extracted"
PDK_ROOT = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")

KIT_CELLS = ("sg13g2_nor2_1", "sg13g2_a21oi_1", "sg13g2_xnor2_1")
EXPECTED_CELLS = {"sg13g2_nor2_1": 2, "sg13g2_a21oi_1": 1, "sg13g2_xnor2_1": 2}
VDD = 1.2


def kit_cells():
    """Extracted kit cells, failing when one is missing."""
    for cell in KIT_CELLS:
        path = EXTRACTED / f"{cell}.spice"
        assert path.is_file(), (f"{path} is missing; run signoff extract signoff/mufar.toml "
                                f"{' '.join(KIT_CELLS)} from {ROOT}")
    return kitnet.extracted(EXTRACTED)


def mapped_subckt():
    return kitnet.subckt(kitnet.read_verilog(MAPPED.read_text()), kit_cells())


# committed mapping

def test_mapped_netlist_holds_expected_cells():
    text = MAPPED.read_text()
    assert text.startswith("// Generated"), "mapped netlist lacks its generated header"
    netlist = kitnet.read_verilog(text)
    cells = Counter(instance.cell for instance in netlist.instances)
    print(f"check: {MAPPED.name} holds {dict(cells)}")
    assert netlist.module == "kit_adder"
    assert netlist.ports == ["A", "B", "CI", "S", "CO"]
    assert cells == EXPECTED_CELLS


def test_mapped_netlist_converts():
    text = mapped_subckt()
    lines = text.splitlines()
    print(f"check: {len(lines) - 2} instances converted")
    assert lines[0] == ".subckt kit_adder A B CI S CO VDD VSS"
    assert lines[-1] == ".ends kit_adder"
    assert Counter(line.split()[-1] for line in lines[1:-1]) == EXPECTED_CELLS


def test_kit_node_order_follows_subckt_line():
    netlist = kitnet.read_verilog(MAPPED.read_text())
    lines = mapped_subckt().splitlines()[1:-1]
    for instance, line in zip(netlist.instances, lines):
        ports = kitnet.cell_ports(EXTRACTED / f"{instance.cell}.spice", instance.cell)
        print(f"check: {instance.name} {instance.cell} in order {' '.join(ports)}")
        nodes = [port if port in kitnet.POWER else instance.pins[port] for port in ports]
        assert line == f"X{instance.name} {' '.join(nodes)} {instance.cell}"


# made-up cell

def test_cell_ports_reads_subckt_line():
    print("check: toyaoi_1 ports as written")
    assert kitnet.cell_ports(CASES / "toyaoi_1.spice") == ["VSS", "B1", "Y", "VDD", "A2", "A1"]
    with pytest.raises(ValueError, match="not sg13g2_nor2_1"):
        kitnet.cell_ports(CASES / "toyaoi_1.spice", "sg13g2_nor2_1")


def test_toy_node_order_follows_subckt_line():
    print("check: pins out of order come out in toyaoi_1 port order")
    netlist = kitnet.read_verilog((CASES / "kitnet_toy.v").read_text())
    assert kitnet.subckt(netlist, kitnet.extracted(CASES)).splitlines() == [
        ".subckt kit_adder A B CI S CO VDD VSS",
        "Xfirst VSS CI middle VDD B A toyaoi_1",
        "Xsecond VSS CI CO VDD middle B toyaoi_1",
        "Xthird VSS middle S VDD CI A toyaoi_1",
        ".ends kit_adder",
    ]


# refused netlists

@pytest.mark.parametrize("case, message", [
    ("kitnet_assign.v", "statement not understood: assign CO = carry"),
    ("kitnet_garbled.v", "garbled instance carry_gate"),
    ("kitnet_missing_pin.v", "toyaoi_1 sum_gate: pin B1 not connected"),
    ("kitnet_unknown_cell.v", "unknown cell nokit_fa_1"),
    ("kitnet_three_ports.v", "has ports"),
])
def test_refused(case, message):
    print(f"check: {case} is refused with '{message}'")
    with pytest.raises(ValueError, match=re.escape(message)):
        netlist = kitnet.read_verilog((CASES / case).read_text())
        kitnet.subckt(netlist, kitnet.extracted(CASES))


# kit adder in ngspice

def test_kit_adder_truth_table(tmp_path):
    states = list(itertools.product((0, 1), repeat=3))
    models = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
    deck = ["* kit adder, eight input states at once",
            f".lib {models} mos_tt",
            ".temp 27"]
    deck += [f".include {EXTRACTED / cell}.spice" for cell in KIT_CELLS]
    deck += [mapped_subckt(), f"VDD vdd 0 {VDD}"]

    # Give each input state its own adder and ideal sources.
    for index, state in enumerate(states):
        for name, level in zip(("a", "b", "ci"), state):
            deck.append(f"V{name}{index} {name}{index} 0 {VDD * level}")
        deck.append(f"Xadder{index} a{index} b{index} ci{index} s{index} co{index} vdd 0 kit_adder")
    outputs = " ".join(f"v(s{index}) v(co{index})" for index in range(len(states)))
    deck += [".control", "op", f"print {outputs}", ".endc", ".end"]
    (tmp_path / "adder.cir").write_text("\n".join(deck) + "\n")
    shutil.copy(PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", tmp_path / ".spiceinit")

    print(f"run: ngspice on {len(states)} kit adders in {tmp_path}")
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT), OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "adder.cir"], cwd=tmp_path, env=environment,
                            capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-2000:]
    levels = {name: float(value) for name, value in re.findall(r"^v\((\w+)\)\s*=\s*(\S+)", log, re.M)}

    for index, (a, b, ci) in enumerate(states):
        total = a + b + ci
        sum_level, carry_level = levels[f"s{index}"], levels[f"co{index}"]
        print(f"check: A={a} B={b} CI={ci}  S={sum_level:.3f} V  CO={carry_level:.3f} V")
        assert abs(sum_level - VDD * (total % 2)) < 0.1 * VDD
        assert abs(carry_level - VDD * (total // 2)) < 0.1 * VDD

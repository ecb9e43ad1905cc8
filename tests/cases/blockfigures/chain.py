#!/usr/bin/env python3
"""Carry-chain cases of the block figures check, written by OpenSTA."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
FLOW_HOME = Path(os.environ.get("FLOW_HOME") or "/opt/orfs/flow")
TECH_LEF = FLOW_HOME / "platforms" / "ihp-sg13g2" / "lef" / "sg13g2_tech.lef"
CORNER = "slow_1p08V_125C"
OPENROAD = ("openroad", "-exit", "-no_init", "-no_splash")

# the CI -> CO arc of tiny_fx_1 in each variant
VARIANTS = ("full", "noarc", "rise", "risetable")

BUILD = """read_lef {tech}
read_lef {lef}
read_verilog {verilog}
link_design tiny_chain
set block [ord::get_db_block]
set core [odb::Rect]
$core init 0 0 40320 7560
$block setCoreArea $core
foreach {{name x}} {{add_0 0 add_1 11520 add_2 23040}} {{
  set inst [$block findInst $name]
  $inst setLocation $x 0
  $inst setPlacementStatus PLACED
}}
write_db {odb}
"""

# one lumped wire capacitance on each net of the chain, pF, at its driver
SPEF = """*SPEF "IEEE 1481-1998"
*DESIGN "tiny_chain"
*DATE "0"
*VENDOR "none"
*PROGRAM "chain.py"
*VERSION "0"
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*PORTS
ci I
co O

"""
NETS = (
    ("ci", 0.001, ("*P ci I", "*I add_0:CI I")),
    ("carry[0]", 0.002, ("*I add_0:CO O", "*I add_1:CI I")),
    ("carry[1]", 0.003, ("*I add_1:CO O", "*I add_2:CI I")),
    ("co", 0.004, ("*I add_2:CO O", "*P co O")),
)


def spef():
    text = SPEF
    for net, cap, pins in NETS:
        text += f"*D_NET {net} {cap}\n*CONN\n" + "".join(f"{pin}\n" for pin in pins)
        node = pins[0].split()[1]
        text += f"*CAP\n1 {node} {cap}\n*END\n\n"
    return text


def ci_arc(text):
    # The CI -> CO timing group of tiny_fx_1.
    cell = text.index("cell (tiny_fx_1)")
    groups = list(re.finditer(r"      timing \(\) \{\n.*?\n      \}\n", text[cell:], re.S))
    found = [group for group in groups if 'related_pin : "CI";' in group.group()]
    if len(found) != 1:
        raise SystemExit("chain.lib: tiny_fx_1 has no single CI timing group")
    return cell + found[0].start(), cell + found[0].end()


def without(group, kind):
    return re.sub(rf"        {kind} \(SLEW_BY_LOAD\) \{{\n.*?\n        \}}\n", "", group, count=1, flags=re.S)


def variant(text, name):
    start, end = ci_arc(text)
    group = text[start:end]
    if name == "noarc":
        group = ""
    elif name == "rise":
        group = without(without(group, "cell_fall"), "fall_transition")
        group = group.replace("timing_type : combinational;", "timing_type : combinational_rise;")
    elif name == "risetable":
        group = without(without(group, "cell_fall"), "fall_transition")
    return text[:start] + group + text[end:]


def run(command, work):
    done = subprocess.run(command, cwd=work, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if done.returncode:
        raise SystemExit(f"{' '.join(map(str, command))} failed:\n{done.stdout}{done.stderr}")
    return done.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=HERE, help="folder for the written cases")
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    base = (HERE / "chain.lib").read_text()

    with tempfile.TemporaryDirectory() as folder:
        work = Path(folder)

        # routed database, constraints and empty parasitics
        print("chain: building the database")
        script = work / "build.tcl"
        script.write_text(BUILD.format(tech=TECH_LEF, lef=HERE / "chain.lef", verilog=HERE / "chain.v",
                                       odb=work / "6_final.odb"))
        run([*OPENROAD, str(script)], work)
        shutil.copy(HERE / "chain.sdc", work / "6_final.sdc")
        (work / "6_final.spef").write_text(spef())
        dump = run(["openroad", "-no_init", "-no_splash", "-exit", "-python",
                    str(ROOT / "mufar" / "masters_dump.py"), str(work / "6_final.odb")], work)
        (args.out / "chain.dump").write_text(f"# written by chain.py from chain.v\n{dump}")

        # one Liberty and one figures file for each variant
        for name in VARIANTS:
            print(f"chain: variant {name}")
            lib = args.out / f"chain_{name}.lib"
            lib.write_text(f"/* written by chain.py from chain.lib, CI -> CO of tiny_fx_1: {name} */\n"
                           + variant(base, name))
            environment = dict(os.environ, BLOCK_DIR=str(work), BLOCK_CORNER=CORNER, BLOCK_LIBS=str(lib))
            done = subprocess.run([*OPENROAD, str(ROOT / "block" / "figures.tcl")], cwd=work, env=environment,
                                  capture_output=True, text=True, stdin=subprocess.DEVNULL)
            if done.returncode:
                raise SystemExit(f"figures.tcl failed on variant {name}:\n{done.stdout}{done.stderr}")
            (args.out / f"chain_{name}.txt").write_text(
                f"# written by chain.py from block/figures.tcl on chain_{name}.lib\n{done.stdout}")
    print(f"chain: {len(VARIANTS)} variants in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

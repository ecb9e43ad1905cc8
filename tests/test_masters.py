"""Routed block master check tests."""

import os
import random
import re
import subprocess
from pathlib import Path

import pytest

from mufar import masters
from mufar.masters import MastersError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "masters"
NETLIST = CASES / "small.v"
CELLS = ["mufar_fa28_1", "mufar_rmux4_1"]
KIT_LEF = Path(os.environ.get("FLOW_HOME") or "/opt/orfs/flow") / "platforms" / "ihp-sg13g2" / "lef"

# bit_0 against the VDD stripe of clean.dump, x 30 to 32.2 um and y 5 to 50 um
STRIPE_EDGES = [
    ("ends 1 nm short of the stripe", (19.919, 7.56, 29.999, 11.34), False),
    ("overlaps the stripe's left edge by 1 nm", (19.921, 7.56, 30.001, 11.34), True),
    ("starts 1 nm past the stripe", (32.201, 7.56, 42.281, 11.34), False),
    ("overlaps the stripe's right edge by 1 nm", (32.199, 7.56, 42.279, 11.34), True),
    ("ends 1 nm above the stripe", (21, 46.221, 31.08, 50.001), False),
    ("ends at the stripe's top", (21, 46.22, 31.08, 50), True),
    ("starts 1 nm below the stripe", (21, 4.999, 31.08, 8.779), False),
    ("starts at the stripe's bottom", (21, 5, 31.08, 8.78), True),
]

BUILD = """read_lef {kit}/sg13g2_tech.lef
read_lef {kit}/sg13g2_stdcell.lef
{lefs}
read_verilog {netlist}
link_design masters_small
set block [ord::get_db_block]
set core [odb::Rect]
$core init 20000 5000 90000 50000
$block setCoreArea $core
foreach {{name x y}} {{bit_0 21000 7560 mux_0 62000 11340}} {{
  set inst [$block findInst $name]
  if {{$inst != "NULL"}} {{
    $inst setLocation $x $y
    $inst setPlacementStatus PLACED
  }}
}}
set layer [[ord::get_db_tech] findLayer TopMetal1]
foreach {{name type x}} {{VDD POWER 30000 VSS GROUND 70000}} {{
  set net [odb::dbNet_create $block $name]
  $net setSpecial
  $net setSigType $type
  set wire [odb::dbSWire_create $net ROUTED]
  odb::dbSBox_create $wire $layer $x 5000 [expr {{$x + 2200}}] 50000 STRIPE
}}
write_db {odb}
"""


# text dumps

def judged(dump_text, cells=CELLS):
    netlist = masters.read_netlist(NETLIST)
    return masters.judge(netlist, masters.parse_dump(dump_text), cells)


def case(name):
    return (CASES / name).read_text()


def moved(text, name, box):
    line = re.compile(rf"^inst {re.escape(name)} (\S+) .*$", re.M)
    text, count = line.subn(lambda m: f"inst {name} {m.group(1)} {' '.join(map(str, box))}", text)
    assert count == 1
    return text


def test_clean_dump_passes():
    print("check: clean dump passes, escaped cfg\\[0\\] matches \\cfg[0] of the netlist")
    assert judged(case("clean.dump")) == []


def test_missing_master_fails():
    failures = judged(case("no_mux.dump"))
    print(f"check: dump without mufar_rmux4_1 fails: {failures}")
    assert any("mux_0 (mufar_rmux4_1) is missing" in failure for failure in failures)
    assert any("mufar_rmux4_1 has 0 in the database" in failure for failure in failures)


def test_swapped_kind_fails():
    failures = judged(case("swapped.dump"))
    print(f"check: bit_2 swapped to mufar_fa10_1 fails: {failures}")
    assert "instance bit_2 is mufar_fa10_1 in the database, mufar_fa28_1 in the netlist" in failures


def test_cloned_instance_fails():
    failures = judged(case("cloned.dump"))
    print(f"check: an extra mufar_fa28_1 fails: {failures}")
    assert failures == ["mufar_fa28_1 has 4 in the database, 3 in the netlist (extra: bit_2_clone1)"]


def test_missing_buffer_fails():
    failures = judged(case("no_buffer.dump"))
    print(f"check: zbuf_0 missing fails although another sg13g2_buf_1 is placed: {failures}")
    assert failures == ["instance zbuf_0 (sg13g2_buf_1) is missing from the database"]


def test_kind_off_stripes_fails():
    failures = judged(moved(case("clean.dump"), "mux_0", (80, 11.34, 93.92, 15.12)))
    print(f"check: mux_0 moved off the stripes fails: {failures}")
    assert failures == ["no mufar_rmux4_1 instance lies under a TopMetal1 stripe of VDD or VSS"]


@pytest.mark.parametrize("label, box, passes", STRIPE_EDGES, ids=[edge[0] for edge in STRIPE_EDGES])
def test_stripe_edges(label, box, passes):
    failures = judged(moved(case("clean.dump"), "bit_0", box))
    print(f"check: bit_0 {label}, {'passes' if passes else 'fails'}")
    expected = [] if passes else ["no mufar_fa28_1 instance lies under a TopMetal1 stripe of VDD or VSS"]
    assert failures == expected


def test_no_stripe_fails():
    failures = judged(case("no_stripe.dump"))
    print(f"check: a database without TopMetal1 stripes fails: {failures}")
    assert failures == ["the database has no TopMetal1 stripe of VDD or VSS"]


def test_unused_drawn_cell_fails():
    failures = judged(case("clean.dump"), CELLS + ["mufar_fa10_1"])
    print(f"check: a drawn cell without instance fails: {failures}")
    assert failures == ["drawn cell mufar_fa10_1 has no instance in the netlist"]


@pytest.mark.parametrize("label, edit, message", [
    ("garbled line", lambda text: case("garbled.dump"), "line 6 does not parse"),
    ("no end line", lambda text: text.replace("end 7 2\n", ""), "is not the end line"),
    ("miscounted", lambda text: text.replace("end 7 2", "end 8 2"), "counts 8 instances"),
    ("banner ahead", lambda text: "OpenROAD 26Q2\n" + text, "is not the begin line"),
    ("no output", lambda text: "", "printed nothing"),
])
def test_bad_dump_fails(label, edit, message):
    print(f"check: dump with {label} raises")
    with pytest.raises(MastersError, match=message):
        judged(edit(case("clean.dump")))


def test_core_line():
    dump = masters.parse_dump(case("clean.dump").replace("end 7 2", "core 20.16 22.68 89.76 86.94\nend 7 2"))
    print(f"check: the core line reads as {dump.core} nm")
    assert dump.core == (20160, 22680, 89760, 86940)


@pytest.mark.parametrize("label, lines, message", [
    ("repeated", "core 0 0 10 10\ncore 0 0 10 10", "line 12 repeats the core box"),
    ("not a number", "core 0 0 ten 10", "line 11 does not parse"),
    ("inverted", "core 10 0 0 10", "line 11 does not parse"),
])
def test_bad_core_line_fails(label, lines, message):
    print(f"check: dump with a {label} core line raises")
    with pytest.raises(MastersError, match=message):
        masters.parse_dump(case("clean.dump").replace("end 7 2", f"{lines}\nend 7 2"))


# netlist

def test_netlist_instances():
    instances = masters.read_netlist(NETLIST)
    print(f"check: small.v holds {instances}")
    assert instances == {"cfg[0]": "sg13g2_dlhq_1", "mux_0": "mufar_rmux4_1", "zbuf_0": "sg13g2_buf_1",
                         "bit_0": "mufar_fa28_1", "bit_1": "mufar_fa28_1", "bit_2": "mufar_fa28_1"}


@pytest.mark.parametrize("label, old, new, message", [
    ("unclosed instance", ".CO(carry[3]));", ".CO(carry[3])", "'\\(' is not closed"),
    ("stray word", "  assign co", "  garbage\n  assign co", "neither a declaration"),
    ("declaration without ';'", "wire q, z;", "wire q, z", "neither a declaration"),
    ("behavioural block", "  assign co = carry[3];", "  always @(ci) q <= d;", "stray '@'"),
    ("positional connection", "(.A(z), .X(y))", "(z, y)", r"not \.PIN\(net\)"),
    ("unterminated comment", "carry chain */", "carry chain", "unterminated comment"),
    ("no endmodule", "endmodule", "", "not closed by endmodule"),
])
def test_garbled_netlist_fails(tmp_path, label, old, new, message):
    text = NETLIST.read_text()
    assert old in text
    path = tmp_path / "garbled.v"
    path.write_text(text.replace(old, new))
    print(f"check: netlist with {label} raises")
    with pytest.raises(MastersError, match=message):
        masters.read_netlist(path)


def test_missing_netlist_fails(tmp_path):
    print("check: a missing netlist fails the command")
    assert masters.main(["--odb", str(tmp_path / "any.odb"), "--netlist", str(tmp_path / "none.v"),
                         "--cells", *CELLS]) == 1


# reader on odb files

def build_odb(tmp_path, netlist_text, lefs=()):
    netlist = tmp_path / "small.v"
    netlist.write_text(netlist_text)
    odb = tmp_path / "small.odb"
    lefs = [ROOT / "lef" / f"{cell}.lef" for cell in CELLS] + list(lefs)
    script = tmp_path / "build.tcl"
    script.write_text(BUILD.format(kit=KIT_LEF, netlist=netlist, odb=odb,
                                   lefs="\n".join(f"read_lef {lef}" for lef in lefs)))
    run = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                         capture_output=True, text=True)
    assert run.returncode == 0 and odb.is_file(), run.stdout + run.stderr
    return odb


def check_odb(odb, capsys):
    code = masters.main(["--odb", str(odb), "--netlist", str(NETLIST), "--cells", *CELLS])
    return code, capsys.readouterr().out


def test_reader_clean(tmp_path, capsys):
    code, out = check_odb(build_odb(tmp_path, NETLIST.read_text()), capsys)
    print(f"check: odb of small.v passes\n{out}")
    assert code == 0 and "masters_small: 6 netlist instances found" in out


def test_reader_core(tmp_path):
    dump = masters.read_database(build_odb(tmp_path, NETLIST.read_text()))
    print(f"check: the reader gives the core box {dump.core} nm")
    assert dump.core == (20000, 5000, 90000, 50000)


def test_reader_swapped(tmp_path, capsys):
    text = NETLIST.read_text().replace("mufar_fa28_1 bit_2", "mufar_fa10_1 bit_2")
    code, out = check_odb(build_odb(tmp_path, text, [CASES / "mufar_fa10_1.lef"]), capsys)
    print(f"check: odb with bit_2 swapped fails\n{out}")
    assert code == 1
    assert "FAIL  instance bit_2 is mufar_fa10_1 in the database, mufar_fa28_1 in the netlist" in out


def test_reader_missing_master(tmp_path, capsys):
    text, count = re.subn(r"mufar_rmux4_1 mux_0 \(.*?\);", "", NETLIST.read_text(), flags=re.S)
    assert count == 1
    code, out = check_odb(build_odb(tmp_path, text), capsys)
    print(f"check: odb without mux_0 fails\n{out}")
    assert code == 1 and "FAIL  instance mux_0 (mufar_rmux4_1) is missing from the database" in out


def test_reader_missing_odb(tmp_path, capsys):
    code, out = check_odb(tmp_path / "none.odb", capsys)
    print(f"check: a missing odb fails\n{out}")
    assert code == 1 and "not found" in out


def test_reader_garbled_odb(tmp_path, capsys):
    odb = tmp_path / "garbled.odb"
    odb.write_bytes(random.Random(1).randbytes(4096))
    code, out = check_odb(odb, capsys)
    print(f"check: an odb of random bytes fails\n{out}")
    assert code == 1 and "the odb reader crashed" in out


def test_reader_cut_odb(tmp_path, capsys):
    odb = build_odb(tmp_path, NETLIST.read_text())
    odb.write_bytes(odb.read_bytes()[:odb.stat().st_size // 2])
    code, out = check_odb(odb, capsys)
    print(f"check: an odb cut to half its size fails\n{out}")
    assert code == 1 and "the odb reader crashed" in out

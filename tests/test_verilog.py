"""Functional model tests in Icarus Verilog."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = Path(__file__).parent / "cases" / "verilog"


def simulate(cell, tmp_path, model=None):
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    assert iverilog and vvp, "Icarus Verilog is not on PATH"
    program = tmp_path / f"{cell}.vvp"
    model = model or ROOT / "cells" / f"{cell}.v"
    subprocess.run([iverilog, "-g2012", "-o", str(program), str(model), str(BENCHES / f"tb_{cell}.v")],
                   check=True, capture_output=True, text=True)
    result = subprocess.run([vvp, "-n", str(program)], check=True, capture_output=True, text=True)
    print(result.stdout)
    errors = re.search(r"^errors (\d+)$", result.stdout, re.M)
    assert errors, "the testbench printed no error count"
    return result.stdout, int(errors.group(1))


@pytest.mark.parametrize("cell", ["mufar_fa28_1", "mufar_fa10_1", "mufar_faserf_1"])
def test_adder_truth_table(cell, tmp_path):
    output, errors = simulate(cell, tmp_path)
    assert output.count("a=") == 8
    assert errors == 0


def test_adder_bench_catches_a_carry_that_ignores_ci(tmp_path):
    text = (ROOT / "cells" / "mufar_fa10_1.v").read_text()
    broken = text.replace("(CI & (A | B))", "(A & CI)")
    assert broken != text
    model = tmp_path / "broken.v"
    model.write_text(broken)
    _, errors = simulate("mufar_fa10_1", tmp_path, model)
    assert errors == 1


def test_rmux4_no_select_drives_z(tmp_path):
    output, errors = simulate("mufar_rmux4_1", tmp_path)
    assert "none z=z" in output
    assert errors == 0


def test_rmux4_two_selects_drive_x(tmp_path):
    output, _ = simulate("mufar_rmux4_1", tmp_path)
    lines = [line for line in output.splitlines() if line.startswith("two ")]
    assert len(lines) == 2
    assert all(line.endswith("z=x") for line in lines)


def test_rmux4_bench_catches_a_model_without_x(tmp_path):
    # a model that lets S0 win a fight must fail the bench
    text = (ROOT / "cells" / "mufar_rmux4_1.v").read_text()
    broken = text.replace("(select == 4'b0001) ? data[0]", "select[0] ? data[0]")
    assert broken != text
    model = tmp_path / "broken.v"
    model.write_text(broken)
    _, errors = simulate("mufar_rmux4_1", tmp_path, model)
    assert errors > 0


def test_missing_model_fails(tmp_path):
    with pytest.raises(subprocess.CalledProcessError):
        simulate("mufar_rmux4_1", tmp_path, tmp_path / "gone.v")

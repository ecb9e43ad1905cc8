"""Study table areas"""

import pytest

from mufar.bench import run, table


@pytest.mark.parametrize("name, width, height", [("fa28", 10.08, 3.78), ("faserf", 5.76, 3.78)])
def test_area_is_the_lef_size(name, width, height):
    print(f"check: the study's area of {name} is {width} x {height} um from its LEF")
    assert table.area(name) == pytest.approx(width * height, abs=1e-6)


def test_unknown_bench_fails():
    print("check: a bench with no cell fails with its name")
    with pytest.raises(run.BenchError, match="no cell is known for bench nobench"):
        table.area("nobench")

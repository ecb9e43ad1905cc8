# Mufar

Mufar is a library of row cells for IHP SG13G2 that an eFPGA tile needs and the kit lacks: four full adders that compete for the carry chain, a configuration latch, one-hot transmission-gate routing muxes, routing buffers and a carry-select cell. Every cell is drawn by the project's own layout compiler from a rule table read out of the kit's DRC deck, and is judged by `signoff`. The first two cells are `mufar_fa28_1` (mirror full adder) and `mufar_rmux4_1` (one-hot routing mux). The user guide in `doc/` describes the cells and how they are built.

## Repository

| folder | contents |
|---|---|
| `mufar/` | the Python package with the rule table reader, the layout compiler (`mufar/layout`), the row template check and the LEF writer |
| `cells/` | one schematic (`.spice`), layout script (`.py`) and Verilog model (`.v`) for each cell |
| `tech/` | `sg13g2_rules.toml`, the rule and row table, generated from the kit |
| `lef/` | the committed LEF abstracts, which `signoff` compares with the ones just built in `build/lef` |
| `signoff/` | the sign-off configuration, its locked specification part and the list of open items (`pending`) |
| `tests/` | unit tests (pytest) |
| `doc/` | the user guide (reStructuredText) |

Everything that is built goes to `build/`, which is not committed.

## Requirements

You need the `signoff` command (installed at `/usr/local/bin/signoff`) with KLayout, Magic, Netgen and ngspice, and the IHP kit under `$PDK_ROOT` (`/opt/pdk`, kit folder `/opt/pdk/ihp-sg13g2`). The kit is read at run time and never copied into the repository. The unit tests of the Verilog models also need Icarus Verilog (`iverilog`) on `PATH`.

The Python side runs on Python 3.11 in a virtual environment in `.venv`. The packages are pinned in `pyproject.toml` (gdstk 1.0.2, numpy 2.4.6, pytest 9.2.0) and all come from PyPI.

## Building

On a fresh machine, run these two commands from the repository root:

```
make
make test
```

`make` is the main job. It creates the Python environment, draws every cell's layout, checks each layout against the row template (`make template`), writes the LEF abstracts and extracts each cell with `signoff extract`. `make test` is what CI runs. It builds the cells, checks them against the row template, writes their views, runs `signoff run signoff/mufar.toml`, prints the open items of `signoff/pending` and runs the unit tests.

These targets are useful while you work:

| command | what it does |
|---|---|
| `make cell CELL=mufar_fa28_1` | one cell's layout, template check, LEF and extraction |
| `make template` | every drawn cell's rails, NWell and pin widths against the row table |
| `make rules` | regenerates `tech/sg13g2_rules.toml` from the kit |
| `make review` | reruns the ngspice decks of the second design review's cases (`tests/cases/review`) |

If `python3.11` is not the interpreter you want, give another one with `make env PYTHON_BASE=...`.

## Sign-off

Only a run of `signoff run` whose last line starts with `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands on `signoff/pending`, and `make test` prints that list after the run so that you can see what is still open. `SIGNOFF FAIL` and `SIGNOFF ERROR` fail the run and CI. The full report of the last run is written to `build/signoff/mufar/report.json`.

"""Pass-gate wiring tests: the options of mufar.layout.channel, and the layouts that it must leave alone."""

import hashlib
import importlib.util
import json
from pathlib import Path

import pytest

from mufar.layout import channel
from mufar.layout.compiler import Cell

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "layout"
PRINTS = CASES / "fingerprints.json"


def describe(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "cells" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.describe()


def fingerprint(cell):
    shapes = {layer: sorted(boxes) for layer, boxes in cell.shapes.items()}
    text = json.dumps([shapes, sorted(cell.labels)], sort_keys=True)
    return hashlib.sha256(text.encode()).hexdigest()


@pytest.mark.parametrize("options, message", [
    ({"metal2": "x"}, "metal2 takes 'n' or 'p'"),
    ({"tie": "middle"}, "tie takes 'first', 'last' or an index"),
    ({"join": 2}, "join takes 'first' or 'last'"),
])
def test_garbled_options_fail(options, message):
    cell = Cell("mufar_faserf_1")
    with pytest.raises(channel.ChannelError, match=message):
        cell.net("P", track=2, **options)


def test_options_reach_the_net():
    cell = Cell("mufar_faserf_1")
    cell.net("P", track=2, metal2="n", below=True, tie="first", join="first")
    assert cell.nets["P"].extra == {"metal2": "n", "tie": "first", "join": "first"}
    assert cell.nets["P"].track == 2


def test_tie_index_just_past_the_nodes():
    # P of the SERF has two NMOS nodes: index 1 is the last, 2 is past it
    cell = describe("mufar_faserf_1").build()
    option = cell.option("P")
    items = [item for position in range(len(cell.nodes)) for item in cell.node_items(position, "n")
             if item["net"] == "P" and item.get("contact")]
    option.extra["tie"] = 1
    assert channel.tie_item(cell, "P", option, "n") is items[1]
    option.extra["tie"] = 2
    with pytest.raises(channel.ChannelError, match="tie 2 is past its 2 nmos nodes"):
        channel.tie_item(cell, "P", option, "n")
    option.extra["tie"] = -1
    with pytest.raises(channel.ChannelError, match="tie -1 is past"):
        channel.tie_item(cell, "P", option, "n")


def test_tie_without_a_channel_track_fails():
    cell = describe("mufar_faserf_1")
    cell.net("P", metal2="n", below=True, tie="first", join="first")
    with pytest.raises(channel.ChannelError, match="a tie needs a channel track"):
        cell.build()


def test_join_without_a_neighbour_fails():
    # B gates one column alone, so there is nothing to join it to
    cell = describe("mufar_faserf_1")
    cell.net("B", track=4, pin="node", join="first")
    with pytest.raises(channel.ChannelError, match="no neighbour gated by B alone"):
        cell.build()


def test_pin_node_needs_one_node():
    # A has two nodes wired across the landings, so an upright pin on one node is ambiguous
    cell = describe("mufar_faserf_1")
    cell.net("A", track=1, pin="node")
    with pytest.raises(channel.ChannelError, match="pin='node' needs exactly one node"):
        cell.build()


@pytest.mark.parametrize("name", ["mufar_fa28_1", "mufar_rmux4_1", "mufar_faserf_1"])
def test_drawn_cells_unchanged(name):
    # the shapes of the drawn cells, as tests/cases/layout/fingerprints.json holds them;
    # a deliberate change to one of these layouts updates that file in the same commit
    cell = describe(name).build()
    assert fingerprint(cell) == json.loads(PRINTS.read_text())[name]


def write_prints():
    """Write fingerprints.json from the cell scripts as they stand: python tests/test_layout_channel.py --write."""
    prints = {"about": "written by python tests/test_layout_channel.py --write, from the cell scripts as they stood"}
    prints.update({name: fingerprint(describe(name).build()) for name in ("mufar_fa28_1", "mufar_rmux4_1", "mufar_faserf_1")})
    PRINTS.write_text(json.dumps(prints, indent=1) + "\n")


if __name__ == "__main__":
    import sys
    if sys.argv[1:] != ["--write"]:
        sys.exit("usage: python tests/test_layout_channel.py --write")
    write_prints()

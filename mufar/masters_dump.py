"""Routed database dump for the master check."""

import sys
from decimal import Decimal

# Run this file under `openroad -python`, because odb is OpenROAD's own module
# and the repository venv lacks it.
import odb

STRIPE_LAYER = "TopMetal1"


def box_text(box, dbu):
    values = (box.xMin(), box.yMin(), box.xMax(), box.yMax())
    return " ".join(f"{Decimal(value) / Decimal(dbu):f}" for value in values)


def dump(path):
    database = odb.dbDatabase.create()
    odb.read_db(database, path)
    chip = database.getChip()
    block = chip.getBlock() if chip else None
    if block is None:
        print(f"{path} holds no block", file=sys.stderr)
        return 1
    dbu = block.getDbUnitsPerMicron()

    # core box
    core = f"core {box_text(block.getCoreArea(), dbu)}"

    # instances
    lines = []
    for instance in block.getInsts():
        lines.append(f"inst {instance.getName()} {instance.getMaster().getName()} "
                     f"{box_text(instance.getBBox(), dbu)}")
    instances = len(lines)

    # stripes
    for net in block.getNets():
        for wire in net.getSWires():
            for box in wire.getWires():
                if box.isVia():
                    continue
                layer = box.getTechLayer()
                if layer is not None and layer.getName() == STRIPE_LAYER:
                    lines.append(f"stripe {net.getName()} {box_text(box, dbu)}")

    sys.stdout.write("".join(f"{line}\n" for line in [f"begin {block.getName()}", core, *lines]))
    print(f"end {instances} {len(lines) - instances}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: openroad -python -exit masters_dump.py DATABASE.odb", file=sys.stderr)
        sys.exit(2)
    sys.exit(dump(sys.argv[1]))

#!/usr/bin/env python3
"""mufar_rmux4_1 layout."""

import sys

from mufar.layout.compiler import Cell, main


def describe():
    cell = Cell("mufar_rmux4_1")

    # two mirrored groups: inverter, pass gate, pass gate, inverter
    cell.place([
        ("MPI0", "MNI0"), ("~MPT0", "~MNT0"), ("~MPT1", "~MNT1"), ("~MPI1", "~MNI1"),
        ("MPI2", "MNI2"), ("~MPT2", "~MNT2"), ("~MPT3", "~MNT3"), ("~MPI3", "~MNI3"),
    ])

    # Z joins under and over the diffusion, and crosses the channel once between pass pairs
    cell.net("Z", below=True, above=True, link="m1", link_at=1, pin=True, align="linked")
    for k in range(4):
        side = "first" if k % 2 == 0 else "last"
        cell.net(f"D{k}", link="m1", pin=True, align=True)
        cell.net(f"S{k}", track=2, pin=True, bridge=side)
        cell.net(f"S{k}_N", track=4, link="m1", bridge=side)
    cell.net("VSS", align=True)
    cell.net("VDD", align=True)
    return cell


if __name__ == "__main__":
    sys.exit(main(describe))

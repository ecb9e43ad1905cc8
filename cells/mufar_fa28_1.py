#!/usr/bin/env python3
"""mufar_fa28_1 layout."""

import sys

from mufar.layout.compiler import Cell, main


def describe():
    cell = Cell("mufar_fa28_1")

    # carry stage behind its output inverter, then the sum stage ahead of its own
    cell.place([
        ("MP13", "MN13"), ("~MP1", "~MN1"), ("~MP2", "~MN2"), ("MP5", "MN5"), ("MP4", "MN4"), ("~MP3", "~MN3"),
        ("~MP9", "~MN9"), ("~MP12", "~MN12"), ("MP8", "MN8"), ("MP7", "MN7"), ("MP6", "MN6"),
        ("~MP10", "~MN10"), ("MP11", "MN11"), ("~MP14", "~MN14"),
    ])

    # outputs cross the channel at the cell ends
    cell.net("CO", link="m1", pin=True, align=True)
    cell.net("S", link="m1", pin=True, align=True)

    # inputs on three tracks, two of them pinned at the ends of their runs
    cell.net("A", track=2, pin="start")

    # A and CI pass on both sides of B's pin all along B's run, so the pin gets 0.28 um of the 0.30 um default
    cell.net("B", track=3, pin=True, pin_width=0.28)
    cell.net("CI", track=4, pin="end")

    # the stage outputs share the first track and reach it by Metal2
    cell.net("con", track=1, link="m2", align=True)
    cell.net("sn", track=1, link="m2", align=True, apart=True)

    # parallel-branch nodes jump their rail node under and over the diffusion
    cell.net("y", below=True)
    cell.net("w", below=True)
    cell.net("yp", above=True)
    cell.net("wp", above=True)
    return cell


if __name__ == "__main__":
    sys.exit(main(describe))

#!/usr/bin/env python3
"""mufar_faserf_1 layout."""

import sys

from mufar.layout.compiler import Cell, main


def describe():
    cell = Cell("mufar_faserf_1")

    # XNOR of A and B, the carry multiplexer, then the XNOR of P and CI
    cell.place([("~M1", "~M4"), ("~M2", "M3"), ("M10", "~M9"), ("~M5", "~M8"), ("~M6", "M7")])

    # inputs
    cell.net("B", track=4, pin="node")
    cell.net("A", track=1, pin="end")
    cell.net("CI", track=4, pin="start")

    # P's two NMOS nodes meet under the diffusion, since no NMOS here goes to VSS.
    # The first also climbs to track 2 in Metal2, and one contact serves both P-gated columns.
    cell.net("P", track=2, metal2="n", below=True, tie="first", join="first")

    # outputs
    cell.net("CO", track=3, pin="node")
    cell.net("S", track=1, pin="node")
    return cell


if __name__ == "__main__":
    sys.exit(main(describe))

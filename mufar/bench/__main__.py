"""Bench command"""

import argparse
import math
import os
import sys

from . import own, run, schematic, table


def show(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) and math.isfinite(value) else f"{name} = {value}")


def from_signoff(arguments):
    """One run at the corner and conditions that signoff sets."""
    try:
        header, netlist, folder = (os.environ[f"SIGNOFF_{key}"] for key in ("HEADER", "NETLIST", "DIR"))
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise SystemExit(f"bench: run needs signoff's SIGNOFF_HEADER, _NETLIST, _DIR and _VDD ({error})")
    print(f"bench {arguments.name} at {os.environ.get('SIGNOFF_CORNER', '?')}, {os.environ.get('SIGNOFF_TEMP', '?')} C", flush=True)
    values, seconds = run.full(arguments.name, folder, header, [netlist], vdd, own_init=False)
    print(f"bench {arguments.name}: dc {seconds['dc']:.1f} s, transient {seconds['tran']:.1f} s", flush=True)
    show(values)


def lift(arguments):
    own.lift(arguments.limits, arguments.row, arguments.name, arguments.out, arguments.extracted, arguments.workers)


def leak_check(arguments):
    """Fail when a point is over the row's limit, and say so apart when exactly one is."""
    over, limit = own.over_limit(arguments.limits, arguments.row, arguments.name, arguments.out,
                                 arguments.extracted, arguments.workers)
    if not over:
        print(f"no point over the {arguments.row} limit of {limit:g} nW")
        return 0
    where = ", ".join(f"{corner} {temp} C ({value:.4g} nW)" for corner, temp, value in over)
    if len(over) == 1:
        print(f"exactly one point over the {arguments.row} limit of {limit:g} nW: {where}")
    else:
        print(f"{len(over)} points over the {arguments.row} limit of {limit:g} nW: {where}")
    return 1


def study(arguments):
    results = own.study(arguments.names, arguments.limits, arguments.out, arguments.extracted, arguments.workers)
    table.write(results, arguments.out, arguments.table)


def schematic_study(arguments):
    failed = schematic.main_study(arguments.limits, arguments.out, arguments.extracted, arguments.workers,
                                  arguments.results, arguments.table)
    if failed:
        print(f"bench: {failed} runs of the schematic study failed", file=sys.stderr)
        return 1
    return 0


def schematic_table(arguments):
    failed = schematic.write_table(schematic.read_results(arguments.results), arguments.table)
    print(f"wrote {arguments.table} from {arguments.results}")
    if failed:
        print(f"bench: the results hold {len(failed)} failed runs", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mufar.bench")
    commands = parser.add_subparsers(dest="command", required=True)
    signoff_run = commands.add_parser("run", help="one run under signoff's [[bench]] command")
    signoff_run.add_argument("name")
    for command in ("lift", "leak-check", "study"):
        sub = commands.add_parser(command)
        sub.add_argument("--limits", default="signoff/mufar.limits.toml")
        sub.add_argument("--extracted", default="build/extracted")
        sub.add_argument("--out", default=f"build/bench/{command}")
        sub.add_argument("--workers", type=int, default=os.cpu_count() or 1)
        if command == "study":
            sub.add_argument("--table", required=True, help="reStructuredText table to write")
            sub.add_argument("names", nargs="+")
        else:
            sub.add_argument("--row", required=True)
            sub.add_argument("--name", required=True, help="bench")

    # schematic study of the thesis adders, and its table alone
    study_command = commands.add_parser("schematic", help="the thesis adders' variants at schematic level")
    study_command.add_argument("--limits", default="signoff/mufar.limits.toml")
    study_command.add_argument("--extracted", default="build/extracted")
    study_command.add_argument("--out", default="build/schematic")
    study_command.add_argument("--workers", type=int, default=3)
    study_command.add_argument("--results", default=schematic.RESULTS)
    study_command.add_argument("--table", default=schematic.TABLE)
    table_command = commands.add_parser("schematic-table", help="the schematic study's table from its results")
    table_command.add_argument("--results", default=schematic.RESULTS)
    table_command.add_argument("--table", default=schematic.TABLE)
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "run":
            from_signoff(arguments)
        elif arguments.command == "lift":
            lift(arguments)
        elif arguments.command == "leak-check":
            return leak_check(arguments)
        elif arguments.command == "schematic":
            return schematic_study(arguments)
        elif arguments.command == "schematic-table":
            return schematic_table(arguments)
        else:
            study(arguments)
    except run.BenchError as error:
        print(f"bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

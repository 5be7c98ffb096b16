"""python -m emberlib: one sub-command a stage."""

import argparse
import sys
import time
from pathlib import Path

from . import EmberError
from .characterise import Context, characterise
from .liberty import merge, write_cell_library
from .runner import RunStats


def command_characterise(arguments):
    only = [name for name in (arguments.only or "").split(",") if name]
    for cell_name in arguments.cell:
        for corner_name in arguments.corner:
            stats = RunStats()
            start = time.monotonic()
            tables = characterise(cell_name, corner_name, only=only or None, workers=arguments.workers,
                                  tables=arguments.tables, stats=stats)
            context = Context(cell_name, corner_name)
            command = f"python -m emberlib characterise --cell {cell_name} --corner {corner_name}"
            path = write_cell_library(Path(arguments.out) / corner_name / f"{cell_name}.lib", context.cell,
                                      context.corner, tables, context.header, context.kit, command)
            print(summary(path, tables, stats, time.monotonic() - start, context))


def summary(path, tables, stats, seconds, context):
    unit = context.header.attributes["time_unit"]
    lines = [f"{path}: {context.cell.name} at {context.corner.name} ({context.corner.role})",
             f"  decks {stats.decks} ({stats.simulated} simulated, {stats.retried} of them retried with a halved step, "
             f"{stats.cached} cached), "
             f"{stats.core_seconds:.0f} core-seconds, {seconds:.0f} s wall"]
    for name, arc in sorted(tables["arcs"].items()):
        for edge in ("rise", "fall"):
            table = arc["states"][arc["plain"][edge]][f"cell_{edge}"]
            lines.append(f"  {arc['timing_type']} {name} cell_{edge}: {table[0][0]:.4g} to {table[-1][-1]:.4g} x {unit}")
    for pin, values in sorted(tables["capacitance"].items()):
        lines.append(f"  pin {pin} capacitance {values['capacitance']:.4g} (rise {values['rise']:.4g}, "
                     f"fall {values['fall']:.4g})")
    leakage = [state["value"] for state in tables["leakage"]]
    lines.append(f"  leakage {min(leakage):.4g} to {max(leakage):.4g} over {len(leakage)} states, "
                 f"{context.header.attributes['leakage_power_unit']}")
    return "\n".join(lines)


def command_merge(arguments):
    for corner in arguments.corner:
        paths = sorted((Path(arguments.source) / corner).glob("*.lib"))
        out = Path(arguments.out) / corner / f"emberlib_{corner}.lib"
        merge(paths, out, corner)
        print(f"{out}: {len(paths)} cells")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m emberlib")
    commands = parser.add_subparsers(dest="command", required=True)

    run = commands.add_parser("characterise", help="simulate and write Liberty for cells and corners")
    run.add_argument("--cell", action="append", required=True)
    run.add_argument("--corner", action="append", required=True)
    run.add_argument("--only", help="comma-separated groups to remake: arc names (GATE-Q), capacitance, leakage")
    run.add_argument("--out", default="liberty", help="folder of the per-cell Liberty files")
    run.add_argument("--tables", default="build/tables")
    run.add_argument("--workers", type=int)
    run.set_defaults(handler=command_characterise)

    join = commands.add_parser("merge", help="join the cells of a corner into one library")
    join.add_argument("--corner", action="append", required=True)
    join.add_argument("--source", default="liberty")
    join.add_argument("--out", default="build/lib")
    join.set_defaults(handler=command_merge)

    arguments = parser.parse_args(argv)
    try:
        arguments.handler(arguments)
    except EmberError as error:
        print(f"emberlib: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

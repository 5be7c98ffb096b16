"""python -m emberlib: one sub-command a stage."""

import argparse
import sys
import time
from pathlib import Path

from . import EmberError
from .characterise import Context, characterise, plain_table
from .liberty import merge, write_cell_library
from .mapping import map_design
from .owncheck import capacitance_report, check_capacitance, check_constraints, constraint_report
from .report import load_report, signoff_summary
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
    for kind, entry in sorted(stats.kinds.items()):
        lines.append(f"  {kind} decks: {entry['decks']} ({entry['simulated']} simulated), "
                     f"{entry['core_seconds']:.1f} core-seconds")
    for name, arc in sorted(tables["arcs"].items()):
        for edge in [edge for edge in ("rise", "fall") if edge in arc["plain"]]:
            table = plain_table(arc, edge, f"cell_{edge}")
            lines.append(f"  {arc['timing_type']} {name} cell_{edge}: {table[0][0]:.4g} to {table[-1][-1]:.4g} x {unit}")
    for name, group in sorted(tables.get("constraints", {}).items()):
        for edge, table in sorted(group["edges"].items()):
            values = [value for row in table["values"] for value in row]
            decks = [count for row in table["decks"] for count in row]
            lines.append(f"  {group['timing_type']} {name} {edge}_constraint: {values[0]:.4g} to {values[-1]:.4g} x "
                         f"{unit}, {sum(decks) / len(decks):.1f} decks an entry")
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


def own_check(arguments, name, check, report, bound, describe):
    """Run an own accuracy check on every cell and corner, print and store its report, and fail on a miss."""
    rows = []
    for cell_name in arguments.cell:
        for corner_name in arguments.corner:
            rows += check(cell_name, corner_name, arguments.liberty, workers=arguments.workers)
    command = f"python -m emberlib {name} " + " ".join(
        [f"--cell {cell}" for cell in arguments.cell] + [f"--corner {corner}" for corner in arguments.corner]
        + [f"--liberty {arguments.liberty}"])
    text = report(rows, command)
    print(text, end="")
    if arguments.report:
        Path(arguments.report).parent.mkdir(parents=True, exist_ok=True)
        Path(arguments.report).write_text(text)
    misses = [row for row in rows if not row.passed]
    if misses:
        raise EmberError(f"{len(misses)} rows miss the bound of {bound}: " + ", ".join(describe(row) for row in misses))


def command_check_capacitance(arguments):
    own_check(arguments, "check-capacitance", check_capacitance, capacitance_report, "3% or 0.1 fF",
              lambda row: f"{row.cell}/{row.corner}/{row.pin}/{row.attribute} {row.error_ff:+.4f} fF")


def command_check_constraints(arguments):
    own_check(arguments, "check-constraints", check_constraints, constraint_report, "5 ps",
              lambda row: f"{row.cell}/{row.corner}/{row.table}/{row.position} {row.error_ps:+.2f} ps")


def command_report(arguments):
    report = load_report(arguments.report)
    command = f"python -m emberlib report-signoff --report {arguments.report}"
    text = signoff_summary(report, command, arguments.commit, arguments.title)
    if arguments.out:
        Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
        Path(arguments.out).write_text(text)
    print(text, end="")


def command_map(arguments):
    expected = {}
    for item in arguments.expect:
        name, _, count = item.partition("=")
        if not count.isdigit():
            raise EmberError(f"--expect {item!r} is not CELL=COUNT")
        expected[name] = int(count)
    for liberty in arguments.liberty:
        counts = map_design(arguments.design, arguments.top, liberty, expected, clock_gate=arguments.clock_gate)
        print(f"{arguments.design} mapped with {liberty}: " + ", ".join(f"{name} x{count}" for name, count in counts.items()))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m emberlib")
    commands = parser.add_subparsers(dest="command", required=True)

    run = commands.add_parser("characterise", help="simulate and write Liberty for cells and corners")
    run.add_argument("--cell", action="append", required=True)
    run.add_argument("--corner", action="append", required=True)
    run.add_argument("--only", help="comma-separated groups to remake: arc names (GATE-Q), constraint names "
                     "(D-setup_falling), capacitance, leakage")
    run.add_argument("--out", default="liberty", help="folder of the per-cell Liberty files")
    run.add_argument("--tables", default="build/tables")
    run.add_argument("--workers", type=int)
    run.set_defaults(handler=command_characterise)

    join = commands.add_parser("merge", help="join the cells of a corner into one library")
    join.add_argument("--corner", action="append", required=True)
    join.add_argument("--source", default="liberty")
    join.add_argument("--out", default="build/lib")
    join.set_defaults(handler=command_merge)

    for name, text, handler in (("check-capacitance", "pin capacitance against a second simulation",
                                 command_check_capacitance),
                                ("check-constraints", "constraints against a second search", command_check_constraints)):
        check = commands.add_parser(name, help=text)
        check.add_argument("--cell", action="append", required=True)
        check.add_argument("--corner", action="append", required=True)
        check.add_argument("--liberty", default="liberty", help="folder of the per-cell Liberty files")
        check.add_argument("--report", help="markdown file for the result table")
        check.add_argument("--workers", type=int)
        check.set_defaults(handler=handler)

    summary_report = commands.add_parser("report-signoff", help="a short markdown summary of signoff's report.json")
    summary_report.add_argument("--report", default="build/signoff/sample/report.json")
    summary_report.add_argument("--commit", required=True, help="the commit signoff ran on")
    summary_report.add_argument("--title", default="Signoff of the CI sample")
    summary_report.add_argument("--out")
    summary_report.set_defaults(handler=command_report)

    mapping = commands.add_parser("map", help="map a small design with Yosys onto written libraries")
    mapping.add_argument("--design", required=True)
    mapping.add_argument("--top", required=True)
    mapping.add_argument("--liberty", action="append", required=True)
    mapping.add_argument("--expect", action="append", required=True, help="CELL=COUNT, every cell the map must give")
    mapping.add_argument("--clock-gate", action="store_true",
                         help="gate the clock of enabled flops with the library's integrated clock gate")
    mapping.set_defaults(handler=command_map)

    arguments = parser.parse_args(argv)
    try:
        arguments.handler(arguments)
    except EmberError as error:
        print(f"emberlib: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

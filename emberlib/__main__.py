"""python -m emberlib: one sub-command a stage."""

import argparse
import json
import sys
import time
from pathlib import Path

from . import EmberError
from .cells import load_cells
from .changes import changes_report, commit_of, compare as compare_changes, differs_from_head, text_at
from .characterise import Context, characterise, plain_table, refinement_method
from .comparison import (compare, comparison_report, draw as draw_comparison, read_reference, reference_path,
                         report_cells)
from .corners import load_corners
from .index import index_path, write_index
from .kit import find_kit, read_toml
from .liberty import merge, write_cell_library
from .mapping import map_design
from .owncheck import (capacitance_report, check_capacitance, check_constraints, check_lattice, constraint_report,
                       lattice_report)
from .probe import load_points as load_probe_points, probe, probe_report
from .report import load_report, refinement_report, search_cost_report, signoff_summary
from .runner import RunStats
from .study import history_report, history_study, load_study
from .verdict import KitIndex, draw, judge, load_history, verdict_report


def command_characterise(arguments):
    only = [name for name in (arguments.only or "").split(",") if name]
    starts = None if arguments.starts == "none" else arguments.starts
    for cell_name in arguments.cell:
        for corner_name in arguments.corner:
            stats = RunStats()
            start = time.monotonic()
            tables = characterise(cell_name, corner_name, only=only or None, workers=arguments.workers,
                                  tables=arguments.tables, stats=stats, checks=arguments.refine,
                                  index=arguments.index, starts=starts, from_index=arguments.from_index)
            context = Context(cell_name, corner_name)
            command = f"python -m emberlib characterise --cell {cell_name} --corner {corner_name}" + \
                (f" --refine {arguments.refine}" if arguments.refine else "") + \
                (" --from-index" if arguments.from_index else "")
            path = write_cell_library(Path(arguments.out) / corner_name / f"{cell_name}.lib", context.cell,
                                      context.corner, tables, context.header, context.kit, command)
            if arguments.refine:
                write_index(index_path(arguments.out, corner_name, cell_name), cell_name, corner_name,
                            arguments.refine, tables["index"], command, refinement_method(arguments.refine))
            if arguments.record:
                record = Path(arguments.record.format(cell=cell_name, corner=corner_name))
                record.parent.mkdir(parents=True, exist_ok=True)
                record.write_text(json.dumps({"generated": f"written by emberlib ({command} --record ...); every "
                                                          "value each refinement simulated, for the replay test",
                                              "cell": cell_name, "corner": corner_name, "checks": arguments.refine,
                                              "groups": tables["study"]}, indent=None, sort_keys=True) + "\n")
            print(summary(path, tables, stats, time.monotonic() - start, context))


def command_render(arguments):
    """Write the Liberty and index files of stored runs again with the present writer, simulating nothing."""
    for cell_name in arguments.cell:
        for corner_name in arguments.corner:
            stored = Path(arguments.tables) / corner_name / f"{cell_name}.json"
            if not stored.exists():
                raise EmberError(f"{stored} does not exist: characterise the cell first")
            tables = json.loads(stored.read_text())
            context = Context(cell_name, corner_name)
            checks = tables.get("checks")
            from_index = any(group.get("start") == "committed" for groups in tables["index"].values()
                             for group in groups.values())
            command = f"python -m emberlib characterise --cell {cell_name} --corner {corner_name}" + \
                (f" --refine {checks}" if checks else "") + (" --from-index" if from_index else "") + \
                f", rendered again by python -m emberlib render --cell {cell_name} --corner {corner_name}"
            if checks:
                for kind, groups in tables["index"].items():
                    for name, group in groups.items():
                        group.setdefault("placed", placed_count(tables["study"][f"{kind} {name}"]))
            path = write_cell_library(Path(arguments.out) / corner_name / f"{cell_name}.lib", context.cell,
                                      context.corner, tables, context.header, context.kit, command)
            if checks:
                write_index(index_path(arguments.out, corner_name, cell_name), cell_name, corner_name, checks,
                            tables["index"], command, refinement_method(checks))
            print(f"{path}: rendered from {stored}")


def placed_count(study):
    """Check points off the final grid that a run only placed inside their band, from its stored values."""
    grid = {(first, second) for first in study["index"][0] for second in (study["index"][1] or [None])}
    return sum(1 for first, second, values in study["values"] if (first, second) not in grid
               and any(isinstance(value, list) for value in values.values()))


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
            others = sum(count for row in table.get("other_decks", []) for count in row)
            lines.append(f"  {group['timing_type']} {name} {edge}_constraint: {values[0]:.4g} to {values[-1]:.4g} x "
                         f"{unit}, {sum(decks) / len(decks):.1f} decks an entry ({others} decks in the histories "
                         "it was not searched in)")
    for kind, groups in sorted(tables.get("index", {}).items()):
        for name, group in sorted(groups.items()):
            added = len(group.get("added_1") or []) + len(group.get("added_2") or [])
            shape = " x ".join(str(len(group[key])) for key in ("index_1", "index_2") if group.get(key))
            lines.append(f"  {kind} {name} index {shape}, {group['status']}: {added} points added in "
                         f"{group['rounds']} rounds, {group['decks']} decks off the kit's grid")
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


def publish(text, path):
    """Print a report and, when a path is given, store it there."""
    print(text, end="")
    if path:
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text(text)


def own_check(arguments, name, check, report, bound, describe, options=None, flags=""):
    """Run an own accuracy check on every cell and corner, print and store its report, and fail on a miss."""
    rows = []
    for cell_name in arguments.cell:
        for corner_name in arguments.corner:
            rows += check(cell_name, corner_name, arguments.liberty, workers=arguments.workers, **(options or {}))
    command = f"python -m emberlib {name} " + " ".join(
        [f"--cell {cell}" for cell in arguments.cell] + [f"--corner {corner}" for corner in arguments.corner]
        + [f"--liberty {arguments.liberty}"]) + flags
    text = report(rows, command)
    publish(text, arguments.report)
    misses = [row for row in rows if not row.passed]
    if misses:
        raise EmberError(f"{len(misses)} rows miss the bound of {bound}: " + ", ".join(describe(row) for row in misses))


def command_check_capacitance(arguments):
    own_check(arguments, "check-capacitance", check_capacitance, capacitance_report, "3% or 0.1 fF",
              lambda row: f"{row.cell}/{row.corner}/{row.pin}/{row.attribute} {row.error_ff:+.4f} fF")


def command_check_constraints(arguments):
    flags = (f" --index {arguments.index}" if arguments.index else "") + \
        (f" --points {arguments.points}" if arguments.points else "")
    own_check(arguments, "check-constraints", check_constraints, constraint_report, "5 ps",
              lambda row: f"{row.cell}/{row.corner}/{row.table}/{row.where} {row.error_ps:+.2f} ps",
              options={"points": arguments.points, "index_folder": arguments.index}, flags=flags)


def command_check_lattice(arguments):
    rows = []
    for item in arguments.table:
        cell_name, _, rest = item.partition("/")
        table_name, _, edge = rest.rpartition("/")
        if not (cell_name and table_name and edge):
            raise EmberError(f"--table {item!r} is not CELL/TABLE/EDGE")
        for corner_name in arguments.corner:
            rows += check_lattice(cell_name, corner_name, table_name, edge, arguments.liberty,
                                  workers=arguments.workers, index_folder=arguments.index)
    command = "python -m emberlib check-lattice " + " ".join(
        [f"--table {item}" for item in arguments.table] + [f"--corner {corner}" for corner in arguments.corner]
        + [f"--liberty {arguments.liberty}"])
    text = lattice_report(rows, command)
    publish(text, arguments.report)
    misses = [row for row in rows if not row.passed]
    if misses:
        raise EmberError(f"{len(misses)} entries are not on their committed lattice point: " + ", ".join(
            f"{row.cell}/{row.corner}/{row.table}/{','.join(str(index + 1) for index in row.position)} "
            f"{row.searched_ps:.1f} ps against {row.committed_ps:.1f} ps" for row in misses))


def command_probe(arguments):
    rows = probe(load_probe_points(arguments.points), arguments.liberty, workers=arguments.workers)
    command = f"python -m emberlib probe --points {arguments.points} --liberty {arguments.liberty}"
    text = probe_report(rows, command)
    publish(text, arguments.report)
    misses = [row for row in rows if not row.passed]
    if misses:
        raise EmberError(f"{len(misses)} points miss 5% or 2 ps: " + ", ".join(
            f"{row.cell}/{row.corner}/{row.arc}/{row.table} at {row.slew:g}, {row.load:g} {row.share:.2f} of the bound"
            for row in misses))


def command_report(arguments):
    report = load_report(arguments.report)
    command = f"python -m emberlib report-signoff --report {arguments.report}"
    text = signoff_summary(report, command, arguments.commit, arguments.title)
    publish(text, arguments.out)


def command_report_refinement(arguments):
    command = "python -m emberlib report-refinement " + " ".join(
        [f"--cell {cell}" for cell in arguments.cell] + [f"--corner {corner}" for corner in arguments.corner]
        + [f"--liberty {arguments.liberty}"])
    text = refinement_report(arguments.cell, arguments.corner, arguments.liberty, arguments.commit, command)
    publish(text, arguments.out)


def command_report_search(arguments):
    command = "python -m emberlib report-search " + " ".join(
        [f"--cell {cell}" for cell in arguments.cell] + [f"--corner {corner}" for corner in arguments.corner]
        + [f"--tables {arguments.tables}"])
    publish(search_cost_report(arguments.tables, arguments.cell, arguments.corner, command, arguments.run),
            arguments.out)


def command_report_changes(arguments):
    cells = load_cells(find_kit(), "cells.toml", arguments.cell)
    old, head = commit_of(arguments.old), commit_of("HEAD")
    rows, differing = [], []
    for cell_name in arguments.cell:
        for corner_name in arguments.corner:
            path = Path(arguments.liberty) / corner_name / f"{cell_name}.lib"
            rows.append((corner_name, compare_changes(text_at(arguments.old, path), path, cells[cell_name])))
            if differs_from_head(path):
                differing.append(path)
    command = "python -m emberlib report-changes " + " ".join(
        [f"--cell {cell}" for cell in arguments.cell] + [f"--corner {corner}" for corner in arguments.corner]
        + [f"--old {arguments.old}", f"--liberty {arguments.liberty}"])
    label = old if arguments.old.lower().startswith(old) or old.startswith(arguments.old.lower()) \
        else f"{arguments.old} ({old})"
    publish(changes_report(rows, command, label, head, differing), arguments.out)


def command_history_study(arguments):
    for cell_name in arguments.cell:
        for corner_name in arguments.corner:
            start = time.monotonic()
            stats = RunStats()
            result = history_study(cell_name, corner_name, index=arguments.index, starts=arguments.starts,
                                   workers=arguments.workers, stats=stats)
            result["wall_seconds"] = round(time.monotonic() - start)
            path = Path(arguments.out.format(cell=cell_name, corner=corner_name))
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(result, indent=1) + "\n")
            print(f"{path}: {len(result['tables'])} tables, {len(result['floating'])} floating nodes, "
                  f"{stats.decks} decks ({stats.simulated} simulated), {stats.core_seconds:.0f} core-seconds, "
                  f"{result['wall_seconds']} s wall")


def command_report_history(arguments):
    command = "python -m emberlib report-history " + " ".join(f"--study {path}" for path in arguments.study)
    text = history_report([load_study(path) for path in arguments.study], command, arguments.commit)
    publish(text, arguments.out)


def command_verdict(arguments):
    kit = find_kit()
    cells = load_cells(kit, "cells.toml", arguments.cell)
    result = judge([cells[name] for name in arguments.cell], load_corners("corners.toml", kit), arguments.liberty,
                   load_history(arguments.history), KitIndex())
    for supply in result.supplies:
        if supply.built:
            draw(supply, arguments.pictures)
    command = "python -m emberlib verdict " + " ".join(
        [f"--cell {cell}" for cell in arguments.cell]
        + [f"--liberty {arguments.liberty}", f"--history {arguments.history}", f"--pictures {arguments.pictures}"])
    described = list(read_toml("cells.toml", EmberError))
    publish(verdict_report(result, command, described), arguments.out)


def command_kit_comparison(arguments):
    kit = find_kit()
    unshipped = [corner for corner in arguments.corner if corner not in kit.shipped_corners()]
    if unshipped:
        raise EmberError(f"the kit ships no Liberty at {', '.join(unshipped)}, so there is nothing to compare with "
                         f"(it ships {', '.join(kit.shipped_corners())})")
    folder = Path(arguments.signoff)
    report_path = folder / "report.json"
    report = load_report(report_path)
    references = [read_reference(reference_path(folder, corner), corner) for corner in arguments.corner]
    cells = load_cells(kit, "cells.toml", report_cells(references, report))
    comparison = compare(report, report_path, references, cells)
    for corner in comparison.corners:
        draw_comparison(corner, comparison, arguments.pictures)
    command = "python -m emberlib kit-comparison " + " ".join(
        [f"--corner {corner}" for corner in arguments.corner]
        + [f"--signoff {arguments.signoff}", f"--pictures {arguments.pictures}"])
    publish(comparison_report(comparison, command), arguments.out)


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


def command_step_study(arguments):
    from . import timestep
    if arguments.list:
        contexts = [Context(cell, timestep.STUDY_CORNERS[0]) for cell in arguments.cell]
        command = "python -m emberlib step-study " + " ".join(f"--cell {cell}" for cell in arguments.cell) + \
            f" --list {arguments.list}"
        timestep.write_items(timestep.list_items(contexts), arguments.list, command)
        print(f"{arguments.list}: written")
        return
    items = timestep.load_items(arguments.decks)
    if arguments.cell:
        items = [item for item in items if item.cell in arguments.cell]
    record = timestep.study(items, tuple(arguments.corner or timestep.STUDY_CORNERS), parts=arguments.part or ("decks", "trials"),
                            workers=arguments.workers, states=timestep.SETTINGS[arguments.states])
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text(json.dumps(record, indent=1))
    print(f"{arguments.out}: {len(record['comparisons'])} comparisons, {len(record['sweeps'])} sweeps, "
          f"{record['simulated']} decks simulated, {record['core_seconds']:.0f} core-seconds")


def command_report_step(arguments):
    from . import timestep
    record = timestep.merge_records([timestep.load_record(path) for path in arguments.record])
    command = "python -m emberlib report-step " + " ".join(f"--record {path}" for path in arguments.record)
    publish(timestep.report(record, command, arguments.commit), arguments.out)


def command_bench_step(arguments):
    import os
    import tempfile
    from . import timestep
    items = timestep.load_items(arguments.decks)
    corners = tuple(arguments.corner or timestep.STUDY_CORNERS)
    with tempfile.TemporaryDirectory(prefix="bench-step-", dir="build") as folder:
        seconds, decks = timestep.bench(items, corners, workers=arguments.workers, cache=folder)
    load = "load average " + " ".join(f"{value:.1f}" for value in os.getloadavg()) + " at the end"
    command = "python -m emberlib bench-step --decks " + arguments.decks + \
        "".join(f" --corner {corner}" for corner in corners)
    publish(timestep.bench_report(seconds, decks, command, load), arguments.out)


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
    run.add_argument("--refine", choices=("production", "dense"),
                     help="refine every table's index from the kit's with this check set, and write the index file "
                     "beside the Liberty (the release build); without it the committed index is simulated")
    run.add_argument("--index", default="liberty", help="folder of the committed refined index files")
    run.add_argument("--from-index", action="store_true",
                     help="with --refine: start from the committed refined index and check each of its intervals "
                     "once more, adding points where a check point misses")
    run.add_argument("--starts", default="liberty",
                     help="folder of committed Liberty whose constraint values start the searches, or none")
    run.add_argument("--record", help="file for every value each refinement simulated ({cell} and {corner} are "
                     "replaced), for the replay of a check set")
    run.set_defaults(handler=command_characterise)

    render = commands.add_parser("render", help="write the Liberty and index files of stored runs again, simulating "
                                 "nothing")
    render.add_argument("--cell", action="append", required=True)
    render.add_argument("--corner", action="append", required=True)
    render.add_argument("--tables", default="build/tables")
    render.add_argument("--out", default="liberty")
    render.set_defaults(handler=command_render)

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
        if name == "check-constraints":
            check.add_argument("--points", help="TOML case file of more points to check between grid points")
            check.add_argument("--index", help="folder of the refined index files, which name the groups left out")
        check.set_defaults(handler=handler)

    lattice = commands.add_parser("check-lattice", help="one table a cell searched from the ordinary start against "
                                  "the committed lattice values")
    lattice.add_argument("--table", action="append", required=True, help="CELL/TABLE/EDGE, for example "
                         "sg13g2_dlhq_1/D-setup_falling/rise")
    lattice.add_argument("--corner", action="append", required=True)
    lattice.add_argument("--liberty", default="liberty", help="folder of the committed Liberty files")
    lattice.add_argument("--index", default="liberty", help="folder of the refined index files")
    lattice.add_argument("--report", help="markdown file for the result table")
    lattice.add_argument("--workers", type=int)
    lattice.set_defaults(handler=command_check_lattice)

    summary_report = commands.add_parser("report-signoff", help="a short markdown summary of signoff's report.json")
    summary_report.add_argument("--report", default="build/signoff/sample/report.json")
    summary_report.add_argument("--commit", required=True, help="the commit signoff ran on")
    summary_report.add_argument("--title", default="Signoff of the CI sample")
    summary_report.add_argument("--out")
    summary_report.set_defaults(handler=command_report)

    held_out = commands.add_parser("probe", help="delay and slew at chosen points between grid points against the "
                                   "written tables")
    held_out.add_argument("--points", required=True, help="TOML case file of [[point]] tables")
    held_out.add_argument("--liberty", default="liberty", help="folder of the per-cell Liberty files")
    held_out.add_argument("--report", help="markdown file for the result table")
    held_out.add_argument("--workers", type=int)
    held_out.set_defaults(handler=command_probe)

    refined = commands.add_parser("report-refinement", help="points added and misses left, from the refined index "
                                  "files")
    refined.add_argument("--cell", action="append", required=True)
    refined.add_argument("--corner", action="append", required=True)
    refined.add_argument("--liberty", default="liberty", help="folder of the refined index files")
    refined.add_argument("--commit", required=True, help="the commit whose files are read")
    refined.add_argument("--out")
    refined.set_defaults(handler=command_report_refinement)

    cost = commands.add_parser("report-search", help="decks a constraint entry at the kit's grid points, from the "
                               "stored tables of a build")
    cost.add_argument("--cell", action="append", required=True)
    cost.add_argument("--corner", action="append", required=True)
    cost.add_argument("--tables", default="build/tables")
    cost.add_argument("--run", required=True, help="the build that stored them, as the report names it")
    cost.add_argument("--out")
    cost.set_defaults(handler=command_report_search)

    changed = commands.add_parser("report-changes", help="the largest change of every table kind against the files "
                                  "committed at a revision, at the index points both hold")
    changed.add_argument("--cell", action="append", required=True)
    changed.add_argument("--corner", action="append", required=True)
    changed.add_argument("--old", required=True, help="the revision whose files are replaced, read with git show")
    changed.add_argument("--liberty", default="liberty", help="folder of the per-cell Liberty files, in the working "
                         "tree and at the revision")
    changed.add_argument("--out")
    changed.set_defaults(handler=command_report_changes)

    study = commands.add_parser("history-study", help="every table at its grid corners and centre in the settled and "
                                "the recent history, and the floating nodes of the set-ups")
    study.add_argument("--cell", action="append", required=True)
    study.add_argument("--corner", action="append", required=True)
    study.add_argument("--index", default="liberty", help="folder of the committed refined index files, or 'kit' for "
                       "the kit's own index (a cell with no release build yet)")
    study.add_argument("--starts", default="liberty", help="folder of the committed Liberty that starts the searches")
    study.add_argument("--out", default="build/study/history-{cell}-{corner}.json")
    study.add_argument("--workers", type=int)
    study.set_defaults(handler=command_history_study)

    study_report = commands.add_parser("report-history", help="the history study's differences per table")
    study_report.add_argument("--study", action="append", required=True, help="a JSON file of history-study")
    study_report.add_argument("--commit", required=True, help="the commit the study ran on")
    study_report.add_argument("--out")
    study_report.set_defaults(handler=command_report_history)

    worst = commands.add_parser("verdict", help="the worst temperature of every table over the temperatures built at "
                                "each supply, at the kit's index points")
    worst.add_argument("--cell", action="append", required=True)
    worst.add_argument("--liberty", default="liberty", help="folder of the per-cell Liberty files")
    worst.add_argument("--history", default="reports/history-study.md", help="the committed history study, whose "
                       "differences decide where the fastest temperature is withheld")
    worst.add_argument("--pictures", default="build/reports", help="folder of the PNG a supply")
    worst.add_argument("--out", help="markdown file for the report")
    worst.set_defaults(handler=command_verdict)

    kit = commands.add_parser("kit-comparison", help="our tables against the kit's shipped Liberty per arc class, "
                              "from the reference table and arcs items of a signoff run")
    kit.add_argument("--corner", action="append", required=True, help="a corner the kit ships")
    kit.add_argument("--signoff", default="build/signoff/emberlib", help="folder of the signoff run's report.json "
                     "and models/reference.CORNER.csv")
    kit.add_argument("--pictures", default="build/reports", help="folder of the PNG a corner")
    kit.add_argument("--out", help="markdown file for the report")
    kit.set_defaults(handler=command_kit_comparison)

    step = commands.add_parser("step-study", help="the study's decks at the 0.1 ps reference, the fixed step and the "
                               "capped one, or with --list the list of its decks")
    step.add_argument("--decks", default="tests/cases/timestep-study.toml", help="the study's deck list")
    step.add_argument("--list", help="write the deck list of the cells named here instead of running it")
    step.add_argument("--cell", action="append", help="the cells to list, or to run of the list")
    step.add_argument("--corner", action="append", help="corners to run (default: the four extreme corners)")
    step.add_argument("--part", action="append", choices=("decks", "trials"),
                      help="delay, capacitance, charge and state decks, or the constraint trials (default: both)")
    step.add_argument("--out", default="build/step-study/study.json")
    step.add_argument("--workers", type=int)
    step.add_argument("--states", choices=("reference", "capped"), default="reference",
                      help="the setting of the state decks every studied deck starts from")
    step.set_defaults(handler=command_step_study)

    step_report = commands.add_parser("report-step", help="the time-step study's table from its records")
    step_report.add_argument("--record", action="append", required=True)
    step_report.add_argument("--commit", required=True)
    step_report.add_argument("--out")
    step_report.set_defaults(handler=command_report_step)

    step_bench = commands.add_parser("bench-step", help="the study's decks at the fixed and the capped step, "
                                     "alternating in one run, and the ratio of their core-seconds per template")
    step_bench.add_argument("--decks", default="tests/cases/timestep-study.toml")
    step_bench.add_argument("--corner", action="append")
    step_bench.add_argument("--workers", type=int)
    step_bench.add_argument("--out")
    step_bench.set_defaults(handler=command_bench_step)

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

"""Short markdown reports drawn from signoff's report.json."""

import json
import math
from pathlib import Path

from . import EmberError


class ReportError(EmberError):
    pass


def load_report(path):
    path = Path(path)
    if not path.exists():
        raise ReportError(f"{path} does not exist: run signoff first")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} does not parse as JSON: {error}") from None
    for key in ("verdict", "checks", "figures"):
        if key not in report:
            raise ReportError(f"{path} has no {key}")
    return report


def item_error(item):
    """Relative error of one delay or slew item of signoff's arcs check, in percent.

    Where signoff gives a range (the side states that a table without `when` covers), a delay is held
    to the slowest of them, because that is the state the table must hold, and a slew to the nearest.
    """
    simulated, table = item.get("ngspice_ps"), item.get("table_ps")
    if not isinstance(simulated, list):
        simulated = [simulated]
    numbers = [table] + simulated
    if not simulated or not all(isinstance(value, (int, float)) and math.isfinite(value) for value in numbers):
        raise ReportError(f"{item['name']}: table_ps {table!r} or ngspice_ps {item.get('ngspice_ps')!r} is not a "
                          "number")
    if item["name"].split("/")[2:3] == ["delay"]:
        reference = max(simulated)
    else:
        reference = min(simulated, key=lambda value: abs(value - table))
    if reference == 0:
        raise ReportError(f"{item['name']}: ngspice gives 0 ps")
    return (table - reference) / reference * 100


def arc_errors(report):
    """Relative error of every delay and slew item of signoff's arcs check, in percent, by kind."""
    errors = {}
    for item in report["checks"].get("arcs", {}).get("items", []):
        if "table_ps" not in item:
            continue
        parts = item["name"].split("/")
        kind = parts[2] + (" between points" if parts[-1] == "between" else " on the grid")
        error = item_error(item)
        errors.setdefault(kind, []).append((abs(error), error, item["name"]))
    return errors


def signoff_summary(report, command, commit, title="Signoff of the CI sample"):
    lines = [f"# {title}", "",
             f"Made by `{command}` on commit {commit}, from signoff's report.json"
             + (f" of `signoff run signoff/{report['name']}.toml`." if report.get("name") else "."), "",
             f"Verdict: SIGNOFF {report['verdict']}.", "",
             "| check | status | items |", "|---|---|---|"]
    for name, check in report["checks"].items():
        items = check.get("items", [])
        passed = sum(1 for item in items if item.get("status") == "pass")
        lines.append(f"| {name} | {check['status']} | {passed} of {len(items)} passed |")
    lines += ["", "## Figures", ""]
    for name, value in sorted(report["figures"].items()):
        lines.append(f"- `{name}` = {value:.3g}")
    errors = arc_errors(report)
    if errors:
        lines += ["", "## Delay and slew against signoff's ngspice runs", "",
                  "| items | count | worst error | worst item |", "|---|---|---|---|"]
        for kind, values in sorted(errors.items()):
            worst = max(values)
            lines.append(f"| {kind} | {len(values)} | {worst[1]:+.2f}% | `{worst[2]}` |")
    failed = [(name, item) for name, check in report["checks"].items() for item in check.get("items", [])
              if item.get("status") not in ("pass", "n/a")]
    if failed:
        lines += ["", "## Items not passed", "", "| check | item | status | signoff's text | pending reason |",
                  "|---|---|---|---|---|"]
        for name, item in failed:
            reason = item.get("pending") or "not on the pending list"
            lines.append(f"| {name} | `{item['name']}` | {item['status']} | {item.get('text', '')} | {reason} |")
    notes = [(name, note) for name, check in report["checks"].items() for note in check.get("notes", [])]
    if notes:
        lines += ["", "## Notes of the checks", ""]
        lines += [f"- {name}: {note}" for name, note in notes]
    faults = report["checks"].get("faults", {}).get("items", [])
    if faults:
        lines += ["", "## Planted faults", "", "| fault | status | catch |", "|---|---|---|"]
        for item in faults:
            lines.append(f"| {item['name']} | {item['status']} | {item.get('text', '')} |")
    return "\n".join(lines) + "\n"


def refinement_rows(cells, corners, folder):
    """One row per cell and corner from the committed refined index files, and the groups that gained points."""
    from .index import index_path, read_index
    summary, gained = [], []
    for corner in corners:
        for cell in cells:
            path = index_path(folder, corner, cell)
            found = read_index(path, cell, corner)
            groups = [(kind, name, group) for kind in ("arc", "constraint") for name, group in sorted(found[kind].items())]
            if not groups:
                raise ReportError(f"{path} holds no timing group")
            lefts = [(group["largest_left"]["share"], f"{name} {group['largest_left']['table']}",
                      group["largest_left"]["error_ps"]) for _, name, group in groups if group.get("largest_left")]
            worst = max(lefts) if lefts else None
            added = sum(len(group.get("added_1") or []) + len(group.get("added_2") or []) for *_, group in groups)
            summary.append({"cell": cell, "corner": corner, "groups": len(groups),
                            "gained": sum(1 for *_, group in groups if group.get("added_1") or group.get("added_2")),
                            "added": added, "check_points": sum(int(group["check_points"]) for *_, group in groups),
                            "decks": sum(int(group["decks"]) for *_, group in groups), "worst": worst,
                            "left_out": [f"{name}: {group.get('reason', '')}" for _, name, group in groups
                                         if group["status"] == "left out"]})
            for kind, name, group in groups:
                if group.get("added_1") or group.get("added_2"):
                    gained.append((cell, corner, kind, name, group))
    return summary, gained


def refinement_report(cells, corners, folder, commit, command):
    summary, gained = refinement_rows(cells, corners, folder)
    lines = ["# Index refinement", "",
             f"Made by `{command}` from the refined index files under `{folder}/` at commit {commit}. Each file names "
             "the `python -m emberlib characterise --refine` run that wrote it. A run with `--from-index` started from "
             "the index committed before it and checked each of its intervals once more, so its rounds, check points "
             "and decks are those of that run, while the points added are counted from the kit's index. A check "
             "point misses when it lies "
             "further from the table's bilinear interpolation than half the specification's bound (2.5% or 1 ps "
             "for delay and slew, 2.5 ps for constraints); the largest miss left is taken over every check point "
             "simulated off the final grid, as a share of that half bound. Decks count the simulations of check "
             "points and added entries, off the kit's grid.", "",
             "| cell | corner | timing groups | groups gaining points | points added | check points | decks | "
             "largest miss left | left out |", "|---|---|---|---|---|---|---|---|---|"]
    for row in summary:
        worst = f"{row['worst'][0]:.2f} ({row['worst'][2]:+.2f} ps, {row['worst'][1]})" if row["worst"] else "none"
        lines.append(f"| {row['cell']} | {row['corner']} | {row['groups']} | {row['gained']} | {row['added']} | "
                     f"{row['check_points']} | {row['decks']} | {worst} | {'; '.join(row['left_out']) or 'none'} |")
    if gained:
        lines += ["", "## Points added", "", "| cell | corner | group | index_1 adds | index_2 adds | rounds |",
                  "|---|---|---|---|---|---|"]
        for cell, corner, kind, name, group in gained:
            first = ", ".join(f"{value:g}" for value in group.get("added_1") or []) or "none"
            second = ", ".join(f"{value:g}" for value in group.get("added_2") or []) or "none"
            lines.append(f"| {cell} | {corner} | {kind} {name} | {first} | {second} | {group['rounds']} |")
    return "\n".join(lines) + "\n"


def search_cost_rows(folder, cells, corners):
    """Decks a constraint entry at the kit's grid points, per table, from the stored tables of a build: one row per
    cell, corner, constraint and edge, with where its searches started."""
    rows = []
    for corner in corners:
        for cell in cells:
            path = Path(folder) / corner / f"{cell}.json"
            if not path.exists():
                raise ReportError(f"{path} does not exist: characterise {cell} at {corner} first")
            try:
                tables = json.loads(path.read_text())
                starts = tables["run"].get("constraint_starts", "not recorded")
                for name, group in sorted(tables["constraints"].items()):
                    record = tables["index"]["constraint"][name]
                    added = (set(record.get("added_1") or []), set(record.get("added_2") or []))
                    kit_1 = [number for number, value in enumerate(group["index_1"]) if value not in added[0]]
                    columns = group["index_2"] if group["index_2"] is not None else [None]
                    kit_2 = [number for number, value in enumerate(columns) if value is None or value not in added[1]]
                    for edge, table in sorted(group["edges"].items()):
                        decks = [table["decks"][row][column] for row in kit_1 for column in kit_2]
                        rows.append({"cell": cell, "corner": corner, "table": f"{name} {edge}", "starts": starts,
                                     "entries": len(decks), "decks": sum(decks)})
            except (KeyError, IndexError, TypeError, ValueError) as error:
                raise ReportError(f"{path} does not hold a build's constraint tables ({error!r})") from None
            if not any(row["cell"] == cell and row["corner"] == corner for row in rows):
                raise ReportError(f"{path} holds no constraint table")
    return rows


def search_cost_report(folder, cells, corners, command, run):
    rows = search_cost_rows(folder, cells, corners)
    lines = ["# Decks a constraint entry", "",
             f"Made by `{command}` from the stored tables under `{folder}/` of {run}. Only the kit's grid points are "
             "counted, because every corner searches them, while the points refinement adds differ between corners. "
             "An entry's decks are every trial and reference deck of every rule at that point, cached or not.", "",
             "| cell | corner | table | searches started from | kit entries | decks | decks an entry |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['cell']} | {row['corner']} | {row['table']} | {row['starts']} | {row['entries']} | "
                     f"{row['decks']} | {row['decks'] / row['entries']:.1f} |")
    lines += ["", "| cell | corner | kit entries | decks an entry |", "|---|---|---|---|"]
    for corner in corners:
        for cell in cells:
            mine = [row for row in rows if (row["cell"], row["corner"]) == (cell, corner)]
            entries = sum(row["entries"] for row in mine)
            lines.append(f"| {cell} | {corner} | {entries} | {sum(row['decks'] for row in mine) / entries:.1f} |")
    return "\n".join(lines) + "\n"

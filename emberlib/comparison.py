"""Our tables against the kit's shipped Liberty per arc class, from the reference table of a signoff run."""

import csv
import math
import statistics
from dataclasses import dataclass, field
from pathlib import Path

from . import EmberError
from .report import ReportError, item_error
from .runner import digest
from .verdict import CLASSES, DELAY_CLASSES, arc_class, constraint_class, last_commit, listing, plural

COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
DELAY_TABLES = ("cell_rise", "cell_fall")
TRANSITION_TABLES = ("rise_transition", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
# the kit's pulse widths lie up to 3.5 ns above ours, so their bins are ten times those of the other constraints
BIN_WIDTHS = {"percent": 2.0, "ps": 10.0, "pulse width": 100.0}
SIDE_BINS = 20
BAR_LENGTH = 40
ITEM_KINDS = {"setup": "setup", "hold": "hold", "recovery": "recovery", "removal": "removal", "pulse": "pulse width"}


class ComparisonError(EmberError):
    pass


def split_arc(name):
    """(related, pin, when) of an arc name such as RESET_B-Q@!CLK&D."""
    pins, _, when = name.partition("@")
    related, _, pin = pins.partition("-")
    return related, pin, when


@dataclass
class Entry:
    cell: str
    arc: str
    timing_type: str
    table: str
    index: str
    own_ps: float
    kit_ps: float
    line: int
    kind: str = None

    @property
    def constraint(self):
        return self.table in CONSTRAINT_TABLES

    @property
    def error(self):
        """(own - kit) / kit in percent for a delay or slew, own - kit in ps for a constraint."""
        if self.constraint:
            return self.own_ps - self.kit_ps
        return (self.own_ps - self.kit_ps) * 100 / self.kit_ps

    @property
    def place(self):
        return f"{self.cell} {self.arc} {self.table} at index {self.index}"


@dataclass
class Reference:
    corner: str
    path: Path
    entries: list
    digest: str


# reading

def reference_path(folder, corner):
    return Path(folder) / "models" / f"reference.{corner}.csv"


def read_reference(path, corner):
    """Every row of signoff's reference table at one corner; a missing file, column or number stops the command."""
    path = Path(path)
    if not path.exists():
        raise ComparisonError(f"{path} does not exist: signoff writes the reference table of {corner} only when the "
                              "kit ships that corner and our Liberty of it is judged (make release-signoff)")
    entries = []
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        missing = [column for column in COLUMNS if column not in (reader.fieldnames or [])]
        if missing:
            raise ComparisonError(f"{path} lacks the column{'s' if len(missing) > 1 else ''} {', '.join(missing)} "
                                  f"(its header is {','.join(reader.fieldnames or [])})")
        for row in reader:
            where = f"{path} line {reader.line_num}"
            if None in row or any(row[column] is None for column in COLUMNS):
                raise ComparisonError(f"{where} does not have the {len(reader.fieldnames)} fields of the header")
            text = {column: row[column].strip() for column in COLUMNS}
            empty = [column for column in COLUMNS if not text[column]]
            if empty:
                raise ComparisonError(f"{where}: {', '.join(empty)} empty")
            values = {}
            for column in ("own_ps", "kit_ps"):
                try:
                    values[column] = float(text[column])
                except ValueError:
                    values[column] = math.nan
                if not math.isfinite(values[column]):
                    raise ComparisonError(f"{where}: {column} {text[column]!r} is not a number")
            if text["table"] not in DELAY_TABLES + TRANSITION_TABLES + CONSTRAINT_TABLES:
                raise ComparisonError(f"{where}: table {text['table']!r} is not a delay, transition or constraint "
                                      "table")
            entry = Entry(text["cell"], text["arc"], text["timing_type"], text["table"], text["index"],
                          values["own_ps"], values["kit_ps"], reader.line_num)
            if not entry.constraint and entry.kit_ps <= 0:
                raise ComparisonError(f"{where}: the kit's {entry.table} is {entry.kit_ps:g} ps, so it gives no "
                                      "relative error")
            entries.append(entry)
    if not entries:
        raise ComparisonError(f"{path} holds no entry")
    return Reference(corner, path, entries, digest(path))


def report_cells(references, report):
    """Names of the cells that the reference tables and the arcs items mention."""
    names = {entry.cell for reference in references for entry in reference.entries}
    names.update(item["name"].split("/")[0] for item in arc_items(report))
    return sorted(names)


def arc_items(report):
    arcs = report["checks"].get("arcs")
    if not arcs or "items" not in arcs:
        raise ComparisonError("report.json has no items of the arcs check")
    return arcs["items"]


# classes

def entry_class(entry, cells, path):
    """The class of a reference row, decided by its cell's arcs and constraints in cells.toml."""
    where = f"{path} line {entry.line}"
    cell = cells.get(entry.cell)
    if cell is None:
        raise ComparisonError(f"{where}: cells.toml does not describe {entry.cell}")
    related, pin, when = split_arc(entry.arc)
    if entry.constraint:
        found = [constraint for constraint in cell.constraints
                 if (constraint.related, constraint.pin, constraint.timing_type) == (related, pin, entry.timing_type)]
        if not found:
            raise ComparisonError(f"{where}: {entry.cell} has no {entry.timing_type} of {pin} against {related} in "
                                  "cells.toml")
        return constraint_class(found[0])
    found = [arc for arc in cell.arcs if (arc.related, arc.pin, arc.timing_type) == (related, pin, entry.timing_type)
             and (not when or when in [state.when for state in arc.states])]
    if not found:
        raise ComparisonError(f"{where}: {entry.cell} has no {entry.timing_type} arc {entry.arc} in cells.toml")
    return arc_class(cell, found[0])


def item_class(item, cells):
    """The class of an arcs item from its name (cell/corner/kind/arc/edge), or None where the name does not tell."""
    parts = item["name"].split("/")
    if len(parts) < 5:
        return None
    cell_name, _, kind, arc_name, edge = parts[:5]
    if kind in ITEM_KINDS:
        return ITEM_KINDS[kind]
    if kind not in ("delay", "slew") or cell_name not in cells:
        return None
    cell = cells[cell_name]
    related, pin, when = split_arc(arc_name)
    found = set()
    for arc in cell.arcs:
        if (arc.related, arc.pin) != (related, pin):
            continue
        states = [state for state in arc.states if state.when == when] if when else arc.states
        if any(edge in state.edges for state in states):
            found.add(arc_class(cell, arc))
    return found.pop() if len(found) == 1 else None


# statistics

def nearest_rank(values, share):
    """The smallest value with at least `share` of the values at or below it."""
    ordered = sorted(values)
    rank = math.ceil(round(share * len(ordered), 9))
    return ordered[max(rank, 1) - 1]


@dataclass
class Group:
    kind: str
    tables: str
    entries: list

    @property
    def unit(self):
        return "%" if self.kind in DELAY_CLASSES else " ps"

    @property
    def errors(self):
        return [entry.error for entry in self.entries]

    def median(self):
        return statistics.median(self.errors)

    def median_size(self):
        return statistics.median(abs(error) for error in self.errors)

    def percentile_size(self, share=0.9):
        return nearest_rank([abs(error) for error in self.errors], share)

    def worst(self):
        """The entry of the largest error by size, the first in the file among equal ones."""
        # sizes equal as written can differ in the last bits once divided, so they are compared rounded
        return max(self.entries, key=lambda entry: round(abs(entry.error), 9))


def bin_width(kind):
    if kind in DELAY_CLASSES:
        return BIN_WIDTHS["percent"]
    return BIN_WIDTHS["pulse width" if kind == "pulse width" else "ps"]


def histogram(values, width):
    """(low, high, count) of bins `width` wide, each holding its low edge, from the lowest filled bin to the highest.
    Values more than SIDE_BINS bins from zero are gathered into one open bin at each end (low or high None)."""
    numbers = [math.floor(round(value / width, 9)) for value in values]
    if not numbers:
        return []
    low, high = max(min(numbers), -SIDE_BINS), min(max(numbers), SIDE_BINS - 1)
    bins = []
    below = sum(1 for number in numbers if number < -SIDE_BINS)
    if below:
        bins.append((None, -SIDE_BINS * width, below))
    bins += [(number * width, (number + 1) * width, numbers.count(number)) for number in range(low, high + 1)]
    above = sum(1 for number in numbers if number >= SIDE_BINS)
    if above:
        bins.append((SIDE_BINS * width, None, above))
    return bins


def bin_label(low, high, unit):
    if low is None:
        return f"below {high:g}{unit}"
    if high is None:
        return f"{low:g}{unit} and above"
    return f"{low:g} to {high:g}{unit}"


def histogram_lines(bins, unit):
    if not bins:
        return ["no entries"]
    largest = max(count for *_, count in bins)
    labels = [bin_label(low, high, unit) for low, high, _ in bins]
    width = max(len(label) for label in labels)
    digits = len(str(largest))
    return [(f"{label:>{width}} {count:>{digits}} " + "#" * (max(1, round(BAR_LENGTH * count / largest)) if count
                                                              else 0)).rstrip()
            for label, (*_, count) in zip(labels, bins)]


# the comparison

@dataclass
class Corner:
    reference: Reference
    classes: dict
    figures: dict
    bound_text: str
    picture: Path = None

    @property
    def name(self):
        return self.reference.corner

    def groups(self):
        """Per class the rows of the report: all tables, then delay and transition apart for the delay classes."""
        for kind in CLASSES:
            entries = self.classes[kind]
            if kind in DELAY_CLASSES:
                yield Group(kind, "delay and transition", entries)
                yield Group(kind, "delay", [entry for entry in entries if entry.table in DELAY_TABLES])
                yield Group(kind, "transition", [entry for entry in entries if entry.table in TRANSITION_TABLES])
            else:
                yield Group(kind, "rise and fall constraint", entries)


@dataclass
class ItemRow:
    corner: str
    kind: str
    statuses: list = field(default_factory=list)
    errors: list = field(default_factory=list)


@dataclass
class Comparison:
    report_path: Path
    report: dict
    digest: str
    corners: list
    items: list
    unclassed: dict
    inputs: dict
    root: Path


def corner_figures(report, corner, path):
    """signoff's two kit figures at a corner and the text of its reference item, which gives the bound."""
    names = [f"kit_median_error_{corner}_plain_pct", f"kit_median_error_{corner}_constraints_pct"]
    missing = [name for name in names if name not in report["figures"]]
    if missing:
        raise ComparisonError(f"{path} has no figure {', '.join(missing)}")
    items = report["checks"].get("reference", {}).get("items", [])
    found = [item for item in items if item.get("name") == f"{corner}/plain"]
    if not found:
        raise ComparisonError(f"{path} has no item {corner}/plain of the reference check")
    return {name: report["figures"][name] for name in names}, found[0].get("text", "")


def match_inputs(report, root):
    """The run's input files by whether the file of that name under `root` holds the same bytes."""
    found = {"same": [], "different": [], "absent": []}
    for name, recorded in sorted(report.get("inputs", {}).items()):
        path = Path(root) / name
        if not path.exists():
            found["absent"].append(name)
        else:
            found["same" if digest(path) == recorded else "different"].append(name)
    return found


def compare(report, report_path, references, cells, root="."):
    corners = []
    for reference in references:
        classes = {kind: [] for kind in CLASSES}
        for entry in reference.entries:
            entry.kind = entry_class(entry, cells, reference.path)
            classes[entry.kind].append(entry)
        figures, bound_text = corner_figures(report, reference.corner, report_path)
        corners.append(Corner(reference, classes, figures, bound_text))
    rows, unclassed = {}, {}
    for item in arc_items(report):
        parts = item["name"].split("/")
        kind = item_class(item, cells)
        if kind is None:
            key = parts[2] if len(parts) > 2 else item["name"]
            unclassed[key] = unclassed.get(key, 0) + 1
            continue
        row = rows.setdefault((parts[1], kind), ItemRow(parts[1], kind))
        row.statuses.append(item.get("status", "none"))
        if "table_ps" in item or "ngspice_ps" in item:
            try:
                row.errors.append(item_error(item))
            except ReportError as error:
                raise ComparisonError(f"{report_path}: {error}") from None
    order = {kind: number for number, kind in enumerate(CLASSES)}
    items = sorted(rows.values(), key=lambda row: (row.corner, order[row.kind]))
    return Comparison(Path(report_path), report, digest(report_path), corners, items, unclassed,
                      match_inputs(report, root), Path(root))


# report

def signed(value, unit):
    return f"{value:+.2f}{unit}"


def size(value, unit):
    return f"{value:.2f}{unit}"


def run_lines(comparison, commits=None):
    report = comparison.report
    name, version = report.get("name") or "unnamed", report.get("version", "of no stated version")
    lines = [f"It read these files of the signoff run `{name}` (signoff {version}, verdict {report['verdict']}):", "",
             "| file read | SHA-256 | read from it |", "|---|---|---|",
             f"| `{comparison.report_path}` | {comparison.digest[:16]} | figures, the reference check's item and "
             f"notes, {plural(len(arc_items(report)), 'arcs item')} |"]
    for corner in comparison.corners:
        lines.append(f"| `{corner.reference.path}` | {corner.reference.digest[:16]} | "
                     f"{plural(len(corner.reference.entries), 'entry', 'entries')} at {corner.name} |")
    inputs = comparison.inputs
    total = sum(len(names) for names in inputs.values())
    lines.append("")
    if not total:
        lines.append("report.json lists no input files, so the Liberty that the run judged is not matched to any "
                     "file here.")
    else:
        if inputs["same"]:
            found = commits or {name: last_commit(comparison.root / name) for name in inputs["same"]}
            share = "All" if len(inputs["same"]) == total else f"{len(inputs['same'])} of them, but not all,"
            lines.append(f"The run lists {plural(total, 'file')} under its inputs. {share} hold the same "
                         "bytes as the files of those names in this work tree (last committed in "
                         f"{listing(sorted(set(found.values())))}).")
        else:
            lines.append(f"The run lists {plural(total, 'file')} under its inputs, and none of them holds the "
                         "same bytes as a file of that name in this work tree.")
        for state, text in (("different", "differ from the run's"), ("absent", "are not in this work tree")):
            if inputs[state]:
                lines.append(f"These files {text}: {', '.join(f'`{name}`' for name in inputs[state])}.")
    lines += ["", "No other file of the run was read, and nothing was simulated."]
    return lines


def design_lines(comparison):
    corners = ", ".join(corner.name for corner in comparison.corners)
    return [
        "signoff's reference check compares every table entry of our Liberty with the kit's shipped Liberty of the "
        f"same corner and writes one row an entry. Only a corner that the kit ships has such a table ({corners} "
        "here). We class each row by its cell, pins and timing type as cells.toml describes them, as the "
        "worst-temperature verdict does. A clear or preset arc is set or reset to output, and a rising_edge or "
        "falling_edge arc, or an arc whose related pin is one of the cell's clocks (the clock gate's CLK to GCLK), "
        "is clock to output. Any other delay arc (a latch's D to Q) is data to output through the latch, and every "
        "kind of constraint is a class of its own, pulse width standing for min_pulse_width.", "",
        "The error of a delay or slew is (own - kit) / kit in percent. The error of a constraint is own - kit in ps "
        "and not a percentage, because the kit's setup and hold values lie near zero or below it. A positive error "
        "means that our value is the larger one, a slower delay or edge, or a more pessimistic constraint. The "
        "median is taken over the signed errors and shows the bias. The median size and the 90th percentile are "
        "taken over |error|, and the 90th percentile is the nearest rank: of n entries the ceil(0.9 n)-th smallest "
        "size, so it is always an entry's own value. The worst entry is the one whose error is largest in size, "
        "given with its sign (the first in the file among equal sizes). Its index is signoff's position in the "
        "table, index_1 first and counted from 0. A class without entries is listed with a count of 0.", "",
        "Note that our constraint definitions differ from the kit's. We accept a switching output pushed out by up "
        "to 10% of its reference delay and judge both outputs of a flop, while the kit's rules are not published, "
        "so a constraint error shows the difference of definitions as much as any inaccuracy. For the same reason "
        "signoff does not judge the constraint median. It reports the figure "
        "`kit_median_error_<corner>_constraints_pct` without a bound and bounds only the figure of delays and slews, "
        "`kit_median_error_<corner>_plain_pct`, at the value its reference item names."]


def corner_lines(corner):
    plain, constraints = list(corner.figures)
    lines = [f"## {corner.name}", "",
             "| figure in report.json | value | how signoff uses it | recomputed from the reference table |",
             "|---|---|---|---|",
             f"| `{plain}` | {corner.figures[plain]:.4f}% | bounded; its item reads \"{corner.bound_text}\" | "
             f"{recomputed(corner, constraint=False)} |",
             f"| `{constraints}` | {corner.figures[constraints]:.4f}% | reported, not bounded | "
             f"{recomputed(corner, constraint=True)} |", "",
             "| class | tables | entries | median | median size | 90th percentile size | worst | worst entry |",
             "|---|---|---|---|---|---|---|---|"]
    for group in corner.groups():
        if not group.entries:
            lines.append(f"| {group.kind} | {group.tables} | 0 | | | | | |")
            continue
        worst = group.worst()
        lines.append(f"| {group.kind} | {group.tables} | {len(group.entries)} | {signed(group.median(), group.unit)} | "
                     f"{size(group.median_size(), group.unit)} | {size(group.percentile_size(), group.unit)} | "
                     f"{signed(worst.error, group.unit)} | {worst.place} |")
    for kind in CLASSES:
        unit = "%" if kind in DELAY_CLASSES else " ps"
        width = bin_width(kind)
        lines += ["", f"### {kind}", "",
                  f"Bins of {width:g}{unit}, each holding its lower edge, over delay and transition entries alike."
                  if kind in DELAY_CLASSES else f"Bins of {width:g}{unit}, each holding its lower edge.", "", "```"]
        lines += histogram_lines(histogram([entry.error for entry in corner.classes[kind]], width), unit)
        lines.append("```")
    if corner.picture:
        lines += ["", f"`{corner.picture}` draws the same histograms."]
    return lines


def recomputed(corner, constraint):
    """signoff's median of |own - kit| / |kit| from the rows, to show that both read the same entries."""
    entries = [entry for entry in corner.reference.entries if entry.constraint == constraint]
    if not entries:
        return "no entries"
    if any(entry.kit_ps == 0 for entry in entries):
        return "not recomputed, as the kit gives 0 ps at some entries"
    value = statistics.median(abs(entry.own_ps - entry.kit_ps) / abs(entry.kit_ps) * 100 for entry in entries)
    return f"{value:.4f}% over {plural(len(entries), 'entry', 'entries')}"


def item_lines(comparison):
    lines = ["## Re-simulated arcs", "",
             "signoff's arcs check simulates chosen entries of our tables again in ngspice, at every corner it judges "
             "and not only at the kit's. We class its items by name as above. The error of an item is |table - "
             "ngspice| / ngspice, against the slowest side state for a delay and the nearest one for a slew where "
             "signoff gives a range, as in the signoff summary. Only delay and slew items carry both figures.", "",
             "| corner | class | items | pass | fail | other | with both figures | median error |",
             "|---|---|---|---|---|---|---|---|"]
    for row in comparison.items:
        passed, failed = row.statuses.count("pass"), row.statuses.count("fail")
        median = f"{statistics.median(abs(error) for error in row.errors):.2f}%" if row.errors else ""
        lines.append(f"| {row.corner} | {row.kind} | {len(row.statuses)} | {passed} | {failed} | "
                     f"{len(row.statuses) - passed - failed} | {len(row.errors)} | {median} |")
    if not comparison.items:
        lines.append("| none | | 0 | | | | | |")
    if comparison.unclassed:
        lines += ["", "Items without an arc class: " + ", ".join(
            f"{count} {kind}" for kind, count in sorted(comparison.unclassed.items())) + "."]
    notes = comparison.report["checks"].get("reference", {}).get("notes", [])
    if notes:
        lines += ["", "## Notes of signoff's reference check", ""] + [f"- {note}" for note in notes]
    return lines


def comparison_report(comparison, command, commits=None):
    lines = ["# Kit comparison", "",
             f"Generated by emberlib (`{command}`). Do not edit; run `make kit-comparison` again after "
             "`make release-signoff`.", ""]
    lines += run_lines(comparison, commits) + [""] + design_lines(comparison)
    for corner in comparison.corners:
        lines += [""] + corner_lines(corner)
    lines += [""] + item_lines(comparison)
    return "\n".join(lines) + "\n"


# pictures

def draw(corner, comparison, folder):
    """One PNG a corner: the histogram of every class, on the bins of the report."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    path = Path(folder) / f"kit-comparison-{corner.name}.png"
    path.parent.mkdir(parents=True, exist_ok=True)
    figure, axes = pyplot.subplots(2, 4, figsize=(18, 8))
    for axis, kind in zip(axes.flat, CLASSES):
        unit = "%" if kind in DELAY_CLASSES else " ps"
        entries = corner.classes[kind]
        axis.set_title(f"{kind} ({plural(len(entries), 'entry', 'entries')})", fontsize=10)
        axis.set_xlabel("(own - kit) / kit (%)" if kind in DELAY_CLASSES else "own - kit (ps)", fontsize=9)
        bins = histogram([entry.error for entry in entries], bin_width(kind))
        if not bins:
            axis.text(0.5, 0.5, "no entries", ha="center", va="center", transform=axis.transAxes)
            axis.set_xticks([])
            axis.set_yticks([])
            continue
        width = bin_width(kind)
        lows = [high - width if low is None else low for low, high, _ in bins]
        bars = axis.bar(lows, [count for *_, count in bins], width=width, align="edge", color="tab:blue",
                        edgecolor="white")
        for bar, (low, high, count) in zip(bars, bins):
            if low is None or high is None:
                bar.set_hatch("//")
                axis.annotate(bin_label(low, high, unit), (bar.get_x() + (width if low is not None else 0), count),
                              ha="right" if low is not None else "left", va="bottom", fontsize=7)
        axis.margins(y=0.1)
        axis.set_ylabel("entries", fontsize=9)
    report = comparison.report
    figure.suptitle(f"Our tables against the kit's at {corner.name}, from signoff run {report.get('name')} "
                    f"(signoff {report.get('version')}), reference table SHA-256 {corner.reference.digest[:16]}",
                    fontsize=11)
    figure.tight_layout(rect=(0, 0, 1, 0.95))
    figure.savefig(path, dpi=100)
    pyplot.close(figure)
    corner.picture = path
    return path

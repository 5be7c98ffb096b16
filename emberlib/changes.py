"""The largest change of every table kind between a cell's committed Liberty and the file that replaces it."""

import math
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

from . import EmberError
from . import readback
from .verdict import INDEX_TOLERANCE, state_tables

DELAY_KINDS = ("delay", "slew")


class ChangesError(EmberError):
    pass


@dataclass
class Text:
    """Liberty text that is not a file of the working tree, and the name messages give it (REV:path)."""
    name: str
    text: str


@dataclass
class Change:
    """One entry of a table as the old and the new file hold it, in ps."""
    kind: str
    group: str
    table: str
    pin: str
    related: str
    edge: str
    when: str
    index_1: float
    index_2: float
    old: float
    new: float

    @property
    def relative(self):
        return self.kind in DELAY_KINDS

    @property
    def change(self):
        """New minus old, in per cent of the old value for delay and slew, in ps for a constraint."""
        if not self.relative:
            return self.new - self.old
        if self.old == 0:
            raise ChangesError(f"{self.name} is 0 ps in the old file, so its change has no per cent")
        return (self.new - self.old) / abs(self.old) * 100

    @property
    def name(self):
        point = f"index_1 {self.index_1:g}" + (f", index_2 {self.index_2:g}" if self.index_2 is not None else "")
        pins = self.pin if self.pin == self.related else f"{self.pin} from {self.related}"
        return f"{pins} {self.table}" + (f" when {self.when}" if self.when else "") + f" at {point}"


@dataclass
class Largest:
    kind: str
    compared: int = 0
    entry: Change = None

    @property
    def unit(self):
        return "%" if self.kind in DELAY_KINDS else "ps"

    def take(self, entry):
        self.compared += 1
        if self.entry is None or abs(entry.change) > abs(self.entry.change):
            self.entry = entry


@dataclass
class Unpaired:
    """A table that is not compared, and why."""
    group: str
    table: str
    when: str
    why: str

    @property
    def name(self):
        return f"{self.group} {self.table}" + (f" when {self.when}" if self.when else "")


@dataclass
class Changes:
    cell: str
    old: str
    new: str
    kinds: dict = field(default_factory=dict)
    unpaired: list = field(default_factory=list)


# reading

def library_of(source):
    """The library group of a Liberty file, or of Liberty text read elsewhere."""
    if not isinstance(source, Text):
        return readback.read_file(source), str(source)
    try:
        return parse_liberty(source.text), source.name
    except Exception as error:
        raise readback.ReadbackError(f"{source.name} does not parse as Liberty: {error}") from None


def opened(source, cell_name):
    library, name = library_of(source)
    return readback.cell_group(library, name, cell_name), name, readback.time_unit_ps(library, name)


def read_table(read, file, *where):
    """One table of a file as {(index_1, index_2): value in ps}, or None where the file lacks it."""
    group, name, unit = file
    try:
        index_1, index_2, rows = read(group, name, *where)
    except readback.MissingTable:
        return None
    return {(first, second): rows[row][column] * unit
            for row, first in enumerate(index_1)
            for column, second in enumerate(index_2 if index_2 is not None else [None])}


def same_point(first, second):
    if first is None or second is None:
        return first is second
    return math.isclose(first, second, rel_tol=INDEX_TOLERANCE, abs_tol=1e-12)


def shared_points(old, new):
    """(old point, new point) of every index point both tables hold."""
    pairs = []
    for point in old:
        found = [other for other in new if same_point(point[0], other[0]) and same_point(point[1], other[1])]
        if found:
            pairs.append((point, found[0]))
    return pairs


# comparing

def tables_of(cell):
    """(kind, group, pin, related, edge, when, table, reader, where) of every table the description gives a cell."""
    for arc in cell.arcs:
        for when, edges in state_tables(arc):
            for edge in edges:
                for kind, table in (("delay", f"cell_{edge}"), ("slew", f"{edge}_transition")):
                    yield (kind, arc.name, arc.pin, arc.related, edge, when, table, read_delay,
                           (arc.pin, arc.related, arc.timing_type, table, when or None))
    for constraint in cell.constraints:
        for edge in constraint.edges:
            yield (constraint.timing_type, constraint.name, constraint.pin, constraint.related, edge, "",
                   f"{edge}_constraint", readback.constraint_table,
                   (constraint.pin, constraint.related, constraint.timing_type, edge))


def read_delay(group, name, pin, related, timing_type, table, when):
    return readback.delay_table(group, name, pin, related, timing_type, table, when=when)


def compare(old, new, cell):
    """The largest change of every table kind of `cell` from the old file to the new one, at the index points both
    hold. Each of `old` and `new` is a path or a Text."""
    old_file, new_file = opened(old, cell.name), opened(new, cell.name)
    result = Changes(cell.name, old_file[1], new_file[1])
    for kind, group, pin, related, edge, when, table, read, where in tables_of(cell):
        largest = result.kinds.setdefault(kind, Largest(kind))
        before, after = read_table(read, old_file, *where), read_table(read, new_file, *where)
        if before is None or after is None:
            why = ("in neither file" if before is None and after is None
                   else f"only in the {'old' if after is None else 'new'} file")
            result.unpaired.append(Unpaired(group, table, when, why))
            continue
        pairs = shared_points(before, after)
        if not pairs:
            result.unpaired.append(Unpaired(group, table, when, "in both files, which share no index point"))
            continue
        for point, other in pairs:
            largest.take(Change(kind, group, table, pin, related, edge, when, point[0], point[1], before[point],
                                after[other]))
    return result


# git

def git(arguments, folder):
    try:
        return subprocess.run(["git", *arguments], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise ChangesError(f"git does not run in {folder}: {error}") from None


def commit_of(revision, folder="."):
    """The short hash of a revision."""
    found = git(["rev-parse", "--verify", "--quiet", "--short", f"{revision}^{{commit}}"], folder)
    if found.returncode != 0 or not found.stdout.strip():
        raise ChangesError(f"git knows no revision {revision} in {Path(folder).resolve()}"
                           + (f": {found.stderr.strip()}" if found.stderr.strip() else ""))
    return found.stdout.strip()


def text_at(revision, path, folder="."):
    """A file's text at a revision, named REV:path."""
    commit = commit_of(revision, folder)
    top = git(["rev-parse", "--show-toplevel"], folder)
    if top.returncode != 0:
        raise ChangesError(f"{Path(folder).resolve()} is not in a git repository: {top.stderr.strip()}")
    root = Path(top.stdout.strip())
    try:
        inside = (Path(folder) / path).resolve().relative_to(root.resolve()).as_posix()
    except ValueError:
        raise ChangesError(f"{path} lies outside the repository at {root}") from None
    name = f"{revision}:{inside}"
    if git(["cat-file", "-e", f"{commit}:{inside}"], root).returncode != 0:
        raise ChangesError(f"{inside} is absent at {revision} ({commit})")
    shown = git(["show", f"{commit}:{inside}"], root)
    if shown.returncode != 0:
        raise ChangesError(f"git show {name} fails: {shown.stderr.strip()}")
    return Text(name, shown.stdout)


def differs_from_head(path, folder="."):
    """Whether a working-tree file differs from HEAD's, or HEAD lacks it."""
    try:
        committed = text_at("HEAD", path, folder)
    except ChangesError as error:
        if "is absent at" in str(error):
            return True
        raise
    return committed.text != Path(folder, path).read_text()


# report

def change_text(largest):
    if largest.entry is None:
        return "none compared"
    change = largest.entry.change
    return (f"{change:+.3f}" if change else "0.000") + ("%" if largest.unit == "%" else " ps")


def entry_text(largest):
    entry = largest.entry
    if entry is None:
        return ""
    if entry.change == 0:
        return "no entry changed"
    return f"{entry.name}: {entry.old:.3f} to {entry.new:.3f} ps"


def changes_report(rows, command, old, head, differing=()):
    """Markdown: one row per cell, corner and table kind, then the tables not compared.

    `rows` holds (corner, Changes); `old` and `head` are the commits as the first line gives them, and `differing`
    the working-tree files that differ from HEAD."""
    first = f"Made by `{command}`, from the files at {old} against the working tree at HEAD {head}"
    if differing:
        first += (f", where {', '.join(str(path) for path in differing)} "
                  f"{'differs' if len(differing) == 1 else 'differ'} from HEAD")
    lines = [first + ".", "",
             "Each row gives the largest change of any entry of its kind from the old file to the new one, compared "
             "at the index points that both files hold (matched to 6 significant digits), so a point that a "
             "refined index adds or drops is not compared. Delay and slew change in per cent of the old value, "
             "setup, hold, recovery, removal and pulse width in ps. The entry gives its old and new value in ps.",
             "", "| cell | corner | table kind | entries compared | largest change | entry |",
             "|---|---|---|---|---|---|"]
    for corner, result in rows:
        for kind, largest in result.kinds.items():
            lines.append(f"| {result.cell} | {corner} | {kind} | {largest.compared} | {change_text(largest)} | "
                         f"{entry_text(largest)} |")
    unpaired = [(corner, result, item) for corner, result in rows for item in result.unpaired]
    if unpaired:
        lines += ["", "Tables not compared:", ""]
        lines += [f"- {result.cell} {corner} {item.name}: {item.why}" for corner, result, item in unpaired]
    return "\n".join(lines) + "\n"

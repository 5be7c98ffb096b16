"""Worst temperature of every table, from the committed Liberty of the temperatures built at each supply."""

import math
import subprocess
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from . import EmberError
from . import readback
from .characterise import Context, constraint_index

TIE_PS = 0.5
# two values written 0.5 ps apart can come out a float rounding error further apart once read and scaled to ps,
# so the tie takes a little slack
ROUNDING_PS = 1e-6
INDEX_TOLERANCE = 1e-6
HISTORY_TITLE = "History study"
HISTORY_COLUMNS = ["cell", "corner", "group", "table", "recent - settled (ps)", "(%)", "recent 0.2 ns - recent (ps)",
                   "worse"]
CLASSES = ("clock to output", "set or reset to output", "data to output through the latch", "setup", "hold",
           "recovery", "removal", "pulse width")
DELAY_CLASSES = CLASSES[:3]
PROCESS_NAMES = {"ss": "slow", "tt": "typ", "ff": "fast"}


class VerdictError(EmberError):
    pass


def arc_class(cell, arc):
    if arc.timing_type in ("clear", "preset"):
        return "set or reset to output"
    if arc.timing_type in ("rising_edge", "falling_edge") or arc.related in cell.clocks:
        return "clock to output"
    return "data to output through the latch"


def constraint_class(constraint):
    if constraint.timing_type == "min_pulse_width":
        return "pulse width"
    return constraint.timing_type.split("_")[0]


def temperature_text(corner):
    return f"{corner.temp:g} °C" + (" (extrapolated)" if "extrapolated" in corner.role else "")


@dataclass
class Entry:
    point: tuple
    values: dict

    def worst(self):
        top = max(self.values.values())
        return {temp for temp, value in self.values.items() if top - value <= TIE_PS + ROUNDING_PS}

    def margin(self):
        """How far the largest value lies above the runner-up, in ps."""
        first, second = sorted(self.values.values(), reverse=True)[:2]
        return first - second

    def fastest(self, history):
        """The temperatures of the smallest value, or None where the two smallest lie closer than `history`."""
        ordered = sorted(self.values.values())
        # the same rounding slack as the tie, so that two values written exactly `history` apart are judged
        if ordered[1] - ordered[0] < history - ROUNDING_PS:
            return None
        return {temp for temp, value in self.values.items() if value - ordered[0] <= TIE_PS + ROUNDING_PS}


@dataclass
class TableVerdict:
    cell: str
    group: str
    kind: str
    table: str
    state: str
    entries: list
    history: float = None
    history_source: str = ""

    @property
    def delay(self):
        return self.table.startswith("cell_")

    @property
    def name(self):
        return self.table + (f" when {self.state}" if self.state else "")

    def worst_counts(self):
        counts = Counter()
        for entry in self.entries:
            counts.update(entry.worst())
        return counts

    def most_worst(self):
        counts = self.worst_counts()
        top = max(counts.values())
        return sorted(temp for temp, count in counts.items() if count == top)

    @property
    def mixed(self):
        return not set.intersection(*(entry.worst() for entry in self.entries))

    def fastest_counts(self):
        """Per temperature the entries where it is fastest, and the entries withheld; None without a history
        difference."""
        if self.history is None:
            return None
        counts, withheld = Counter(), 0
        for entry in self.entries:
            fastest = entry.fastest(self.history)
            if fastest is None:
                withheld += 1
            else:
                counts.update(fastest)
        return counts, withheld


@dataclass
class Unjudged:
    """A timing group without a verdict, and the built temperatures whose file lacks it."""
    cell: str
    group: str
    unwritten: list

    @property
    def why(self):
        return f"not written at {corners_text(self.unwritten)}"


@dataclass
class Supply:
    process: str
    vdd: float
    corners: list
    built: list = field(default_factory=list)
    reason: str = None
    tables: list = field(default_factory=list)
    unjudged: list = field(default_factory=list)
    notes: list = field(default_factory=list)
    picture: Path = None

    @property
    def title(self):
        return f"{PROCESS_NAMES.get(self.process, self.process)} {self.vdd:.2f} V"

    @property
    def slug(self):
        return f"{PROCESS_NAMES.get(self.process, self.process)}_{self.vdd:.2f}".replace(".", "p") + "V"

    def label(self, temp):
        return temperature_text(next(corner for corner in self.corners if corner.temp == temp))


@dataclass
class Verdict:
    supplies: list
    files: list
    cells: list


# history differences

def load_history(path):
    """{(cell, group, table): largest size of the recent-minus-settled difference in ps} from the History study's
    first table."""
    path = Path(path)
    if not path.exists():
        raise VerdictError(f"{path} does not exist, and the fastest temperatures need its history differences")
    lines = path.read_text().splitlines()
    header = "| " + " | ".join(HISTORY_COLUMNS) + " |"
    if header not in lines:
        raise VerdictError(f"{path} has no table headed {header}")
    start = lines.index(header) + 1
    if start >= len(lines) or set(lines[start].replace("|", "")) != {"-"}:
        raise VerdictError(f"{path} line {start + 1}: the table's rule line is missing")
    differences = {}
    for number in range(start + 1, len(lines)):
        line = lines[number]
        if not line.strip():
            break
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        try:
            if not line.startswith("|") or len(cells) != len(HISTORY_COLUMNS) or not all(cells[:4]):
                raise ValueError("not a row of the table")
            size = abs(float(cells[4]))
        except ValueError as error:
            raise VerdictError(f"{path} line {number + 1} does not read ({error}): {line}") from None
        key = (cells[0], cells[2], cells[3])
        differences[key] = max(size, differences.get(key, 0.0))
    if not differences:
        raise VerdictError(f"{path}: the table of differences has no row")
    return differences


def history_difference(history, cell, arc, state, table):
    """The history difference of one delay table in ps and where it comes from, or (None, why)."""
    group = f"arc {arc.name}"
    if state:
        number = next(number for number, item in enumerate(arc.states, 1) if item.when == state)
        keys = [f"{number}/{table}"]
    elif len(arc.states) == 1 or (cell, group, table) in history:
        keys = [table]
    else:
        edge = table.split("_")[1]
        keys = [f"{number + 1}/{table}" for number in arc.states_with(edge)]
    missing = [key for key in keys if (cell, group, key) not in history]
    if missing:
        return None, f"the {HISTORY_TITLE} has no row for {group} {', '.join(missing)}"
    value = max(history[(cell, group, key)] for key in keys)
    source = keys[0] if len(keys) == 1 else "largest of " + ", ".join(keys)
    return value, source


# reading the written tables

def kit_positions(kit, written, path, what, axis):
    positions = []
    for value in kit:
        found = [number for number, point in enumerate(written)
                 if math.isclose(point, value, rel_tol=INDEX_TOLERANCE, abs_tol=1e-12)]
        if not found:
            raise VerdictError(f"{path}: {what} lacks the kit's {axis} point {value:g} (it is written on "
                               f"{', '.join(f'{point:g}' for point in written)})")
        positions.append(found[0])
    return positions


def kit_entries(read, grid, path, what, unit_ps):
    """{(index_1, index_2): value in ps} of a written table at the kit's index points."""
    index_1, index_2, rows = read
    kit_1, kit_2 = grid
    if (kit_2 is None) != (index_2 is None):
        raise VerdictError(f"{path}: {what} has {'one index' if index_2 is None else 'two indices'}, and the kit's "
                           f"table has {'one' if kit_2 is None else 'two'}")
    first = kit_positions(kit_1, index_1, path, what, "index_1")
    if kit_2 is None:
        return {(value, None): rows[position][0] * unit_ps for value, position in zip(kit_1, first)}
    second = kit_positions(kit_2, index_2, path, what, "index_2")
    return {(value_1, value_2): rows[position_1][position_2] * unit_ps
            for value_1, position_1 in zip(kit_1, first) for value_2, position_2 in zip(kit_2, second)}


def state_tables(arc):
    """(when, edges) of the plain tables and, for an arc with several states, of each state's own tables."""
    variants = [("", arc.edges)]
    if len(arc.states) > 1:
        variants += [(state.when, state.edges) for state in arc.states]
    return variants


@dataclass
class Written:
    tables: dict
    missing: dict


def read_written(path, cell, corner, grids):
    """The tables of one cell's file at the kit's index points, by (group, when, table), and the tables it lacks."""
    library = readback.read_file(path)
    group = readback.cell_group(library, path, cell.name)
    for name, wanted in (("nom_temperature", corner.temp), ("nom_voltage", corner.vdd)):
        value = readback.number_attribute(library, path, name)
        if not math.isclose(value, wanted, abs_tol=1e-9):
            raise VerdictError(f"{path}: {name} is {value:g}, but corner {corner.name} has {wanted:g}")
    unit = readback.time_unit_ps(library, path)
    tables, missing = {}, {}
    for arc in cell.arcs:
        for state, edges in state_tables(arc):
            for edge in edges:
                for name in (f"cell_{edge}", f"{edge}_transition"):
                    what = f"{arc.related} to {arc.pin} {name}" + (f" when {state}" if state else "")
                    try:
                        read = readback.delay_table(group, path, arc.pin, arc.related, arc.timing_type, name,
                                                    when=state or None)
                    except readback.MissingTable:
                        missing.setdefault((arc.name, state), []).append(name)
                        continue
                    tables[(arc.name, state, name)] = kit_entries(read, grids[arc.name], path, what, unit)
    for constraint in cell.constraints:
        for edge in constraint.edges:
            name = f"{edge}_constraint"
            try:
                read = readback.constraint_table(group, path, constraint.pin, constraint.related,
                                                 constraint.timing_type, edge)
            except readback.MissingTable:
                missing.setdefault((constraint.name, ""), []).append(name)
                continue
            tables[(constraint.name, "", name)] = kit_entries(read, grids[constraint.name], path,
                                                              f"{constraint.name} {name}", unit)
    return Written(tables, missing)


def is_built(liberty, corner):
    """A corner is built when its folder holds any Liberty file."""
    folder = Path(liberty) / corner.name
    return folder.is_dir() and any(folder.glob("*.lib"))


class KitIndex:
    """The kit's index of every timing group of a cell at a corner, as the build takes it."""

    def __init__(self, root="."):
        self.root = root
        self.kit = None
        self.found = {}

    def __call__(self, cell_name, corner_name):
        if (cell_name, corner_name) not in self.found:
            context = Context(cell_name, corner_name, kit=self.kit, root=self.root)
            self.kit = context.kit
            grids = {arc.name: tuple(context.grid(arc)[1:]) for arc in context.cell.arcs}
            grids.update({constraint.name: tuple(constraint_index(context, constraint)[1:])
                          for constraint in context.cell.constraints})
            self.found[(cell_name, corner_name)] = grids
        return self.found[(cell_name, corner_name)]


# judging

def groups_of(cell):
    """(name, class, arc) of every timing group of a cell, arcs first; a constraint has no arc."""
    for arc in cell.arcs:
        yield arc.name, arc_class(cell, arc), arc
    for constraint in cell.constraints:
        yield constraint.name, constraint_class(constraint), None


def table_names(arc, constraint_edges, state=""):
    if arc is None:
        return [f"{edge}_constraint" for edge in constraint_edges]
    edges = dict(state_tables(arc))[state]
    return [name for edge in edges for name in (f"cell_{edge}", f"{edge}_transition")]


def corners_text(corners):
    return listing(f"{corner.temp:g} °C ({corner.name})" for corner in corners)


def judge(cells, corners, liberty, history, kit_index):
    """The verdict of every supply in `corners` over the cells given, from the files under `liberty`."""
    corners = list(corners.values()) if isinstance(corners, dict) else list(corners)
    by_supply = {}
    for corner in corners:
        by_supply.setdefault((corner.process, round(corner.vdd, 6)), []).append(corner)
    supplies, files = [], []
    for (process, vdd), members in sorted(by_supply.items(), key=lambda item: (item[0][1], item[0][0])):
        supply = Supply(process, vdd, sorted(members, key=lambda corner: corner.temp))
        supply.built = [corner for corner in supply.corners if is_built(liberty, corner)]
        written = {}
        for corner in supply.built:
            for cell in cells:
                path = Path(liberty) / corner.name / f"{cell.name}.lib"
                written[(cell.name, corner.name)] = read_written(path, cell, corner, kit_index(cell.name, corner.name))
                files.append(path)
        check_kit_index(supply, cells, kit_index)
        supply.reason = supply_reason(supply)
        for cell in cells:
            judge_cell(supply, cell, written, history)
        supplies.append(supply)
    return Verdict(supplies, files, [cell.name for cell in cells])


def supply_reason(supply):
    unbuilt = [corner for corner in supply.corners if corner not in supply.built]
    if len(supply.corners) == 1:
        return f"corners.toml lists one temperature, {temperature_text(supply.corners[0])}, at this supply"
    if not supply.built:
        return "no temperature is built"
    if len(supply.built) == 1:
        return (f"only {temperature_text(supply.built[0])} is built, and {corners_text(unbuilt)} "
                f"{'is' if len(unbuilt) == 1 else 'are'} not")
    if unbuilt:
        return f"{corners_text(unbuilt)} {'is' if len(unbuilt) == 1 else 'are'} not built"
    return None


def check_kit_index(supply, cells, kit_index):
    """The kit's index of a group must be one across the temperatures compared, or no entry is common to all."""
    for cell in cells:
        grids = {corner.name: kit_index(cell.name, corner.name) for corner in supply.built}
        if len(grids) < 2:
            continue
        first, *others = supply.built
        for corner in others:
            for name, grid in grids[first.name].items():
                if grids[corner.name].get(name) != grid:
                    raise VerdictError(f"{cell.name} {name}: the kit's index at {corner.name} differs from the one "
                                       f"at {first.name}, so the temperatures share no entries")


def judge_cell(supply, cell, written, history):
    constraints = {constraint.name: constraint for constraint in cell.constraints}
    for name, kind, arc in groups_of(cell):
        edges = constraints[name].edges if arc is None else None
        unwritten = [corner for corner in supply.built if (name, "") in written[(cell.name, corner.name)].missing]
        if supply.reason or unwritten:
            supply.unjudged.append(Unjudged(cell.name, name, unwritten))
            continue
        variants = [""]
        if arc is not None and len(arc.states) > 1:
            having = {state: [corner for corner in supply.corners
                              if (name, state) not in written[(cell.name, corner.name)].missing]
                      for state, _ in state_tables(arc)[1:]}
            if not any(having.values()):
                supply.notes.append(f"{cell.name} {name} has no per-state tables at any temperature, so it is judged "
                                    "on its plain table")
            for state, corners in having.items():
                if len(corners) == len(supply.corners):
                    variants.append(state)
                elif corners:
                    lacking = [corner for corner in supply.corners if corner not in corners]
                    supply.notes.append(f"{cell.name} {name} when {state} is not written at {corners_text(lacking)}, "
                                        "so that state is not judged")
        for state in variants:
            for table in table_names(arc, edges, state):
                values = [written[(cell.name, corner.name)].tables[(name, state, table)] for corner in supply.corners]
                entries = [Entry(point, {corner.temp: found[point] for corner, found in zip(supply.corners, values)})
                           for point in values[0]]
                verdict = TableVerdict(cell.name, name, kind, table, state, entries)
                if verdict.delay:
                    verdict.history, verdict.history_source = history_difference(history, cell.name, arc, state,
                                                                                 table)
                supply.tables.append(verdict)


# report

def last_commit(path):
    """The commit that last changed a file, as git log -1 --format=%h gives it."""
    path = Path(path)
    try:
        result = subprocess.run(["git", "log", "-1", "--format=%h", "--", path.name], cwd=path.parent,
                                capture_output=True, text=True, timeout=60)
        status = subprocess.run(["git", "status", "--porcelain", "--", path.name], cwd=path.parent,
                                capture_output=True, text=True, timeout=60)
    except OSError as error:
        raise VerdictError(f"git does not run for {path}: {error}") from None
    commit = result.stdout.strip()
    if result.returncode != 0 or not commit:
        return "not committed"
    return f"{commit}, changed since" if status.stdout.strip() else commit


def listing(words):
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def plural(count, one, many=None):
    return f"{count} {one if count == 1 else many or one + 's'}"


def ps(value):
    return f"{value:.2f}"


def entry_text(supply, entry):
    point = ", ".join(f"{value:g}" for value in entry.point if value is not None)
    values = " / ".join(ps(entry.values[corner.temp]) for corner in supply.corners)
    worst = sorted(entry.worst())
    if len(worst) > 1:
        judged = "tie of " + " and ".join(supply.label(temp) for temp in worst) + f", {ps(entry.margin())} apart"
    else:
        judged = f"{supply.label(worst[0])} by {ps(entry.margin())}"
    return f"at {point}: {values}, {judged}"


def fastest_text(supply, table):
    if not table.delay:
        return ""
    if table.history is None:
        return f"not given, {table.history_source}"
    counts, withheld = table.fastest_counts()
    total = len(table.entries)
    parts = []
    if counts:
        ranked = sorted(counts.items(), key=lambda item: (-item[1], item[0]))
        parts.append(f"{supply.label(ranked[0][0])} at {ranked[0][1]} of {total}")
        parts += [f"{supply.label(temp)} at {count}" for temp, count in ranked[1:]]
    if withheld:
        parts.append(f"withheld at {withheld} of {total} (history difference {ps(table.history)})")
    return ", ".join(parts)


def supply_section(supply):
    lines = [f"## {supply.title}", ""]
    listed = listing(temperature_text(corner) for corner in supply.corners)
    built = listing(temperature_text(corner) for corner in supply.built)
    lines.append(f"corners.toml lists {listed} at this supply, and {built} "
                 f"{'is' if len(supply.built) == 1 else 'are'} built.")
    lines.append("")
    if supply.reason:
        lines += [f"No verdict is given at this supply, because {supply.reason}. The arcs and constraints without "
                  "a verdict are:", ""]
        by_cell = {}
        for item in supply.unjudged:
            by_cell.setdefault(item.cell, []).append(item.group)
        lines += [f"- {cell}: {', '.join(names)}" for cell, names in by_cell.items()]
        unwritten = [item for item in supply.unjudged if item.unwritten]
        lines += ["", f"The files of {listing(temperature_text(corner) for corner in supply.built)} were read, and "
                  "every table in them holds the kit's index points, but nothing is compared without every "
                  "temperature that corners.toml lists."]
        if unwritten:
            lines += ["", "Some of them also lack tables at temperatures that are built:", ""]
            lines += [f"- {item.cell} {item.group}: {item.why}" for item in unwritten]
    else:
        temperatures = [corner.temp for corner in supply.corners]
        lines += ["Each temperature's column gives the share of entries at which it is worst. An entry lists the "
                  "values from the coldest temperature up, in ps, and the margin of the worst over the runner-up.", ""]
        lines.append("| cell | group | class | table | worst at most entries | "
                     + " | ".join(supply.label(temp) for temp in temperatures)
                     + " | mixed | smallest index point | largest index point | fastest (hold side) |")
        lines.append("|---" * (9 + len(temperatures)) + "|")
        for table in supply.tables:
            counts, total = table.worst_counts(), len(table.entries)
            lines.append(f"| {table.cell} | {table.group} | {table.kind} | {table.name} | "
                         + " and ".join(supply.label(temp) for temp in table.most_worst()) + " | "
                         + " | ".join(f"{100 * counts[temp] / total:.0f}%" for temp in temperatures)
                         + f" | {'mixed' if table.mixed else ''} | {entry_text(supply, table.entries[0])} | "
                         f"{entry_text(supply, table.entries[-1])} | {fastest_text(supply, table)} |")
        if supply.unjudged:
            lines += ["", "Arcs and constraints without a verdict:", ""]
            lines += [f"- {item.cell} {item.group}: {item.why}" for item in supply.unjudged]
    if supply.notes:
        lines += [""] + [f"- {note}." for note in supply.notes]
    if supply.picture:
        lines += ["", f"`{supply.picture}` maps the worst temperature over the kit's index points for each class of "
                  "arc and each kind of constraint" + (" (here it says only that no verdict is given)."
                                                       if supply.reason else ".")]
    return lines


def verdict_report(result, command, described=(), commits=None):
    """Markdown: the files read, then per supply its verdict table or the reason it has none."""
    commits = commits or {str(path): last_commit(path) for path in result.files}
    lines = ["# Worst-temperature verdict", "",
             f"Generated by emberlib (`{command}`). Do not edit; run `make verdict` again.", "",
             "| Liberty file read | last commit |", "|---|---|"]
    lines += [f"| `{path}` | {commits[str(path)]} |" for path in result.files]
    if not result.files:
        lines.append("| none | |")
    lines += ["",
              "At each supply (a process and supply voltage of corners.toml) we compare the committed tables of every "
              "cell across the temperatures characterised there. Only the kit's index points are compared, because "
              "every refined index holds them and every corner simulated them, so no interpolation error enters. "
              "At an entry the worst temperature is the one with the largest value, for delay, slew, setup, hold, "
              "recovery, removal and pulse width alike, and a temperature within 0.5 ps of it ties with it. A tied "
              "entry counts for every temperature in the tie, so the shares can add up to more than 100%. A table "
              "whose worst temperature changes across the grid is marked mixed, because temperature inversion "
              "often depends on slew and load.", "",
              "The fastest temperature of a delay table is the one hold analysis sees. Every entry holds the larger "
              "of the settled and the recent history, so it is withheld where the two fastest temperatures lie "
              "closer than the table's history difference. That is the largest recent-minus-settled difference of "
              f"the cell, group and table in the {HISTORY_TITLE}, and for the plain table of an arc with several "
              "states the largest over the rows of its states. A temperature outside the models' range is marked "
              "extrapolated, as its corner's role in corners.toml says.", ""]
    lines += [f"The history differences come from the table of differences in the {HISTORY_TITLE}, read from the "
              "file that the command names.", ""]
    lines += ["| supply | temperatures in corners.toml | built | verdict |", "|---|---|---|---|"]
    for supply in result.supplies:
        lines.append(f"| {supply.title} | {', '.join(temperature_text(corner) for corner in supply.corners)} | "
                     f"{', '.join(temperature_text(corner) for corner in supply.built) or 'none'} | "
                     + (f"none, because {supply.reason}" if supply.reason else
                        f"{plural(len(supply.tables), 'table')} judged"
                        + (f", {plural(len(supply.unjudged), 'arc or constraint', 'arcs or constraints')} without"
                           if supply.unjudged else "")) + " |")
    skipped = [name for name in described if name not in result.cells]
    lines += ["", f"Cells asked for: {', '.join(result.cells)}."]
    if skipped:
        lines.append(f"cells.toml also describes {', '.join(skipped)}, which this run was not asked to judge, so "
                     "none of its files were read.")
    unbuilt = [supply.title for supply in result.supplies if not supply.built]
    if unbuilt:
        lines.append(f"Nothing is built at {listing(unbuilt)}, so no file was read and no picture drawn there.")
    for supply in result.supplies:
        if supply.built:
            lines += [""] + supply_section(supply)
    return "\n".join(lines) + "\n"


# pictures

def panels(supply):
    """(class, number, count, index_1, index_2, plain tables) of every panel: a class whose tables lie on more than
    one kit index, such as the loads of a cell of twice the drive, gets a panel for each."""
    found = []
    plain = [table for table in supply.tables if not table.state]
    for kind in CLASSES:
        indices = {}
        for table in [table for table in plain if table.kind == kind]:
            index_1 = tuple(dict.fromkeys(point[0] for point in (entry.point for entry in table.entries)))
            index_2 = tuple(dict.fromkeys(point[1] for point in (entry.point for entry in table.entries)))
            indices.setdefault((index_1, index_2), []).append(table)
        for number, ((index_1, index_2), tables) in enumerate(indices.items(), 1):
            found.append((kind, number, len(indices), index_1, index_2, tables))
    return found


def draw(supply, folder):
    """One PNG a supply: the temperature worst in most tables of a class at each kit index point."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import colors as colours_of, pyplot
    from matplotlib.patches import Patch

    path = Path(folder) / f"verdict-{supply.slug}.png"
    path.parent.mkdir(parents=True, exist_ok=True)
    temperatures = [corner.temp for corner in supply.corners]
    palette = pyplot.get_cmap("turbo")
    colours = {temp: palette(0.1 + 0.8 * number / max(1, len(temperatures) - 1))
               for number, temp in enumerate(temperatures)}
    tie = colours_of.to_rgba("0.85")
    found = panels(supply)
    if supply.reason or not found:
        figure = pyplot.figure(figsize=(9, 2.2))
        figure.text(0.5, 0.5, f"{supply.title}: no verdict, because\n{supply.reason or 'no table was judged'}",
                    ha="center", va="center", fontsize=11)
    else:
        columns = min(4, len(found))
        rows = math.ceil(len(found) / columns)
        figure, axes = pyplot.subplots(rows, columns, figsize=(4.2 * columns, 4.0 * rows), squeeze=False)
        for axis, (kind, number, count, index_1, index_2, tables) in zip(axes.flat, found):
            votes = {}
            for table in tables:
                for entry in table.entries:
                    votes.setdefault(entry.point, Counter()).update(entry.worst())
            image = [[tie] * len(index_1) for _ in index_2]
            for (first, second), tally in votes.items():
                top = max(tally.values())
                leaders = [temp for temp in temperatures if tally[temp] == top]
                image[index_2.index(second)][index_1.index(first)] = colours[leaders[0]] if len(leaders) == 1 else tie
            axis.imshow(image, origin="lower", aspect="auto")
            axis.set_xticks(range(len(index_1)), [f"{value:g}" for value in index_1], rotation=60, fontsize=8)
            one_axis = index_2 == (None,)
            axis.set_yticks([] if one_axis else range(len(index_2)),
                            [] if one_axis else [f"{value:g}" for value in index_2], fontsize=8)
            axis.set_xticks([place - 0.5 for place in range(1, len(index_1))], minor=True)
            axis.set_yticks([place - 0.5 for place in range(1, len(index_2))], minor=True)
            axis.grid(which="minor", color="white", linewidth=1.5)
            axis.tick_params(which="minor", length=0)
            axis.set_title(f"{kind} ({plural(len(tables), 'table')}"
                           + (f", index {number} of {count})" if count > 1 else ")"), fontsize=10)
            axis.set_xlabel("input slew" if kind in DELAY_CLASSES else "constrained pin slew", fontsize=9)
            axis.set_ylabel("" if one_axis else "load" if kind in DELAY_CLASSES else "related pin slew", fontsize=9)
        for axis in list(axes.flat)[len(found):]:
            axis.set_visible(False)
        handles = [Patch(facecolor=colours[temp], edgecolor="black", label=supply.label(temp))
                   for temp in temperatures]
        handles.append(Patch(facecolor=tie, edgecolor="black", label="no single temperature leads"))
        figure.legend(handles=handles, loc="lower center", ncol=len(handles), fontsize=9, frameon=False)
        figure.suptitle(f"Worst temperature at the kit's index points, {supply.title} (the one worst in most "
                        "tables of the class)", fontsize=11)
        figure.tight_layout(rect=(0, 0.05, 1, 0.95))
    figure.savefig(path, dpi=100)
    pyplot.close(figure)
    supply.picture = path
    return path

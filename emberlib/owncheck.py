"""Own accuracy checks of what signoff compares only roughly: pin capacitance and constraints."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy

from . import EmberError
from . import readback
from . import decks as deckgen
from .characterise import (DELAY_TEMPLATE, TAIL_NS, Context, capacitance_copies, capacitance_setups, run_states)
from .state import STEPS
from .runner import Deck, run
from .index import index_path, read_index
from .refine import interpolate
from .search import (LATTICE_NS, RESOLUTION_NS, Proof, Table, build_tables, drive, point_entries, run_tables,
                     setups_needed, table_trials, trials_of)

CAPACITANCE_PERCENT = 3.0
CAPACITANCE_FF = 0.1
SECOND_SLEW_INDEX = 1
CONSTRAINT_PS = 5.0
# after a proof that disagrees, the second search starts beside its verdicts, this far out on the side not known
CHECK_NEAR_PS = 2.5


class CheckError(EmberError):
    pass


def capacitance_bound(value_ff):
    """Allowed difference in fF: 3% or 0.1 fF, whichever is larger."""
    return max(CAPACITANCE_PERCENT / 100 * abs(value_ff), CAPACITANCE_FF)


def integrate(times, values, start, stop):
    """Trapezoidal integral of a sampled waveform from `start` to `stop`, interpolating at both ends."""
    times = numpy.asarray(times, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if times.size < 2 or times.size != values.size:
        raise CheckError("a waveform needs at least two points and as many values as times")
    if numpy.any(numpy.diff(times) < 0):
        raise CheckError("waveform times are not in order")
    if start < times[0] or stop > times[-1] or stop <= start:
        raise CheckError(f"window {start:.4g} to {stop:.4g} s is outside the waveform ({times[0]:.4g} to {times[-1]:.4g} s)")
    inside = (times > start) & (times < stop)
    grid = numpy.concatenate(([start], times[inside], [stop]))
    samples = numpy.interp(grid, times, values)
    return float(numpy.sum((grid[1:] - grid[:-1]) * (samples[1:] + samples[:-1]) / 2))


def charge_deck(context, group, states, slew_index=SECOND_SLEW_INDEX, step=None):
    """The second capacitance deck: a slower ramp, the pin's source current logged rather than measured."""
    cell, corner = context.cell, context.corner
    template = context.header.templates[DELAY_TEMPLATE]
    ramps = context.ramps(template.indices[0][slew_index])
    copies, _, starts, windows = capacitance_copies(context, group, ramps, states, vectors=True)
    pin = group["pin"].lower()
    branches = [f"v{pin}_{copy['number']}#branch" for copy in copies]
    outputs = sorted({start.name for start in starts})
    text = deckgen.render("charge.sp", corner, context.kit, f"charge {cell.name} pin {group['pin']} at {corner.name}",
                          copies=copies, ports=deckgen.ports(cell, shared_inputs=False), cell=cell.name,
                          vectors=branches + outputs, step=step or STEPS["charge"],
                          stop=f"{max(end for *_, end in windows) + TAIL_NS:.6g}n")
    vectors = tuple(f"i(v{pin}_{copy['number']})" for copy in copies) + tuple(outputs)
    windows = [(rising, start * 1e-9, end * 1e-9) for _, rising, start, end in windows]
    return Deck(f"{corner.name}/{cell.name}/charge-{group['pin']}", text, vectors=vectors,
                starts=tuple(starts)), windows


def second_capacitance(context, group, result, windows):
    """Largest rise and fall capacitance over the states, in fF, from the logged currents."""
    vectors = result["vectors"]
    values = {True: [], False: []}
    for number, (rising, start, stop) in enumerate(windows, 1):
        name = f"i(v{group['pin'].lower()}_{number})"
        if name not in vectors or "time" not in vectors:
            raise CheckError(f"pin {group['pin']}: the logged result lacks {name} or time")
        current = vectors[name]
        charge = integrate(vectors["time"], current, start, stop)
        swing = context.corner.vdd if rising else -context.corner.vdd
        values[rising].append(-charge / swing / 1e-15)
    return {"rise": max(values[True]), "fall": max(values[False])}


@dataclass
class CapacitanceRow:
    cell: str
    corner: str
    pin: str
    attribute: str
    written_ff: float
    second_ff: float

    @property
    def error_ff(self):
        return self.written_ff - self.second_ff

    @property
    def bound_ff(self):
        return capacitance_bound(self.second_ff)

    @property
    def passed(self):
        return abs(self.error_ff) <= self.bound_ff


def read_library(path, cell):
    try:
        return readback.read_library(path, cell)
    except readback.ReadbackError as error:
        raise CheckError(str(error)) from None


def written_capacitance(path, cell, unit_ff):
    """rise_capacitance, fall_capacitance and capacitance of every input pin, in fF, from a Liberty file."""
    group = read_library(path, cell)
    values = {}
    for pin in group.get_groups("pin"):
        if str(pin["direction"]).strip('"') != "input":
            continue
        name = str(pin.args[0]).strip('"')
        values[name] = {}
        for attribute in ("rise_capacitance", "fall_capacitance", "capacitance"):
            if pin[attribute] is None:
                raise CheckError(f"{path}: pin {name} of {cell} has no {attribute}")
            values[name][attribute] = float(pin[attribute]) * unit_ff
    return values


def compare_capacitance(cell, corner, written, second):
    """One row per pin and attribute; `capacitance` is judged against the larger edge."""
    rows = []
    for pin, attributes in sorted(written.items()):
        if pin not in second:
            raise CheckError(f"{cell} at {corner}: pin {pin} has no second simulation")
        measured = second[pin]
        reference = {"rise_capacitance": measured["rise"], "fall_capacitance": measured["fall"],
                     "capacitance": max(measured["rise"], measured["fall"])}
        for attribute, value in attributes.items():
            rows.append(CapacitanceRow(cell, corner, pin, attribute, value, reference[attribute]))
    missing = set(second) - set(written)
    if missing:
        raise CheckError(f"{cell} at {corner}: the Liberty has no capacitance for {', '.join(sorted(missing))}")
    return rows


def check_capacitance(cell_name, corner_name, liberty_folder, workers=None):
    context = Context(cell_name, corner_name)
    states = run_states(context, capacitance_setups(context.cell), workers=workers)
    jobs = [charge_deck(context, group, states) for group in context.cell.capacitance]
    results = run([deck for deck, _ in jobs], workers=workers, kit=context.kit)
    second = {}
    for group, (_, windows), result in zip(context.cell.capacitance, jobs, results):
        second[group["pin"]] = second_capacitance(context, group, result, windows)
    written = written_capacitance(Path(liberty_folder) / corner_name / f"{cell_name}.lib", cell_name,
                                  context.cap_unit / 1e-15)
    return compare_capacitance(cell_name, corner_name, written, second)


def worst(rows, share):
    """The row whose `share` of its bound is largest; the first one wins a tie."""
    if not rows:
        raise CheckError("no row to judge")
    found = rows[0]
    for row in rows[1:]:
        if share(row) > share(found):
            found = row
    return found


def worst_row(rows):
    return worst(rows, lambda row: abs(row.error_ff) / row.bound_ff)


def capacitance_report(rows, command):
    worst = worst_row(rows)
    lines = ["# Pin capacitance against a second simulation", "",
             f"Made by `{command}`. The second deck ramps the pin at the second slew index and integrates the "
             "logged source current; the bound is 3% or 0.1 fF, whichever is larger.", "",
             "| cell | corner | pin | attribute | written (fF) | second (fF) | error (fF) | bound (fF) | result |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row.cell} | {row.corner} | {row.pin} | {row.attribute} | {row.written_ff:.4f} | "
                     f"{row.second_ff:.4f} | {row.error_ff:+.4f} | {row.bound_ff:.4f} | "
                     f"{'pass' if row.passed else 'MISS'} |")
    lines += ["", f"Worst: {worst.cell} {worst.corner} {worst.pin} {worst.attribute}, {worst.error_ff:+.4f} fF "
              f"against {worst.bound_ff:.4f} fF."]
    return "\n".join(lines) + "\n"


# constraints

def written_table(cell_group, path, constraint, edge):
    """index_1, index_2 and values (library units) of one constraint table as written."""
    try:
        return readback.constraint_table(cell_group, path, constraint.pin, constraint.related, constraint.timing_type,
                                         edge)
    except readback.ReadbackError as error:
        raise CheckError(str(error)) from None


def written_constraint(cell_group, path, constraint, edge):
    """The values of one constraint table as written, a row per index_1 point (one column for a pulse)."""
    return written_table(cell_group, path, constraint, edge)[2]


def check_positions(table):
    """The entry with the smallest slews and the one with the largest."""
    last = (len(table.index_1) - 1, len(table.index_2) - 1 if table.index_2 is not None else 0)
    return [(0, 0), last]


def quarter(low, high):
    """The point a quarter of the way from `low` to `high` in the square root, to five significant digits."""
    value = ((3 * math.sqrt(low) + math.sqrt(high)) / 4) ** 2
    return float(f"{value:.5g}")


def between_point(index_1, index_2):
    """The point between grid points that the own check adds to a table: in the cell that is widest in the square
    root of both indices (the first of equals, by index_1 then index_2), a quarter of the way from its smaller
    corner in the square root of each. Refinement checks midpoints only, so no deck of the release build held this
    point."""
    def widths(index):
        return [(math.sqrt(high) - math.sqrt(low), (low, high)) for low, high in zip(index, index[1:])]

    if len(index_1) < 2 or (index_2 is not None and len(index_2) < 2):
        raise CheckError("a table needs two points in each index to have a cell")
    best = None
    for across_width, across in widths(index_1):
        for along_width, along in (widths(index_2) if index_2 is not None else [(1.0, None)]):
            if best is None or across_width * along_width > best[0]:
                best = (across_width * along_width, across, along)
    _, across, along = best
    return quarter(*across), None if along is None else quarter(*along)


@dataclass
class ConstraintRow:
    cell: str
    corner: str
    table: str
    position: tuple
    slews: tuple
    written_ps: float
    second_ps: float
    decks: int
    kind: str = "grid"
    searched: str = "settled"
    other: str = "pass"
    found: str = "search"

    @property
    def error_ps(self):
        return self.written_ps - self.second_ps

    @property
    def passed(self):
        return abs(self.error_ps) <= CONSTRAINT_PS

    @property
    def where(self):
        if self.position is not None:
            return ",".join(str(index + 1) for index in self.position)
        return self.kind


def load_points(path, cell, corner):
    """Points between grid points that a case file adds to the check of one cell and corner:
    [(constraint name, edge, (index_1 slew, index_2 slew or None))]."""
    path = Path(path)
    if not path.exists():
        raise CheckError(f"case file {path} does not exist")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CheckError(f"case file {path} does not read as TOML: {error}") from None
    points = []
    for number, case in enumerate(data.get("point", []), 1):
        missing = [key for key in ("cell", "corner", "table", "edge", "at") if key not in case]
        if missing:
            raise CheckError(f"{path}: point {number} lacks {', '.join(missing)}")
        if (case["cell"], case["corner"]) != (cell, corner):
            continue
        at = case["at"]
        # a TOML boolean is a Python int, so it is refused by name
        if not isinstance(at, list) or len(at) not in (1, 2) or \
                not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in at):
            raise CheckError(f"{path}: point {number} at {at!r} is not one or two slews")
        points.append((case["table"], case["edge"], (float(at[0]), float(at[1]) if len(at) == 2 else None)))
    return points


def lattice_at_or_above(value_ns):
    """The smallest lattice point (ns) at or above a value: the written value itself on a grid entry, the next
    point up from a value interpolated between grid points."""
    return math.ceil(value_ns / LATTICE_NS - 1e-6) * LATTICE_NS


def second_search_entries(context, written, extra=()):
    """Entries of the second search, every trial of a table at once: the smallest-slew and largest-slew entries
    of every table and the centre of its widest cell, and the `extra` points (constraint name, edge, point). Each
    first tries to prove the lattice point at or above the written (or interpolated) value, every trial of every
    history passing there and the combined verdict failing one step below. Where either verdict differs, it
    searches every history together from the proof's verdicts, CHECK_NEAR_PS out on the side they leave open.
    `written` maps (constraint name, edge) to index_1, index_2 and the values in ns. Returns the entries with, for
    each, its kind and the value the table gives there."""
    tables = {}
    for constraint in context.cell.constraints:
        for edge in constraint.edges:
            if (constraint.name, edge) not in written:
                continue
            index_1, index_2, _ = written[(constraint.name, edge)]
            template, *_ = context.constraint_grid(constraint, edge)
            trials, confirm = table_trials(context, constraint, edge)
            tables[(constraint.name, edge)] = Table(constraint, edge, template, list(index_1),
                                                    None if index_2 is None else list(index_2), trials, confirm=confirm)
    wanted = []
    for key, table in tables.items():
        wanted += [(key, table.point_at(position), "grid") for position in check_positions(table)]
        wanted.append((key, between_point(table.index_1, table.index_2), "between"))
    for name, edge, point in extra:
        if (name, edge) not in tables:
            raise CheckError(f"{context.cell.name} at {context.corner.name}: a case names {name} {edge}, which the "
                             "written file does not hold")
        wanted.append(((name, edge), point, "case"))
    entries = []
    for key, point, kind in wanted:
        index_1, index_2, values = written[key]
        value = interpolate(index_1, index_2, values, *point)
        entry, = point_entries(tables[key], point, combined=True, committed=lattice_at_or_above(value),
                               near=CHECK_NEAR_PS * 1e-3)
        tables[key].entries.append(entry)
        entries.append((entry, kind, value))
    return entries


def written_tables(context, path, index_folder=None):
    """Every constraint table the written file holds, in ns: {(name, edge): (index_1, index_2, values)}. A table
    is missing only where the refined index leaves its group out."""
    group = read_library(path, context.cell.name)
    left_out = set()
    if index_folder is not None:
        found = read_index(index_path(index_folder, context.corner.name, context.cell.name), context.cell.name,
                           context.corner.name)
        left_out = {name for name, entry in found["constraint"].items() if entry["status"] == "left out"}
    unit_ns = context.time_unit / 1e-9
    written = {}
    for constraint in context.cell.constraints:
        if constraint.name in left_out:
            continue
        for edge in constraint.edges:
            index_1, index_2, rows = written_table(group, path, constraint, edge)
            written[(constraint.name, edge)] = (index_1, index_2, [[value * unit_ns for value in row] for row in rows])
    return written


def check_constraints(cell_name, corner_name, liberty_folder, workers=None, points=None, index_folder=None):
    context = Context(cell_name, corner_name)
    path = Path(liberty_folder) / corner_name / f"{cell_name}.lib"
    written = written_tables(context, path, index_folder)
    extra = load_points(points, cell_name, corner_name) if points else []
    entries = second_search_entries(context, written, extra)
    trials = [trial for constraint in context.cell.constraints for trial in trials_of(context, constraint)]
    states = run_states(context, setups_needed(context, trials), workers=workers)
    drive(context, [entry for entry, _, _ in entries], states, workers=workers)
    failed = [entry.error for entry, _, _ in entries if entry.error]
    if failed:
        raise CheckError(f"{cell_name} at {corner_name}: the second search could not finish:\n  " + "\n  ".join(failed))
    rows = []
    for entry, kind, value in entries:
        table = f"{entry.table.constraint.name} {entry.table.edge}"
        rows.append(ConstraintRow(cell_name, corner_name, table, entry.position, entry.slews, value * 1e3,
                                  entry.search.value * 1e3, entry.decks, kind, searched=searched_label(entry),
                                  other=other_history(entry),
                                  found="proof" if isinstance(entry.search, Proof) else "search"))
    return rows


def other_history(entry):
    """What the other history did in a second search: passed where the searched one ended, failed there so that
    both were searched on, or was searched together with it from the start of the search."""
    if entry.together:
        return "searched together"
    return "fail, searched on with both" if entry.escalated else "pass"


def searched_label(entry):
    constraint = entry.table.constraint
    return constraint.searched_history(entry.table.edge)


def worst_constraint(rows):
    return worst(rows, lambda row: abs(row.error_ps))


def constraint_report(rows, command):
    worst = worst_constraint(rows)
    lines = ["# Constraints against a second search", "",
             f"Made by `{command}`. In every constraint table a second search checks the entry with the smallest "
             "slews, the entry with the largest, and a point between grid points a quarter of the way across the "
             "table's widest cell (in the square root of both indices), where the written value is the table's "
             "bilinear interpolation as OpenSTA reads it; a case file may add points. The second search runs every "
             "trial of the table at once (a flop's hold passes only when its quiet and capture trials both pass). It "
             f"first tries to prove the lattice point at or above the written value ({RESOLUTION_NS * 1e3:g} ps "
             "apart): every trial of every history must pass there, and the combined verdict must fail one step "
             "below (found by proof). Where either verdict differs, it searches every history together for the "
             "smallest lattice point at which all pass, from the proof's two verdicts and "
             f"{CHECK_NEAR_PS:g} ps out on the side they leave open, a bracket that widens where it is wrong (found "
             f"by search). The bound is {CONSTRAINT_PS:g} ps.", "",
             "| cell | corner | table | entry | slews (ns) | searched history | other history there | found by | "
             "written (ps) | second (ps) | error (ps) | decks | result |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        slews = ", ".join(f"{slew:g}" for slew in row.slews if slew is not None)
        lines.append(f"| {row.cell} | {row.corner} | {row.table} | {row.where} | {slews} | {row.searched} | "
                     f"{row.other} | {row.found} | {row.written_ps:.2f} | {row.second_ps:.2f} | "
                     f"{row.error_ps:+.2f} | {row.decks} | {'pass' if row.passed else 'MISS'} |")
    lines += ["", f"Worst: {worst.cell} {worst.corner} {worst.table} at {worst.where}, {worst.error_ps:+.2f} ps "
              f"against {CONSTRAINT_PS:g} ps."]
    return "\n".join(lines) + "\n"


# the lattice value of one table searched from the ordinary start

@dataclass
class LatticeRow:
    cell: str
    corner: str
    table: str
    position: tuple
    committed_ps: float
    searched_ps: float
    decks: int

    @property
    def passed(self):
        return abs(self.committed_ps - self.searched_ps) < 1e-6


def check_lattice(cell_name, corner_name, table_name, edge, committed_folder, workers=None, index_folder=None):
    """Search one table of a cell at every kit index point from the ordinary start, rule by rule, with no
    committed value, and compare each entry with the committed file, whose refined index holds those points:
    they must be the same lattice point."""
    context = Context(cell_name, corner_name)
    constraint = next((item for item in context.cell.constraints if item.name == table_name), None)
    if constraint is None or edge not in constraint.edges:
        raise CheckError(f"{cell_name} has no constraint table {table_name} {edge}")
    path = Path(committed_folder) / corner_name / f"{cell_name}.lib"
    written = written_tables(context, path, index_folder)
    if (table_name, edge) not in written:
        raise CheckError(f"{path} does not hold {table_name} {edge}")
    index_1, index_2, values = written[(table_name, edge)]
    tables = [table for table in build_tables(context, [constraint]) if table.edge == edge]
    kit_1, kit_2 = tables[0].index_1, tables[0].index_2
    if not set(kit_1) <= set(index_1) or (kit_2 is not None and not set(kit_2) <= set(index_2)):
        raise CheckError(f"{path}: {table_name} {edge} does not hold the kit's index points")
    trials = trials_of(context, constraint)
    states = run_states(context, setups_needed(context, trials), workers=workers)
    found = run_tables(context, tables, states, workers=workers)[(table_name, edge)]
    rows = []
    for position in tables[0].positions:
        point = tables[0].point_at(position)
        written_at = values[index_1.index(point[0])][index_2.index(point[1]) if index_2 is not None else 0]
        rows.append(LatticeRow(cell_name, corner_name, f"{table_name} {edge}", position, written_at * 1e3,
                               found[point]["value"] * 1e3, found[point]["decks"]))
    return rows


def lattice_report(rows, command):
    if not rows:
        raise CheckError("no lattice entry to report: the check searched no table")
    lines = ["# One table a cell searched from the ordinary start", "",
             f"Made by `{command}`. Every kit index point of the table is searched rule by rule from the start it "
             "would take with no committed file, and must end on the committed lattice point exactly.", "",
             "| cell | corner | table | entry | committed (ps) | searched (ps) | decks | result |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        entry = ",".join(str(index + 1) for index in row.position)
        lines.append(f"| {row.cell} | {row.corner} | {row.table} | {entry} | {row.committed_ps:.1f} | "
                     f"{row.searched_ps:.1f} | {row.decks} | {'pass' if row.passed else 'MISS'} |")
    decks = sum(row.decks for row in rows)
    lines += ["", f"{sum(row.passed for row in rows)} of {len(rows)} entries on the committed lattice point, "
              f"{decks} decks ({decks / len(rows):.1f} an entry)."]
    return "\n".join(lines) + "\n"

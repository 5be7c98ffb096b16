"""Own accuracy checks of what signoff compares only roughly: pin capacitance and constraints."""

from dataclasses import dataclass
from pathlib import Path

import numpy
from liberty.parser import parse_liberty

from . import EmberError
from . import decks as deckgen
from .characterise import (DELAY_TEMPLATE, MAX_STEP, TAIL_NS, Context, capacitance_copies, capacitance_setups,
                           run_states)
from .runner import Deck, run
from .search import Entry, build_tables, drive, setups_needed, trials_of

CAPACITANCE_PERCENT = 3.0
CAPACITANCE_FF = 0.1
SECOND_SLEW_INDEX = 1
CONSTRAINT_PS = 5.0
CHECK_HALF_PS = 10.0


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


def charge_deck(context, group, states, slew_index=SECOND_SLEW_INDEX, step=MAX_STEP):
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
                          vectors=branches + outputs, step=step,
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
        current = vectors[f"i(v{group['pin'].lower()}_{number})"]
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
    path = Path(path)
    if not path.exists():
        raise CheckError(f"{path} does not exist")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise CheckError(f"{path} does not parse as Liberty: {error}") from None
    groups = library.get_groups("cell", cell)
    if len(groups) != 1:
        raise CheckError(f"{path} holds no cell {cell}" if not groups else f"{path} holds {cell} more than once")
    return groups[0]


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

def written_constraint(cell_group, path, constraint, edge):
    """The values of one constraint table as written, a row per index_1 point (one column for a pulse)."""
    pins = cell_group.get_groups("pin", constraint.pin)
    if len(pins) != 1:
        raise CheckError(f"{path}: no pin {constraint.pin}")
    pin = pins[0]
    for timing in pin.get_groups("timing"):
        if (str(timing["timing_type"]).strip('"'), str(timing["related_pin"]).strip('"')) != \
                (constraint.timing_type, constraint.related):
            continue
        tables = timing.get_groups(f"{edge}_constraint")
        if len(tables) != 1:
            break
        try:
            values = tables[0].get_array("values").tolist()
        except Exception as error:
            raise CheckError(f"{path}: {constraint.name} {edge}_constraint does not read: {error}") from None
        return [[value] for value in values[0]] if tables[0]["index_2"] is None else values
    raise CheckError(f"{path}: no {edge}_constraint of {constraint.timing_type} from {constraint.related} "
                     f"on pin {constraint.pin}")


def check_positions(table):
    """The entry with the smallest slews and the one with the largest."""
    last = (len(table.index_1) - 1, len(table.index_2) - 1 if table.index_2 is not None else 0)
    return [(0, 0), last]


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

    @property
    def error_ps(self):
        return self.written_ps - self.second_ps

    @property
    def passed(self):
        return abs(self.error_ps) <= CONSTRAINT_PS


def second_search_entries(context, written):
    """An entry per checked position of every table, under every rule of its edge at once, starting from
    the written value plus and minus CHECK_HALF_PS. `written` maps (constraint name, edge) to values in ns."""
    entries = []
    for table in build_tables(context, context.cell.constraints):
        values = written[(table.constraint.name, table.edge)]
        for position in check_positions(table):
            value = values[position[0]][position[1]]
            slews = (table.index_1[position[0]], table.index_2[position[1]] if table.index_2 is not None else None)
            half = CHECK_HALF_PS * 1e-3
            entries.append(Entry(table, list(table.trials), position, slews, bracket=(value - half, value + half)))
    return entries


def check_constraints(cell_name, corner_name, liberty_folder, workers=None):
    context = Context(cell_name, corner_name)
    path = Path(liberty_folder) / corner_name / f"{cell_name}.lib"
    group = read_library(path, cell_name)
    unit_ns = context.time_unit / 1e-9
    written = {}
    for constraint in context.cell.constraints:
        for edge in constraint.edges:
            written[(constraint.name, edge)] = [[value * unit_ns for value in row]
                                                for row in written_constraint(group, path, constraint, edge)]
    entries = second_search_entries(context, written)
    trials = [trial for constraint in context.cell.constraints for trial in trials_of(context, constraint)]
    states = run_states(context, setups_needed(context, trials), workers=workers)
    drive(context, entries, states, workers=workers)
    failed = [entry.error for entry in entries if entry.error]
    if failed:
        raise CheckError(f"{cell_name} at {corner_name}: the second search could not finish:\n  " + "\n  ".join(failed))
    rows = []
    for entry in entries:
        table = f"{entry.table.constraint.name} {entry.table.edge}"
        value = written[(entry.table.constraint.name, entry.table.edge)][entry.position[0]][entry.position[1]]
        rows.append(ConstraintRow(cell_name, corner_name, table, entry.position, entry.slews, value * 1e3,
                                  entry.search.value * 1e3, entry.decks))
    return rows


def worst_constraint(rows):
    return worst(rows, lambda row: abs(row.error_ps))


def constraint_report(rows, command):
    worst = worst_constraint(rows)
    lines = ["# Constraints against a second search", "",
             f"Made by `{command}`. For the smallest-slew and the largest-slew entry of every constraint table, a "
             f"second search starts from the written value plus and minus {CHECK_HALF_PS:g} ps, runs every trial of "
             f"the table at once (a flop's hold passes only when its quiet and capture trials both pass) and finds "
             f"the boundary to 0.5 ps. The bound is {CONSTRAINT_PS:g} ps.", "",
             "| cell | corner | table | entry | slews (ns) | written (ps) | second (ps) | error (ps) | decks | result |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        slews = ", ".join(f"{slew:g}" for slew in row.slews if slew is not None)
        entry = ",".join(str(index + 1) for index in row.position)
        lines.append(f"| {row.cell} | {row.corner} | {row.table} | {entry} | {slews} | {row.written_ps:.2f} | "
                     f"{row.second_ps:.2f} | {row.error_ps:+.2f} | {row.decks} | {'pass' if row.passed else 'MISS'} |")
    lines += ["", f"Worst: {worst.cell} {worst.corner} {worst.table} entry "
              f"{','.join(str(index + 1) for index in worst.position)}, {worst.error_ps:+.2f} ps against "
              f"{CONSTRAINT_PS:g} ps."]
    return "\n".join(lines) + "\n"

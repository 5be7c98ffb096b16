"""Tables for one cell at one corner: delay and slew, pin capacitance and leakage."""

import hashlib
import json
import math
import re
import sys
from pathlib import Path

from . import EmberError
from . import decks as deckgen
from . import measure
from . import readback
from . import refine
from . import search
from .cells import cell_logic, levels_after, load_cells, sequence_text, step_text
from .corners import load_corners, start_corner
from .header import cell_index, matched_header
from .index import check_method, group_index, index_path, read_index
from .kit import find_kit
from .runner import Deck, RunStats, run
from .state import (BOTH, DELAY_TEMPLATE, EDGE_NS, STEPS, TAIL_NS, copy_block, nodeset, output_loads, run_states,
                    start_checks)

DELAY_WINDOW_NS = 4.5
SHORT_WINDOW_NS = 1.5
MEASURE_NAMES = re.compile(r"^\.meas tran ([ds][rf]\d+[srt]) ", re.MULTILINE)
CHARGE_WINDOW_NS = 1.0
# half the bracket around a start taken from another corner, which the bracket check widens while it is wrong
NEIGHBOUR_HALF_NS = 0.001


class CharacteriseError(EmberError):
    pass


def arc_bound(value_a, value_b, percent=5.0, picoseconds=2.0, time_unit_s=1e-9):
    """Largest difference two delays may show and still count as one: 5% or 2 ps, the larger."""
    return max(percent / 100 * max(abs(value_a), abs(value_b)), picoseconds * 1e-12 / time_unit_s)


def slowest(candidates, key):
    """Index of the candidate with the largest key; the first one wins a tie."""
    if not candidates:
        raise CharacteriseError("no candidate to pick the slowest from")
    best = 0
    for index, candidate in enumerate(candidates):
        if key(candidate) > key(candidates[best]):
            best = index
    return best


def largest(values):
    if not values:
        raise CharacteriseError("no value to take the largest of")
    return max(values)


def states_agree(tables, names, time_unit_s):
    """True when every entry of every named table lies within the arc bound across the states that have it."""
    for name in names:
        having = [table for table in tables if name in table]
        for row in range(len(having[0][name])):
            for column in range(len(having[0][name][row])):
                values = [table[name][row][column] for table in having]
                if max(values) - min(values) > arc_bound(max(values), min(values), time_unit_s=time_unit_s):
                    return False
    return True


def slowest_per_entry(states, edge):
    """Per table entry, the index of the state with the largest delay of `edge`; the first wins a tie.

    Only the states that give `edge` take part; the index is that of the state in `states`.
    """
    name = f"cell_{edge}"
    having = [number for number, state in enumerate(states) if name in state]
    if not having:
        raise CharacteriseError(f"no state gives a {edge} delay")
    first = states[having[0]][name]
    return [[having[slowest([states[number] for number in having], key=lambda state: state[name][row][column])]
             for column in range(len(first[row]))] for row in range(len(first))]


def choose_states(states, time_unit_s):
    """Which state each entry of the plain tables holds, and whether per-state tables with `when` are written.

    The plain table of an edge holds, entry by entry, the slowest state, because STA takes it for every
    state, and which state is slowest can change across the grid. Where the states differ by more than
    the arc bound, the per-state tables are written too, so min analysis sees the fastest.
    """
    edges = [edge for edge in ("rise", "fall") if any(f"cell_{edge}" in state for state in states)]
    plain = {edge: slowest_per_entry(states, edge) for edge in edges}
    names = [name for edge in edges for name in (f"cell_{edge}", f"{edge}_transition")]
    per_state = len(states) > 1 and not states_agree(states, names, time_unit_s)
    return plain, per_state


def plain_table(arc, edge, name):
    """A plain table of `edge`: each delay entry from the state slowest there, each transition entry the largest
    over the states that give the edge.

    A transition taken from the state of the slowest delay would jump where that state changes, which bilinear
    reading cannot follow: RESET_B to Q_N of sg13g2_dfrbp_2 switches from 57.8 ps to 37.1 ps at 0.39 ns and 1 fF.
    """
    if name.endswith("_transition"):
        having = [state[name] for state in arc["states"] if name in state]
        return [[max(table[row][column] for table in having) for column in range(len(having[0][row]))]
                for row in range(len(having[0]))]
    chosen = arc["plain"][edge]
    return [[arc["states"][index][name][row][column] for column, index in enumerate(indices)]
            for row, indices in enumerate(chosen)]


class Context:
    def __init__(self, cell_name, corner_name, kit=None, root="."):
        self.root = Path(root)
        self.kit = kit or find_kit()
        corners = load_corners(self.root / "corners.toml", self.kit)
        if corner_name not in corners:
            raise CharacteriseError(f"corner {corner_name} is not in corners.toml")
        self.corner = corners[corner_name]
        self.cell = load_cells(self.kit, self.root / "cells.toml", [cell_name])[cell_name]
        self.logic = cell_logic(self.cell)
        self.header = matched_header(self.kit, self.corner.header)
        self.levels = measure.thresholds(self.header)
        self.time_unit = self.header.time_unit_s
        self.cap_unit = self.header.capacitance_unit_f

    def grid(self, arc):
        """Template and the kit's indices of an arc: index_1 the input slews, index_2 the loads."""
        template_name, indices = cell_index(self.kit, self.corner.header, self.cell.name, arc.pin, arc.related,
                                            arc.timing_type)
        template = self.header.templates[template_name]
        return template_name, list(indices[0] or template.indices[0]), list(indices[1] or template.indices[1])

    def constraint_grid(self, constraint, edge):
        """Template and indices of a constraint table: index_1 the constrained pin's slews, index_2 the related
        pin's (None for a pulse width)."""
        preferred = (f"{edge}_constraint", "fall_constraint" if edge == "rise" else "rise_constraint")
        template_name, indices = cell_index(self.kit, self.corner.header, self.cell.name, constraint.pin,
                                            constraint.related, constraint.timing_type, tables=preferred)
        template = self.header.templates[template_name]
        expected = ["constrained_pin_transition"] + (["related_pin_transition"] if constraint.kind != "pulse" else [])
        if template.variables != expected:
            raise CharacteriseError(f"{self.cell.name} {constraint.name}: template {template_name} has variables "
                                    f"{template.variables}, not {expected}")
        index_1 = indices[0] or template.indices[0]
        index_2 = (indices[1] or template.indices[1]) if constraint.kind != "pulse" else None
        return template_name, index_1, index_2

    def ramps(self, slew):
        """Full-swing ramp (ns) per direction for a Liberty slew given in library time units."""
        slew_ns = slew * self.time_unit / 1e-9
        return {True: self.levels.ramp(slew_ns, "rise"), False: self.levels.ramp(slew_ns, "fall")}

    def fast_ramps(self):
        template = self.header.templates[DELAY_TEMPLATE]
        return self.ramps(template.indices[0][0])


def setup_events(context, setup, step, measured_ramps, at):
    """Pre-edge levels after `setup`, and the events of the step that follows, all starting at `at` (ns).

    The marked pin ramps at the measured slew and any other pin of the step at the fastest.
    """
    before = levels_after(setup, context.cell.inputs)
    fast = context.fast_ramps()
    events = []
    for pin, (level, mark) in step.items():
        if level == before[pin]:
            raise CharacteriseError(f"{context.cell.name}: the step {step_text(step)} after "
                                    f"{sequence_text(setup)} leaves {pin} at {level}")
        events.append(deckgen.Event(pin, level, at, (measured_ramps if mark else fast)[level == 1]))
    return before, events


class Unsettled(CharacteriseError):
    pass


def delay_copies(arc_state, loads, histories):
    """(copy number, edge, history, load number) of every copy of a delay deck, in deck order."""
    number = 0
    for edge in arc_state.edges:
        for history in histories:
            for load_number in range(1, len(loads) + 1):
                number += 1
                yield number, edge, history, load_number


def delay_deck(context, arc, state_number, slew, loads, states, step=None, window=DELAY_WINDOW_NS,
               histories=BOTH):
    """An arc's delay and slew at one input slew: a copy per output edge, history and load, each with its one
    measured edge, followed by `window` (ns). The characteriser gives one load a deck, so every table point is a
    deck of its own. In a deck shorter than the full window the delay and slew may not come, which asks for the full
    one."""
    cell, corner, levels = context.cell, context.corner, context.levels
    arc_state = arc.states[state_number]
    output = arc.pin.lower()
    copies, lines, starts, stops = [], [], [], []
    for number, edge, history, load_number in delay_copies(arc_state, loads, histories):
        sequence = getattr(arc_state, edge)
        setup = sequence[:-1]
        _, events = setup_events(context, setup, sequence[-1], context.ramps(slew), EDGE_NS)
        mark = next(event for event in events if event.pin == arc.related)
        input_edge = "rise" if mark.rising else "fall"
        end = mark.end + window
        stops.append(end)
        load_pf = loads[load_number - 1] * context.cap_unit / 1e-12
        copies.append(copy_block(context, number, setup, events, output_loads(context, arc.pin, load_pf), states,
                                 history))
        checks, copy_starts = start_checks(context, number, setup, EDGE_NS)
        lines += checks
        starts += copy_starts
        node = f"{output}_{number}"
        tag = f"{edge[0]}{load_number}{history.tag}"
        lines.append(measure.delay_statement(f"d{tag}", f"{mark.pin.lower()}_{number}", node, input_edge, edge,
                                             levels, corner.vdd, EDGE_NS * 1e-9))
        lines.append(measure.slew_statement(f"s{tag}", node, edge, levels, corner.vdd, EDGE_NS * 1e-9))
        lines.append(measure.level_statement(f"b{tag}", node, end * 1e-9))
    title = (f"delay {cell.name} {arc.related} to {arc.pin} ({arc.timing_type}) state {state_number + 1} "
             f"slew {slew:g} load {' '.join(f'{load:g}' for load in loads)} "
             f"{' and '.join(history.label for history in histories)} at {corner.name}")
    text = deckgen.render("delay.sp", corner, context.kit, title, copies=copies,
                          ports=deckgen.ports(cell, shared_inputs=False), cell=cell.name, step=step or STEPS["delay"],
                          stop=f"{max(stops) + TAIL_NS:.6g}n", measures=lines)
    name = (f"{corner.name}/{cell.name}/delay-{arc.name}-{arc.timing_type}-state{state_number + 1}-slew{slew:g}-"
            f"load{'-'.join(f'{load:g}' for load in loads)}-{'-'.join(history.label for history in histories)}"
            + ("" if window >= DELAY_WINDOW_NS else f"-window{window:g}"))
    may_fail = () if window >= DELAY_WINDOW_NS else tuple(name for name in MEASURE_NAMES.findall(text))
    return Deck(name, text, starts=tuple(starts), may_fail=may_fail)


def delay_rows(context, deck, result, loads, arc, state_number=0, histories=BOTH):
    """One row per edge of delay and slew, in library time units, after checking the output settled: each entry the
    larger over the histories, and each history's own row under "<history>:<table>"."""
    rows = {}
    output = arc.pin
    for number, edge, history, load_number in delay_copies(arc.states[state_number], loads, histories):
        tag = f"{edge[0]}{load_number}{history.tag}"
        where = f"{deck.name} {edge} {history.label} at load {load_number}"
        if f"d{tag}" not in result or f"s{tag}" not in result:
            raise CharacteriseError(f"{where}: the result lacks d{tag} or s{tag}")
        if result[f"d{tag}"] is None or result[f"s{tag}"] is None:
            raise Unsettled(f"{where}: the output did not cross its thresholds before the deck ended")
        try:
            measure.check_settled(result[f"p{number}_{output.lower()}"], result[f"b{tag}"], edge == "rise",
                                  context.corner.vdd, where)
        except measure.MeasureError as error:
            raise Unsettled(str(error)) from None
        delay = result[f"d{tag}"] / context.time_unit
        slew = measure.slew_value(result[f"s{tag}"], context.levels) / context.time_unit
        rows.setdefault(f"{history.label}:cell_{edge}", []).append(delay)
        rows.setdefault(f"{history.label}:{edge}_transition", []).append(slew)
    for edge in arc.states[state_number].edges:
        for name in (f"cell_{edge}", f"{edge}_transition"):
            rows[name] = larger_rows([rows[f"{history.label}:{name}"] for history in histories], name)
    return rows


def larger_rows(rows, name):
    """Entry by entry, the larger of the histories' rows of one table."""
    if not rows or any(row is None for row in rows):
        raise CharacteriseError(f"{name}: a history's row is missing")
    if len({len(row) for row in rows}) != 1:
        raise CharacteriseError(f"{name}: the histories' rows differ in length")
    return [max(values) for values in zip(*rows)]


def capacitance_copies(context, group, ramps, states, vectors=False):
    """A copy per state and pin edge: the rise from the state, the fall from the state with the pin high.

    Returns the copies, the start checks and, per copy, (state number, rising, start, end) in ns.
    """
    copies, lines, starts, windows = [], [], [], []
    for state_number, rising, setup in capacitance_edges(group):
        number = len(copies) + 1
        event = deckgen.Event(group["pin"], 1 if rising else 0, EDGE_NS, ramps[rising])
        copies.append(copy_block(context, number, setup, [event], output_loads(context), states))
        checks, copy_starts = start_checks(context, number, setup, EDGE_NS, vectors)
        lines += checks
        starts += copy_starts
        windows.append((state_number, rising, event.start, event.end + CHARGE_WINDOW_NS))
    return copies, lines, starts, windows


def capacitance_deck(context, group, states, step=None):
    cell, corner = context.cell, context.corner
    pin = group["pin"]
    copies, lines, starts, windows = capacitance_copies(context, group, context.fast_ramps(), states)
    for number, (state_number, rising, start, end) in enumerate(windows, 1):
        edge = "r" if rising else "f"
        lines.append(measure.charge_statement(f"q{edge}{state_number}", f"v{pin.lower()}_{number}", start * 1e-9,
                                              end * 1e-9))
    title = f"capacitance {cell.name} pin {pin} at {corner.name}"
    text = deckgen.render("capacitance.sp", corner, context.kit, title, copies=copies,
                          ports=deckgen.ports(cell, shared_inputs=False), cell=cell.name,
                          step=step or STEPS["capacitance"], stop=f"{max(end for *_, end in windows) + TAIL_NS:.6g}n",
                          measures=lines)
    return Deck(f"{corner.name}/{cell.name}/capacitance-{pin}", text, starts=tuple(starts))


def capacitance_values(context, group, result):
    """Rise and fall capacitance per state, and the largest of each, in library units."""
    vdd = context.corner.vdd
    per_state = {}
    for number, state in enumerate(group["states"], 1):
        per_state[state["name"]] = {
            "rise": measure.capacitance_value(result[f"qr{number}"], vdd) / context.cap_unit,
            "fall": measure.capacitance_value(result[f"qf{number}"], -vdd) / context.cap_unit,
        }
    for name, values in per_state.items():
        for edge, value in values.items():
            if value <= 0:
                raise CharacteriseError(f"{context.cell.name} pin {group['pin']} {edge} in state {name}: "
                                        f"capacitance {value:.3g} is not positive")
    rise = largest([values["rise"] for values in per_state.values()])
    fall = largest([values["fall"] for values in per_state.values()])
    return {"rise": rise, "fall": fall, "capacitance": largest([rise, fall]), "states": per_state}


def capacitance_edges(group):
    """(state number, rising, set-up) of every pin edge: the rise from the state, the fall with the pin high."""
    for state_number, state in enumerate(group["states"], 1):
        yield state_number, True, state["setup"]
        yield state_number, False, state["setup"] + [{group["pin"]: (1, False)}]


def capacitance_setups(cell):
    return [setup for group in cell.capacitance for _, _, setup in capacitance_edges(group)]


def leakage_deck(context, states):
    """Operating points of every leakage state, started from the node voltages its state deck found."""
    cell, corner = context.cell, context.corner
    copies, lines = [], []
    for number, state in enumerate(cell.leakage, 1):
        levels = levels_after(state["setup"], cell.inputs)
        copies.append({"number": number, "nodeset": nodeset(context, states[sequence_text(state["setup"])], number),
                       "inputs": [(pin.lower(), f"{level * corner.vdd:.6g}") for pin, level in levels.items()]})
        lines.append(measure.current_statement(f"i{number}", f"vdd_{number}", 1e-12))
    text = deckgen.render("leakage.sp", corner, context.kit, f"leakage {cell.name} at {corner.name}", copies=copies,
                          ports=deckgen.ports(cell, shared_inputs=False, own_supply=True), cell=cell.name,
                          measures=lines)
    return Deck(f"{corner.name}/{cell.name}/leakage", text)


def leakage_values(context, result):
    values = []
    for number, state in enumerate(context.cell.leakage, 1):
        power = measure.leakage_value(result[f"i{number}"], context.corner.vdd) / context.header.leakage_unit_w
        if power <= 0:
            raise CharacteriseError(f"{context.cell.name} leakage in state {state['when']} is {power:.3g}, not positive")
        values.append({"when": state["when"], "value": power})
    return values


def clear_preset_vars(context, states):
    """clear_preset_var1 and 2 from the state decks that assert clear and preset together, one from a cleared
    and one from a preset flop: H or L where both give that level, N where each keeps its state."""
    cell, vdd = context.cell, context.corner.vdd
    names = context.logic.state_names
    outputs = {function: pin for pin, function in cell.outputs.items()}
    missing = [name for name in names if name not in outputs]
    if missing:
        raise CharacteriseError(f"{cell.name}: no output shows {', '.join(missing)} alone, so the state with clear "
                                "and preset asserted cannot be read")
    results = []
    for setup in cell.both_asserted:
        if sequence_text(setup) not in states:
            raise CharacteriseError(f"{cell.name} at {context.corner.name}: no state deck result for clear and preset "
                                    f"asserted after {sequence_text(setup[:-1])} ({sequence_text(setup)})")
        state = states[sequence_text(setup)]
        levels = []
        for name in names:
            node = f"n_{outputs[name].lower()}_1"
            if node not in state:
                raise CharacteriseError(f"{cell.name} at {context.corner.name}: the state deck with clear and preset "
                                        f"asserted after {sequence_text(setup[:-1])} has no {node}")
            value = state[node]
            if abs(value) <= 0.1 * vdd:
                levels.append(0)
            elif abs(value - vdd) <= 0.1 * vdd:
                levels.append(1)
            else:
                raise CharacteriseError(f"{cell.name} at {context.corner.name}: with clear and preset asserted "
                                        f"after {sequence_text(setup[:-1])}, {outputs[name]} sits at {value:.3f} V")
        before = context.logic.run(setup[:-1])[-1][1]
        results.append((tuple(before), tuple(levels)))
    values = {}
    for position, name in enumerate(("clear_preset_var1", "clear_preset_var2")):
        after = [levels[position] for _, levels in results]
        kept = all(levels[position] == before[position] for before, levels in results)
        if after[0] == after[1]:
            values[name] = "LH"[after[0]]
        elif kept:
            values[name] = "N"
        else:
            raise CharacteriseError(f"{cell.name} at {context.corner.name}: with clear and preset asserted, "
                                    f"{names[position]} goes to {after} from the states {[b for b, _ in results]}, "
                                    "which no clear_preset_var value describes")
    return values


DELAY_NAMES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
CHECK_SETS = {"production": (refine.DELAY_PRODUCTION, refine.CONSTRAINT_PRODUCTION),
              "dense": (refine.DENSE, refine.DENSE)}


def refinement_method(checks):
    """What an index file records of the method that refined it, so that a changed method finds stale files."""
    delay_checks, constraint_checks = CHECK_SETS[checks]
    return {"checks": checks, "delay_lines": delay_checks.lines, "delay_centres": delay_checks.centres,
            "constraint_lines": constraint_checks.lines, "constraint_centres": constraint_checks.centres,
            "delay_half_percent": refine.DELAY_HALF_PERCENT, "delay_half_ps": refine.DELAY_HALF_NS * 1e3,
            "constraint_half_ps": refine.CONSTRAINT_HALF_NS * 1e3, "max_rounds": refine.MAX_ROUNDS,
            "digits": refine.DIGITS}


def point_tables(states):
    """Every table's value at one point: each side state's ("2/cell_rise") and the plain table's, which holds the
    delay of the slowest state that gives the edge and the largest transition of those states."""
    values = {}
    for number, state in enumerate(states, 1):
        for name in DELAY_NAMES:
            if name in state:
                values[f"{number}/{name}"] = state[name]
    for edge in ("rise", "fall"):
        having = [state for state in states if f"cell_{edge}" in state]
        if having:
            values[f"plain/cell_{edge}"] = having[slowest(having, key=lambda state: state[f"cell_{edge}"])][f"cell_{edge}"]
            values[f"plain/{edge}_transition"] = largest([state[f"{edge}_transition"] for state in having])
    return values


def delay_points(context, requests, states, workers=None, stats=None):
    """Delay and slew of every side state at each (arc, (slew, load)) asked for, a deck a state and point:
    {(arc name, point): [{table name: value} per state]}."""
    jobs, seen = [], set()
    for arc, point in requests:
        if (arc.name, point) in seen:
            continue
        seen.add((arc.name, point))
        jobs += [(arc, point, state_number) for state_number in range(len(arc.states))]

    # most outputs settle well inside the short window; the others are run again with the full one, which ends at
    # the same values because the transient before the window's end does not depend on it
    found = {}
    for window in (SHORT_WINDOW_NS, DELAY_WINDOW_NS):
        decks = [delay_deck(context, arc, state_number, point[0], [point[1]], states, window=window)
                 for arc, point, state_number in jobs]
        results = run(decks, workers=workers, kit=context.kit, stats=stats)
        again = []
        for job, deck, result in zip(jobs, decks, results):
            arc, point, state_number = job
            try:
                rows = delay_rows(context, deck, result, [point[1]], arc, state_number)
            except Unsettled as error:
                if window == DELAY_WINDOW_NS:
                    raise CharacteriseError(str(error)) from None
                again.append(job)
                continue
            found.setdefault((arc.name, point), [None] * len(arc.states))[state_number] = \
                {name: row[0] for name, row in rows.items()}
        jobs = again
        if not jobs:
            break
    return found


def arc_group(context, arc, template, slews, loads, found):
    """The written tables of an arc on its grid, from the values of its points."""
    states = []
    for state_number, state in enumerate(arc.states):
        table = {name: [[found[(arc.name, (slew, load))][state_number][name] for load in loads] for slew in slews]
                 for edge in state.edges for name in (f"cell_{edge}", f"{edge}_transition")}
        states.append({"when": state.when, **table})
    plain, per_state = choose_states(states, context.time_unit)
    return {"pin": arc.pin, "related": arc.related, "timing_type": arc.timing_type,
            "timing_sense": arc.timing_sense, "template": template, "index_1": list(slews), "index_2": list(loads),
            "states": states, "plain": plain, "per_state": per_state}


def committed_starts(context, folder, grids=None, corner_name=None):
    """{(constraint name, edge, point): value in ns} of the constraint tables committed under `folder`, or {} with a
    line saying so when the cell has no committed file there or the file does not read as Liberty with the cell in
    it: the entries then take their ordinary start, never a default value. A table the file lacks (an arc left out)
    gives no starts. With `grids`
    (name: (template, index_1, index_2)), a committed table must have been written on exactly that index."""
    if folder is None:
        return {}
    path = Path(folder) / (corner_name or context.corner.name) / f"{context.cell.name}.lib"
    try:
        group = readback.read_library(path, context.cell.name)
    except readback.ReadbackError as error:
        print(f"{error}, so every constraint entry of {context.cell.name} at {context.corner.name} starts from its "
              "ordinary start", file=sys.stderr)
        return {}
    unit_ns = context.time_unit / 1e-9
    starts = {}
    for constraint in context.cell.constraints:
        for edge in constraint.edges:
            try:
                index_1, index_2, rows = readback.constraint_table(group, path, constraint.pin, constraint.related,
                                                                   constraint.timing_type, edge)
            except readback.ReadbackError:
                continue
            if grids and constraint.name in grids and (index_1, index_2) != tuple(grids[constraint.name][1:]):
                raise CharacteriseError(f"{path}: {constraint.name} {edge} is written on another index than the "
                                        "refined index file gives; commit both from one release build")
            for first, row in zip(index_1, rows):
                for second, value in zip(index_2 if index_2 is not None else [None], row):
                    starts[(constraint.name, edge, (first, second))] = value * unit_ns
    return starts


def digits(first, second):
    return f"{first:.6g}", None if second is None else f"{second:.6g}"


def neighbour_starts(context, folder, constraints, states, workers=None, stats=None):
    """A search.Carried for a cell's first build at a corner: the constraint values committed under `folder` at
    the corner built before it at its process and supply (corners.start_corner), at the kit's grid points alone,
    with the change of each table's reference delay at its first entry. None when no such corner is built."""
    corners = load_corners(context.root / "corners.toml", context.kit)
    built = {name for name in corners if (Path(folder) / name / f"{context.cell.name}.lib").exists()}
    neighbour = start_corner(context.corner, corners, built)
    if neighbour is None or not constraints:
        return None
    other = Context(context.cell.name, neighbour.name, kit=context.kit, root=context.root)
    committed = committed_starts(other, folder)

    # matched at six digits, because a written index point and the kit's may differ in the last bit
    kit_points, firsts = {}, []
    for constraint in constraints:
        _, index_1, index_2 = constraint_index(context, constraint)
        kit_points[constraint.name] = {digits(first, second): (first, second)
                                       for first in index_1 for second in (index_2 or [None])}
        firsts += [(constraint.name, edge, (index_1[0], index_2[0] if index_2 else None))
                   for edge in constraint.edges]
    values = {}
    for (name, edge, point), value in committed.items():
        kit_point = kit_points.get(name, {}).get(digits(*point))
        if kit_point is not None:
            values[(name, edge, kit_point)] = value

    trials = [trial for constraint in constraints for trial in search.trials_of(other, constraint)]
    there_states = run_states(other, search.setups_needed(other, trials), workers=workers, stats=stats)
    there = search.reference_delays(other, constraints, there_states, firsts, workers=workers, stats=stats)
    here = search.reference_delays(context, constraints, states, firsts, workers=workers, stats=stats)
    shifts = {key[:2]: here[key] - there[key] for key in firsts if key in here and key in there}
    print(f"{context.cell.name} at {context.corner.name} starts {len(values)} constraint entries from "
          f"{neighbour.name}", file=sys.stderr, flush=True)
    return search.Carried(neighbour.name, values, shifts, NEIGHBOUR_HALF_NS)


def constraint_index(context, constraint):
    """The kit's index of a constraint group, the same for both of its edges."""
    grids = {edge: context.constraint_grid(constraint, edge) for edge in constraint.edges}
    if len({(tuple(first), tuple(second or ())) for _, first, second in grids.values()}) != 1:
        raise CharacteriseError(f"{context.cell.name} {constraint.name}: the kit's rise and fall tables have "
                                "different indices, and a timing group shares one")
    return next(iter(grids.values()))


def previous_grid(item):
    """The grid of a refinement before its last split, every point of which is simulated."""
    last = item.log[-1] if item.log else {"added_1": [], "added_2": []}
    first = [value for value in item.index[0] if value not in last["added_1"]]
    second = None if item.index[1] is None else [value for value in item.index[1] if value not in last["added_2"]]
    return first, second


def interpolated(item, grid, point, table):
    first, second = grid
    rows = [[item.values[(x, y)][table] for y in (second if second is not None else [None])] for x in first]
    return refine.interpolate(first, second, rows, *point)


def placed_bracket(bound):
    """The start of a full search at a check point that joins the grid: the two offsets that placed it, whose
    decks it shares, or one of them and a step of 10 ps beyond where its value lies outside the band."""
    lattice, step = search.LATTICE_NS, search.EXTRAPOLATED_NS
    if math.isinf(bound.high):
        return bound.low - lattice, bound.low - lattice + step
    if math.isinf(bound.low):
        return bound.high - step, bound.high
    return bound.low - lattice, bound.high


def refine_cell(context, arcs, constraints, states, checks, committed, workers=None, stats=None, start=None,
                carried=None):
    """Refine the index of every timing group of a cell together, a pass at a time, from the kit's index or, with
    `start` ({group name: (index_1, index_2)}), from a committed refined index, every interval of which is checked
    once more.

    Returns the refinements by group name and the simulated results: delay values by (arc, point) and constraint
    results by (constraint, edge, point), and the decks each group spent off the kit's grid.
    """
    delay_checks, constraint_checks = CHECK_SETS[checks]
    refinements, arcs_by, constraints_by, kit_points = {}, {}, {}, {}
    start = start or {}
    for arc in arcs:
        _, slews, loads = context.grid(arc)
        name = f"arc {arc.name}"
        refinements[name] = refine.Refinement(name, slews, loads, delay_checks, refine.delay_limit,
                                              start=start.get(arc.name))
        arcs_by[name] = arc
    for constraint in constraints:
        _, index_1, index_2 = constraint_index(context, constraint)
        name = f"constraint {constraint.name}"
        refinements[name] = refine.Refinement(name, index_1, index_2, constraint_checks, refine.constraint_limit,
                                              start=start.get(constraint.name))
        constraints_by[name] = constraint
    for name, item in refinements.items():
        kit_points[name] = set(item.kit_points())
    delay_found, constraint_found, spent = {}, {}, {name: 0 for name in refinements}
    passes = [0]

    def simulate(wanted):
        passes[0] += 1
        total = sum(len(points) for points in wanted.values())
        print(f"  refinement pass {passes[0]}: {total} points in {len(wanted)} of {len(refinements)} groups",
              file=sys.stderr, flush=True)
        result = {name: {} for name in wanted}
        requests = [(arcs_by[name], point) for name, points in wanted.items() if name in arcs_by for point in points]
        if requests:
            found = delay_points(context, requests, states, workers=workers, stats=stats)
            delay_found.update(found)
            for (arc_name, point), per_state in found.items():
                name = f"arc {arc_name}"
                result[name][point] = point_tables(per_state)
                if point not in kit_points[name]:
                    spent[name] += len(per_state)

        # grid points first, because the points between them start from their interpolation; a production check
        # point is only placed against the band of half the bound around it, which takes two trials
        for phase in ("grid", "between"):
            points, brackets, grids, bands = {}, {}, {}, {}
            for name, wanted_points in wanted.items():
                if name not in constraints_by:
                    continue
                item, constraint = refinements[name], constraints_by[name]
                on_grid = set(item.grid_points())
                chosen = [point for point in wanted_points if (point in on_grid) == (phase == "grid")]
                if not chosen:
                    continue
                points[constraint.name] = chosen
                grids[constraint.name] = item.index
                if phase == "grid" and item.rounds == 0:
                    continue
                grid = previous_grid(item) if phase == "grid" else item.index
                for edge in constraint.edges:
                    for point in chosen:
                        centre = interpolated(item, grid, point, edge)
                        placed = item.values.get(point, {}).get(edge)
                        if phase == "between" and item.checks.name == "production":
                            half = item.limit(centre)
                            bands[(constraint.name, edge, point)] = (centre - half, centre + half)
                        elif isinstance(placed, refine.Bound):
                            brackets[(constraint.name, edge, point)] = placed_bracket(placed)
                        else:
                            brackets[(constraint.name, edge, point)] = (centre - search.EXTRAPOLATED_NS,
                                                                        centre + search.EXTRAPOLATED_NS)
            if not points:
                continue
            chosen = [constraint for constraint in constraints if constraint.name in points]
            tables = search.build_tables(context, chosen, grids=grids, points=points, brackets=brackets,
                                         committed=committed, bands=bands, carried=carried)
            found = search.run_tables(context, tables, states, workers=workers, stats=stats)
            for (constraint_name, edge), by_point in found.items():
                name = f"constraint {constraint_name}"
                for point, found_point in by_point.items():
                    if found_point["value"] is None:
                        value = refine.Bound(*found_point["bounds"])
                    else:
                        constraint_found[(constraint_name, edge, point)] = found_point
                        value = found_point["value"]
                    result[name].setdefault(point, {})[edge] = value
                    if point not in kit_points[name]:
                        spent[name] += found_point["decks"]
                refinements[name].supply(result[name])
        return result

    refine.refine(list(refinements.values()), simulate)
    return refinements, delay_found, constraint_found, spent


def index_record(item, spent):
    """What the index file keeps of a refinement: its index, the points added, its rounds and cost, and the
    largest miss left at any simulated point off its grid."""
    left = item.largest_left()
    record = {"status": "refined" if item.status == "done" else "left out",
              "index_1": item.index[0], "index_2": item.index[1], "added_1": item.added(0), "added_2": item.added(1),
              "start": "committed" if item.start else "kit",
              "rounds": item.rounds, "check_points": len(set(item.values) - set(item.grid_points())),
              "placed": item.placed(), "decks": spent, "largest_left": None}
    if left is not None:
        record["largest_left"] = {"table": left.table, "at": list(left.point), "error_ps": left.error * 1e3,
                                  "share": left.share}
    if item.status == "failed":
        worst = item.misses[0]
        record["reason"] = (f"{worst.table} still misses half the bound by {worst.error * 1e3:+.2f} ps "
                            f"({worst.share:.2f} of it) at {worst.point} after {refine.MAX_ROUNDS} rounds")
    return record


def study_record(refinements):
    """Every simulated value of every refinement, for the replay of a check set in tests/cases/."""
    return {name: {"kit_1": item.kit_1, "kit_2": item.kit_2, "checks": item.checks.name, "index": item.index,
                   "status": item.status, "rounds": item.rounds, "log": item.log,
                   "values": [[point[0], point[1], {table: float(f"{value:.7g}") if not isinstance(value, refine.Bound)
                                                    else [value.low, value.high] for table, value in sorted(tables.items())}]
                              for point, tables in sorted(item.values.items(), key=lambda pair: (pair[0][0], pair[0][1] or 0))]}
            for name, item in sorted(refinements.items())}


def characterise(cell_name, corner_name, only=None, workers=None, tables="build/tables", root=".", kit=None,
                 stats=None, checks=None, index="liberty", starts="liberty", from_index=False):
    """Simulate and assemble the tables of one cell and corner, and store them as JSON.

    With `checks` ("production" or "dense") every timing group's index is refined, from the kit's or, with
    `from_index`, from the one committed under `index`, each of whose intervals is checked once more; without
    `checks`, the refined index committed under `index` is simulated exactly. Constraint searches start from the values
    committed under `starts` where the file holds them. `only` names groups to remake (arc names such as
    "GATE-Q", "capacitance", "leakage"); the rest is taken from the stored tables, which must exist.
    """
    context = Context(cell_name, corner_name, kit=kit, root=root)
    cell = context.cell
    path = Path(tables) / corner_name / f"{cell_name}.json"
    known = {arc.name for arc in cell.arcs} | {constraint.name for constraint in cell.constraints} | \
        {"capacitance", "leakage"}
    if only:
        unknown = set(only) - known
        if unknown:
            raise CharacteriseError(f"--only names {', '.join(sorted(unknown))}, not among {', '.join(sorted(known))}")
        if checks:
            raise CharacteriseError("--only remakes tables on the committed index and cannot refine")
        if not path.exists():
            raise CharacteriseError(f"--only needs the stored tables {path}, which do not exist")
        stored = json.loads(path.read_text())
    else:
        stored = None
    wanted = set(only) if only else known

    # the committed index, or the kit's to refine from
    grids, records = {}, {"arc": {}, "constraint": {}}
    if from_index and not checks:
        raise CharacteriseError("--from-index starts a refinement, so it needs --refine")
    location = index_path(index, corner_name, cell_name)
    if from_index and not location.exists():
        print(f"{location} does not exist, so {cell_name} at {corner_name} is refined from the kit's index",
              file=sys.stderr, flush=True)
        from_index = False
    if not checks or from_index:
        found = read_index(location, cell_name, corner_name)
        if found["checks"] not in CHECK_SETS:
            raise CharacteriseError(f"refined index {location} names check set {found['checks']!r}, not one of "
                                    f"{', '.join(CHECK_SETS)}")
        check_method(found, refinement_method(found["checks"]), location)
        for arc in cell.arcs:
            template, slews, loads = context.grid(arc)
            group = group_index(found, "arc", arc.name, slews, loads, location)
            grids[arc.name] = (template, group["index_1"], group["index_2"])
            records["arc"][arc.name] = group
        for constraint in cell.constraints:
            template, index_1, index_2 = constraint_index(context, constraint)
            group = group_index(found, "constraint", constraint.name, index_1, index_2, location)
            grids[constraint.name] = (template, group["index_1"], group["index_2"])
            records["constraint"][constraint.name] = group
    left_out = {name: group.get("reason", "left out") for kind in records.values() for name, group in kind.items()
                if group["status"] == "left out"}

    arcs = [arc for arc in cell.arcs if arc.name in wanted and arc.name not in left_out]
    constraints = [constraint for constraint in cell.constraints if constraint.name in wanted
                   and constraint.name not in left_out]
    setups = [getattr(state, edge)[:-1] for arc in arcs for state in arc.states for edge in state.edges]
    if "capacitance" in wanted:
        setups += capacitance_setups(cell)
    if "leakage" in wanted:
        setups += [state["setup"] for state in cell.leakage]
    setups += cell.both_asserted
    setups += search.setups_needed(context, [trial for constraint in constraints
                                             for trial in search.trials_of(context, constraint)])
    stats = stats if stats is not None else RunStats()
    states = run_states(context, setups, workers=workers, stats=stats)
    carried, committed = None, {}
    if starts is not None and not (Path(starts) / corner_name / f"{cell_name}.lib").exists():
        carried = neighbour_starts(context, starts, constraints, states, workers=workers, stats=stats)
    if carried is None:
        committed = committed_starts(context, starts, None if checks and not from_index else grids)

    if checks:
        begin = {name: grid[1:] for name, grid in grids.items()} if from_index else None
        refinements, delay_found, constraint_found, spent = refine_cell(context, arcs, constraints, states, checks,
                                                                        committed, workers=workers, stats=stats,
                                                                        carried=carried,
                                                                        start=begin)
        for name, item in refinements.items():
            kind, _, group_name = name.partition(" ")
            records[kind][group_name] = index_record(item, spent[name])
            if item.status == "failed":
                left_out[group_name] = records[kind][group_name]["reason"]
            template = (context.grid(arcs_named(arcs, group_name)) if kind == "arc"
                        else constraint_index(context, constraints_named(constraints, group_name)))[0]
            grids[group_name] = (template, item.index[0], item.index[1])
        found_constraints = {}
        for (constraint_name, edge, point), result in constraint_found.items():
            found_constraints.setdefault((constraint_name, edge), {})[point] = result
    else:
        requests = [(arc, (slew, load)) for arc in arcs for slew in grids[arc.name][1] for load in grids[arc.name][2]]
        delay_found = delay_points(context, requests, states, workers=workers, stats=stats)
        found_constraints = None
    jobs = []
    if "capacitance" in wanted:
        for group in cell.capacitance:
            jobs.append((("capacitance", group["pin"]), capacitance_deck(context, group, states)))
    if "leakage" in wanted:
        jobs.append((("leakage",), leakage_deck(context, states)))
    results = dict(zip((tag for tag, _ in jobs), run([deck for _, deck in jobs], workers=workers, kit=context.kit,
                                                     stats=stats)))
    kept = [constraint for constraint in constraints if constraint.name not in left_out]
    if found_constraints is None:
        found = search.constraint_tables(context, kept, states,
                                         grids={name: grid[1:] for name, grid in grids.items()},
                                         committed=committed, carried=carried, workers=workers,
                                         stats=stats) if kept else {}
    else:
        found = {constraint.name: search.grid_group(context, constraint, grids[constraint.name][1],
                                                    grids[constraint.name][2], found_constraints)
                 for constraint in kept}

    tables = stored or {"cell": cell_name, "corner": corner_name, "arcs": {}, "constraints": {}, "capacitance": {},
                        "leakage": []}
    tables.setdefault("constraints", {}).update(found)
    if cell.both_asserted:
        tables["clear_preset"] = clear_preset_vars(context, states)
    for arc in arcs:
        if arc.name in left_out:
            continue
        template, slews, loads = grids[arc.name]
        tables["arcs"][arc.name] = arc_group(context, arc, template, slews, loads, delay_found)
    for name in left_out:
        tables["arcs"].pop(name, None)
        tables["constraints"].pop(name, None)
    if "capacitance" in wanted:
        tables["capacitance"] = {group["pin"]: capacitance_values(context, group, results[("capacitance", group["pin"])])
                                 for group in cell.capacitance}
    if "leakage" in wanted:
        tables["leakage"] = leakage_values(context, results[("leakage",)])
    tables["index"] = records
    tables["left_out"] = left_out
    tables["checks"] = checks
    run_digest = hashlib.sha256(json.dumps(sorted(tables_digest_input(tables))).encode()).hexdigest()[:16]
    tables["run"] = {"digest": run_digest, "decks": stats.decks, "simulated": stats.simulated,
                     "cached": stats.cached, "core_seconds": round(stats.core_seconds, 1),
                     "constraint_starts": carried.corner if carried else "committed" if committed else "ordinary"}
    if checks:
        tables["study"] = study_record(refinements)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(tables, indent=1, sort_keys=True, default=list))
    return tables


def arcs_named(arcs, name):
    return next(arc for arc in arcs if arc.name == name)


def constraints_named(constraints, name):
    return next(constraint for constraint in constraints if constraint.name == name)


def tables_digest_input(tables):
    """What identifies a run's figures: every table value, rounded to the written precision."""
    items = []
    for name, arc in sorted(tables["arcs"].items()):
        for number, state in enumerate(arc["states"]):
            for key in [name for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
                        if name in state]:
                items.append(f"{name}/{number}/{key}:" + ",".join(f"{v:.6g}" for row in state[key] for v in row))
    for name, group in sorted(tables.get("constraints", {}).items()):
        for edge, table in sorted(group["edges"].items()):
            items.append(f"{name}/{edge}:" + ",".join(f"{v:.6g}" for row in table["values"] for v in row))
    for pin, values in sorted(tables["capacitance"].items()):
        items.append(f"cap/{pin}:{values['rise']:.6g},{values['fall']:.6g}")
    for state in tables["leakage"]:
        items.append(f"leak/{state['when']}:{state['value']:.6g}")
    return items

"""Tables for one cell at one corner: delay and slew, pin capacitance and leakage."""

import hashlib
import json
from pathlib import Path

from . import EmberError
from . import decks as deckgen
from . import measure
from . import search
from .cells import cell_logic, levels_after, load_cells, sequence_text, step_text
from .corners import load_corners
from .header import cell_index, matched_header
from .kit import find_kit
from .runner import Deck, RunStats, run
from .state import (DELAY_TEMPLATE, EDGE_NS, MAX_STEP, TAIL_NS, copy_block, nodeset, output_loads, run_states,
                    start_checks)

DELAY_WINDOW_NS = 4.5
CHARGE_WINDOW_NS = 1.0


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
    """A plain table (delay or transition of `edge`), each entry from the state slowest there."""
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
        template_name, indices = cell_index(self.kit, self.corner.header, self.cell.name, arc.pin, arc.related,
                                            arc.timing_type)
        template = self.header.templates[template_name]
        slews = indices[0] or template.indices[0]
        loads = indices[1] or template.indices[1]
        added = self.cell.added_indices.get(arc.name, {})
        slews = sorted(set(slews) | set(added.get("index_1", [])))
        loads = sorted(set(loads) | set(added.get("index_2", [])))
        return template_name, slews, loads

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


def delay_deck(context, arc, state_number, slew_number, slews, loads, states, step=MAX_STEP):
    """One row of an arc's tables: a copy per output edge and load, each with its one measured edge."""
    cell, corner, levels = context.cell, context.corner, context.levels
    arc_state = arc.states[state_number]
    output = arc.pin.lower()
    copies, lines, starts, stops = [], [], [], []
    for edge in arc_state.edges:
        sequence = getattr(arc_state, edge)
        setup = sequence[:-1]
        _, events = setup_events(context, setup, sequence[-1], context.ramps(slews[slew_number]), EDGE_NS)
        mark = next(event for event in events if event.pin == arc.related)
        input_edge = "rise" if mark.rising else "fall"
        end = mark.end + DELAY_WINDOW_NS
        stops.append(end)
        for load_number, load in enumerate(loads, 1):
            number = len(copies) + 1
            load_pf = load * context.cap_unit / 1e-12
            copies.append(copy_block(context, number, setup, events, output_loads(context, arc.pin, load_pf),
                                     states))
            checks, copy_starts = start_checks(context, number, setup, EDGE_NS)
            lines += checks
            starts += copy_starts
            node = f"{output}_{number}"
            tag = f"{edge[0]}{load_number}"
            lines.append(measure.delay_statement(f"d{tag}", f"{mark.pin.lower()}_{number}", node, input_edge, edge,
                                                 levels, corner.vdd, EDGE_NS * 1e-9))
            lines.append(measure.slew_statement(f"s{tag}", node, edge, levels, corner.vdd, EDGE_NS * 1e-9))
            lines.append(measure.level_statement(f"b{tag}", node, end * 1e-9))
    title = (f"delay {cell.name} {arc.related} to {arc.pin} ({arc.timing_type}) state {state_number + 1} "
             f"slew {slews[slew_number]:g} at {corner.name}")
    text = deckgen.render("delay.sp", corner, context.kit, title, copies=copies,
                          ports=deckgen.ports(cell, shared_inputs=False), cell=cell.name, step=step,
                          stop=f"{max(stops) + TAIL_NS:.6g}n", measures=lines)
    name = f"{corner.name}/{cell.name}/delay-{arc.name}-{arc.timing_type}-state{state_number + 1}-slew{slew_number + 1}"
    return Deck(name, text, starts=tuple(starts))


def delay_rows(context, deck, result, loads, arc, state_number=0):
    """One row per edge of delay and slew, in library time units, after checking the output settled."""
    rows = {}
    output = arc.pin
    for edge_number, edge in enumerate(arc.states[state_number].edges):
        delays, slews = [], []
        for copy in range(1, len(loads) + 1):
            tag = f"{edge[0]}{copy}"
            number = edge_number * len(loads) + copy
            try:
                measure.check_settled(result[f"p{number}_{output.lower()}"], result[f"b{tag}"], edge == "rise",
                                      context.corner.vdd, f"{deck.name} {edge} at load {copy}")
            except measure.MeasureError as error:
                raise CharacteriseError(str(error)) from None
            delays.append(result[f"d{tag}"] / context.time_unit)
            slews.append(measure.slew_value(result[f"s{tag}"], context.levels) / context.time_unit)
        rows[f"cell_{edge}"] = delays
        rows[f"{edge}_transition"] = slews
    return rows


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


def capacitance_deck(context, group, states, step=MAX_STEP):
    cell, corner = context.cell, context.corner
    pin = group["pin"]
    copies, lines, starts, windows = capacitance_copies(context, group, context.fast_ramps(), states)
    for number, (state_number, rising, start, end) in enumerate(windows, 1):
        edge = "r" if rising else "f"
        lines.append(measure.charge_statement(f"q{edge}{state_number}", f"v{pin.lower()}_{number}", start * 1e-9,
                                              end * 1e-9))
    title = f"capacitance {cell.name} pin {pin} at {corner.name}"
    text = deckgen.render("capacitance.sp", corner, context.kit, title, copies=copies,
                          ports=deckgen.ports(cell, shared_inputs=False), cell=cell.name, step=step,
                          stop=f"{max(end for *_, end in windows) + TAIL_NS:.6g}n", measures=lines)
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
        state = states[sequence_text(setup)]
        levels = []
        for name in names:
            node = f"n_{outputs[name].lower()}_1"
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


def characterise(cell_name, corner_name, only=None, workers=None, tables="build/tables", root=".", kit=None,
                 stats=None):
    """Simulate and assemble the tables of one cell and corner, and store them as JSON.

    `only` names groups to remake (arc names such as "GATE-Q", "capacitance", "leakage"); the
    rest is taken from the stored tables, which must exist.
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
        if not path.exists():
            raise CharacteriseError(f"--only needs the stored tables {path}, which do not exist")
        stored = json.loads(path.read_text())
    else:
        stored = None
    wanted = set(only) if only else known

    setups = []
    grids = {}
    for arc in cell.arcs:
        if arc.name in wanted:
            grids[arc.name] = context.grid(arc)
            setups += [getattr(state, edge)[:-1] for state in arc.states for edge in state.edges]
    if "capacitance" in wanted:
        setups += capacitance_setups(cell)
    if "leakage" in wanted:
        setups += [state["setup"] for state in cell.leakage]
    setups += cell.both_asserted
    constraints = [constraint for constraint in cell.constraints if constraint.name in wanted]
    setups += search.setups_needed(context, [trial for constraint in constraints
                                             for trial in search.trials_of(context, constraint)])
    stats = stats if stats is not None else RunStats()
    states = run_states(context, setups, workers=workers, stats=stats)

    jobs = []
    for arc in cell.arcs:
        if arc.name not in wanted:
            continue
        _, slews, loads = grids[arc.name]
        for state_number in range(len(arc.states)):
            for slew_number in range(len(slews)):
                jobs.append((("arc", arc.name, state_number, slew_number),
                             delay_deck(context, arc, state_number, slew_number, slews, loads, states)))
    if "capacitance" in wanted:
        for group in cell.capacitance:
            jobs.append((("capacitance", group["pin"]), capacitance_deck(context, group, states)))
    if "leakage" in wanted:
        jobs.append((("leakage",), leakage_deck(context, states)))
    results = dict(zip((tag for tag, _ in jobs), run([deck for _, deck in jobs], workers=workers, kit=context.kit,
                                                     stats=stats)))
    decks = dict(jobs)
    found = search.constraint_tables(context, constraints, states, workers=workers, stats=stats) \
        if constraints else {}

    tables = stored or {"cell": cell_name, "corner": corner_name, "arcs": {}, "constraints": {}, "capacitance": {},
                        "leakage": []}
    tables.setdefault("constraints", {}).update(found)
    if cell.both_asserted:
        tables["clear_preset"] = clear_preset_vars(context, states)
    for arc in cell.arcs:
        if arc.name not in wanted:
            continue
        template, slews, loads = grids[arc.name]
        states = []
        for state_number, state in enumerate(arc.states):
            table = {name: [] for edge in state.edges for name in (f"cell_{edge}", f"{edge}_transition")}
            for slew_number in range(len(slews)):
                tag = ("arc", arc.name, state_number, slew_number)
                rows = delay_rows(context, decks[tag], results[tag], loads, arc, state_number)
                for name, row in rows.items():
                    table[name].append(row)
            states.append({"when": state.when, **table})
        plain, per_state = choose_states(states, context.time_unit)
        tables["arcs"][arc.name] = {
            "pin": arc.pin, "related": arc.related, "timing_type": arc.timing_type,
            "timing_sense": arc.timing_sense, "template": template, "index_1": slews, "index_2": loads,
            "states": states, "plain": plain, "per_state": per_state,
        }
    if "capacitance" in wanted:
        tables["capacitance"] = {group["pin"]: capacitance_values(context, group, results[("capacitance", group["pin"])])
                                 for group in cell.capacitance}
    if "leakage" in wanted:
        tables["leakage"] = leakage_values(context, results[("leakage",)])
    run_digest = hashlib.sha256(json.dumps(sorted(tables_digest_input(tables))).encode()).hexdigest()[:16]
    tables["run"] = {"digest": run_digest, "decks": stats.decks, "simulated": stats.simulated,
                     "cached": stats.cached, "core_seconds": round(stats.core_seconds, 1)}
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(tables, indent=1, sort_keys=True))
    return tables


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

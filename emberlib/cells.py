"""Cell descriptions from cells.toml."""

import re
from dataclasses import dataclass, field
from pathlib import Path

from . import EmberError
from .kit import read_toml, subckt_ports
from .logic import CellLogic, Expression, LogicError

STEP = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)=([01])(\*?)$")
SUPPLIES = ("VDD", "VSS")


class CellError(EmberError):
    pass


@dataclass
class ArcState:
    when: str
    rise: list = None
    fall: list = None

    @property
    def edges(self):
        return [edge for edge in ("rise", "fall") if getattr(self, edge) is not None]


@dataclass
class Arc:
    """A delay arc. Its side states may differ in the output edges they give (a clock gate's output rises only
    with the enable latched high, but falls with the enable at either level); each edge needs one state."""
    pin: str
    related: str
    timing_type: str
    timing_sense: str
    states: list
    label: str = None

    @property
    def name(self):
        return self.label or f"{self.related}-{self.pin}"

    @property
    def edges(self):
        return [edge for edge in ("rise", "fall") if any(edge in state.edges for state in self.states)]

    def states_with(self, edge):
        """Indices of the side states that give `edge`."""
        return [number for number, state in enumerate(self.states) if edge in state.edges]


@dataclass
class Constraint:
    """A setup, hold, recovery, removal or pulse-width table group, with the set-up of each trial.

    `setups` maps (edge, rule) to a set-up sequence: edge is the constrained pin's rise or fall (for a
    pulse, the pin's first edge), rule is "switch" (the output must switch), "quiet" (the output must
    keep its level), "capture" (a hold whose output takes the old data on the related edge: a flop from
    the opposite stored state, or a clock gate's disable) or "follow" (a pulse that the output follows,
    switching on its first edge and back on its second, with a full swing between).
    """
    pin: str
    related: str
    timing_type: str
    output: str
    setups: dict
    watched: list = None
    searched: dict = field(default_factory=dict)
    reads: dict = field(default_factory=dict)

    @property
    def name(self):
        return f"{self.pin}-{self.timing_type}"

    @property
    def outputs(self):
        """The outputs a trial judges: the one named first, and for a flop every other output too."""
        return self.watched or [self.output]

    @property
    def kind(self):
        if self.timing_type == "min_pulse_width":
            return "pulse"
        return "setup" if self.timing_type.split("_")[0] in ("setup", "recovery") else "hold"

    @property
    def edges(self):
        return [edge for edge in ("rise", "fall") if any(key[0] == edge for key in self.setups)]

    def searched_history(self, edge):
        """The history a search of this table runs with (the worse one in the history study); the other history
        gets one confirming trial at the boundary."""
        return self.searched.get(edge, "settled")

    def recent_reads(self, edge):
        """When after the set-up's last edge the recent trials of this table read their state (ns), the searched one
        first."""
        return self.reads.get(edge, [2.0])

    def rules(self, edge):
        names = [rule for key, rule in self.setups if key == edge]
        return sorted(names, key=lambda rule: (RULES.index(base_rule(rule)), rule))

    def events(self, edge):
        """(pin, level, role) of the trial's two edges in the order that meets the constraint."""
        level = 1 if edge == "rise" else 0
        if self.kind == "pulse":
            return [(self.pin, level, "constrained"), (self.pin, 1 - level, "constrained")]
        related = (self.related, 1 if self.timing_type.endswith("_rising") else 0, "related")
        constrained = (self.pin, level, "constrained")
        return [constrained, related] if self.kind == "setup" else [related, constrained]


CONSTRAINT_TYPES = {"setup_rising", "setup_falling", "hold_rising", "hold_falling", "recovery_rising",
                    "recovery_falling", "removal_rising", "removal_falling", "min_pulse_width"}


@dataclass
class Cell:
    name: str
    footprint: str
    description: str
    ports: list
    inputs: list
    outputs: dict
    clocks: list
    latch: dict = None
    ff: dict = None
    clock_gate: dict = None
    test_cell: dict = None
    both_asserted: list = field(default_factory=list)
    arcs: list = field(default_factory=list)
    constraints: list = field(default_factory=list)
    capacitance: list = field(default_factory=list)
    leakage: list = field(default_factory=list)


def parse_step(text, inputs, where):
    """One step of a sequence: {pin: (level, measured)}."""
    step = {}
    for word in text.split():
        match = STEP.match(word)
        if not match:
            raise CellError(f"{where}: step word {word!r} is not PIN=0 or PIN=1 (with * on the measured edge)")
        pin, level, mark = match.groups()
        if pin not in inputs:
            raise CellError(f"{where}: {pin} is not an input")
        if pin in step:
            raise CellError(f"{where}: {pin} is set twice in one step")
        step[pin] = (int(level), bool(mark))
    if not step:
        raise CellError(f"{where}: empty step")
    return step


def parse_sequence(steps, inputs, where, measured):
    parsed = [parse_step(text, inputs, f"{where} step {number + 1}") for number, text in enumerate(steps)]
    marks = [(n, pin) for n, step in enumerate(parsed) for pin, (_, mark) in step.items() if mark]
    if measured and (len(marks) != 1 or marks[0][0] != len(parsed) - 1 or len(parsed) < 2):
        raise CellError(f"{where}: exactly one edge, in the last step and after a set-up step, must carry the mark *")
    if not measured and marks:
        raise CellError(f"{where}: a set-up sequence has no measured edge")
    return parsed


def load_cells(kit, path="cells.toml", names=None):
    path = Path(path)
    table = read_toml(path, CellError)
    cells = {}
    for name, entry in table.items():
        if names and name not in names:
            continue
        cells[name] = _cell(name, entry, kit, path)
    missing = set(names or []) - set(cells)
    if missing:
        raise CellError(f"{path} does not describe {', '.join(sorted(missing))}")
    return cells


def _cell(name, entry, kit, path):
    where = f"{path}: {name}"
    known = {"footprint", "description", "clocks", "outputs", "latch", "ff", "clock_gate", "arc", "constraint",
             "capacitance", "leakage", "test_cell", "both_asserted"}
    unknown = set(entry) - known
    if unknown:
        raise CellError(f"{where}: unknown keys {', '.join(sorted(unknown))}")
    outputs = entry.get("outputs", {})
    if not outputs:
        raise CellError(f"{where} has no outputs")
    ports = subckt_ports(kit, name)
    missing = [pin for pin in list(outputs) + list(SUPPLIES) if pin not in ports]
    if missing:
        raise CellError(f"{where}: {', '.join(missing)} not among the netlist's ports {ports}")
    inputs = [pin for pin in ports if pin not in outputs and pin not in SUPPLIES]
    cell = Cell(name=name, footprint=entry.get("footprint", ""), description=entry.get("description", ""),
                ports=ports, inputs=inputs, outputs=dict(outputs), clocks=list(entry.get("clocks", [])),
                latch=entry.get("latch"), ff=entry.get("ff"), clock_gate=entry.get("clock_gate"))
    if [cell.latch, cell.ff, cell.clock_gate].count(None) != 2:
        raise CellError(f"{where}: give exactly one of latch, ff and clock_gate")
    if cell.clock_gate is not None:
        _check_clock_gate(cell, where)
    if "test_cell" in entry:
        cell.test_cell = _test_cell(entry["test_cell"], cell, where)
    if cell.ff and "clear" in cell.ff and "preset" in cell.ff:
        _check_both_asserted(entry, cell, inputs, where)
    elif "both_asserted" in entry:
        raise CellError(f"{where}: both_asserted needs an ff group with clear and preset")
    for number, arc in enumerate(entry.get("arc", [])):
        label = f"{where} arc {number + 1}"
        for key in ("pin", "related", "timing_type", "timing_sense", "states"):
            if key not in arc:
                raise CellError(f"{label}: missing {key}")
        if arc["pin"] not in outputs or arc["related"] not in inputs:
            raise CellError(f"{label}: {arc['related']} to {arc['pin']} is not input to output")
        states = []
        for state in arc["states"]:
            sequences = {}
            for edge in ("rise", "fall"):
                if edge not in state:
                    continue
                sequence = parse_sequence(state[edge], inputs, f"{label} {edge}", measured=True)
                last = sequence[-1]
                pin = next(p for p, (_, mark) in last.items() if mark)
                if pin != arc["related"]:
                    raise CellError(f"{label} {edge}: the measured edge is on {pin}, not {arc['related']}")
                sequences[edge] = sequence
            if not sequences:
                raise CellError(f"{label}: a side state without a rise or fall sequence")
            states.append(ArcState(state.get("when", ""), **sequences))
        if not states:
            raise CellError(f"{label}: no side state")
        whens = [state.when for state in states]
        if len(states) > 1 and (not all(whens) or len(set(whens)) != len(whens)):
            raise CellError(f"{label}: with more than one side state, each needs its own when")
        cell.arcs.append(Arc(arc["pin"], arc["related"], arc["timing_type"], arc["timing_sense"], states,
                             arc.get("name")))
    names = [arc.name for arc in cell.arcs]
    if len(set(names)) != len(names):
        raise CellError(f"{where}: two arcs share the name {sorted(n for n in names if names.count(n) > 1)[0]}; "
                        "give one of them its own name")
    for number, group in enumerate(entry.get("constraint", [])):
        cell.constraints.append(_constraint(group, inputs, outputs, f"{where} constraint {number + 1}"))
        # a flop's trials judge both outputs, because Q_N can set a hold that Q alone does not show
        if cell.ff:
            cell.constraints[-1].watched = [group["output"]] + [pin for pin in outputs if pin != group["output"]]
    names = [constraint.name for constraint in cell.constraints]
    if len(set(names)) != len(names):
        raise CellError(f"{where}: two constraint groups share a pin and timing type")
    for number, group in enumerate(entry.get("capacitance", [])):
        label = f"{where} capacitance {number + 1}"
        if group.get("pin") not in inputs:
            raise CellError(f"{label}: {group.get('pin')} is not an input")
        states = []
        for state in group.get("states", []):
            if not state.get("setup"):
                raise CellError(f"{label} {state.get('name')}: empty set-up")
            setup = parse_sequence(state["setup"], inputs, f"{label} {state.get('name')}", measured=False)
            if _level_after(setup, group["pin"]) != 0:
                raise CellError(f"{label} {state.get('name')}: the set-up must leave {group['pin']} low")
            states.append({"name": state["name"], "setup": setup})
        if not states:
            raise CellError(f"{label}: no state")
        cell.capacitance.append({"pin": group["pin"], "states": states})
    covered = {group["pin"] for group in cell.capacitance}
    if covered != set(inputs):
        raise CellError(f"{where}: capacitance states must cover every input ({', '.join(inputs)})")
    for number, state in enumerate(entry.get("leakage", [])):
        label = f"{where} leakage {number + 1}"
        cell.leakage.append({"when": state["when"],
                             "setup": parse_sequence(state["setup"], inputs, label, measured=False)})
    if not cell.leakage:
        raise CellError(f"{where}: no leakage state")
    logic = cell_logic(cell)
    _check_last_edges(cell)
    _check_arc_edges(cell, logic)
    _check_edge_types(cell)
    _check_whens(cell, logic)
    for constraint in cell.constraints:
        for edge in constraint.edges:
            rules = constraint.rules(edge)
            _check_closing_edge(cell, logic, constraint, f"{where} {constraint.name}")
            if cell.ff and constraint.timing_type.startswith("hold") and \
                    sorted(rule.replace("quiet", "capture") for rule in rules if base_rule(rule) == "quiet") != \
                    sorted(rule for rule in rules if base_rule(rule) == "capture"):
                raise CellError(f"{where}: {constraint.name} {edge} needs a {edge}_capture set-up for each quiet "
                                "one, because a flop's hold is the larger of its quiet and capture trials")
            for rule in rules:
                for output in constraint.outputs:
                    trial_plan(cell, logic, constraint, edge, rule, output)
    return cell


# rise, fall, rise_capture, fall_quiet, rise_follow ..., and with a side state of their own rise_2, fall_capture_2 ...
SETUP_KEY = re.compile(r"^(rise|fall)(?:_(capture|quiet|follow))?(?:_([2-9]))?$")
RULES = ("switch", "quiet", "capture", "follow")


def base_rule(rule):
    """The pass rule of a trial name: "capture_2" (the capture trial of a second side state) is "capture"."""
    return rule.split("_")[0]


HISTORY_NAMES = ("settled", "recent")


def _constraint(group, inputs, outputs, label):
    known = {"pin", "related", "timing_type", "output", "searched", "recent_reads_ns"}
    unknown = {key for key in set(group) - known if not SETUP_KEY.match(key)}
    if unknown:
        raise CellError(f"{label}: unknown keys {', '.join(sorted(unknown))}")
    for key in ("pin", "related", "timing_type", "output"):
        if key not in group:
            raise CellError(f"{label}: missing {key}")
    if group["timing_type"] not in CONSTRAINT_TYPES:
        raise CellError(f"{label}: timing_type {group['timing_type']} is not a constraint type")
    if group["pin"] not in inputs or group["related"] not in inputs:
        raise CellError(f"{label}: {group['related']} to {group['pin']} is not input to input")
    if group["output"] not in outputs:
        raise CellError(f"{label}: {group['output']} is not an output")
    if (group["timing_type"] == "min_pulse_width") != (group["pin"] == group["related"]):
        raise CellError(f"{label}: a pulse width relates a pin to itself, and only a pulse width does")
    constraint = Constraint(group["pin"], group["related"], group["timing_type"], group["output"], {})
    for key in sorted(key for key in group if SETUP_KEY.match(key)):
        edge, rule, variant = SETUP_KEY.match(key).groups()
        rule = rule or "switch"
        # hold and removal keep the output quiet; a capture trial is the only switching hold
        if rule == "switch" and constraint.kind == "hold":
            rule = "quiet"
        if rule == "follow" and constraint.kind != "pulse":
            raise CellError(f"{label}: {key} is a pulse rule, and {group['timing_type']} is no pulse width")
        name = f"{rule}_{variant}" if variant else rule
        if (edge, name) in constraint.setups:
            raise CellError(f"{label}: {key} repeats the {edge} {name} trial")
        constraint.setups[(edge, name)] = parse_sequence(group[key], inputs, f"{label} {key}", measured=False)
    for edge, name in list(constraint.setups):
        variant = name.partition("_")[2]
        if not variant:
            continue
        before = base_rule(name) if variant == "2" else f"{base_rule(name)}_{int(variant) - 1}"
        if (edge, before) not in constraint.setups:
            raise CellError(f"{label}: {edge} {name} has no {before} trial before it")
    if not constraint.setups:
        raise CellError(f"{label}: no rise or fall set-up")
    searched = group.get("searched", {})
    if not isinstance(searched, dict):
        raise CellError(f"{label}: searched must map an edge to settled or recent")
    for edge, name in searched.items():
        if edge not in constraint.edges or name not in HISTORY_NAMES:
            raise CellError(f"{label}: searched {edge} = {name!r} is not an edge of the group with settled or recent")
        constraint.searched[edge] = name
    reads = group.get("recent_reads_ns", {})
    if not isinstance(reads, dict):
        raise CellError(f"{label}: recent_reads_ns must map an edge to a list of read times")
    for edge, values in reads.items():
        if edge not in constraint.edges:
            raise CellError(f"{label}: recent_reads_ns names {edge}, which is not an edge of the group")
        if not isinstance(values, list) or 2.0 not in values or \
                any(value not in (2.0, 0.2) for value in values) or len(set(values)) != len(values):
            raise CellError(f"{label}: recent_reads_ns {edge} = {values!r} must hold 2.0 and may add 0.2, the "
                            "state deck's reads, each once (the first is searched)")
        constraint.reads[edge] = [float(value) for value in values]
    return constraint


def trial_plan(cell, logic, constraint, edge, rule, output=None):
    """What a trial's output (the constraint's named one by default) must do when the constraint is met: its
    level before and after, and the event that switches it (None for a quiet trial). The set-up and the events
    are checked against the logic."""
    output = output or constraint.output
    setup = constraint.setups[(edge, rule)]
    where = f"{cell.name} {constraint.name} {edge} ({rule})" + ("" if output == constraint.output else f" on {output}")
    events = constraint.events(edge)
    before = levels_after(setup, cell.inputs)
    for pin, level, _ in events[:1] + [event for event in events[1:] if event[0] != events[0][0]]:
        if before[pin] == level:
            raise CellError(f"{where}: the set-up leaves {pin} at {level}, so its edge to {level} cannot come")
    sequence = list(setup) + [{pin: (level, False)} for pin, level, _ in events]
    levels = [outputs_after(logic, sequence[:len(setup) + count], where)[output]
              for count in range(len(events) + 1)]
    rule = base_rule(rule)
    changes = [number for number in range(len(events)) if levels[number + 1] != levels[number]]
    if rule == "follow":
        if changes != [0, 1]:
            raise CellError(f"{where}: {output} goes {' to '.join(map(str, levels))}, but a follow trial "
                            "must switch on the pulse's first edge and back on its second")
        return levels[0], levels[1], 0
    if len(changes) > 1:
        raise CellError(f"{where}: {output} switches more than once")
    cause = changes[0] if changes else None
    wanted = "quiet" if rule == "quiet" else "switch"
    if (cause is None) != (wanted == "quiet"):
        raise CellError(f"{where}: {output} goes from {levels[0]} to {levels[-1]}, but a {rule} "
                        f"trial must {'keep its level' if wanted == 'quiet' else 'switch'}")
    if rule == "capture" and events[cause][2] != "related":
        raise CellError(f"{where}: a capture trial must switch on the related edge")
    if rule == "capture" and not (cell.ff or cell.clock_gate):
        raise CellError(f"{where}: only a flop or a clock gate shows the old data on its clock edge")
    return levels[0], levels[-1], cause



def step_text(step):
    return " ".join(f"{pin}={level}" for pin, (level, _) in step.items())


def sequence_text(sequence):
    """A set-up sequence as one line, the key under which its state is simulated."""
    return ", ".join(step_text(step) for step in sequence)


def _test_cell(group, cell, where):
    """The test_cell group of a scan flop: the non-scan next_state and the scan-in and scan-enable pins."""
    missing = [key for key in ("next_state", "scan_in", "scan_enable") if key not in group]
    if missing:
        raise CellError(f"{where}: the test_cell group lacks {', '.join(missing)}")
    unknown = set(group) - {"next_state", "scan_in", "scan_enable"}
    if unknown:
        raise CellError(f"{where}: the test_cell group has unknown keys {', '.join(sorted(unknown))}")
    if not cell.ff:
        raise CellError(f"{where}: a test_cell needs the ff group of a scan flop")
    for key in ("scan_in", "scan_enable"):
        if group[key] not in cell.inputs:
            raise CellError(f"{where}: the test_cell's {key} {group[key]} is not an input")
    try:
        names = Expression(group["next_state"]).names()
    except LogicError as error:
        raise CellError(f"{where}: test_cell next_state: {error}") from None
    if not names <= set(cell.inputs) or names & {group["scan_in"], group["scan_enable"]}:
        raise CellError(f"{where}: the test_cell's next_state {group['next_state']!r} must name inputs other than "
                        "the scan pins")
    return dict(group)


def _check_both_asserted(entry, cell, inputs, where):
    """Two set-ups that end with clear and preset both asserted, one from a cleared and one from a preset flop."""
    sequences = entry.get("both_asserted")
    if not sequences or len(sequences) != 2:
        raise CellError(f"{where}: a flop with clear and preset needs both_asserted, two set-ups that assert both "
                        "(one from a cleared, one from a preset state), so that clear_preset_var1 and 2 come from "
                        "simulation")
    if any(key in cell.ff for key in ("clear_preset_var1", "clear_preset_var2")):
        raise CellError(f"{where}: clear_preset_var1 and 2 come from simulation, not from cells.toml")
    model = cell_logic(cell)
    befores = []
    for number, steps in enumerate(sequences, 1):
        sequence = parse_sequence(steps, inputs, f"{where} both_asserted {number}", measured=False)
        if len(sequence) < 2:
            raise CellError(f"{where} both_asserted {number}: set the state first, then assert both")
        try:
            trace = model.run(sequence)
        except LogicError as error:
            raise CellError(f"{where} both_asserted {number}: {error}") from None
        levels = {**trace[-1][0], **dict(zip(model.state_names, (None, None)))}
        if model.asserted(levels) != (1, 1):
            raise CellError(f"{where} both_asserted {number}: the last step does not assert clear and preset")
        befores.append(trace[-2][1])
    if set(befores) != {(0, 1), (1, 0)}:
        raise CellError(f"{where}: the two both_asserted set-ups must start from a cleared and a preset flop, "
                        f"not from {befores}")
    cell.both_asserted = [parse_sequence(steps, inputs, where, measured=False) for steps in sequences]


CLOCK_GATE_TYPES = {"latch_posedge": "!{clock}"}


def _check_clock_gate(cell, where):
    group = cell.clock_gate
    missing = [key for key in ("type", "clock", "enable", "state") if key not in group]
    if missing:
        raise CellError(f"{where}: the clock_gate group lacks {', '.join(missing)}")
    unknown = set(group) - {"type", "clock", "enable", "state"}
    if unknown:
        raise CellError(f"{where}: the clock_gate group has unknown keys {', '.join(sorted(unknown))}")
    if group["type"] not in CLOCK_GATE_TYPES:
        raise CellError(f"{where}: clock_gate type {group['type']!r} is not built (only "
                        f"{', '.join(sorted(CLOCK_GATE_TYPES))})")
    for key in ("clock", "enable"):
        if group[key] not in cell.inputs:
            raise CellError(f"{where}: the clock gate's {key} {group[key]} is not an input")
    if len(cell.outputs) != 1:
        raise CellError(f"{where}: a clock gate has one output, not {', '.join(cell.outputs)}")
    if group["state"] in cell.ports:
        raise CellError(f"{where}: the clock gate's state {group['state']} is also a port")


def clock_gate_model(cell):
    """The latch group that the clock gate's statetable describes: open while the clock is low (latch_posedge)."""
    group = cell.clock_gate
    return {"state": [group["state"], group["state"] + "N"], "data_in": group["enable"],
            "enable": CLOCK_GATE_TYPES[group["type"]].format(clock=group["clock"])}


def cell_logic(cell):
    if cell.clock_gate:
        kind, group = "latch", clock_gate_model(cell)
    else:
        kind, group = ("latch", cell.latch) if cell.latch else ("ff", cell.ff)
    try:
        return CellLogic(cell.name, kind, group, cell.outputs, cell.inputs)
    except LogicError as error:
        raise CellError(str(error)) from None


def outputs_after(logic, sequence, where):
    """The level of every output once `sequence` has run, each of them known."""
    try:
        levels, state = logic.run(sequence)[-1]
    except LogicError as error:
        raise CellError(f"{where}: {error}") from None
    outputs = logic.output_levels(levels, state)
    unknown = [pin for pin, level in outputs.items() if level is None]
    if unknown:
        raise CellError(f"{where}: after {sequence_text(sequence)} the level of {', '.join(unknown)} is not "
                        "known, so the state is not set")
    return outputs


def _check_arc_edges(cell, logic):
    """Each measured edge must move its output from the other rail to the edge's own."""
    for arc in cell.arcs:
        for number, state in enumerate(arc.states, 1):
            for edge in state.edges:
                sequence = getattr(state, edge)
                where = f"{cell.name} arc {arc.name} state {number} {edge}"
                before = outputs_after(logic, sequence[:-1], where)[arc.pin]
                after = outputs_after(logic, sequence, where)[arc.pin]
                wanted = 1 if edge == "rise" else 0
                if (before, after) != (1 - wanted, wanted):
                    raise CellError(f"{where}: {arc.pin} goes from {before} to {after}, not a {edge}")


def _when_holds(logic, when, sequence, where):
    """The value of a when string over the inputs and outputs after `sequence`."""
    try:
        expression = Expression(when)
    except LogicError as error:
        raise CellError(f"{where}: {error}") from None
    levels = {**logic.run(sequence)[-1][0], **outputs_after(logic, sequence, where)}
    unknown = expression.names() - set(levels)
    if unknown:
        raise CellError(f"{where}: when {when!r} names {', '.join(sorted(unknown))}, neither an input nor an output")
    return expression.value(levels)


def _check_whens(cell, logic):
    """Each leakage state's when holds after its set-up, and each arc state's when before its measured edge."""
    for state in cell.leakage:
        where = f"{cell.name} leakage {state['when']}"
        if _when_holds(logic, state["when"], state["setup"], where) != 1:
            raise CellError(f"{where}: the when does not hold after {sequence_text(state['setup'])}")
    for arc in cell.arcs:
        for number, state in enumerate(arc.states, 1):
            for edge in state.edges if state.when else []:
                sequence = getattr(state, edge)[:-1]
                where = f"{cell.name} arc {arc.name} state {number} {edge}"
                if _when_holds(logic, state.when, sequence, where) != 1:
                    raise CellError(f"{where}: when {state.when!r} does not hold after {sequence_text(sequence)}")


EDGE_TYPES = {"rising_edge": 1, "falling_edge": 0}


def _check_edge_types(cell):
    """A rising_edge or falling_edge arc is measured on that edge of its related pin in every side state."""
    for arc in cell.arcs:
        if arc.timing_type not in EDGE_TYPES:
            continue
        for number, state in enumerate(arc.states, 1):
            for edge in state.edges:
                level = getattr(state, edge)[-1][arc.related][0]
                if level != EDGE_TYPES[arc.timing_type]:
                    raise CellError(f"{cell.name} arc {arc.name} state {number} {edge}: timing_type "
                                    f"{arc.timing_type}, but the measured edge takes {arc.related} to {level}")


def _check_closing_edge(cell, logic, constraint, where):
    """A latch's (or clock gate's) setup and hold refer to the edge of the related pin that closes it."""
    if not (cell.latch or cell.clock_gate) or constraint.kind == "pulse":
        return
    if constraint.related not in logic.control.names():
        return
    level = 1 if constraint.timing_type.endswith("_rising") else 0
    for (edge, rule), setup in constraint.setups.items():
        before = levels_after(setup, cell.inputs)
        after = dict(before, **{constraint.related: level})
        state = {name: None for name in logic.state_names}
        opened = logic.control.value({**before, **state}), logic.control.value({**after, **state})
        if opened != (1, 0):
            raise CellError(f"{where} {edge} ({rule}): {constraint.timing_type} takes {constraint.related} to "
                            f"{level}, which does not close the latch (enable {logic.control.text!r} goes "
                            f"{opened[0]} to {opened[1]})")


def _level_after(sequence, pin):
    level = 0
    for step in sequence:
        if pin in step:
            level = step[pin][0]
    return level


def levels_after(sequence, inputs):
    return {pin: _level_after(sequence, pin) for pin in inputs}


def last_edge_pins(sequence):
    """The inputs whose level the last step of a sequence changes; none for a sequence of one step, whose levels
    hold from time zero."""
    if len(sequence) < 2:
        return []
    before = {pin: _level_after(sequence[:-1], pin) for pin in sequence[-1]}
    return [pin for pin, (level, _) in sequence[-1].items() if level != before[pin]]


def data_inputs(cell):
    """The inputs whose value the state takes: a flop's next_state, a latch's data_in, a clock gate's enable."""
    if cell.clock_gate:
        return {cell.clock_gate["enable"]}
    group = cell.ff or cell.latch
    text = group["next_state"] if cell.ff else group["data_in"]
    try:
        return Expression(text).names() & set(cell.inputs)
    except LogicError as error:
        raise CellError(f"{cell.name}: {error}") from None


def _check_last_edges(cell):
    """Every set-up of a delay arc or a constraint trial ends with an edge of a data input, so that the state deck's
    recent read differs from the settled DC point (floating nodes keep the charge of that edge)."""
    data = data_inputs(cell)
    found = []
    for arc in cell.arcs:
        for number, state in enumerate(arc.states, 1):
            for edge in state.edges:
                found.append((f"arc {arc.name} state {number} {edge}", getattr(state, edge)[:-1]))
    for constraint in cell.constraints:
        for (edge, rule), setup in constraint.setups.items():
            found.append((f"{constraint.name} {edge} ({rule})", setup))
    for where, setup in found:
        changed = last_edge_pins(setup)
        if not changed:
            raise CellError(f"{cell.name} {where}: the set-up {sequence_text(setup)} ends with a step that changes no "
                            "input, so its recent history would equal the settled one")
        if not set(changed) & data:
            raise CellError(f"{cell.name} {where}: the set-up {sequence_text(setup)} ends with an edge of "
                            f"{', '.join(changed)}, not of a data input ({', '.join(sorted(data))})")

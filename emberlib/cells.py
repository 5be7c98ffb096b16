"""Cell descriptions from cells.toml."""

import re
from dataclasses import dataclass, field
from pathlib import Path

from . import EmberError
from .kit import read_toml, subckt_ports

STEP = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)=([01])(\*?)$")
SUPPLIES = ("VDD", "VSS")


class CellError(EmberError):
    pass


@dataclass
class ArcState:
    when: str
    rise: list
    fall: list


@dataclass
class Arc:
    pin: str
    related: str
    timing_type: str
    timing_sense: str
    states: list

    @property
    def name(self):
        return f"{self.related}-{self.pin}"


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
    arcs: list = field(default_factory=list)
    constraints: list = field(default_factory=list)
    capacitance: list = field(default_factory=list)
    leakage: list = field(default_factory=list)
    added_indices: dict = field(default_factory=dict)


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
    known = {"footprint", "description", "clocks", "outputs", "latch", "ff", "arc", "constraint",
             "capacitance", "leakage", "added_indices"}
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
                latch=entry.get("latch"), ff=entry.get("ff"), added_indices=entry.get("added_indices", {}))
    if (cell.latch is None) == (cell.ff is None):
        raise CellError(f"{where}: give exactly one of latch and ff")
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
                sequence = parse_sequence(state[edge], inputs, f"{label} {edge}", measured=True)
                last = sequence[-1]
                pin = next(p for p, (_, mark) in last.items() if mark)
                if pin != arc["related"]:
                    raise CellError(f"{label} {edge}: the measured edge is on {pin}, not {arc['related']}")
                sequences[edge] = sequence
            states.append(ArcState(state.get("when", ""), sequences["rise"], sequences["fall"]))
        if not states:
            raise CellError(f"{label}: no side state")
        whens = [state.when for state in states]
        if len(states) > 1 and (not all(whens) or len(set(whens)) != len(whens)):
            raise CellError(f"{label}: with more than one side state, each needs its own when")
        cell.arcs.append(Arc(arc["pin"], arc["related"], arc["timing_type"], arc["timing_sense"], states))
    cell.constraints = list(entry.get("constraint", []))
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
    return cell


def _level_after(sequence, pin):
    level = 0
    for step in sequence:
        if pin in step:
            level = step[pin][0]
    return level


def levels_after(sequence, inputs):
    return {pin: _level_after(sequence, pin) for pin in inputs}

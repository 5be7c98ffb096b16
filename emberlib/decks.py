"""Deck text from the templates in decks/."""

from dataclasses import dataclass
from pathlib import Path

from jinja2 import Environment, FileSystemLoader, StrictUndefined
from . import EmberError

TEMPLATES = Path(__file__).resolve().parent.parent / "decks"


class DeckError(EmberError):
    pass


def environment():
    return Environment(loader=FileSystemLoader(TEMPLATES), undefined=StrictUndefined, trim_blocks=True,
                       lstrip_blocks=True, keep_trailing_newline=True)


def corner_libraries(corner):
    """The .lib lines of a corner: library file and section for MOS, resistors and capacitors."""
    return {"mos": f"cornerMOSlv.lib {corner.mos}",
            "res": f"cornerRES.lib {corner.res}",
            "cap": f"cornerCAP.lib {corner.cap}"}


def render(template, corner, kit, title, **context):
    try:
        return environment().get_template(template).render(
            title=title, corner=corner, vdd=corner.vdd, libraries=corner_libraries(corner),
            netlist=kit.netlist.name, **context)
    except Exception as error:
        raise DeckError(f"template {template} does not render for {title}: {error}") from error


@dataclass(frozen=True)
class Port:
    """One subckt port and the net it takes in copy `number`."""
    name: str
    role: str
    shared_inputs: bool = True
    own_supply: bool = False

    def net(self, number):
        if self.role == "power":
            return f"vdd_{number}" if self.own_supply else "vdd"
        if self.role == "ground":
            return "vss"
        if self.role == "input" and self.shared_inputs:
            return self.name.lower()
        return f"{self.name.lower()}_{number}"


def ports(cell, shared_inputs=True, own_supply=False):
    roles = []
    for name in cell.ports:
        if name == "VDD":
            role = "power"
        elif name == "VSS":
            role = "ground"
        elif name in cell.outputs:
            role = "output"
        else:
            role = "input"
        roles.append(Port(name, role, shared_inputs, own_supply))
    return roles


@dataclass
class Edge:
    pin: str
    rising: bool
    start: float
    ramp: float

    @property
    def end(self):
        return self.start + self.ramp


def stimulus(sequences, inputs, vdd, fast_ramp, measured_ramp, settle, window):
    """Piecewise-linear sources for a chain of sequences.

    Every step lasts `settle`, except a step with a measured edge, which lasts its ramp plus
    `window`. The first step's levels hold from time zero, so the operating point starts there.
    Ramps are given per direction ({True: rising, False: falling}). Returns the PWL points per
    input, the measured edges and the stop time (all in ns).
    """
    if max(fast_ramp.values()) >= settle:
        raise DeckError(f"a set-up ramp of {max(fast_ramp.values())} ns does not fit a {settle} ns step")
    levels = {pin: 0 for pin in inputs}
    points = {pin: [(0.0, 0.0)] for pin in inputs}
    marks = []
    time = 0.0
    first = True
    for sequence in sequences:
        for step in sequence:
            length = settle
            for pin, (level, mark) in step.items():
                if mark:
                    if first:
                        raise DeckError(f"the measured edge of {pin} is in the first step, which holds from time zero")
                    if level == levels[pin]:
                        raise DeckError(f"the measured step leaves {pin} at {level}")
                    marks.append(Edge(pin, level == 1, time, measured_ramp[level == 1]))
                    length = measured_ramp[level == 1] + window
                if level == levels[pin]:
                    continue
                if first:
                    points[pin] = [(0.0, level * vdd)]
                else:
                    ramp = (measured_ramp if mark else fast_ramp)[level == 1]
                    points[pin] += [(time, levels[pin] * vdd), (time + ramp, level * vdd)]
                levels[pin] = level
            first = False
            time += length
    return points, marks, time


def pwl_text(points, scale="n"):
    return " ".join(f"{time:.6g}{scale} {value:.6g}" for time, value in points)


def sources(points):
    return [(pin.lower(), pwl_text(values)) for pin, values in points.items()]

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


@dataclass(frozen=True)
class Event:
    """One input ramp of a measuring deck: full swing from `start` (ns) over `ramp` (ns) to `level`."""
    pin: str
    level: int
    start: float
    ramp: float

    @property
    def end(self):
        return self.start + self.ramp

    @property
    def rising(self):
        return self.level == 1


def event_points(levels, events, vdd):
    """PWL points per input for a deck that starts from the DC point at `levels` (0 or 1 per pin).

    Each pin holds its pre-edge level from time zero, so ngspice's operating point is the settled
    state, and then follows its events in time order. A ramp that starts before the previous ramp of
    its pin has ended turns back where the two meet, which makes a clipped pulse.
    """
    points = {pin: [(0.0, level * vdd)] for pin, level in levels.items()}
    current = dict(levels)
    for event in sorted(events, key=lambda event: event.start):
        if event.pin not in points:
            raise DeckError(f"event on {event.pin}, which is not an input")
        if event.start <= 0:
            raise DeckError(f"the event on {event.pin} starts at {event.start} ns, before the operating point")
        if event.level == current[event.pin]:
            raise DeckError(f"the event on {event.pin} leaves it at {event.level}")
        pin_points = points[event.pin]
        if event.start < pin_points[-1][0]:
            pin_points[-1] = _clipped(pin_points[-2], pin_points[-1], event, vdd)
            pin_points.append((event.end, event.level * vdd))
        else:
            pin_points += [(event.start, current[event.pin] * vdd), (event.end, event.level * vdd)]
        current[event.pin] = event.level
    return points


def _clipped(start, end, event, vdd):
    """Where a ramp from `start` to `end` meets the ramp of `event`, which starts from the level of `end`."""
    (first_time, first_value), (last_time, last_value) = start, end
    slope = (last_value - first_value) / (last_time - first_time)
    back = (event.level * vdd - last_value) / event.ramp
    time = (last_value - first_value + slope * first_time - back * event.start) / (slope - back)
    return time, first_value + slope * (time - first_time)


def pwl_text(points, scale="n"):
    return " ".join(f"{time:.6g}{scale} {value:.6g}" for time, value in points)


def sources(points):
    return [(pin.lower(), pwl_text(values)) for pin, values in points.items()]

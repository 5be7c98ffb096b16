"""Own accuracy checks of what signoff compares only roughly: pin capacitance."""

from dataclasses import dataclass
from pathlib import Path

import numpy
from liberty.parser import parse_liberty

from . import EmberError
from . import decks as deckgen
from .characterise import CHARGE_WINDOW_NS, DELAY_TEMPLATE, MAX_STEP, SETTLE_NS, TAIL_NS, Context
from .runner import Deck, run

CAPACITANCE_PERCENT = 3.0
CAPACITANCE_FF = 0.1
SECOND_SLEW_INDEX = 1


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


def charge_deck(context, group, slew_index=SECOND_SLEW_INDEX, step=MAX_STEP):
    """The second capacitance deck: a slower ramp, the pin's source current logged rather than measured."""
    cell, corner = context.cell, context.corner
    template = context.header.templates[DELAY_TEMPLATE]
    ramps = context.ramps(template.indices[0][slew_index])
    pin = group["pin"].lower()
    copies, windows, stops = [], [], []
    for number, state in enumerate(group["states"], 1):
        sequence = state["setup"] + [{group["pin"]: (1, True)}, {group["pin"]: (0, True)}]
        points, marks, stop = deckgen.stimulus([sequence], cell.inputs, corner.vdd, context.fast_ramps(), ramps,
                                               SETTLE_NS, CHARGE_WINDOW_NS)
        stops.append(stop)
        copies.append({"number": number, "stimulus": deckgen.sources(points)})
        windows.append([(mark.rising, mark.start * 1e-9, (mark.end + CHARGE_WINDOW_NS) * 1e-9) for mark in marks])
    load = template.indices[1][0] * context.cap_unit / 1e-12
    branches = [f"v{pin}_{number}#branch" for number in range(1, len(copies) + 1)]
    text = deckgen.render("charge.sp", corner, context.kit, f"charge {cell.name} pin {group['pin']} at {corner.name}",
                          copies=copies, ports=deckgen.ports(cell, shared_inputs=False), cell=cell.name,
                          outputs=[name.lower() for name in cell.outputs], load=f"{load:.6g}", vectors=branches,
                          step=step, stop=f"{max(stops) + TAIL_NS:.6g}n")
    vectors = tuple(f"i(v{pin}_{number})" for number in range(1, len(copies) + 1))
    return Deck(f"{corner.name}/{cell.name}/charge-{group['pin']}", text, vectors=vectors), windows


def second_capacitance(context, group, result, windows):
    """Largest rise and fall capacitance over the states, in fF, from the logged currents."""
    vectors = result["vectors"]
    values = {True: [], False: []}
    for number, copy_windows in enumerate(windows, 1):
        current = vectors[f"i(v{group['pin'].lower()}_{number})"]
        for rising, start, stop in copy_windows:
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


def written_capacitance(path, cell, unit_ff):
    """rise_capacitance, fall_capacitance and capacitance of every input pin, in fF, from a Liberty file."""
    path = Path(path)
    if not path.exists():
        raise CheckError(f"{path} does not exist")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise CheckError(f"{path} does not parse as Liberty: {error}") from None
    group = library.get_group("cell", cell)
    if group is None:
        raise CheckError(f"{path} holds no cell {cell}")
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
    jobs = [charge_deck(context, group) for group in context.cell.capacitance]
    results = run([deck for deck, _ in jobs], workers=workers, kit=context.kit)
    second = {}
    for group, (_, windows), result in zip(context.cell.capacitance, jobs, results):
        second[group["pin"]] = second_capacitance(context, group, result, windows)
    written = written_capacitance(Path(liberty_folder) / corner_name / f"{cell_name}.lib", cell_name,
                                  context.cap_unit / 1e-15)
    return compare_capacitance(cell_name, corner_name, written, second)


def worst_row(rows):
    """The row nearest its bound, as a share of the bound; the first one wins a tie."""
    if not rows:
        raise CheckError("no capacitance row to judge")
    worst = rows[0]
    for row in rows[1:]:
        if abs(row.error_ff) / row.bound_ff > abs(worst.error_ff) / worst.bound_ff:
            worst = row
    return worst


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

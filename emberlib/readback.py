"""Tables read back from a written Liberty file."""

import re
from pathlib import Path

from liberty.parser import parse_liberty

from . import EmberError


class ReadbackError(EmberError):
    pass


class MissingTable(ReadbackError):
    """The file reads, but holds no such pin or table (a group left out of the build, for example)."""


TIME_UNIT = re.compile(r"^(\d+(?:\.\d*)?)(ps|ns|us)$")
TIME_SCALE_PS = {"ps": 1.0, "ns": 1e3, "us": 1e6}


def read_file(path):
    """The library group of a Liberty file."""
    path = Path(path)
    if not path.exists():
        raise ReadbackError(f"{path} does not exist")
    try:
        return parse_liberty(path.read_text())
    except Exception as error:
        raise ReadbackError(f"{path} does not parse as Liberty: {error}") from None


def cell_group(library, path, cell):
    groups = library.get_groups("cell", cell)
    if len(groups) != 1:
        raise ReadbackError(f"{path} holds no cell {cell}" if not groups else f"{path} holds {cell} more than once")
    return groups[0]


def read_library(path, cell):
    return cell_group(read_file(path), path, cell)


def time_unit_ps(library, path):
    """The library's time_unit in picoseconds."""
    match = TIME_UNIT.match(_plain(library["time_unit"]).strip()) if library["time_unit"] is not None else None
    if not match:
        raise ReadbackError(f"{path}: time_unit {library['time_unit']!r} is not a number of ps, ns or us")
    return float(match.group(1)) * TIME_SCALE_PS[match.group(2)]


def number_attribute(library, path, name):
    try:
        return float(_plain(library[name]))
    except (TypeError, ValueError):
        raise ReadbackError(f"{path}: {name} is {library[name]!r}, not a number") from None


def _plain(value):
    return str(value).strip('"')


def _table(table, path, what):
    """index_1, index_2 (None for a one-axis table) and the values, a row per index_1 point."""
    try:
        index_1 = [float(value) for value in table.get_array("index_1")[0]]
        index_2 = [float(value) for value in table.get_array("index_2")[0]] if table["index_2"] is not None else None
        values = table.get_array("values").tolist()
    except Exception as error:
        raise ReadbackError(f"{path}: {what} does not read: {error}") from None
    rows = [[value] for value in values[0]] if index_2 is None else values
    if len(rows) != len(index_1) or any(len(row) != (len(index_2) if index_2 else 1) for row in rows):
        raise ReadbackError(f"{path}: {what} has {len(rows)} rows, which do not fit its index")
    return index_1, index_2, rows


def constraint_table(cell_group, path, pin, related, timing_type, edge):
    """index_1, index_2 and values of one constraint table as written (one column for a pulse width)."""
    pins = cell_group.get_groups("pin", pin)
    if len(pins) != 1:
        raise MissingTable(f"{path}: no pin {pin}")
    for timing in pins[0].get_groups("timing"):
        if (_plain(timing["timing_type"]), _plain(timing["related_pin"])) != (timing_type, related):
            continue
        tables = timing.get_groups(f"{edge}_constraint")
        if len(tables) != 1:
            break
        return _table(tables[0], path, f"{pin} {timing_type} {edge}_constraint")
    raise MissingTable(f"{path}: no {edge}_constraint of {timing_type} from {related} on pin {pin}")


def delay_table(cell_group, path, pin, related, timing_type, name, when=None):
    """index_1 (input slew), index_2 (load) and values of one delay or transition table, from the timing group
    without a when, or with the given one."""
    pins = cell_group.get_groups("pin", pin)
    if len(pins) != 1:
        raise MissingTable(f"{path}: no pin {pin}")
    for timing in pins[0].get_groups("timing"):
        kind = _plain(timing["timing_type"]) if timing["timing_type"] is not None else "combinational"
        if (kind, _plain(timing["related_pin"])) != (timing_type, related):
            continue
        written = _plain(timing["when"]) if timing["when"] is not None else None
        if written != when:
            continue
        tables = timing.get_groups(name)
        if len(tables) != 1:
            break
        return _table(tables[0], path, f"{related} to {pin} {name}" + (f" when {when}" if when else ""))
    raise MissingTable(f"{path}: no {name} of {timing_type} from {related} to {pin}"
                        + (f" when {when}" if when else " without a when"))

"""Units, thresholds and grids read from the shipped Liberty."""

from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from liberty.parser import parse_liberty
from . import EmberError

UNITS = ["time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit",
         "capacitive_load_unit"]
THRESHOLDS = [f"{kind}_{edge}" for kind in ("input_threshold_pct", "output_threshold_pct",
                                            "slew_lower_threshold_pct", "slew_upper_threshold_pct")
              for edge in ("rise", "fall")]
SCALARS = ["slew_derate_from_library", "default_max_transition"]
TEMPLATE_GROUPS = ["lu_table_template", "power_lut_template"]


class HeaderError(EmberError):
    pass


@dataclass
class Template:
    kind: str
    name: str
    variables: list
    indices: list


@dataclass
class Header:
    source: str
    attributes: dict = field(default_factory=dict)
    templates: dict = field(default_factory=dict)
    nom_process: float = 1.0

    def threshold(self, name):
        return float(self.attributes[name])

    @property
    def derate(self):
        return float(self.attributes["slew_derate_from_library"])

    @property
    def time_unit_s(self):
        return _scaled(self.attributes["time_unit"], "s")

    @property
    def capacitance_unit_f(self):
        value, unit = self.attributes["capacitive_load_unit"]
        return float(value) * _scaled("1" + unit, "f")

    @property
    def leakage_unit_w(self):
        return _scaled(self.attributes["leakage_power_unit"], "W")


_PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


def _scaled(text, base):
    text = str(text).strip('"').strip()
    number = ""
    while text and (text[0].isdigit() or text[0] == "."):
        number, text = number + text[0], text[1:]
    unit = text.lower()
    if not number or not unit.endswith(base.lower()) or unit[:-len(base)] not in _PREFIX:
        raise HeaderError(f"unit {text!r} is not a multiple of {base}")
    return float(number) * _PREFIX[unit[:-len(base)]]


def _plain(value):
    if isinstance(value, list):
        return [_plain(item) for item in value]
    text = str(value).strip()
    if text.startswith('"') and text.endswith('"'):
        text = text[1:-1]
    return text


@lru_cache(maxsize=None)
def _parse(path):
    path = Path(path)
    if not path.exists():
        raise HeaderError(f"shipped Liberty {path} does not exist")
    try:
        return parse_liberty(path.read_text())
    except Exception as error:
        raise HeaderError(f"{path} does not parse as Liberty: {error}") from error


def read_header(path):
    """The header of one Liberty file, with every attribute the chain needs present."""
    library = _parse(str(path))
    header = Header(source=str(path))
    for name in UNITS + THRESHOLDS + SCALARS:
        value = library[name]
        if value is None:
            raise HeaderError(f"{path} has no {name}")
        header.attributes[name] = _plain(value)
    for name in THRESHOLDS + SCALARS:
        try:
            float(header.attributes[name])
        except ValueError:
            raise HeaderError(f"{path}: {name} is not a number ({header.attributes[name]!r})") from None
    process = library["nom_process"]
    header.nom_process = float(_plain(process)) if process is not None else 1.0
    for kind in TEMPLATE_GROUPS:
        for group in library.get_groups(kind):
            if len(group.args) != 1:
                raise HeaderError(f"{path}: {kind} without a single name")
            name = _plain(group.args[0])
            variables, indices = [], []
            for number in (1, 2, 3):
                variable = group[f"variable_{number}"]
                if variable is None:
                    break
                try:
                    index = [float(value) for value in group.get_array(f"index_{number}")[0]]
                except Exception as error:
                    raise HeaderError(f"{path}: {kind} ({name}) index_{number} does not read: {error}") from None
                if not index or any(b <= a for a, b in zip(index, index[1:])):
                    raise HeaderError(f"{path}: {kind} ({name}) index_{number} is not rising: {index}")
                variables.append(_plain(variable))
                indices.append(index)
            if not variables:
                raise HeaderError(f"{path}: {kind} ({name}) has no variable_1")
            header.templates[name] = Template(kind, name, variables, indices)
    if not header.templates:
        raise HeaderError(f"{path} has no lu_table_template")
    return header


def _comparable(header):
    return {**header.attributes,
            **{f"template {name}": (t.kind, t.variables, t.indices) for name, t in header.templates.items()}}


def matched_header(kit, source):
    """The header of the shipped corner `source`, checked equal across every shipped corner."""
    shipped = kit.shipped_corners()
    if source not in shipped:
        raise HeaderError(f"header source {source} is not a shipped corner (shipped: {', '.join(shipped)})")
    header = read_header(kit.liberty(source))
    reference = _comparable(header)
    for corner in shipped:
        if corner == source:
            continue
        other = _comparable(read_header(kit.liberty(corner)))
        for name in sorted(set(reference) | set(other)):
            if reference.get(name) != other.get(name):
                raise HeaderError(f"{name} differs between shipped corners: {reference.get(name)!r} in "
                                  f"{source}, {other.get(name)!r} in {corner}")
    return header


def cell_index(kit, corner, cell, pin, related, timing_type, tables=("cell_rise", "cell_fall")):
    """Index vectors of the shipped cell's table for one arc, values never read.

    Returns the template name and its indices, taken from the cell's own table where the
    cell overrides the template. `tables` names the groups to look in, in order of preference.
    """
    library = _parse(str(kit.liberty(corner)))
    group = library.get_group("cell", cell)
    if group is None:
        raise HeaderError(f"{cell} is not in the shipped {corner} Liberty")
    pin_group = group.get_group("pin", pin)
    if pin_group is None:
        raise HeaderError(f"{cell} has no pin {pin} in the shipped {corner} Liberty")
    for timing in pin_group.get_groups("timing"):
        if _plain(timing["related_pin"]) != related or _plain(timing["timing_type"] or "combinational") != timing_type:
            continue
        for table in sorted(timing.groups, key=lambda group: tables.index(group.group_name)
                            if group.group_name in tables else len(tables)):
            if table.group_name in tables:
                template = _plain(table.args[0])
                indices = []
                for number in (1, 2):
                    values = table.get_array(f"index_{number}") if table[f"index_{number}"] is not None else None
                    indices.append([float(v) for v in values[0]] if values is not None else None)
                return template, indices
    raise HeaderError(f"{cell}: no {timing_type} arc from {related} to {pin} in the shipped {corner} Liberty")

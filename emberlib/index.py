"""The refined index of every table of a cell at a corner, committed beside its Liberty."""

import tomllib
from pathlib import Path

from . import EmberError

GROUPS = ("arc", "constraint")


class RefinedIndexError(EmberError):
    pass


def index_path(folder, corner, cell):
    return Path(folder) / corner / f"{cell}.index.toml"


def _number(value):
    return str(value) if isinstance(value, int) and not isinstance(value, bool) else repr(float(value))


def _vector(values):
    return "[" + ", ".join(_number(value) for value in values) + "]"


def _text(value):
    return '"' + str(value).replace("\\", "\\\\").replace('"', '\\"') + '"'


def write_index(path, cell, corner, checks, groups, command, method=None):
    """One TOML file: the refinement method, and a table per timing group with its index, the points added to the
    kit's and the record of its refinement."""
    lines = [f"# Generated file: written by emberlib ({command}). Do not edit; refine again instead.",
             f"# The refined index of every table of {cell} at {corner}. Each keeps the kit's index points and adds",
             "# those its check points needed; every later build simulates exactly these points.",
             f"cell = {_text(cell)}", f"corner = {_text(corner)}", f"checks = {_text(checks)}", ""]
    if method:
        lines.append("[method]")
        for key, value in method.items():
            lines.append(f"{key} = {_text(value) if isinstance(value, str) else str(value).lower() if isinstance(value, bool) else _number(value)}")
        lines.append("")
    for kind in GROUPS:
        for name, group in sorted(groups.get(kind, {}).items()):
            lines.append(f"[{kind}.{_text(name)}]")
            lines.append(f"status = {_text(group['status'])}")
            lines.append(f"index_1 = {_vector(group['index_1'])}")
            if group.get("index_2") is not None:
                lines.append(f"index_2 = {_vector(group['index_2'])}")
            lines.append(f"added_1 = {_vector(group['added_1'])}")
            if group.get("index_2") is not None:
                lines.append(f"added_2 = {_vector(group['added_2'])}")
            if group.get("start"):
                lines.append(f"start = {_text(group['start'])}")
            lines.append(f"rounds = {int(group['rounds'])}")
            lines.append(f"check_points = {int(group['check_points'])}")
            lines.append(f"placed = {int(group.get('placed', 0))}")
            lines.append(f"decks = {int(group['decks'])}")
            left = group.get("largest_left")
            if left:
                at = ", ".join("none" if value is None else _number(value) for value in left["at"] if value is not None)
                lines.append(f"largest_left = {{ table = {_text(left['table'])}, at = [{at}], "
                             f"error_ps = {_number(left['error_ps'])}, share = {_number(left['share'])} }}")
            if group.get("reason"):
                lines.append(f"reason = {_text(group['reason'])}")
            lines.append("")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


def _rising(values, what):
    if not isinstance(values, list) or not values or not all(isinstance(value, (int, float)) for value in values):
        raise RefinedIndexError(f"{what} is not a list of numbers")
    if any(high <= low for low, high in zip(values, values[1:])):
        raise RefinedIndexError(f"{what} does not rise: {values}")
    return [float(value) for value in values]


def read_index(path, cell, corner):
    """The refined index of a cell and corner: {"arc": {name: group}, "constraint": {name: group}}."""
    path = Path(path)
    if not path.exists():
        raise RefinedIndexError(f"refined index {path} does not exist; the release build (make liberty) writes it")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise RefinedIndexError(f"refined index {path} does not read as TOML: {error}") from None
    if data.get("cell") != cell or data.get("corner") != corner:
        raise RefinedIndexError(f"refined index {path} is for {data.get('cell')} at {data.get('corner')}, not {cell} at "
                          f"{corner}")
    found = {}
    for kind in GROUPS:
        found[kind] = {}
        for name, group in data.get(kind, {}).items():
            what = f"{path}: {kind} {name}"
            if not isinstance(group, dict) or group.get("status") not in ("refined", "left out"):
                raise RefinedIndexError(f"{what} has no status of refined or left out")
            entry = dict(group)
            entry["index_1"] = _rising(group.get("index_1"), f"{what} index_1")
            entry["index_2"] = _rising(group["index_2"], f"{what} index_2") if "index_2" in group else None
            found[kind][name] = entry
    found["checks"] = data.get("checks")
    found["method"] = data.get("method")
    unknown = set(data) - {"cell", "corner", "checks", "method", *GROUPS}
    if unknown:
        raise RefinedIndexError(f"refined index {path} has unknown keys {', '.join(sorted(unknown))}")
    return found


def group_index(found, kind, name, kit_1, kit_2, path):
    """The index of one group, checked to hold every kit index point."""
    group = found[kind].get(name)
    if group is None:
        raise RefinedIndexError(f"refined index {path} has no {kind} {name}")
    for axis, (kit, refined) in enumerate(((kit_1, group["index_1"]), (kit_2, group["index_2"])), 1):
        if (kit is None) != (refined is None):
            raise RefinedIndexError(f"{path}: {kind} {name} index_{axis} is {'missing' if refined is None else 'extra'}")
        if kit is not None and not set(kit) <= set(refined):
            raise RefinedIndexError(f"{path}: {kind} {name} index_{axis} lacks the kit's points "
                              f"{sorted(set(kit) - set(refined))}")
    return group


def check_method(found, method, path):
    """The refinement method an index file records must be the one the code has now, or the index is stale."""
    if found.get("method") != method:
        raise RefinedIndexError(f"refined index {path} was made by another refinement method ({found.get('method')}, "
                                f"now {method}); run the release build (make liberty) again")


def unlisted(index_files, pending_text):
    """Every timing group left out of a committed index that no pending row names with its cell, corner, group and
    error."""
    missing = []
    for path in index_files:
        text = Path(path).read_text()
        try:
            data = tomllib.loads(text)
        except tomllib.TOMLDecodeError as error:
            raise RefinedIndexError(f"refined index {path} does not read as TOML: {error}") from None
        for kind in GROUPS:
            for name, group in data.get(kind, {}).items():
                if group.get("status") != "left out":
                    continue
                figure = group.get("reason", "").split(" by ")[-1].split(" ps")[0]
                wanted = [data.get("cell"), data.get("corner"), name, figure]
                if not any(all(part and part in line for part in wanted) for line in pending_text.splitlines()):
                    missing.append(f"{data.get('cell')} {data.get('corner')} {kind} {name}")
    return missing

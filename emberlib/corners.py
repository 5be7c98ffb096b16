"""Operating points from corners.toml."""

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import EmberError
from .kit import library_sections

NAME = re.compile(r"^(slow|typ|fast)_(\d+)p(\d+)V_(m?\d+)C$")
PROCESS = {"slow": "ss", "typ": "tt", "fast": "ff"}


class CornerError(EmberError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    mos: str
    res: str
    cap: str
    vdd: float
    temp: float
    header: str
    role: str

    @property
    def shipped(self):
        return self.role.startswith("shipped")

    @property
    def extrapolated(self):
        return "extrapolated" in self.role


def load_corners(path="corners.toml", kit=None):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CornerError(f"{path} does not exist") from None
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path} does not parse: {error}") from None
    corners = {}
    fields = set(Corner.__dataclass_fields__)
    for entry in table.get("corner", []):
        if set(entry) != fields:
            raise CornerError(f"{path}: corner {entry.get('name', '?')} needs exactly the keys "
                              f"{', '.join(sorted(fields))}")
        corner = Corner(**entry)
        _check(corner, path)
        if corner.name in corners:
            raise CornerError(f"{path}: corner {corner.name} appears twice")
        corners[corner.name] = corner
    if not corners:
        raise CornerError(f"{path} holds no [[corner]]")
    if kit is not None:
        check_against_kit(corners, kit)
    return corners


def _check(corner, path):
    match = NAME.match(corner.name)
    if not match:
        raise CornerError(f"{path}: corner name {corner.name} does not follow the kit's pattern (slow_1p08V_150C)")
    process, whole, fraction, temp = match.groups()
    if PROCESS[process] != corner.process or corner.mos != f"mos_{corner.process}":
        raise CornerError(f"{path}: {corner.name} has process {corner.process} and section {corner.mos}")
    if abs(float(f"{whole}.{fraction}") - corner.vdd) > 1e-9:
        raise CornerError(f"{path}: {corner.name} has vdd {corner.vdd}")
    if float(temp.replace("m", "-")) != corner.temp:
        raise CornerError(f"{path}: {corner.name} has temp {corner.temp}")


def check_against_kit(corners, kit):
    sections = {kind: library_sections(kit.corner_library(kind)) for kind in ("MOSlv", "RES", "CAP")}
    shipped = kit.shipped_corners()
    for corner in corners.values():
        for kind, section in (("MOSlv", corner.mos), ("RES", corner.res), ("CAP", corner.cap)):
            if section not in sections[kind]:
                raise CornerError(f"{corner.name}: section {section} is not in corner{kind}.lib")
        if corner.header not in shipped:
            raise CornerError(f"{corner.name}: header source {corner.header} is not a shipped corner")
        if corner.shipped != (corner.name in shipped) or (corner.shipped and corner.header != corner.name):
            raise CornerError(f"{corner.name}: role {corner.role!r} disagrees with the kit's shipped corners")

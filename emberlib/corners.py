"""Operating points from corners.toml."""

import re
from dataclasses import dataclass
from pathlib import Path

from . import EmberError
from .kit import library_sections, read_toml

# SG13G2 Process Specification, section 1.2: temperature coefficients extracted for -40 C < T < 125 C
MODEL_TEMPERATURES = (-40.0, 125.0)
SECTIONS = {"ss": "wcs", "tt": "typ", "ff": "bcs"}
NAME = re.compile(r"^(slow|typ|fast)_(\d+)p(\d+)V_(m?\d+)C$")
PROCESS = {"slow": "ss", "typ": "tt", "fast": "ff"}

# the order corners are built in: a corner's constraint searches start from one built before it at its process and
# supply, and never from another supply, where the values lie hundreds of picoseconds away
BUILD_ORDER = ("slow_1p08V_125C", "slow_1p08V_150C", "slow_1p08V_m40C", "typ_1p20V_25C", "typ_1p20V_150C",
               "typ_1p50V_25C", "typ_1p50V_150C", "fast_1p32V_m40C", "fast_1p32V_150C", "fast_1p65V_m40C",
               "fast_1p65V_150C", "slow_1p35V_125C", "slow_1p35V_150C")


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
        low, high = MODEL_TEMPERATURES
        return not low <= self.temp <= high


def load_corners(path="corners.toml", kit=None):
    path = Path(path)
    table = read_toml(path, CornerError)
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
    unordered = sorted(set(corners) - set(BUILD_ORDER))
    if unordered:
        raise CornerError(f"{path}: {', '.join(unordered)} has no place in the build order of the corners")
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
    if corner.res != f"res_{SECTIONS[corner.process]}" or corner.cap != f"cap_{SECTIONS[corner.process]}":
        raise CornerError(f"{path}: {corner.name} takes {corner.res} and {corner.cap}, not the "
                          f"{SECTIONS[corner.process]} sections of its process")
    if ("extrapolated" in corner.role) != corner.extrapolated:
        raise CornerError(f"{path}: {corner.name} at {corner.temp:g} C has role {corner.role!r}, but the models cover "
                          f"{MODEL_TEMPERATURES[0]:g} C to {MODEL_TEMPERATURES[1]:g} C")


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


def start_corner(corner, corners, built):
    """The corner whose committed values start the constraint searches of `corner` when it is built for the first
    time: of the corners in `built` that come before it in BUILD_ORDER at the same process and supply, the nearest
    in temperature (the earlier in the order on a tie), or None."""
    if corner.name not in BUILD_ORDER:
        raise CornerError(f"{corner.name} has no place in the build order of the corners")
    earlier = [corners[name] for name in BUILD_ORDER[:BUILD_ORDER.index(corner.name)]
               if name in corners and name in built]
    same = [other for other in earlier if other.process == corner.process and abs(other.vdd - corner.vdd) < 1e-9]
    if not same:
        return None
    return min(same, key=lambda other: (abs(other.temp - corner.temp), BUILD_ORDER.index(other.name)))

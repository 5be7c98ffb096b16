import copy
import dataclasses
import shutil
from functools import lru_cache
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from emberlib import characterise, runner
from emberlib.cells import load_cells
from emberlib.header import matched_header
from emberlib.kit import Kit, find_kit

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
CELL = "sg13g2_dlhq_1"
HEADER_SOURCE = "slow_1p08V_125C"
WORKERS = 2


@pytest.fixture(scope="session")
def kit():
    return find_kit()


@pytest.fixture(scope="session")
def header(kit):
    return matched_header(kit, HEADER_SOURCE)


@pytest.fixture(scope="session")
def context_150(kit):
    return characterise.Context(CELL, "slow_1p08V_150C", kit=kit, root=ROOT)


@lru_cache(maxsize=None)
def parsed(path):
    path = Path(path)
    assert path.exists(), f"{path} does not exist"
    return parse_liberty(path.read_text())


def shipped_library(kit, corner):
    return parsed(str(kit.liberty(corner)))


def copy_kit(kit, folder, parts):
    """A kit under `folder`/ihp-sg13g2 that holds copies of the named parts of the real one."""
    root = Path(folder) / kit.name
    for part in parts:
        shutil.copytree(kit.root / part, root / part, symlinks=True)
    return Kit(kit.name, root)


def with_corner(context, **changes):
    other = copy.copy(context)
    other.corner = dataclasses.replace(context.corner, **changes)
    return other


def committed_constraint_ns(context, name, edge, position):
    """One entry of a constraint table as committed under liberty/, in ns."""
    from emberlib.owncheck import read_library, written_constraint
    path = ROOT / "liberty" / context.corner.name / f"{context.cell.name}.lib"
    constraint = next(item for item in context.cell.constraints if item.name == name)
    value = written_constraint(read_library(path, context.cell.name), path, constraint, edge)[position[0]][position[1]]
    return value * context.time_unit / 1e-9


def deck_head(context, title):
    """Title, corner sections, cell netlist, temperature and supply of a deck that a test writes itself."""
    corner = context.corner
    return "\n".join([f"* {title}", f".lib cornerMOSlv.lib {corner.mos}", f".lib cornerRES.lib {corner.res}",
                      f".lib cornerCAP.lib {corner.cap}", ".include sg13g2_stdcell.spice", f".temp {corner.temp}",
                      f"vdd vdd 0 {corner.vdd}"]) + "\n"


def spice_deck(name, body, measures=(), may_fail=()):
    """A small deck around `body` with the control block every deck carries."""
    lines = [f"* emberlib test {name}", *body, ".control", "set num_threads=1", ".endc", *measures, ".end", ""]
    return runner.Deck(name, "\n".join(lines), may_fail=tuple(may_fail))


class AnyState(dict):
    """A state deck result that holds every node measure asked for, at 0 V unless set."""

    def __contains__(self, name):
        return True

    def __missing__(self, name):
        return 0.0


class AnyStates(dict):
    """State deck results of every set-up, for decks that are rendered but never run."""

    def __contains__(self, key):
        return True

    def __missing__(self, key):
        return AnyState()


def run_decks(decks, kit, folder, stats=None, runs="runs"):
    folder = Path(folder)
    return runner.run(decks, workers=WORKERS, cache=folder / "cache", runs=folder / runs, kit=kit, stats=stats,
                      progress=False)


def changed_cells(kit, tmp_path, old, new, name):
    """cells.toml with its first `old` replaced by `new`, read for the one cell `name`."""
    text = (ROOT / "cells.toml").read_text()
    assert old in text, old
    path = tmp_path / "cells.toml"
    path.write_text(text.replace(old, new, 1))
    return load_cells(kit, path, [name])


"""Refinement from a committed refined index rather than the kit's."""

import math

import pytest

from emberlib import characterise, refine
from emberlib.characterise import CharacteriseError
from emberlib.index import RefinedIndexError, index_path
from emberlib.refine import CONSTRAINT_PRODUCTION, Refinement, RefineError, constraint_limit, midpoint
from conftest import ROOT
from test_refine import run

CELL = "sg13g2_dlhq_1"
CORNER = "slow_1p08V_125C"
KIT_1, KIT_2 = [0.01, 1.0], [0.01, 1.0]


def rooted(x, y):
    return 0.1 + 0.05 * math.sqrt(x) + 0.003 * math.sqrt(y) + 0.002 * math.sqrt(x * y)


def plane(x, y):
    return 0.2 + 0.01 * x + 0.003 * y + 0.0001 * x * y


# the start

def test_start_index_is_the_grid_and_every_interval_is_open():
    item = Refinement("constraint", [1.0, 4.0], [16.0, 36.0], CONSTRAINT_PRODUCTION, constraint_limit,
                      start=([1.0, 2.25, 4.0], [16.0, 25.0, 36.0]))
    assert item.index == [[1.0, 2.25, 4.0], [16.0, 25.0, 36.0]]
    assert item.open == [{(1.0, 2.25), (2.25, 4.0)}, {(16.0, 25.0), (25.0, 36.0)}]
    assert item.kit_points() == [(1.0, 16.0), (1.0, 36.0), (4.0, 16.0), (4.0, 36.0)]
    assert item.added(0) == [2.25] and item.added(1) == [25.0]


@pytest.mark.parametrize("kit_2, start", [
    ([16.0, 36.0], ([1.0, 2.25], [16.0, 36.0])),
    ([16.0, 36.0], ([1.0, 4.0], [16.0, 25.0])),
    (None, ([1.0, 4.0], [16.0, 36.0])),
    ([16.0, 36.0], ([1.0, 4.0], None)),
])
def test_start_index_that_does_not_fit_the_kit_fails(kit_2, start):
    with pytest.raises(RefineError, match="does not hold the kit's points"):
        Refinement("constraint", [1.0, 4.0], kit_2, CONSTRAINT_PRODUCTION, constraint_limit, start=start)


# refining on from the start

def test_only_the_interval_that_misses_gains_a_point():
    # sqrt(x) misses the interpolation on (0.09, 1.0) by about 5 ps and on (0.01, 0.09) by about 1.3 ps
    item = Refinement("constraint", KIT_1, KIT_2, CONSTRAINT_PRODUCTION, constraint_limit,
                      start=([0.01, 0.09, 1.0], KIT_2))
    asked = run(item, function=rooted)
    assert {(midpoint(0.01, 0.09), 0.01), (midpoint(0.09, 1.0), 1.0)} <= set(asked)
    assert item.added(0) == [0.09, 0.4225] and item.added(1) == []
    assert item.rounds == 1 and item.status == "done"


def test_start_index_that_holds_everywhere_is_kept():
    start = ([0.01, 0.09, 0.4225, 1.0], KIT_2)
    item = Refinement("constraint", KIT_1, KIT_2, CONSTRAINT_PRODUCTION, constraint_limit, start=start)
    run(item, function=rooted)
    assert item.index == [list(axis) for axis in start]
    assert item.rounds == 0 and item.status == "done"


@pytest.mark.parametrize("offset, added", [(0.0025 * 1.004, [2.25, 3.0625]), (0.0025 * 0.996, [2.25])])
def test_check_point_just_past_half_the_bound_splits_an_interval_of_the_start(offset, added):
    item = Refinement("constraint", [1.0, 4.0], [16.0, 36.0], CONSTRAINT_PRODUCTION, constraint_limit,
                      start=([1.0, 2.25, 4.0], [16.0, 36.0]))
    run(item, {(3.0625, 16.0): offset}, function=plane)
    assert item.added(0) == added and item.added(1) == []
    assert item.status == "done"


# the characteriser's choice of start

class Stopped(Exception):
    pass


def test_missing_index_file_refines_from_the_kit(kit, tmp_path, monkeypatch, capsys):
    starts = []

    def refine_cell(*arguments, start=None, **options):
        starts.append(start)
        raise Stopped

    monkeypatch.setattr(characterise, "run_states", lambda *arguments, **options: {})
    monkeypatch.setattr(characterise, "refine_cell", refine_cell)
    with pytest.raises(Stopped):
        characterise.characterise(CELL, CORNER, kit=kit, root=ROOT, tables=tmp_path / "tables", checks="production",
                                  index=tmp_path, starts=tmp_path, from_index=True)
    location = index_path(tmp_path, CORNER, CELL)
    assert f"{location} does not exist, so {CELL} at {CORNER} is refined from the kit's index" in \
        capsys.readouterr().err
    assert starts == [None]


def test_from_index_needs_a_check_set(kit, tmp_path):
    with pytest.raises(CharacteriseError, match="needs --refine"):
        characterise.characterise(CELL, CORNER, kit=kit, root=ROOT, tables=tmp_path / "tables", index=tmp_path,
                                  from_index=True)


def test_garbled_index_file_fails_by_name(kit, tmp_path, monkeypatch):
    location = index_path(tmp_path, CORNER, CELL)
    location.parent.mkdir(parents=True)
    location.write_text(f'cell = "{CELL}"\ncorner = "{CORNER}"\n[arc."GATE-Q"\n')
    monkeypatch.setattr(characterise, "run_states", lambda *arguments, **options: pytest.fail("simulated"))
    with pytest.raises(RefinedIndexError, match="does not read as TOML") as raised:
        characterise.characterise(CELL, CORNER, kit=kit, root=ROOT, tables=tmp_path / "tables", checks="production",
                                  index=tmp_path, starts=tmp_path, from_index=True)
    assert str(location) in str(raised.value)


# the committed starts of a rebuild

@pytest.fixture(scope="module")
def dlhq(kit):
    return characterise.Context(CELL, CORNER, kit=kit, root=ROOT)


@pytest.mark.parametrize("text, said", [
    (None, "does not exist"),
    ("library (x) { cell (sg13g2_dlhq_1) { pin (D) { direction : input; }\n", "does not parse as Liberty"),
    ("library (x) {\n  cell (sg13g2_dfrbp_2) {\n  }\n}\n", "holds no cell sg13g2_dlhq_1"),
])
def test_missing_or_garbled_committed_file_takes_the_ordinary_start(dlhq, tmp_path, capsys, text, said):
    path = tmp_path / CORNER / f"{CELL}.lib"
    if text is not None:
        path.parent.mkdir()
        path.write_text(text)
    assert characterise.committed_starts(dlhq, tmp_path) == {}
    line = capsys.readouterr().err
    assert said in line and str(path) in line
    assert f"so every constraint entry of {CELL} at {CORNER} starts from its ordinary start" in line


def test_committed_file_gives_its_lattice_values_as_starts(dlhq):
    starts = characterise.committed_starts(dlhq, ROOT / "liberty")
    setup = {point: value for (name, edge, point), value in starts.items()
             if (name, edge) == ("D-setup_falling", "rise")}
    # the written smallest-slew entry, in ns (the own check's report gives 153.00 ps there)
    assert setup[(0.0186, 0.0186)] == pytest.approx(0.153)

import json
import math
from pathlib import Path

import pytest

from emberlib import refine
from emberlib.index import RefinedIndexError, group_index, read_index, write_index
from emberlib.refine import (CONSTRAINT_PRODUCTION, DELAY_PRODUCTION, DENSE, Refinement, RefineError,
                             constraint_limit, delay_limit, interpolate, midpoint)


# a table whose nine values all differ
INDEX_1 = [1.0, 2.0, 4.0]
INDEX_2 = [10.0, 20.0, 40.0]
VALUES = [[1.0, 2.0, 4.0], [3.0, 7.0, 11.0], [5.0, 13.0, 29.0]]


# interpolation as OpenSTA reads a table

def test_bilinear_off_the_grid_in_both_axes():
    # last interval of both axes, a quarter and three quarters in: 0.1875 * 7 + 0.0625 * 13 + 0.5625 * 11
    # + 0.1875 * 29
    assert interpolate(INDEX_1, INDEX_2, VALUES, 2.5, 35.0) == pytest.approx(13.75)
    assert interpolate(INDEX_1, INDEX_2, VALUES, 3.0, 30.0) == pytest.approx((7 + 13 + 11 + 29) / 4)
    assert interpolate(INDEX_1, INDEX_2, VALUES, 1.5, 15.0) == pytest.approx((1 + 3 + 2 + 7) / 4)


def test_grid_points_and_the_last_point_read_back_exactly():
    for row, first in enumerate(INDEX_1):
        for column, second in enumerate(INDEX_2):
            assert interpolate(INDEX_1, INDEX_2, VALUES, first, second) == pytest.approx(VALUES[row][column])


def test_beyond_the_last_point_extends_the_last_interval():
    # at 40 along index_2: 11 at 2 and 29 at 4, so 11 + 1.5 * 18 at 5
    assert interpolate(INDEX_1, INDEX_2, VALUES, 5.0, 40.0) == pytest.approx(38.0)
    assert interpolate(INDEX_1, INDEX_2, VALUES, 0.5, 10.0) == pytest.approx(0.0)


def test_one_axis_table():
    assert interpolate(INDEX_1, None, [[1.0], [3.0], [5.0]], 3.0) == pytest.approx(4.0)
    assert interpolate(INDEX_1, None, [[1.0], [3.0], [5.0]], 1.25) == pytest.approx(1.5)


def test_table_that_does_not_fit_its_index_fails():
    with pytest.raises(RefineError, match="does not fit"):
        interpolate(INDEX_1, INDEX_2, VALUES[:2], 2.0, 20.0)


def test_midpoint_in_the_square_root():
    assert midpoint(1.0, 4.0) == 2.25
    # roots 0.136382 and 0.718582, mean 0.427482, squared 0.182741
    assert midpoint(0.0186, 0.51636) == 0.18274
    assert midpoint(1.00001, 1.00002) == pytest.approx(1.000015)
    with pytest.raises(RefineError, match="not positive and rising"):
        midpoint(4.0, 1.0)


# limits

def test_half_bounds():
    assert delay_limit(0.2) == pytest.approx(0.005)
    assert delay_limit(0.02) == pytest.approx(0.001)
    assert delay_limit(-0.2) == pytest.approx(0.005)
    assert constraint_limit(0.4) == pytest.approx(0.0025)


# the refiner, fed by a stand-in for the simulation

def plane(x, y):
    return 0.2 + 0.01 * x + 0.003 * (y or 0.0) + 0.0001 * x * (y or 0.0)


def run(refinement, offsets=None, function=plane):
    """Refine with values from `function` plus an offset at the named points; returns every point asked for."""
    asked = []

    def simulate(wanted):
        found = {}
        for name, points in wanted.items():
            asked.extend(points)
            found[name] = {point: {"table": function(*point) + (offsets or {}).get(point, 0.0)} for point in points}
        return found

    refine.refine([refinement], simulate)
    return asked


@pytest.mark.parametrize("offset, added", [(0.0025 * 1.004, [2.25]), (0.0025 * 0.996, [])])
def test_constraint_point_just_past_half_the_bound_is_added(offset, added):
    item = Refinement("constraint", [1.0, 4.0], [10.0, 40.0], DENSE, constraint_limit)
    run(item, {(2.25, 10.0): offset})
    assert item.added(0) == added and item.added(1) == []
    assert item.status == "done"


@pytest.mark.parametrize("offset, added", [(0.00101, [2.25]), (0.00099, [])])
def test_delay_point_just_past_one_picosecond_is_added(offset, added):
    # values near 20 ps, where 1 ps is larger than 2.5%
    item = Refinement("arc", [1.0, 4.0], [10.0, 40.0], DELAY_PRODUCTION, delay_limit)
    run(item, {(2.25, 40.0): offset}, function=lambda x, y: 0.02)
    assert item.added(0) == added and item.added(1) == []


# 2.5% of the simulated value, 0.2 ns plus the offset
@pytest.mark.parametrize("offset, added", [(0.005 / 0.975 * 1.004, [25.0]), (0.005 / 0.975 * 0.996, [])])
def test_delay_point_just_past_two_and_a_half_percent_is_added(offset, added):
    item = Refinement("arc", [1.0, 4.0], [16.0, 36.0], DELAY_PRODUCTION, delay_limit)
    run(item, {(1.0, 25.0): offset}, function=lambda x, y: 0.2)
    assert item.added(1) == added and item.added(0) == []


@pytest.mark.parametrize("x_miss, y_miss, axis", [(0.0030, 0.0020, 0), (0.0020, 0.0030, 1)])
def test_only_the_axis_whose_midpoint_misses_gains_a_point(x_miss, y_miss, axis):
    item = Refinement("constraint", [1.0, 4.0], [16.0, 36.0], DENSE, constraint_limit)
    run(item, {(2.25, 16.0): x_miss, (1.0, 25.0): y_miss})
    assert item.added(axis) == [[2.25], [25.0]][axis]
    assert item.added(1 - axis) == []


@pytest.mark.parametrize("x_share, y_share, added", [(0.8, 0.5, ([2.25], [])), (0.5, 0.8, ([], [25.0])),
                                                     (0.6, 0.6, ([2.25], [25.0]))])
def test_missing_centre_splits_the_axis_with_the_larger_midpoint_miss(x_share, y_share, added):
    # the centre misses, its own midpoints do not: the larger of them names the axis, both on a tie
    offsets = {(2.25, 25.0): 0.004, (2.25, 16.0): x_share * 0.0025, (1.0, 25.0): y_share * 0.0025}
    item = Refinement("constraint", [1.0, 4.0], [16.0, 36.0], refine.CheckSet("centres", "none", True),
                      constraint_limit)
    asked = run(item, offsets)
    assert (item.added(0), item.added(1)) == added
    # the centre's own midpoints were asked for only after the centre missed
    assert asked.index((2.25, 16.0)) > asked.index((2.25, 25.0))


def sqrt_curve(scale):
    return lambda x, y: scale * math.sqrt(x)


def test_square_root_curve_closes_within_four_rounds():
    # 0.4 ns a root ns over the kit's slew grid: a midpoint from root a to root b lies 0.4 (b - a)^2 / (4 (a + b))
    # above the chord, so the first interval (roots 0.13638 to 0.71858) misses by 39.6 ps, its left halves by 15.0,
    # 5.1 and 1.5 ps, and the third round is the last
    item = Refinement("setup", [0.0186, 0.51636, 1.263, 2.5074], None, DENSE, constraint_limit)
    run(item, function=sqrt_curve(0.4))
    assert item.status == "done" and item.rounds == 3
    left = item.largest_left()
    assert left.share <= 1.0
    assert set(item.kit_1) <= set(item.index[0])


def test_curve_that_still_misses_after_four_rounds_fails_with_its_error():
    item = Refinement("setup", [0.0186, 0.51636, 1.263, 2.5074], None, DENSE, constraint_limit)
    run(item, function=sqrt_curve(20.0))
    assert item.status == "failed" and item.rounds == 4
    assert item.misses and item.misses[0].share > 1
    assert item.misses[0].share >= max(miss.share for miss in item.misses)


# From x = 1 to 4 the curve s root(x) is s u on u = root(x), and a midpoint from u = a to b lies
# s (b - a)^2 / (4 (a + b)) above the chord. Every round halves the intervals that miss, so the fifth pass (after four
# rounds) sees s / 2112 at u = 1 to 1.0625, which is 2.5 ps at s = 5.28 ns a root ns. The points added are
# (1 + k / 16)^2 to five digits.
SIXTEENTHS = [1.1289, 1.2656, 1.4101, 1.5625, 1.7226, 1.8906, 2.0664, 2.25, 2.4414, 2.6406, 2.8476, 3.0625, 3.2851,
              3.5156, 3.7539]


def test_curve_that_closes_in_exactly_four_rounds():
    item = Refinement("pulse", [1.0, 4.0], None, DENSE, constraint_limit)
    run(item, function=sqrt_curve(5.28 * 0.996))
    assert item.status == "done" and item.rounds == 4
    assert [entry["misses"] for entry in item.log] == [1, 2, 4, 8, 0]
    assert item.added(0) == SIXTEENTHS
    assert item.largest_left().share == pytest.approx(0.996, abs=0.001)


def test_curve_that_needs_a_fifth_round_fails_after_four(monkeypatch):
    item = Refinement("pulse", [1.0, 4.0], None, DENSE, constraint_limit)
    run(item, function=sqrt_curve(5.28 * 1.004))
    assert item.status == "failed" and item.rounds == 4
    assert item.added(0) == SIXTEENTHS
    assert [(miss.point, miss.table) for miss in item.misses] == [((1.0635, None), "table")]
    assert item.misses[0].share == pytest.approx(1.004, abs=0.001)
    # with a fifth round allowed it closes at (1 + 1 / 32)^2
    monkeypatch.setattr(refine, "MAX_ROUNDS", 5)
    item = Refinement("pulse", [1.0, 4.0], None, DENSE, constraint_limit)
    run(item, function=sqrt_curve(5.28 * 1.004))
    assert item.status == "done" and item.rounds == 5
    assert item.added(0) == sorted(SIXTEENTHS + [1.0635])


class Stalled:
    """A stand-in refinement that needs no points and finishes at its given step."""

    def __init__(self, steps):
        self.name = "stalled"
        self.steps = steps
        self.done = False

    def needed(self):
        return []

    def step(self):
        self.steps -= 1
        self.done = self.steps == 0


def test_pass_cap_of_ten():
    # four rounds and the closing pass, each after at most one pass that fetches a centre's own midpoints
    assert refine.refine([Stalled(10)], lambda wanted: {})[0].done
    with pytest.raises(RefineError, match="refinement did not settle within its passes"):
        refine.refine([Stalled(11)], lambda wanted: {})


def test_interval_too_narrow_for_fifteen_digits_fails():
    assert midpoint(1.0, 1.0000000000001) == 1.00000000000005
    with pytest.raises(RefineError, match=r"interval 1\.0 to 1\.00000000000001 has no point between its ends"):
        midpoint(1.0, 1.00000000000001)


def test_a_pass_before_its_points_are_known_fails():
    item = Refinement("constraint", [1.0, 4.0], [10.0, 40.0], DENSE, constraint_limit)
    with pytest.raises(RefineError, match="not simulated yet"):
        item.step()


def test_simulation_that_leaves_out_a_point_fails():
    item = Refinement("constraint", [1.0, 4.0], [10.0, 40.0], DENSE, constraint_limit)
    with pytest.raises(RefineError, match="gave no values at"):
        refine.refine([item], lambda wanted: {name: {} for name in wanted})


# the committed index file

GROUPS = {"arc": {"CLK-Q": {"status": "refined", "index_1": [0.0186, 0.1, 0.5], "index_2": [0.001, 0.0066, 0.3],
                            "added_1": [0.1], "added_2": [0.0066], "rounds": 1, "check_points": 12, "decks": 40,
                            "largest_left": {"table": "plain/cell_rise", "at": [0.0186, 0.02], "error_ps": 0.41,
                                             "share": 0.4}}},
          "constraint": {"CLK-min_pulse_width": {"status": "left out", "index_1": [0.0186, 2.5], "index_2": None,
                                                 "added_1": [], "added_2": [], "rounds": 4, "check_points": 9,
                                                 "decks": 90, "reason": "rise still misses"}}}


def test_index_file_reads_back(tmp_path):
    path = write_index(tmp_path / "cell.index.toml", "sg13g2_dfrbp_2", "slow_1p08V_125C", "production", GROUPS,
                       "a unit test")
    assert path.read_text().startswith("# Generated file: written by emberlib (a unit test).")
    found = read_index(path, "sg13g2_dfrbp_2", "slow_1p08V_125C")
    group = group_index(found, "arc", "CLK-Q", [0.0186, 0.5], [0.001, 0.3], path)
    assert group["index_1"] == [0.0186, 0.1, 0.5] and group["largest_left"]["error_ps"] == pytest.approx(0.41)
    assert found["constraint"]["CLK-min_pulse_width"]["index_2"] is None
    assert found["constraint"]["CLK-min_pulse_width"]["status"] == "left out"


def test_missing_index_file_fails_by_name(tmp_path):
    with pytest.raises(RefinedIndexError, match=r"nokit\.index\.toml does not exist"):
        read_index(tmp_path / "nokit.index.toml", "sg13g2_dfrbp_2", "slow_1p08V_125C")


@pytest.mark.parametrize("text, message", [
    ('cell = "sg13g2_dfrbp_2"\ncorner = "slow_1p08V_125C"\n[arc."CLK-Q"\n', "does not read as TOML"),
    ('cell = "sg13g2_dfrbp_2"\ncorner = "slow_1p08V_125C"\n[arc."CLK-Q"]\nstatus = "refined"\nindex_1 = [0.5, 0.1]\n',
     "index_1 does not rise"),
    ('cell = "sg13g2_dfrbp_2"\ncorner = "slow_1p08V_125C"\n[arc."CLK-Q"]\nindex_1 = [0.1, 0.5]\n',
     "no status"),
    ('cell = "sg13g2_dlhq_1"\ncorner = "slow_1p08V_125C"\n', "is for sg13g2_dlhq_1"),
])
def test_garbled_index_file_fails_by_name(tmp_path, text, message):
    path = tmp_path / "garbled.index.toml"
    path.write_text(text)
    with pytest.raises(RefinedIndexError, match=message) as raised:
        read_index(path, "sg13g2_dfrbp_2", "slow_1p08V_125C")
    assert "garbled.index.toml" in str(raised.value)


def test_index_without_a_kit_point_fails(tmp_path):
    path = write_index(tmp_path / "cell.index.toml", "sg13g2_dfrbp_2", "slow_1p08V_125C", "production", GROUPS,
                       "a unit test")
    found = read_index(path, "sg13g2_dfrbp_2", "slow_1p08V_125C")
    with pytest.raises(RefinedIndexError, match=r"index_2 lacks the kit's points \[0\.6\]"):
        group_index(found, "arc", "CLK-Q", [0.0186, 0.5], [0.001, 0.3, 0.6], path)
    with pytest.raises(RefinedIndexError, match="has no arc CLK-Q_N"):
        group_index(found, "arc", "CLK-Q_N", [0.0186], [0.001], path)


# the dense study, replayed

STUDY = sorted((Path(__file__).resolve().parent / "cases" / "refinement").glob("*-dense.json"))


def replay(group, checks, limit):
    """A refinement of a recorded group with another check set, fed only the recorded values."""
    values = {(x, y): tables for x, y, tables in group["values"]}
    item = Refinement("replay", group["kit_1"], group["kit_2"], checks, limit)

    def simulate(wanted):
        missing = [point for points in wanted.values() for point in points if point not in values]
        if missing:
            raise RefineError(f"the study did not simulate {missing[0]}")
        return {name: {point: values[point] for point in points} for name, points in wanted.items()}

    refine.refine([item], simulate)
    return item


def study_groups():
    for path in STUDY:
        data = json.loads(path.read_text())
        for name, group in sorted(data["groups"].items()):
            yield pytest.param(group, name, id=f"{data['cell']}-{name.replace(' ', '-')}")


@pytest.mark.parametrize("group, name", list(study_groups()))
def test_production_check_set_adds_the_dense_points(group, name):
    kind = name.split()[0]
    limit = delay_limit if kind == "arc" else constraint_limit
    production = DELAY_PRODUCTION if kind == "arc" else CONSTRAINT_PRODUCTION
    dense = replay(group, DENSE, limit)
    assert dense.index == group["index"] and dense.status == group["status"]
    chosen = replay(group, production, limit)
    assert chosen.index == dense.index, f"{name}: production adds {chosen.added(0)}, {chosen.added(1)}; dense " \
                                        f"{dense.added(0)}, {dense.added(1)}"
    assert chosen.status == dense.status


def test_the_study_is_there():
    assert len(STUDY) == 2, "the dense study of sg13g2_dfrbp_2 and sg13g2_dlhq_1 at slow_1p08V_125C is missing"


# check points placed against their band, without a value

def run_placed(refinement, offsets, function=plane):
    """As run, but a point off the grid comes back only as a Bound placed against the band around the current
    interpolation, as a production check point of a constraint does."""
    def simulate(wanted):
        found = {}
        for name, points in wanted.items():
            grid = set(refinement.grid_points())
            found[name] = {point: {"table": function(*point) + offsets.get(point, 0.0)}
                           for point in points if point in grid}
            refinement.supply(found[name])
            for point in [point for point in points if point not in grid]:
                value = function(*point) + offsets.get(point, 0.0)
                first, second = refinement.index
                rows = [[refinement.values[(x, y)]["table"] for y in second] for x in first]
                expected = interpolate(first, second, rows, *point)
                if value > expected + 0.0025:
                    bound = refine.Bound(value, math.inf)
                elif value < expected - 0.0025:
                    bound = refine.Bound(-math.inf, value)
                else:
                    bound = refine.Bound(expected - 0.0025, expected + 0.0025)
                found[name][point] = {"table": bound}
        return found

    # grid values first, as the characteriser runs them before the points between
    refinement.supply({point: {"table": function(*point) + offsets.get(point, 0.0)}
                       for point in refinement.grid_points()})
    refine.refine([refinement], simulate)


@pytest.mark.parametrize("offset, added", [(0.0030, [2.25]), (-0.0030, [2.25]), (0.0020, [])])
def test_placed_check_points_split_as_values_do(offset, added):
    item = Refinement("constraint", [1.0, 4.0], [16.0, 36.0], refine.CheckSet("lines", "all", False),
                      constraint_limit)
    run_placed(item, {(2.25, 16.0): offset})
    assert item.added(0) == added and item.added(1) == []
    assert item.status == "done"
    # a point that joined the grid was asked for again and holds its value now
    assert all(refine.exact(item.values[point]) for point in item.grid_points())
    assert item.placed() == len(set(item.values) - set(item.grid_points()))


# a flat table of 0 ns, so the interpolation is exactly 0 and the band exactly -2.5 to +2.5 ps
@pytest.mark.parametrize("offset, added", [(0.0025, []), (0.0025 * 1.004, [2.25]), (-0.0025, []),
                                           (-0.0025 * 1.004, [2.25])])
def test_placed_check_point_at_the_band_edge_and_just_past(offset, added):
    item = Refinement("constraint", [1.0, 4.0], [16.0, 36.0], refine.CheckSet("lines", "all", False),
                      constraint_limit)
    run_placed(item, {(2.25, 16.0): offset}, function=lambda x, y: 0.0)
    assert item.added(0) == added and item.added(1) == []
    assert item.status == "done"


@pytest.mark.parametrize("bound, error, share", [
    (refine.Bound(0.0025, math.inf), None, None),
    (refine.Bound(0.00251, math.inf), 0.00251, 1.004),
    (refine.Bound(-math.inf, -0.0025), None, None),
    (refine.Bound(-math.inf, -0.00251), -0.00251, 1.004),
    (refine.Bound(-0.0025, 0.0025), None, None),
])
def test_placed_value_against_the_band(bound, error, share):
    item = Refinement("constraint", [1.0, 4.0], None, DENSE, constraint_limit)
    item.supply({(1.0, None): {"table": 0.0}, (4.0, None): {"table": 0.0}, (2.25, None): {"table": bound}})
    [miss] = item.errors([(2.25, None)], item.tables())[(2.25, None)]
    assert miss.error == (None if error is None else pytest.approx(error))
    assert miss.share == (None if share is None else pytest.approx(share))


def test_grid_point_without_a_value_fails():
    item = Refinement("constraint", [1.0, 4.0], [16.0, 36.0], DENSE, constraint_limit)
    item.supply({point: {"table": 0.1} for point in item.grid_points()})
    item.supply({(1.0, 16.0): {"table": refine.Bound(0.0, 0.2)}})
    with pytest.raises(RefineError, match="not found"):
        item.tables()


# the method an index file records, and left-out groups on the pending list

def test_index_made_by_another_method_fails(tmp_path):
    from emberlib.characterise import refinement_method
    from emberlib.index import check_method
    method = refinement_method("production")
    path = write_index(tmp_path / "cell.index.toml", "sg13g2_dfrbp_2", "slow_1p08V_125C", "production", GROUPS,
                       "a unit test", method)
    found = read_index(path, "sg13g2_dfrbp_2", "slow_1p08V_125C")
    check_method(found, method, path)
    with pytest.raises(RefinedIndexError, match="another refinement method"):
        check_method(found, {**method, "max_rounds": 5}, path)
    with pytest.raises(RefinedIndexError, match="another refinement method"):
        check_method(found, {**method, "constraint_lines": "ends"}, path)


def test_left_out_group_must_stand_on_the_pending_list(tmp_path):
    from emberlib.index import unlisted
    groups = {"arc": {}, "constraint": {"CLK-min_pulse_width": {**GROUPS["constraint"]["CLK-min_pulse_width"],
              "reason": "rise still misses half the bound by +3.10 ps (1.24 of it) at (0.5, None) after 4 rounds"}}}
    path = write_index(tmp_path / "cell.index.toml", "sg13g2_dfrbp_2", "slow_1p08V_125C", "production", groups,
                       "a unit test")
    assert unlisted([path], "emberlib-own:later:sky130-twin  a later release\n") == \
        ["sg13g2_dfrbp_2 slow_1p08V_125C constraint CLK-min_pulse_width"]
    row = ("emberlib:arcs:sg13g2_dfrbp_2/slow_1p08V_125C/CLK-min_pulse_width  left out: rise still misses by "
           "+3.10 ps after four rounds\n")
    assert unlisted([path], row) == []
    assert unlisted([path], row.replace("+3.10", "+2.10")) != []


def test_committed_left_out_groups_are_on_the_pending_list():
    from emberlib.index import unlisted
    root = Path(__file__).resolve().parent.parent
    files = sorted((root / "liberty").glob("*/*.index.toml"))
    assert files, "no refined index is committed under liberty/"
    assert unlisted(files, (root / "signoff" / "pending").read_text()) == []

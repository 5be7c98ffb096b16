import tomllib

import pytest

from emberlib import readback
from emberlib.refine import interpolate
from conftest import CASES, ROOT

BOUND_PS = 5.0


def review_points():
    """The case points of the capture-rule hold that the review found with a transient-set second bisection."""
    data = tomllib.loads((CASES / "between-points.toml").read_text())
    return [point for point in data["point"] if point["cell"] == "sg13g2_dfrbp_2" and point["at"][0] != 0.70]


def clock_gate_points():
    """The clock gate's enable setup points of the review, whose second bisection judged each trial against the
    trial itself with GATE rising 3.5 ns before CLK."""
    data = tomllib.loads((CASES / "between-points.toml").read_text())
    return [point for point in data["point"] if point["cell"] == "sg13g2_lgcp_1"]


def test_review_points_are_the_two_of_the_floating_master_node():
    assert [point["at"] for point in review_points()] == [[0.4219, 0.0669], [1.3731, 0.9991]]


def test_clock_gate_points_are_the_four_grid_points_and_the_one_between():
    assert [point["at"] for point in clock_gate_points()] == [[1.263, 0.84862], [1.263, 1.263], [1.8324, 0.84862],
                                                              [1.8324, 1.263], [1.9709, 1.3969]]


def written_at(point):
    """The committed table as OpenSTA reads it at the point, in ps."""
    path = ROOT / "liberty" / point["corner"] / f"{point['cell']}.lib"
    group = readback.read_library(path, point["cell"])
    pin, _, timing_type = point["table"].partition("-")
    index_1, index_2, values = readback.constraint_table(group, path, pin, "CLK", timing_type, point["edge"])
    return interpolate(index_1, index_2, values, *point["at"]) * 1e3


@pytest.mark.parametrize("point", clock_gate_points(), ids=lambda point: f"{point['at'][0]}-{point['at'][1]}")
def test_committed_enable_setup_meets_the_review_second_bisection(point):
    written_ps = written_at(point)
    old_ps, second_ps = point["review"]
    assert abs(written_ps - second_ps) <= BOUND_PS, (f"{written_ps:.1f} ps against the review's {second_ps:.1f} ps "
                                                     f"(the table with a reference from the DC point gave "
                                                     f"{old_ps:.1f} ps)")


@pytest.mark.parametrize("point", review_points(), ids=lambda point: f"{point['at'][0]}-{point['at'][1]}")
def test_committed_hold_meets_the_review_second_bisection(point):
    # the table as OpenSTA reads it against the review's own decks, which set the flop's state by a transient
    written_ps = written_at(point)
    old_ps, second_ps = point["review"]
    assert abs(written_ps - second_ps) <= BOUND_PS, (f"{written_ps:.1f} ps against the review's {second_ps:.1f} ps "
                                                     f"(the table on the DC start gave {old_ps:.1f} ps)")

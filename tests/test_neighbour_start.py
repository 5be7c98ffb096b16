import dataclasses
import math
import re
import shutil

import pytest

from emberlib import characterise as characterise_module
from emberlib import search
from emberlib.characterise import NEIGHBOUR_HALF_NS, Context, neighbour_starts
from emberlib.corners import BUILD_ORDER, CornerError, load_corners, start_corner
from emberlib.search import SearchError, carried_start, reference_delays
from conftest import ROOT, AnyStates
from test_search import deck_offset, fake_results, table_of

VDD = 1.08


@pytest.fixture(scope="module")
def corners():
    return load_corners(ROOT / "corners.toml")


# the corner a first build starts from

def test_every_corner_has_a_place_in_the_build_order(corners):
    assert sorted(corners) == sorted(BUILD_ORDER)
    assert BUILD_ORDER[:3] == ("slow_1p08V_125C", "slow_1p08V_150C", "slow_1p08V_m40C")


@pytest.mark.parametrize("built", [("slow_1p08V_125C", "slow_1p08V_150C"), ("slow_1p08V_150C", "slow_1p08V_125C")])
def test_low_supply_edge_starts_from_the_nearest_temperature(corners, built):
    assert start_corner(corners["slow_1p08V_m40C"], corners, set(built)).name == "slow_1p08V_125C"
    assert start_corner(corners["slow_1p08V_m40C"], corners, {built[0]}).name == built[0]


def test_first_corner_of_a_supply_starts_from_nothing(corners):
    everything = set(corners)
    assert start_corner(corners["slow_1p08V_125C"], corners, everything) is None
    assert start_corner(corners["typ_1p20V_25C"], corners, everything) is None
    # the same process at another supply is never taken
    assert start_corner(corners["slow_1p35V_125C"], corners, everything) is None
    assert start_corner(corners["typ_1p20V_150C"], corners, everything).name == "typ_1p20V_25C"
    assert start_corner(corners["typ_1p20V_150C"], corners, set()) is None


def test_a_later_corner_is_never_a_start(corners):
    # slow_1p08V_150C comes before slow_1p08V_m40C, so a built -40 C never starts it
    assert start_corner(corners["slow_1p08V_150C"], corners, {"slow_1p08V_m40C"}) is None


def test_equal_distance_takes_the_earlier_corner(corners):
    moved = dict(corners)
    moved["slow_1p08V_m40C"] = dataclasses.replace(corners["slow_1p08V_m40C"], temp=137.5)
    assert start_corner(moved["slow_1p08V_m40C"], moved, {"slow_1p08V_150C", "slow_1p08V_125C"}).name == \
        "slow_1p08V_125C"
    moved["slow_1p08V_m40C"] = dataclasses.replace(corners["slow_1p08V_m40C"], temp=137.6)
    assert start_corner(moved["slow_1p08V_m40C"], moved, {"slow_1p08V_150C", "slow_1p08V_125C"}).name == \
        "slow_1p08V_150C"


def test_corner_without_a_place_in_the_order_fails(corners, tmp_path):
    text = (ROOT / "corners.toml").read_text() + '''
[[corner]]
name = "slow_1p08V_85C"
process = "ss"
mos = "mos_ss"
res = "res_wcs"
cap = "cap_wcs"
vdd = 1.08
temp = 85
header = "slow_1p08V_125C"
role = "new"
'''
    (tmp_path / "corners.toml").write_text(text)
    with pytest.raises(CornerError, match="slow_1p08V_85C has no place in the build order"):
        load_corners(tmp_path / "corners.toml")
    odd = dataclasses.replace(corners["slow_1p08V_125C"], name="slow_1p08V_85C", temp=85)
    with pytest.raises(CornerError, match="no place in the build order"):
        start_corner(odd, {**corners, odd.name: odd}, set(corners))


# the start carried from another corner

def carried_table(values, done=None, shift=0.0):
    """A 3x3 table whose other-corner values are `values` (rows of ns) and whose finished entries hold `done`
    {position: ns}."""
    index = [0.0186, 0.1, 0.5]
    table = search.Table(None, "rise", "template", index, index, [])
    table.carried = {(index[row], index[column]): values[row][column] for row in range(3) for column in range(3)}
    table.shift = shift
    table.values = lambda rule: dict(done or {})
    return table


def carried_entry(table, position):
    return search.Entry(table, [], position, table.point_at(position))


def test_first_entry_takes_the_reference_shift_rounded_up():
    values = [[0.2000, 0.2500, 0.3000], [0.1500, 0.2100, 0.2700], [0.1000, 0.1700, 0.2400]]
    table = carried_table(values, shift=-0.0173)
    # 200.0 - 17.3 = 182.7 ps, up to 183.0
    assert carried_start(carried_entry(table, (0, 0))) == pytest.approx(0.1830)
    table.shift = 0.0
    assert carried_start(carried_entry(table, (0, 0))) == pytest.approx(0.2000)


def test_first_row_and_column_continue_the_change_of_their_neighbours():
    values = [[0.2000, 0.2500, 0.3000], [0.1500, 0.2100, 0.2700], [0.1000, 0.1700, 0.2400]]
    # changes: -3.0 ps at (0, 0), -5.0 ps at (0, 1), +2.0 ps at (1, 0)
    table = carried_table(values, done={(0, 0): 0.1970, (0, 1): 0.2450, (1, 0): 0.1520})
    assert carried_start(carried_entry(table, (0, 2))) == pytest.approx(0.3000 - 0.0070)
    assert carried_start(carried_entry(table, (2, 0))) == pytest.approx(0.1000 + 0.0070)
    # one neighbour: its change alone
    assert carried_start(carried_entry(carried_table(values, done={(0, 0): 0.1970}), (1, 0))) == \
        pytest.approx(0.1500 - 0.0030)


def test_inner_entry_adds_the_changes_of_left_and_upper_less_the_diagonal():
    values = [[0.2000, 0.2500, 0.3000], [0.1500, 0.2100, 0.2700], [0.1000, 0.1700, 0.2400]]
    done = {(0, 0): 0.1970, (0, 1): 0.2450, (1, 0): 0.1520}
    # -5.0 + 2.0 - (-3.0) = 0.0 ps, then the 0.3 ps of a value off the lattice rounds up
    table = carried_table(values, done=done)
    assert carried_start(carried_entry(table, (1, 1))) == pytest.approx(0.2100)
    table.carried[(0.1, 0.1)] = 0.2097
    assert carried_start(carried_entry(table, (1, 1))) == pytest.approx(0.2100)
    table.carried[(0.1, 0.1)] = 0.2103
    assert carried_start(carried_entry(table, (1, 1))) == pytest.approx(0.2105)


def test_entry_waits_for_every_neighbour_it_reads():
    values = [[0.2000, 0.2500, 0.3000], [0.1500, 0.2100, 0.2700], [0.1000, 0.1700, 0.2400]]
    for missing in [(0, 0), (0, 1), (1, 0)]:
        done = {place: 0.2 for place in [(0, 0), (0, 1), (1, 0)] if place != missing}
        assert carried_start(carried_entry(carried_table(values, done=done), (1, 1))) is None
    assert carried_start(carried_entry(carried_table(values, done={(0, 1): 0.25}), (0, 2))) is None


@pytest.fixture(scope="module")
def dfrbp(kit):
    return Context("sg13g2_dfrbp_2", "slow_1p08V_125C", kit=kit, root=ROOT)


def test_reference_delays_of_the_switching_trial(dfrbp, monkeypatch):
    decks = []

    def run_unique(batch, **options):
        # Q ends at the data's new level, Q_N at the other rail, 300 ps after the rising clock edge, 280 ps falling
        decks.extend(batch)
        rising = ["-rise-" in deck.name for deck in batch]
        return [{"lvl": VDD if up else 0.0, "lvl2": 0.0 if up else VDD, "dly": 300e-12 if up else 280e-12,
                 "dly2": 310e-12, "bck": None, "bck2": None} for up in rising]
    monkeypatch.setattr(search, "run_unique", run_unique)
    constraint = next(item for item in dfrbp.cell.constraints if item.name == "D-setup_rising")
    point = (0.0186, 0.516)
    keys = [(constraint.name, "rise", point), (constraint.name, "fall", point), ("absent", "rise", point)]
    delays = reference_delays(dfrbp, [constraint], AnyStates(), keys)
    assert delays == {keys[0]: pytest.approx(0.300), keys[1]: pytest.approx(0.280)}
    assert all(deck.name.endswith("reference") for deck in decks)
    # The reference is the switching trial itself with D long settled before CLK. D ramps over 0.0186 / 0.6 =
    # 0.031 ns from 0.1 ns and CLK over 0.516 / 0.6 = 0.86 ns. D ends 3.5 ns before CLK's 50% point, which leaves
    # 3.07 ns (more than 2 ns) before CLK's ramp begins at 3.201 ns, so the two 50% points lie 0.0155 + 3.5 =
    # 3.5155 ns apart.
    for deck, data in zip(decks, ("0 0.1n 0 0.131n 1.08", "1.08 0.1n 1.08 0.131n 0")):
        lines = deck.text.splitlines()
        assert "reference at offset 3515.5000 ps, settled" in lines[0]
        assert f"vd_1 d_1 0 pwl(0n {data})" in lines
        assert "vclk_1 clk_1 0 pwl(0n 0 3.201n 0 4.061n 1.08)" in lines


def test_reference_that_does_not_switch_fails_by_name(dfrbp, monkeypatch):
    run_unique, decks = fake_results(lambda deck: {}, reference_level=0.0)
    monkeypatch.setattr(search, "run_unique", run_unique)
    constraint = next(item for item in dfrbp.cell.constraints if item.name == "D-setup_rising")
    with pytest.raises(SearchError, match="reference trial does not switch as the logic says"):
        reference_delays(dfrbp, [constraint], AnyStates(), [(constraint.name, "rise", (0.0186, 0.516))])


# A whole setup table searched from its neighbours, and from another corner's values moved by a change that runs
# smoothly over the grid or that jumps by 40 ps at two entries: every entry ends on the same lattice point.
def grid_verdicts(boundaries):
    def verdict(deck):
        row, column = (int(number) - 1 for number in re.search(r"-entry(\d+)-(\d+)-", deck.name).groups())
        if deck_offset(deck) >= boundaries[(row, column)]:
            return {"lvl": VDD, "dly": 280e-12, "bck": None}
        return {"lvl": 0.0, "dly": None, "bck": None}
    return verdict


def searched_table(context, monkeypatch, boundaries, carried=None):
    run_unique, decks = fake_results(grid_verdicts(boundaries))
    monkeypatch.setattr(search, "run_unique", run_unique)
    table = table_of(context, "D-setup_rising")
    if carried is not None:
        table = next(item for item in search.build_tables(context, [table.constraint], carried=carried)
                     if item.edge == "rise")
    search.drive(context, table.entries, AnyStates(), progress=False)
    assert all(entry.error is None for entry in table.entries), [entry.error for entry in table.entries]
    values = {entry.position: entry.search.value for entry in table.entries}
    return values, sum(entry.decks for entry in table.entries)


@pytest.mark.parametrize("jumps", [False, True])
def test_table_carried_from_another_corner_ends_on_the_same_lattice_points(dfrbp, monkeypatch, jumps):
    table = table_of(dfrbp, "D-setup_rising")
    boundaries = {position: 0.2003 + 0.0611 * position[0] ** 1.3 + 0.0237 * position[1] ** 0.8
                  for position in table.positions}
    expected = {position: math.ceil(value / search.LATTICE_NS) * search.LATTICE_NS
                for position, value in boundaries.items()}
    ordinary, ordinary_decks = searched_table(dfrbp, monkeypatch, boundaries)
    assert ordinary == pytest.approx(expected, abs=1e-12)

    name = table.constraint.name
    change = {position: -0.0041 - 0.0027 * position[0] - 0.0013 * position[1] for position in table.positions}
    if jumps:
        change[(1, 1)] += 0.040
        change[(2, 0)] -= 0.040
    carried = search.Carried("slow_1p08V_125C", {(name, "rise", table.point_at(position)):
                                                 boundaries[position] - change[position]
                                                 for position in table.positions},
                             {(name, "rise"): -0.0035}, NEIGHBOUR_HALF_NS)
    values, decks = searched_table(dfrbp, monkeypatch, boundaries, carried)
    assert values == pytest.approx(expected, abs=1e-12)
    if not jumps:
        # 125 decks against 180: the lattice rounding of the neighbours' values still puts some starts a step off
        assert decks < 0.75 * ordinary_decks


# the starts of a first build, read from a corner built before it

def test_first_build_starts_from_the_kit_points_of_its_neighbour(kit, tmp_path, monkeypatch):
    context = Context("sg13g2_dlhq_1", "slow_1p08V_m40C", kit=kit, root=ROOT)
    (tmp_path / "slow_1p08V_125C").mkdir()
    shutil.copy(ROOT / "liberty" / "slow_1p08V_125C" / "sg13g2_dlhq_1.lib", tmp_path / "slow_1p08V_125C")
    monkeypatch.setattr(characterise_module, "run_states", lambda *arguments, **options: AnyStates())
    shifts = {"slow_1p08V_125C": 0.300, "slow_1p08V_m40C": 0.3123}

    def delays(other, constraints, states, keys, **options):
        return {key: shifts[other.corner.name] for key in keys if key[0] == "D-setup_falling"}
    monkeypatch.setattr(search, "reference_delays", delays)
    setup = next(item for item in context.cell.constraints if item.name == "D-setup_falling")
    hold = next(item for item in context.cell.constraints if item.name == "D-hold_falling")
    carried = neighbour_starts(context, tmp_path, [setup, hold], AnyStates())
    assert carried.corner == "slow_1p08V_125C" and carried.half == NEIGHBOUR_HALF_NS
    starts = carried.values

    written = characterise_module.committed_starts(Context("sg13g2_dlhq_1", "slow_1p08V_125C", kit=kit, root=ROOT),
                                                   tmp_path)
    _, index_1, index_2 = characterise_module.constraint_index(context, setup)
    kit_points = {(first, second) for first in index_1 for second in index_2}
    assert {key[2] for key in starts} == kit_points
    assert len(starts) == 4 * len(kit_points)
    # the refined points of the neighbour that the kit's index lacks give no start
    assert len({key for key in written if key[0] == setup.name}) > 2 * len(kit_points)
    corner = (index_1[-1], index_2[0])
    assert starts[(setup.name, "rise", corner)] == pytest.approx(written[(setup.name, "rise", corner)])
    # the first entry's change of the reference delay, 312.3 less 300.0 ps, where the table has one
    assert carried.shifts == {(setup.name, "rise"): pytest.approx(0.0123), (setup.name, "fall"): pytest.approx(0.0123)}


def test_first_build_with_no_neighbour_built(kit, tmp_path):
    context = Context("sg13g2_dlhq_1", "slow_1p08V_m40C", kit=kit, root=ROOT)
    assert neighbour_starts(context, tmp_path, list(context.cell.constraints), AnyStates()) is None

import textwrap

import pytest

from emberlib.kit import find_kit
from emberlib.measure import capacitance_value, charge_statement
from emberlib.owncheck import (CapacitanceRow, CheckError, ConstraintRow, capacitance_bound, compare_capacitance,
                               integrate, read_library, worst_constraint, worst_row, written_capacitance,
                               written_constraint)
from emberlib.runner import Deck, run


def row(written, second, pin="D"):
    return CapacitanceRow("sg13g2_dlhq_1", "slow_1p08V_150C", pin, "capacitance", written, second)


# bound: 3% or 0.1 fF, the larger

def test_bound_is_the_larger_of_percent_and_floor():
    assert capacitance_bound(2.0) == pytest.approx(0.1)
    assert capacitance_bound(5.0) == pytest.approx(0.15)


def test_floor_just_inside_and_just_past():
    assert row(2.0999, 2.0).passed
    assert not row(2.1001, 2.0).passed
    assert not row(1.8999, 2.0).passed


def test_percent_just_past_with_more_than_the_floor():
    # 3.01% of 3.654 fF is 0.11 fF, above the 0.1 fF floor
    second = 3.654
    assert not row(second * 1.0301, second).passed
    assert row(second * 1.0299, second).passed


def test_worst_row_in_both_orders():
    small, large = row(2.01, 2.0, "D"), row(2.08, 2.0, "GATE")
    assert worst_row([small, large]).pin == "GATE"
    assert worst_row([large, small]).pin == "GATE"
    with pytest.raises(CheckError, match="no row to judge"):
        worst_row([])


def test_worst_tie_goes_to_the_first_in_both_orders():
    from emberlib.owncheck import worst

    def share(item):
        return item[1]

    assert worst([("a", 1.0), ("b", 1.0)], share)[0] == "a"
    assert worst([("b", 1.0), ("a", 1.0)], share)[0] == "b"
    # just past the tie the larger share wins from either place
    assert worst([("a", 1.0), ("b", 1.0000001)], share)[0] == "b"
    assert worst([("b", 1.0000001), ("a", 1.0)], share)[0] == "b"
    # a capacitance tie and a constraint tie of opposite signs
    first, second = row(2.05, 2.0, "D"), row(2.05, 2.0, "GATE")
    assert worst_row([first, second]).pin == "D"
    assert worst_row([second, first]).pin == "GATE"
    high, low = constraint_row(201.0, 200.0, "high"), constraint_row(199.0, 200.0, "low")
    assert worst_constraint([high, low]).table == "high"
    assert worst_constraint([low, high]).table == "low"


# trapezoidal integral against hand values

def test_integral_of_a_ramp_by_hand():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 2.0, 4.0, 6.0]
    assert integrate(times, values, 0.0, 3.0) == pytest.approx(9.0)
    assert integrate(times, values, 0.5, 2.5) == pytest.approx(6.0)


def test_integral_window_outside_or_garbled_fails():
    with pytest.raises(CheckError, match=r"window 0 to 1.5 s is outside the waveform \(0 to 1 s\)"):
        integrate([0.0, 1.0], [1.0, 1.0], 0.0, 1.5)
    with pytest.raises(CheckError, match="waveform times are not in order"):
        integrate([0.0, 2.0, 1.0], [1.0, 1.0, 1.0], 0.0, 1.0)
    with pytest.raises(CheckError, match="as many values as times"):
        integrate([0.0, 1.0], [1.0], 0.0, 1.0)


@pytest.mark.parametrize("start, stop, message", [
    (0.5, 0.5, "window 0.5 to 0.5 s is outside"),
    (0.6, 0.5, "window 0.6 to 0.5 s is outside"),
    (-0.001, 1.0, "window -0.001 to 1 s is outside"),
    (0.0, 1.001, "window 0 to 1.001 s is outside"),
])
def test_integral_window_just_past_its_limits_fails(start, stop, message):
    with pytest.raises(CheckError, match=message):
        integrate([0.0, 1.0], [1.0, 1.0], start, stop)


def test_integral_of_the_whole_trace_and_of_a_sliver():
    assert integrate([0.0, 1.0], [1.0, 3.0], 0.0, 1.0) == pytest.approx(2.0)
    # 2 V at 0.5 s and 2.0002 V at 0.5001 s
    assert integrate([0.0, 1.0], [1.0, 3.0], 0.5, 0.5001) == pytest.approx(2.0001e-4)


def test_integral_of_fewer_than_two_points_fails():
    with pytest.raises(CheckError, match="a waveform needs at least two points"):
        integrate([0.0], [1.0], 0.0, 0.0)
    with pytest.raises(CheckError, match="a waveform needs at least two points"):
        integrate([], [], 0.0, 1.0)


# the second simulation's largest capacitance per edge

def charge_result(currents_ua):
    """Logged currents of pin D, one constant current (uA) per copy over 4 ns, and the copies' 1 ns windows in
    the order rise, fall, rise, fall."""
    from types import SimpleNamespace
    context = SimpleNamespace(corner=SimpleNamespace(vdd=1.08))
    times = [0.0, 1e-9, 2e-9, 3e-9, 4e-9]
    vectors = {"time": times}
    for number, current in enumerate(currents_ua, 1):
        vectors[f"i(vd_{number})"] = [current * 1e-6] * len(times)
    windows = [(True, 0.0, 1e-9), (False, 1e-9, 2e-9), (True, 2e-9, 3e-9), (False, 3e-9, 4e-9)]
    return context, {"vectors": vectors}, windows


# Over 1 ns at 1.08 V, 1.08 uA is 1 fF, and the source current is negative while the pin rises. Rise takes its
# largest value from one state and fall from the other, with the states in both orders.
@pytest.mark.parametrize("currents, rise, fall", [
    ((-2.16, 2.592, -2.268, 2.484), 2.1, 2.4),
    ((-2.268, 2.484, -2.16, 2.592), 2.1, 2.4),
    # rise and fall 0.004 fF apart, as on most pins
    ((-2.592, 2.59092, -2.58768, 2.59632), 2.4, 2.404),
    ((-2.58768, 2.59632, -2.592, 2.59092), 2.4, 2.404),
])
def test_second_capacitance_takes_the_largest_state_of_each_edge(currents, rise, fall):
    from emberlib.owncheck import second_capacitance
    context, result, windows = charge_result(currents)
    found = second_capacitance(context, {"pin": "D"}, result, windows)
    assert found["rise"] == pytest.approx(rise, abs=1e-6)
    assert found["fall"] == pytest.approx(fall, abs=1e-6)


def test_second_capacitance_window_past_the_trace_fails():
    from emberlib.owncheck import second_capacitance
    context, result, windows = charge_result((-2.16, 2.592, -2.268, 2.484))
    windows[3] = (False, 3e-9, 4.001e-9)
    with pytest.raises(CheckError, match=r"window 3e-09 to 4.001e-09 s is outside the waveform \(0 to 4e-09 s\)"):
        second_capacitance(context, {"pin": "D"}, result, windows)


def test_charge_deck_raw_file_without_a_current_is_refused_by_name(tmp_path):
    from emberlib.runner import parse_raw
    raw = tmp_path / "vectors.raw"
    raw.write_text("Title: charge\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 2\n"
                   "Variables:\n\t0\ttime\ttime\n\t1\ti(vd_1)\tcurrent\nValues:\n"
                   " 0\t0.0\n\t-2.16e-06\n 1\t1e-09\n\t-2.16e-06\n")
    vectors, error = parse_raw(raw, ("i(vd_1)",))
    assert error is None and vectors["i(vd_1)"] == [-2.16e-06, -2.16e-06]
    vectors, error = parse_raw(raw, ("i(vd_1)", "i(vd_2)"))
    assert vectors is None and error == f"raw file {raw} lacks i(vd_2)"


def test_second_capacitance_without_a_current_fails_by_name():
    from emberlib.owncheck import second_capacitance
    context, result, windows = charge_result((-2.16, 2.592, -2.268, 2.484))
    del result["vectors"]["i(vd_2)"]
    with pytest.raises(CheckError, match=r"i\(vd_2\)"):
        second_capacitance(context, {"pin": "D"}, result, windows)


# written values and their pairing

LIBERTY = textwrap.dedent("""\
    library (sample) {
      capacitive_load_unit (1,pf);
      cell (sg13g2_dlhq_1) {
        pin (D) {
          direction : input;
          capacitance : 0.0027;
          rise_capacitance : 0.0026;
          fall_capacitance : 0.0027;
        }
        pin (Q) {
          direction : output;
        }
      }
    }
    """)


def test_written_values_in_femtofarad(tmp_path):
    path = tmp_path / "cell.lib"
    path.write_text(LIBERTY)
    values = written_capacitance(path, "sg13g2_dlhq_1", 1000.0)
    assert values == {"D": {"rise_capacitance": pytest.approx(2.6), "fall_capacitance": pytest.approx(2.7),
                            "capacitance": pytest.approx(2.7)}}


def test_missing_garbled_or_incomplete_liberty_fails(tmp_path):
    with pytest.raises(CheckError, match="does not exist"):
        written_capacitance(tmp_path / "none.lib", "sg13g2_dlhq_1", 1000.0)
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(LIBERTY.replace("cell (sg13g2_dlhq_1) {", "cell (sg13g2_dlhq_1) {{"))
    with pytest.raises(CheckError, match="does not parse"):
        written_capacitance(garbled, "sg13g2_dlhq_1", 1000.0)
    incomplete = tmp_path / "incomplete.lib"
    incomplete.write_text(LIBERTY.replace("      rise_capacitance : 0.0026;\n", ""))
    with pytest.raises(CheckError, match="rise_capacitance"):
        written_capacitance(incomplete, "sg13g2_dlhq_1", 1000.0)


def test_pins_must_pair():
    written = {"D": {"capacitance": 2.7}}
    with pytest.raises(CheckError, match="no second simulation"):
        compare_capacitance("c", "k", written, {})
    with pytest.raises(CheckError, match="no capacitance for GATE"):
        compare_capacitance("c", "k", written, {"D": {"rise": 2.6, "fall": 2.7}, "GATE": {"rise": 3, "fall": 3}})


def test_capacitance_judged_against_the_larger_edge():
    rows = compare_capacitance("c", "k", {"D": {"capacitance": 2.7}}, {"D": {"rise": 1.0, "fall": 2.7}})
    assert rows[0].second_ff == 2.7
    rows = compare_capacitance("c", "k", {"D": {"capacitance": 2.7}}, {"D": {"rise": 2.7, "fall": 1.0}})
    assert rows[0].second_ff == 2.7


# charge over swing on a plain 10 fF capacitor

@pytest.mark.slow
def test_charge_measure_on_a_known_capacitor(tmp_path):
    deck = textwrap.dedent(f"""\
        * charge over swing of a 10 fF capacitor
        vin in 0 pwl(0 0 1n 0 1.031n 1.08 3n 1.08 3.031n 0)
        c1 in 0 10f
        .tran 1p 5n 0 1p
        .control
        set num_threads=1
        .endc
        {charge_statement("qr", "vin", 1e-9, 2.031e-9)}
        {charge_statement("qf", "vin", 3e-9, 4.031e-9)}
        .end
        """)
    result = run([Deck("capacitor", deck)], workers=1, cache=tmp_path / "cache", runs=tmp_path / "runs",
                 kit=find_kit(), progress=False)[0]
    assert capacitance_value(result["qr"], 1.08) == pytest.approx(10e-15, rel=1e-3)
    assert capacitance_value(result["qf"], -1.08) == pytest.approx(10e-15, rel=1e-3)


# constraints against a second search

def constraint_row(written_ps, second_ps, table="D-setup_rising rise"):
    return ConstraintRow("sg13g2_dfrbp_2", "slow_1p08V_125C", table, (0, 0), (0.0186, 0.0186), written_ps,
                         second_ps, 8)


@pytest.mark.parametrize("written, passed", [(205.01, False), (204.99, True), (194.99, False), (195.01, True)])
def test_constraint_bound_just_inside_and_just_past(written, passed):
    assert constraint_row(written, 200.0).passed == passed


def test_worst_constraint_in_both_orders():
    small, large = constraint_row(201.0, 200.0, "small"), constraint_row(196.5, 200.0, "large")
    assert worst_constraint([small, large]).table == "large"
    assert worst_constraint([large, small]).table == "large"
    with pytest.raises(CheckError, match="no row to judge"):
        worst_constraint([])


CONSTRAINT_LIBERTY = textwrap.dedent("""\
    library (sample) {
      cell (sg13g2_dfrbp_2) {
        pin (D) {
          direction : input;
          timing () {
            related_pin : "CLK";
            timing_type : setup_rising;
            rise_constraint (CONSTRAINT_4x4) {
              index_1 ("0.0186, 2.5074");
              index_2 ("0.0186, 2.5074");
              values ("0.2, 0.15", "0.5, 0.45");
            }
          }
        }
        pin (CLK) {
          direction : input;
          timing () {
            related_pin : "CLK";
            timing_type : min_pulse_width;
            fall_constraint (mpw_CONSTRAINT_4x4) {
              index_1 ("0.0186, 2.5074");
              values ("0.22, 0.66");
            }
          }
        }
      }
    }
    """)


def constraint(name):
    from emberlib.cells import Constraint
    pin, timing_type = name.split("-")
    related = "CLK"
    return Constraint(pin, related, timing_type, "Q", {})


def test_written_constraint_rows_follow_index_1(tmp_path):
    path = tmp_path / "cell.lib"
    path.write_text(CONSTRAINT_LIBERTY)
    group = read_library(path, "sg13g2_dfrbp_2")
    assert written_constraint(group, path, constraint("D-setup_rising"), "rise") == [[0.2, 0.15], [0.5, 0.45]]
    assert written_constraint(group, path, constraint("CLK-min_pulse_width"), "fall") == [[0.22], [0.66]]


def test_missing_or_garbled_constraint_fails(tmp_path):
    path = tmp_path / "cell.lib"
    path.write_text(CONSTRAINT_LIBERTY)
    group = read_library(path, "sg13g2_dfrbp_2")
    with pytest.raises(CheckError, match="no fall_constraint of setup_rising from CLK on pin D"):
        written_constraint(group, path, constraint("D-setup_rising"), "fall")
    with pytest.raises(CheckError, match="no rise_constraint of hold_rising"):
        written_constraint(group, path, constraint("D-hold_rising"), "rise")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(CONSTRAINT_LIBERTY.replace('values ("0.2, 0.15", "0.5, 0.45");', 'values ("0.2, x", "0.5");'))
    with pytest.raises(CheckError, match="does not read|does not parse"):
        written_constraint(read_library(garbled, "sg13g2_dfrbp_2"), garbled, constraint("D-setup_rising"), "rise")
    with pytest.raises(CheckError, match="holds no cell sg13g2_dlhq_1"):
        read_library(path, "sg13g2_dlhq_1")


# the point between grid points that the own check adds

def test_between_point_in_the_widest_cell_by_hand():
    from emberlib.owncheck import between_point
    # widths in the root: index_1 0.5 and 1.0, index_2 1.0 and 0.5; the widest cell is (1, 4) x (1, 4)
    assert between_point([0.25, 1.0, 4.0], [1.0, 4.0, 6.25]) == (1.5625, 1.5625)
    # the same cells given in the other order along each axis
    assert between_point([1.0, 4.0, 6.25], [0.25, 1.0, 4.0]) == (1.5625, 1.5625)
    # one axis: a quarter of the way across the widest interval in the root, 0.25 of (2 - 1) above 1
    assert between_point([1.0, 4.0, 6.25], None) == (1.5625, None)
    with pytest.raises(CheckError, match="two points in each index"):
        between_point([1.0], [1.0, 4.0])


def test_case_points_missing_or_garbled_fail(tmp_path):
    from emberlib.owncheck import load_points
    with pytest.raises(CheckError, match="does not exist"):
        load_points(tmp_path / "none.toml", "sg13g2_dlhq_1", "slow_1p08V_125C")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[point]\n")
    with pytest.raises(CheckError, match="does not read as TOML"):
        load_points(garbled, "sg13g2_dlhq_1", "slow_1p08V_125C")
    short = tmp_path / "short.toml"
    short.write_text('[[point]]\ncell = "sg13g2_dlhq_1"\ncorner = "slow_1p08V_125C"\ntable = "D-setup_falling"\n'
                     'at = [0.1, 0.2]\n')
    with pytest.raises(CheckError, match="point 1 lacks edge"):
        load_points(short, "sg13g2_dlhq_1", "slow_1p08V_125C")


CASE_POINT = ('[[point]]\ncell = "sg13g2_dlhq_1"\ncorner = "slow_1p08V_125C"\ntable = "D-setup_falling"\n'
              'edge = "fall"\nat = {}\n')


@pytest.mark.parametrize("at, point", [("[0.5]", (0.5, None)), ("[0.5, 1]", (0.5, 1.0))])
def test_case_point_of_one_or_two_slews(tmp_path, at, point):
    from emberlib.owncheck import load_points
    path = tmp_path / "points.toml"
    path.write_text(CASE_POINT.format(at))
    assert load_points(path, "sg13g2_dlhq_1", "slow_1p08V_125C") == [("D-setup_falling", "fall", point)]


@pytest.mark.parametrize("at", ["[]", "[0.1, 0.2, 0.3]", '["0.1"]', "0.1", "[0.1, [0.2]]"])
def test_case_point_not_one_or_two_slews_fails(tmp_path, at):
    from emberlib.owncheck import load_points
    path = tmp_path / "points.toml"
    path.write_text(CASE_POINT.format(at))
    with pytest.raises(CheckError, match=r"points.toml: point 1 at .* is not one or two slews"):
        load_points(path, "sg13g2_dlhq_1", "slow_1p08V_125C")


def test_case_point_with_a_boolean_slew_fails(tmp_path):
    from emberlib.owncheck import load_points
    path = tmp_path / "points.toml"
    path.write_text(CASE_POINT.format("[0.1, true]"))
    with pytest.raises(CheckError, match="is not one or two slews"):
        load_points(path, "sg13g2_dlhq_1", "slow_1p08V_125C")


def test_committed_case_points_read():
    from emberlib.owncheck import load_points
    from conftest import CASES
    points = load_points(CASES / "between-points.toml", "sg13g2_dlhq_1", "slow_1p08V_125C")
    assert ("D-setup_falling", "fall", (1.7028, 0.2927)) in points and len(points) == 3
    # the flop's hold point of the kit's index, and two capture-rule points that the DC start missed
    assert load_points(CASES / "between-points.toml", "sg13g2_dfrbp_2", "slow_1p08V_125C") == \
        [("D-hold_rising", "rise", (0.70, 0.081)), ("D-hold_rising", "rise", (0.4219, 0.0669)),
         ("D-hold_rising", "rise", (1.3731, 0.9991))]


# the second search proves the lattice point at or above the written value first

@pytest.mark.parametrize("value, point", [(0.2105, 0.2105), (0.21051, 0.2110), (0.21049, 0.2105),
                                          (-0.0702, -0.0700), (-0.07, -0.07)])
def test_lattice_point_at_or_above_the_written_value(value, point):
    from emberlib.owncheck import lattice_at_or_above
    assert lattice_at_or_above(value) == pytest.approx(point, abs=1e-12)


def setup_entries(context, value_ns):
    """The second search's entries of the flop's D setup rise, its written 2 x 2 table `value_ns` everywhere."""
    from emberlib.owncheck import second_search_entries
    written = {("D-setup_rising", "rise"): ([0.0186, 2.5074], [0.0186, 2.5074], [[value_ns] * 2] * 2)}
    return second_search_entries(context, written)


# a case may only name a table of the written file: one the cell has elsewhere, an edge the file was not given,
# and one the cell lacks
@pytest.mark.parametrize("name, edge", [("D-hold_rising", "rise"), ("D-setup_rising", "fall"),
                                        ("D-setup_falling", "rise")])
def test_case_point_on_a_table_the_file_lacks_fails(dfrbp, name, edge):
    from emberlib.owncheck import second_search_entries
    written = {("D-setup_rising", "rise"): ([0.0186, 2.5074], [0.0186, 2.5074], [[0.2105] * 2] * 2)}
    with pytest.raises(CheckError, match=f"sg13g2_dfrbp_2 at slow_1p08V_125C: a case names {name} {edge}, which the "
                                         "written file does not hold"):
        second_search_entries(dfrbp, written, [(name, edge, (0.1, 0.2))])
    entries = second_search_entries(dfrbp, written, [("D-setup_rising", "rise", (0.1, 0.2))])
    assert [kind for _, kind, _ in entries] == ["grid", "grid", "between", "case"]


def drive_setup(context, monkeypatch, value_ns, settled, recent):
    from emberlib import search
    from emberlib.owncheck import Proof
    from conftest import AnyStates
    from test_search import fake_results, switch_verdicts
    run_unique, decks = fake_results(switch_verdicts({"settled": settled, "recent": recent}))
    monkeypatch.setattr(search, "run_unique", run_unique)
    entries = setup_entries(context, value_ns)
    search.drive(context, [entry for entry, _, _ in entries], AnyStates(), progress=False)
    assert [kind for _, kind, _ in entries] == ["grid", "grid", "between"]
    found = []
    for entry, _, _ in entries:
        assert entry.error is None, entry.error
        found.append((entry.search.value, isinstance(entry.search, Proof), entry.decks))
    return found


@pytest.fixture(scope="module")
def dfrbp(kit):
    from emberlib.characterise import Context
    from conftest import ROOT
    return Context("sg13g2_dfrbp_2", "slow_1p08V_125C", kit=kit, root=ROOT)


# Settled and recent boundaries in both orders. A written value on the lattice point where both histories pass is
# proven by the trials of both histories there and one failing trial a step below, after the two references.
@pytest.mark.parametrize("settled, recent", [(0.2103, 0.1952), (0.1952, 0.2103)])
def test_right_written_value_is_proven(dfrbp, monkeypatch, settled, recent):
    found = drive_setup(dfrbp, monkeypatch, 0.2105, settled, recent)
    for value, proven, decks in found:
        assert value == pytest.approx(0.2105) and proven
        assert decks <= 6
    assert found[0][2] == (5 if settled > recent else 6)


# A written value half a picosecond high or low, or 200 ps off, is searched with both histories together from the
# proof's verdicts and ends on the same lattice point, whichever history sets it. Near the written value that costs
# a few decks more than the proof; 200 ps off, the bracket doubles six times.
@pytest.mark.parametrize("written, most", [(0.2110, 14), (0.2100, 10), (0.2105 + 0.200, 36), (0.2105 - 0.200, 36)])
@pytest.mark.parametrize("settled, recent", [(0.2103, 0.1952), (0.1952, 0.2103)])
def test_wrong_written_value_is_searched_to_the_same_point(dfrbp, monkeypatch, written, most, settled, recent):
    for value, proven, decks in drive_setup(dfrbp, monkeypatch, written, settled, recent):
        assert value == pytest.approx(0.2105) and not proven
        assert 6 < decks <= most


def test_found_by_stands_in_the_report():
    from emberlib.owncheck import constraint_report
    proven = constraint_row(200.0, 200.0)
    searched = ConstraintRow("sg13g2_dfrbp_2", "slow_1p08V_125C", "D-setup_rising rise", None, (0.1, 0.2), 201.2,
                             200.0, 12, kind="between", found="search")
    proven.found = "proof"
    text = constraint_report([proven, searched], "check")
    assert "| settled | pass | proof | 200.00 | 200.00 | +0.00 | 8 | pass |" in text
    assert "| between | 0.1, 0.2 | settled | pass | search | 201.20 | 200.00 | +1.20 | 12 | pass |" in text


# one table searched from the ordinary start against the committed lattice point

LATCH_125 = ("sg13g2_dlhq_1", "slow_1p08V_125C")


@pytest.mark.parametrize("committed, searched, passed", [(200.0, 200.0, True), (200.0, 200.5, False),
                                                         (200.5, 200.0, False), (200.0, 199.5, False)])
def test_lattice_entry_passes_only_on_the_same_point(committed, searched, passed):
    from emberlib.owncheck import LatticeRow
    assert LatticeRow(*LATCH_125, "GATE-min_pulse_width rise", (0, 0), committed, searched, 7).passed == passed


def test_lattice_report_of_no_entries_fails():
    from emberlib.owncheck import lattice_report
    with pytest.raises(CheckError, match="no lattice entry to report"):
        lattice_report([], "check-lattice")


@pytest.fixture
def lattice(kit, monkeypatch):
    """check_lattice with the cells and corners of the repository and no simulation: a path that reaches the
    state decks or the search fails the test."""
    from emberlib import owncheck
    from emberlib.characterise import Context
    from conftest import ROOT

    def simulated(*arguments, **options):
        raise AssertionError("check_lattice reached a simulation")

    monkeypatch.setattr(owncheck, "Context", lambda cell, corner: Context(cell, corner, kit=kit, root=ROOT))
    monkeypatch.setattr(owncheck, "run_states", simulated)
    monkeypatch.setattr(owncheck, "run_tables", simulated)
    return owncheck


def committed_copy(folder, old=None, new=None):
    """The committed sg13g2_dlhq_1 file of slow_1p08V_125C under `folder`, with its one `old` replaced by `new`."""
    from conftest import ROOT
    text = (ROOT / "liberty" / LATCH_125[1] / f"{LATCH_125[0]}.lib").read_text()
    if old is not None:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = folder / LATCH_125[1] / f"{LATCH_125[0]}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


@pytest.mark.parametrize("table, edge", [("D-setup_rising", "rise"), ("GATE-min_pulse_width", "fall")])
def test_lattice_refuses_a_table_the_cell_lacks(lattice, tmp_path, table, edge):
    committed_copy(tmp_path)
    with pytest.raises(CheckError, match=f"sg13g2_dlhq_1 has no constraint table {table} {edge}"):
        lattice.check_lattice(*LATCH_125, table, edge, tmp_path)


def test_lattice_refuses_a_committed_file_without_the_table(lattice, tmp_path):
    from conftest import ROOT
    with pytest.raises(CheckError, match=r"sg13g2_dlhq_1\.lib does not exist"):
        lattice.check_lattice(*LATCH_125, "GATE-min_pulse_width", "rise", tmp_path, index_folder=ROOT / "liberty")
    committed_copy(tmp_path, "rise_constraint (mpw_CONSTRAINT_4x4)", "fall_constraint (mpw_CONSTRAINT_4x4)")
    with pytest.raises(CheckError, match="no rise_constraint of min_pulse_width from GATE on pin GATE"):
        lattice.check_lattice(*LATCH_125, "GATE-min_pulse_width", "rise", tmp_path, index_folder=ROOT / "liberty")


def test_lattice_refuses_a_table_the_refined_index_left_out(lattice, tmp_path):
    from conftest import ROOT
    path = committed_copy(tmp_path)
    text = (ROOT / "liberty" / LATCH_125[1] / f"{LATCH_125[0]}.index.toml").read_text()
    old = '[constraint."GATE-min_pulse_width"]\nstatus = "refined"'
    assert text.count(old) == 1
    (path.parent / f"{LATCH_125[0]}.index.toml").write_text(text.replace(old, old.replace("refined", "left out")))
    with pytest.raises(CheckError, match=r"sg13g2_dlhq_1\.lib does not hold GATE-min_pulse_width rise"):
        lattice.check_lattice(*LATCH_125, "GATE-min_pulse_width", "rise", tmp_path, index_folder=tmp_path)


# one kit point 0.51636 written a digit off, on each axis
SETUP_INDEX = ('timing_type : setup_falling;\n        rise_constraint (CONSTRAINT_4x4) {\n'
               '          index_1 ("0.0186, 0.18274, 0.32837, 0.51636, 0.84862, 1.263, 1.8324, 2.5074");\n'
               '          index_2 ("0.0186, 0.079485, 0.18274, 0.32837, 0.51636, 0.67223,')


@pytest.mark.parametrize("table, old, new", [
    ("GATE-min_pulse_width", "0.41707, 0.51636, 0.67223, 0.84862, 1.0455, 1.263, 1.5345, 1.8324, 2.1567, 2.5074",
     "0.41707, 0.51637, 0.67223, 0.84862, 1.0455, 1.263, 1.5345, 1.8324, 2.1567, 2.5074"),
    ("D-setup_falling", SETUP_INDEX, SETUP_INDEX.replace("0.32837, 0.51636, 0.84862", "0.32837, 0.51637, 0.84862")),
    ("D-setup_falling", SETUP_INDEX, SETUP_INDEX.replace("0.32837, 0.51636, 0.67223", "0.32837, 0.51637, 0.67223")),
], ids=["pulse index_1", "setup index_1", "setup index_2"])
def test_lattice_refuses_a_table_without_the_kit_points(lattice, tmp_path, table, old, new):
    from conftest import ROOT
    committed_copy(tmp_path, old, new)
    with pytest.raises(CheckError, match=f"sg13g2_dlhq_1.lib: {table} rise does not hold the kit's index points"):
        lattice.check_lattice(*LATCH_125, table, "rise", tmp_path, index_folder=ROOT / "liberty")


def test_lattice_pass_and_miss_one_step_apart(lattice, monkeypatch):
    from conftest import CASES
    # a frozen copy of the committed sg13g2_dlhq_1 file of e2be75b, whose GATE-min_pulse_width rise at the kit's
    # points reads 121.5, 352.5, 532.5 and 697.0 ps
    frozen = CASES / "lattice"
    searched = {(0.0186, None): (0.1215, 7), (0.51636, None): (0.3530, 9), (1.263, None): (0.5320, 6),
                (2.5074, None): (0.697, 8)}
    asked = []

    def run_tables(context, tables, states, **options):
        asked.extend(table.point_at(position) for table in tables for position in table.positions)
        return {("GATE-min_pulse_width", "rise"): {point: {"value": value, "decks": decks}
                                                   for point, (value, decks) in searched.items()}}

    monkeypatch.setattr(lattice, "run_states", lambda *arguments, **options: {})
    monkeypatch.setattr(lattice, "run_tables", run_tables)
    rows = lattice.check_lattice(*LATCH_125, "GATE-min_pulse_width", "rise", frozen, index_folder=frozen)
    assert asked == list(searched)
    assert [(row.position, row.committed_ps, row.searched_ps, row.passed) for row in rows] == [
        ((0, 0), pytest.approx(121.5), pytest.approx(121.5), True),
        ((1, 0), pytest.approx(352.5), pytest.approx(353.0), False),
        ((2, 0), pytest.approx(532.5), pytest.approx(532.0), False),
        ((3, 0), pytest.approx(697.0), pytest.approx(697.0), True)]
    text = lattice.lattice_report(rows, "check-lattice")
    assert "| sg13g2_dlhq_1 | slow_1p08V_125C | GATE-min_pulse_width rise | 2,1 | 352.5 | 353.0 | 9 | MISS |" in text
    assert "| sg13g2_dlhq_1 | slow_1p08V_125C | GATE-min_pulse_width rise | 4,1 | 697.0 | 697.0 | 8 | pass |" in text
    assert "2 of 4 entries on the committed lattice point, 30 decks (7.5 an entry)." in text

import math

import pytest

from emberlib.characterise import (CharacteriseError, arc_bound, capacitance_values, choose_states, largest,
                                   leakage_values, plain_table, slowest)
from emberlib.decks import DeckError, Edge, stimulus

NS = 1e-9


# slowest and largest

def test_slowest_either_order():
    assert slowest([1.0, 2.0], key=lambda value: value) == 1
    assert slowest([2.0, 1.0], key=lambda value: value) == 0


def test_slowest_tie_takes_first():
    candidates = [("a", 2.0), ("b", 2.0), ("c", 1.0)]
    assert slowest(candidates, key=lambda candidate: candidate[1]) == 0


def test_largest_either_order():
    assert largest([0.0026, 0.0031]) == 0.0031
    assert largest([0.0031, 0.0026]) == 0.0031


def test_empty_lists_fail():
    with pytest.raises(CharacteriseError, match="no candidate"):
        slowest([], key=lambda value: value)
    with pytest.raises(CharacteriseError, match="no value"):
        largest([])


def charges(rise_femto, fall_femto, vdd):
    result = {}
    for number, (rise, fall) in enumerate(zip(rise_femto, fall_femto), 1):
        result[f"qr{number}"] = -rise * 1e-15 * vdd
        result[f"qf{number}"] = fall * 1e-15 * vdd
    return result


def test_capacitance_takes_the_largest_state(context_150):
    group = {"pin": "D", "states": [{"name": "first"}, {"name": "second"}]}
    vdd = context_150.corner.vdd
    for rise, fall in (([2.6, 2.8], [2.9, 2.7]), ([2.8, 2.6], [2.7, 2.9])):
        values = capacitance_values(context_150, group, charges(rise, fall, vdd))
        assert values["rise"] == pytest.approx(0.0028)
        assert values["fall"] == pytest.approx(0.0029)
        assert values["capacitance"] == pytest.approx(0.0029)


def test_capacitance_must_be_positive(context_150):
    group = {"pin": "D", "states": [{"name": "first"}, {"name": "second"}]}
    result = charges([2.6, -0.1], [2.7, 2.7], context_150.corner.vdd)
    with pytest.raises(CharacteriseError, match="pin D rise in state second: capacitance .* is not positive"):
        capacitance_values(context_150, group, result)


def test_leakage_must_be_positive(context_150):
    result = {f"i{number}": -1e-6 for number in range(1, len(context_150.cell.leakage) + 1)}
    assert all(state["value"] > 0 for state in leakage_values(context_150, result))
    result["i2"] = 1e-9
    with pytest.raises(CharacteriseError, match="leakage in state !D&!GATE&Q is .* not positive"):
        leakage_values(context_150, result)


# per-state tables

def state(rise, fall=0.5, when=""):
    """A 2x2 table set whose rise entries are `rise` plus a fixed spread."""
    spread = [[0.0, 0.1], [0.2, 0.3]]
    table = lambda base: [[base + step for step in row] for row in spread]
    return {"when": when, "cell_rise": table(rise), "rise_transition": table(0.1),
            "cell_fall": table(fall), "fall_transition": table(0.1)}


def everywhere(index):
    return [[index, index], [index, index]]


def test_states_apart_write_per_state():
    fast, slow = state(1.0, fall=0.6), state(1.06, fall=0.5)
    plain, per_state = choose_states([fast, slow], NS)
    assert per_state is True
    assert plain == {"rise": everywhere(1), "fall": everywhere(0)}
    plain, per_state = choose_states([slow, fast], NS)
    assert per_state is True
    assert plain == {"rise": everywhere(0), "fall": everywhere(1)}


def test_slowest_state_taken_entry_by_entry_in_both_orders():
    # the first state is slower at small slews, the second at large ones, as the reset arcs of sg13g2_dfrbp_2 are
    low_clock = {"when": "!CLK", "cell_fall": [[0.56, 0.62], [0.97, 1.07]], "fall_transition": [[0.13, 0.2], [0.3, 0.4]]}
    high_clock = {"when": "CLK", "cell_fall": [[0.51, 0.56], [1.11, 1.21]], "fall_transition": [[0.14, 0.21], [0.31, 0.41]]}
    for states, first in (([low_clock, high_clock], 0), ([high_clock, low_clock], 1)):
        plain, per_state = choose_states(states, NS)
        assert per_state is True
        assert plain == {"fall": [[first, first], [1 - first, 1 - first]]}
        arc = {"states": states, "plain": plain}
        assert plain_table(arc, "fall", "cell_fall") == [[0.56, 0.62], [1.11, 1.21]]
        # the transition is the largest at every entry, also where the other state has the slower delay
        assert plain_table(arc, "fall", "fall_transition") == [[0.14, 0.21], [0.31, 0.41]]


def test_states_within_bound():
    plain, per_state = choose_states([state(1.0), state(1.04)], NS)
    assert per_state is False
    assert plain["rise"] == everywhere(1)


def test_one_state():
    assert choose_states([state(1.0)], NS) == ({"rise": everywhere(0), "fall": everywhere(0)}, False)


@pytest.mark.parametrize("low, high, agree", [
    (1.0, 1.0520, True),    # 5% of 1.0520 is 52.6 ps
    (1.0, 1.0530, False),   # 5% of 1.0530 is 52.65 ps
    (0.010, 0.0119, True),  # 2 ps beats 5% of 11.9 ps
    (0.010, 0.0121, False),
])
def test_arc_bound_limits(low, high, agree):
    assert arc_bound(low, high) == arc_bound(high, low)
    assert (high - low <= arc_bound(low, high)) is agree
    single = lambda value: {"when": "", **{name: [[value]] for name in
                                          ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}}
    for states in ([single(low), single(high)], [single(high), single(low)]):
        assert choose_states(states, NS)[1] is (not agree)


def test_arc_bound_values():
    assert arc_bound(1.0, 0.5) == pytest.approx(0.05)
    assert arc_bound(0.01, 0.02) == pytest.approx(0.002)
    assert arc_bound(10.0, 20.0, time_unit_s=1e-12) == pytest.approx(2.0)


# stimulus

INPUTS = ["D", "GATE"]
FAST = {True: 0.05, False: 0.04}
MEASURED = {True: 0.2, False: 0.1}


def build(sequences, fast=FAST, settle=1.0):
    return stimulus(sequences, INPUTS, 1.0, fast, MEASURED, settle, 2.0)


def test_short_sequence():
    rise = [{"GATE": (1, False), "D": (0, False)}, {"GATE": (0, False)}, {"D": (1, True)}]
    fall = [{"D": (0, True)}]
    points, marks, stop = build([rise, fall])
    assert points == {"D": [(0.0, 0.0), (2.0, 0.0), (2.2, 1.0), (4.2, 1.0), (4.3, 0.0)],
                      "GATE": [(0.0, 1.0), (1.0, 1.0), (1.04, 0.0)]}
    assert marks == [Edge("D", True, 2.0, 0.2), Edge("D", False, 4.2, 0.1)]
    assert stop == pytest.approx(6.3)


def test_first_step_holds_from_zero():
    points, marks, _ = build([[{"GATE": (1, False), "D": (1, False)}, {"GATE": (0, True)}]])
    assert points["D"] == [(0.0, 1.0)]
    assert points["GATE"] == [(0.0, 1.0), (1.0, 1.0), (1.1, 0.0)]
    assert marks == [Edge("GATE", False, 1.0, 0.1)]


def test_measured_step_must_move_the_pin():
    with pytest.raises(DeckError, match="the measured step leaves D at 0"):
        build([[{"GATE": (1, False)}, {"D": (0, True)}]])


def test_measured_edge_in_first_step_fails():
    with pytest.raises(DeckError, match="the measured edge of D is in the first step, which holds from time zero"):
        build([[{"D": (1, True)}]])


def test_setup_ramp_must_fit_the_step():
    build([[{"GATE": (1, False)}, {"D": (1, True)}]], fast={True: 0.99, False: 0.04})
    with pytest.raises(DeckError, match="does not fit a 1.0 ns step"):
        build([[{"GATE": (1, False)}, {"D": (1, True)}]], fast={True: 1.01, False: 0.04})


def test_unsettled_short_deck_is_run_again_with_the_full_window(monkeypatch):
    from emberlib import characterise
    from emberlib.kit import find_kit
    from conftest import ROOT, AnyStates
    context = characterise.Context("sg13g2_dlhq_1", "slow_1p08V_150C", kit=find_kit(), root=ROOT)
    arc = next(arc for arc in context.cell.arcs if arc.name == "GATE-Q")
    windows = []

    def fake_run(decks, **options):
        windows.append([deck.name.endswith("window1.5") for deck in decks])
        results = []
        for deck in decks:
            late = "load0.3" in deck.name and deck.name.endswith("window1.5")
            result = {name.lower(): 0.0 for name in deck.measures}
            for number, edge, history, load in characterise.delay_copies(arc.states[0], [None], characterise.BOTH):
                tag = f"{edge[0]}{load}{history.tag}"
                result[f"p{number}_q"] = 0.0 if edge == "rise" else 1.08
                result[f"b{tag}"] = 1.08 if edge == "rise" else 0.0
                result[f"d{tag}"] = None if late else 0.3e-9
                result[f"s{tag}"] = None if late else 0.05e-9
            results.append(result)
        return results

    monkeypatch.setattr(characterise, "run", fake_run)
    states = AnyStates()
    found = characterise.delay_points(context, [(arc, (0.0186, 0.001)), (arc, (0.0186, 0.3))], states)
    assert windows == [[True, True], [False]]
    assert found[("GATE-Q", (0.0186, 0.3))][0]["cell_rise"] == pytest.approx(0.3)


@pytest.mark.parametrize("bound, bracket", [((0.1975, 0.2025), (0.1970, 0.2025)),
                                             ((0.2030, math.inf), (0.2025, 0.2125)),
                                             ((-math.inf, 0.1970), (0.1870, 0.1970))])
def test_search_of_a_placed_point_starts_from_the_offsets_that_placed_it(bound, bracket):
    from emberlib.characterise import placed_bracket
    from emberlib.refine import Bound
    assert placed_bracket(Bound(*bound)) == pytest.approx(bracket)


def test_plain_point_takes_the_slowest_delay_and_the_largest_transition_in_both_orders():
    from emberlib.characterise import point_tables
    slow = {"cell_rise": 0.48, "rise_transition": 0.037}
    fast = {"cell_rise": 0.47, "rise_transition": 0.058}
    for states in ([slow, fast], [fast, slow]):
        values = point_tables(states)
        assert values["plain/cell_rise"] == 0.48 and values["plain/rise_transition"] == 0.058


# the larger of the two histories

def test_larger_rows_in_both_orders():
    from emberlib.characterise import larger_rows
    settled, recent = [0.31, 0.20, 0.45], [0.30, 0.22, 0.45]
    assert larger_rows([settled, recent], "cell_rise") == [0.31, 0.22, 0.45]
    assert larger_rows([recent, settled], "cell_rise") == [0.31, 0.22, 0.45]


def test_larger_rows_of_a_missing_or_short_history_fail():
    from emberlib.characterise import larger_rows
    with pytest.raises(CharacteriseError, match="cell_fall: a history's row is missing"):
        larger_rows([[0.3], None], "cell_fall")
    with pytest.raises(CharacteriseError, match="cell_fall: a history's row is missing"):
        larger_rows([], "cell_fall")
    with pytest.raises(CharacteriseError, match="fall_transition: the histories' rows differ in length"):
        larger_rows([[0.3, 0.4], [0.3]], "fall_transition")


@pytest.fixture(scope="module")
def dlhq():
    from emberlib.characterise import Context
    from emberlib.kit import find_kit
    from conftest import ROOT
    return Context("sg13g2_dlhq_1", "slow_1p08V_125C", kit=find_kit(), root=ROOT)


def gate_deck(context):
    """The GATE to Q arc and its delay deck at one point, rendered and never run."""
    from emberlib.characterise import delay_deck
    from conftest import AnyStates
    arc = next(arc for arc in context.cell.arcs if arc.name == "GATE-Q")
    _, slews, loads = context.grid(arc)
    return arc, delay_deck(context, arc, 0, slews[0], loads[:1], AnyStates())


def delay_result(context, arc, values):
    """A delay deck's result for one load, from {(edge, history label): (delay s, measured slew s)}."""
    from emberlib.characterise import BOTH, delay_copies
    vdd = context.corner.vdd
    result = {}
    for number, edge, history, load in delay_copies(arc.states[0], [None], BOTH):
        tag = f"{edge[0]}{load}{history.tag}"
        result[f"p{number}_q"] = 0.0 if edge == "rise" else vdd
        result[f"b{tag}"] = vdd if edge == "rise" else 0.0
        result[f"d{tag}"], result[f"s{tag}"] = values[(edge, history.label)]
    return result


# delay and slew each larger in one history, then the other way round
@pytest.mark.parametrize("slower, wider", [("settled", "recent"), ("recent", "settled")])
def test_delay_rows_take_the_larger_history_for_delay_and_slew(dlhq, slower, wider):
    from emberlib.characterise import delay_rows
    arc, deck = gate_deck(dlhq)
    values = {}
    for edge in ("rise", "fall"):
        for history in ("settled", "recent"):
            delay = 0.310e-9 if history == slower else 0.290e-9
            slew = 0.060e-9 if history == wider else 0.050e-9
            values[(edge, history)] = (delay, slew)
    rows = delay_rows(dlhq, deck, delay_result(dlhq, arc, values), [None], arc)
    unit = dlhq.time_unit
    for edge in ("rise", "fall"):
        assert rows[f"cell_{edge}"] == pytest.approx([0.310e-9 / unit])
        assert rows[f"{slower}:cell_{edge}"] == pytest.approx([0.310e-9 / unit])
        assert rows[f"{wider}:cell_{edge}"] == pytest.approx([0.290e-9 / unit])
        assert rows[f"{edge}_transition"] == pytest.approx([0.060e-9 / dlhq.levels.derate / unit])
        assert rows[f"{slower}:{edge}_transition"] == pytest.approx([0.050e-9 / dlhq.levels.derate / unit])


def test_delay_result_without_a_history_fails(dlhq):
    from emberlib.characterise import delay_rows
    arc, deck = gate_deck(dlhq)
    values = {(edge, history): (0.3e-9, 0.05e-9) for edge in ("rise", "fall") for history in ("settled", "recent")}
    result = delay_result(dlhq, arc, values)
    del result["dr1r"]
    with pytest.raises(CharacteriseError, match="settled-recent rise recent at load 1: the result lacks dr1r or sr1r"):
        delay_rows(dlhq, deck, result, [None], arc)

import io

import pytest

from emberlib.cells import CellError, outputs_after
from emberlib.decks import DeckError, Event, event_points
from emberlib.logic import CellLogic, Expression, LogicError
from emberlib.runner import Deck, Progress, RunError, Start, check_starts

LATCH = {"state": ["IQ", "IQN"], "data_in": "D", "enable": "GATE"}
FLOP = {"state": ["IQ", "IQN"], "next_state": "D", "clocked_on": "CLK", "clear": "!RESET_B", "preset": "!SET_B",
        "clear_preset_var1": "L", "clear_preset_var2": "H"}


def steps(*texts):
    result = []
    for text in texts:
        step = {}
        for word in text.split():
            pin, level = word.split("=")
            step[pin] = (int(level), False)
        result.append(step)
    return result


# expressions

@pytest.mark.parametrize("text, levels, value", [
    ("!(A&B)|C'", {"A": 1, "B": 1, "C": 1}, 0),
    ("!(A&B)|C'", {"A": 1, "B": 0, "C": 1}, 1),
    ("A B", {"A": 1, "B": 1}, 1),
    ("A*B+C", {"A": 0, "B": 1, "C": 0}, 0),
    ("A^B", {"A": 1, "B": 0}, 1),
    ("A^B", {"A": 1, "B": 1}, 0),
    ("(D&!SCE)|(SCD&SCE)", {"D": 0, "SCD": 1, "SCE": 1}, 1),
    ("(D&!SCE)|(SCD&SCE)", {"D": 0, "SCD": 1, "SCE": 0}, 0),
])
def test_expression_values(text, levels, value):
    assert Expression(text).value(levels) == value


def test_unknown_levels_propagate_only_where_they_matter():
    assert Expression("A&B").value({"A": 0, "B": None}) == 0
    assert Expression("A&B").value({"A": 1, "B": None}) is None
    assert Expression("A|B").value({"A": None, "B": 1}) == 1
    assert Expression("!A").value({"A": None}) is None


@pytest.mark.parametrize("text, message", [
    ("", "is empty"),
    ("A&&B", "expected a name"),
    ("(A&B", "unbalanced"),
    ("A)B", "does not parse past token 2"),
    ("A#B", "unexpected '#'"),
])
def test_garbled_expressions(text, message):
    with pytest.raises(LogicError, match=message):
        Expression(text)


def test_expression_names_a_pin_without_level():
    with pytest.raises(LogicError, match="names B, which has no level"):
        Expression("A&B").value({"A": 1})


# state groups

def test_latch_follows_while_open_and_holds_while_closed():
    logic = CellLogic("latch", "latch", LATCH, {"Q": "IQ"}, ["D", "GATE"])
    trace = logic.run(steps("GATE=1 D=1", "GATE=0", "D=0"))
    assert [state for _, state in trace] == [(1, 0), (1, 0), (1, 0)]
    assert logic.output_levels(*trace[-1]) == {"Q": 1}


def test_latch_closed_from_the_start_is_unknown():
    logic = CellLogic("latch", "latch", LATCH, {"Q": "IQ"}, ["D", "GATE"])
    assert logic.output_levels(*logic.run(steps("GATE=0 D=1"))[-1]) == {"Q": None}


def test_flop_captures_on_the_rising_edge_only():
    logic = CellLogic("flop", "ff", FLOP, {"Q": "IQ", "Q_N": "IQN"}, ["CLK", "D", "RESET_B", "SET_B"])
    trace = logic.run(steps("RESET_B=1 SET_B=1 D=1", "CLK=1", "D=0", "CLK=0"))
    assert logic.output_levels(*trace[-1]) == {"Q": 1, "Q_N": 0}
    trace = logic.run(steps("RESET_B=1 SET_B=1 D=1", "CLK=1", "D=0", "CLK=0", "CLK=1"))
    assert logic.output_levels(*trace[-1]) == {"Q": 0, "Q_N": 1}


def test_flop_clear_preset_and_both():
    logic = CellLogic("flop", "ff", FLOP, {"Q": "IQ", "Q_N": "IQN"}, ["CLK", "D", "RESET_B", "SET_B"])
    assert logic.output_levels(*logic.run(steps("RESET_B=0 SET_B=1"))[-1]) == {"Q": 0, "Q_N": 1}
    assert logic.output_levels(*logic.run(steps("RESET_B=1 SET_B=0"))[-1]) == {"Q": 1, "Q_N": 0}
    # both asserted: IQ takes var1 (L) and IQN var2 (H)
    assert logic.output_levels(*logic.run(steps("RESET_B=0 SET_B=0"))[-1]) == {"Q": 0, "Q_N": 1}
    undefined = dict(FLOP, clear_preset_var1="X")
    logic = CellLogic("flop", "ff", undefined, {"Q": "IQ"}, ["CLK", "D", "RESET_B", "SET_B"])
    assert logic.output_levels(*logic.run(steps("RESET_B=0 SET_B=0"))[-1]) == {"Q": None}


def test_flop_clock_and_data_in_one_step_fail():
    logic = CellLogic("flop", "ff", FLOP, {"Q": "IQ"}, ["CLK", "D", "RESET_B", "SET_B"])
    with pytest.raises(LogicError, match="the clock edge and D move in one step"):
        logic.run(steps("RESET_B=1 SET_B=1", "CLK=1 D=1"))


def test_group_naming_an_unknown_pin_fails():
    with pytest.raises(LogicError, match="names E, neither an input nor a state variable"):
        CellLogic("latch", "latch", dict(LATCH, data_in="E"), {"Q": "IQ"}, ["D", "GATE"])
    with pytest.raises(LogicError, match="lacks enable"):
        CellLogic("latch", "latch", {"state": ["IQ", "IQN"], "data_in": "D"}, {"Q": "IQ"}, ["D", "GATE"])


def test_set_up_that_leaves_an_output_unknown_fails():
    logic = CellLogic("latch", "latch", LATCH, {"Q": "IQ"}, ["D", "GATE"])
    with pytest.raises(CellError, match="after GATE=0 D=1 the level of Q is not known"):
        outputs_after(logic, steps("GATE=0 D=1"), "case")


# events from the operating point

def test_event_points_hold_then_ramp():
    points = event_points({"D": 1, "GATE": 0}, [Event("GATE", 1, 0.1, 0.03), Event("GATE", 0, 0.5, 0.03)], 1.2)
    assert points["D"] == [(0.0, 1.2)]
    assert points["GATE"] == [(0.0, 0.0), (0.1, 0.0), (0.13, 1.2), (0.5, 1.2), (0.53, 0.0)]


def test_overlapping_ramps_make_a_clipped_pulse():
    # a 0.4 ns ramp up from 0.1 ns and a 0.4 ns ramp down from 0.2 ns meet at 0.35 ns, at 62.5% of the supply
    points = event_points({"GATE": 0}, [Event("GATE", 1, 0.1, 0.4), Event("GATE", 0, 0.2, 0.4)], 1.2)
    assert [time for time, _ in points["GATE"]] == pytest.approx([0.0, 0.1, 0.35, 0.6])
    assert [value for _, value in points["GATE"]] == pytest.approx([0.0, 0.0, 0.75, 0.0])


@pytest.mark.parametrize("events, message", [
    ([Event("GATE", 0, 0.1, 0.03)], "leaves it at 0"),
    ([Event("GATE", 1, 0.0, 0.03)], "before the operating point"),
    ([Event("E", 1, 0.1, 0.03)], "E, which is not an input"),
])
def test_wrong_events_fail(events, message):
    with pytest.raises(DeckError, match=message):
        event_points({"D": 1, "GATE": 0}, events, 1.2)


# start levels

def start_deck(level=0.0, tolerance=0.108):
    text = "* start\n.meas tran p1_q find v(q_1) at=1e-10\n.control\nset num_threads=1\n.endc\n.end\n"
    return Deck("start", text, starts=(Start("p1_q", level, tolerance, "copy 1 output Q"),))


@pytest.mark.parametrize("value, passed", [(0.107, True), (-0.107, True), (0.109, False), (-0.109, False)])
def test_start_level_bound(value, passed):
    error = check_starts(start_deck(), {"p1_q": value})
    assert (error is None) == passed, error


def test_start_level_missing_fails():
    assert "shows no level" in check_starts(start_deck(), {})


def test_start_level_on_a_measure_the_deck_lacks():
    text = "* start\n.control\nset num_threads=1\n.endc\n.end\n"
    with pytest.raises(RunError, match="reads p1_q, which the deck does not give"):
        Deck("start", text, starts=(Start("p1_q", 0.0, 0.1, "copy 1 output Q"),))


def test_start_level_from_a_vector_interpolates():
    text = "* start\n.control\nset num_threads=1\nset filetype=ascii\n.endc\n.end\n"
    deck = Deck("start", text, vectors=("v(q_1)",), starts=(Start("v(q_1)", 1.0, 0.1, "copy 1 output Q", at=0.5),))
    vectors = {"time": [0.0, 1.0, 2.0], "v(q_1)": [1.15, 1.0, 0.6]}
    assert check_starts(deck, {"vectors": vectors}) is None
    vectors["v(q_1)"] = [1.0, 0.6, 0.6]
    assert "shows 0.800 V" in check_starts(deck, {"vectors": vectors})


# progress

def test_progress_into_a_log_prints_every_ten_percent():
    stream = io.StringIO()
    meter = Progress(200, "decks", "3 from the cache", stream=stream)
    for done in range(1, 201):
        meter.show(done)
    lines = stream.getvalue().splitlines()
    assert len(lines) == 11
    assert lines[-1] == "  decks: 200 of 200 done, 3 from the cache"

"""sg13g2_dllrq_1 (a latch with a negative enable) and sg13g2_lgcp_1 (a clock gate) in cells.toml, their
logic, their trial plans and the rules that only they use."""

import pytest

from emberlib.cells import CellError, cell_logic, load_cells, outputs_after, parse_sequence, trial_plan
from emberlib.characterise import choose_states, plain_table
from emberlib.search import Plan, classify, classify_reference, trials_of
from conftest import ROOT, changed_cells

CELLS = ROOT / "cells.toml"
LATCH = "sg13g2_dllrq_1"
GATE = "sg13g2_lgcp_1"
VDD = 1.08
NS = 1e-9


@pytest.fixture(scope="module")
def cells(kit):
    return load_cells(kit, CELLS, [LATCH, GATE])


def garbled(kit, tmp_path, name, old, new):
    return changed_cells(kit, tmp_path, old, new, name)


def sequence(cell, steps):
    return parse_sequence(steps, cell.inputs, "test", measured=False)


# the negative enable

def test_negative_enable_opens_on_the_falling_edge(cells):
    cell = cells[LATCH]
    logic = cell_logic(cell)
    closed = sequence(cell, ["RESET_B=1 GATE_N=0 D=0", "GATE_N=1", "D=1"])
    assert outputs_after(logic, closed, "test") == {"Q": 0}
    assert outputs_after(logic, closed + sequence(cell, ["GATE_N=0"]), "test") == {"Q": 1}
    arc = next(arc for arc in cell.arcs if arc.name == "GATE_N-Q")
    assert arc.timing_type == "falling_edge"


def test_rising_edge_on_the_negative_enable_fails(kit, tmp_path):
    old = 'related = "GATE_N"\ntiming_type = "falling_edge"'
    with pytest.raises(CellError, match="timing_type rising_edge, but the measured edge takes GATE_N to 0"):
        garbled(kit, tmp_path, LATCH, old, old.replace("falling_edge", "rising_edge"))


def test_sense_swapped_in_the_sequence_fails(kit, tmp_path):
    # measured on the rising edge of GATE_N the latch closes on the data it already shows, so Q cannot rise
    old = '"GATE_N=1", "D=1", "GATE_N=0*"'
    with pytest.raises(CellError, match="arc GATE_N-Q state 1 rise: Q goes from 1 to 1, not a rise"):
        garbled(kit, tmp_path, LATCH, old, '"D=1", "GATE_N=1*"')


def test_setup_against_the_opening_edge_fails(kit, tmp_path):
    old = 'related = "GATE_N"\ntiming_type = "setup_rising"'
    with pytest.raises(CellError, match="setup_falling takes GATE_N to 0, which does not close the latch"):
        garbled(kit, tmp_path, LATCH, old, old.replace("setup_rising", "setup_falling"))


def test_release_arc_needs_its_own_name(kit, tmp_path):
    with pytest.raises(CellError, match="two arcs share the name RESET_B-Q"):
        garbled(kit, tmp_path, LATCH, 'name = "RESET_B-Q-release"\n', "")


def test_leakage_when_that_does_not_hold_fails(kit, tmp_path):
    old = 'when = "D&!GATE_N&RESET_B&Q"\nsetup = ["RESET_B=1 GATE_N=0 D=1"]'
    with pytest.raises(CellError, match=r"leakage D&!GATE_N&RESET_B&Q: the when does not hold"):
        garbled(kit, tmp_path, LATCH, old, old.replace("D=1", "D=0"))


def test_arc_when_that_does_not_hold_fails(kit, tmp_path):
    old = '{ when = "!GATE_N&D", fall'
    with pytest.raises(CellError, match="when '!GATE_N&!D' does not hold"):
        garbled(kit, tmp_path, LATCH, old, '{ when = "!GATE_N&!D", fall')


# the clock gate

def test_clock_gate_latches_while_the_clock_is_low(cells):
    cell = cells[GATE]
    logic = cell_logic(cell)
    cases = [(["CLK=0 GATE=1", "CLK=1"], 1), (["CLK=0 GATE=0", "CLK=1"], 0),
             (["CLK=0 GATE=1", "CLK=1", "GATE=0"], 1), (["CLK=0 GATE=0", "CLK=1", "GATE=1"], 0),
             (["CLK=0 GATE=1"], 0)]
    for steps, level in cases:
        assert outputs_after(logic, sequence(cell, steps), "test") == {"GCLK": level}, steps


def test_clock_gate_trial_plans(cells):
    cell = cells[GATE]
    logic = cell_logic(cell)
    plans = {(constraint.name, edge, rule): trial_plan(cell, logic, constraint, edge, rule)
             for constraint in cell.constraints for edge in constraint.edges for rule in constraint.rules(edge)}
    assert plans == {
        ("GATE-setup_rising", "rise", "switch"): (0, 1, 1),    # enable setup: GCLK rises on CLK
        ("GATE-setup_rising", "fall", "quiet"): (0, 0, None),  # disable setup: GCLK keeps low
        ("GATE-hold_rising", "rise", "quiet"): (0, 0, None),   # enable hold: GCLK keeps low
        ("GATE-hold_rising", "fall", "capture"): (0, 1, 0),    # disable hold: GCLK rises on CLK and stays
        ("CLK-min_pulse_width", "rise", "follow"): (0, 1, 0),  # high pulse: GCLK follows it
        ("CLK-min_pulse_width", "fall", "switch"): (0, 1, 1),  # low pulse: the latch takes the new GATE
    }


def test_disable_setup_as_a_switching_trial_fails(kit, tmp_path):
    with pytest.raises(CellError, match="GCLK goes from 0 to 0, but a switch trial must switch"):
        garbled(kit, tmp_path, GATE, 'fall_quiet = ["CLK=0 GATE=0", "GATE=1"]', 'fall = ["CLK=0 GATE=0", "GATE=1"]')


def test_follow_rule_needs_a_pulse_the_output_follows(kit, tmp_path):
    with pytest.raises(CellError, match="a follow trial must switch on the pulse's first edge and back"):
        garbled(kit, tmp_path, GATE, 'rise_follow = ["CLK=0 GATE=0", "GATE=1"]',
                'rise_follow = ["CLK=0 GATE=1", "GATE=0"]')
    with pytest.raises(CellError, match="rise_follow is a pulse rule"):
        garbled(kit, tmp_path, GATE, 'rise = ["CLK=0 GATE=1", "GATE=0"]\nfall_quiet',
                'rise_follow = ["CLK=0 GATE=1", "GATE=0"]\nfall_quiet')


def test_capture_on_a_plain_latch_fails(kit, tmp_path):
    # a latch shows its data before it closes, so its output cannot switch on the closing edge
    old = 'related = "GATE_N"\ntiming_type = "hold_rising"\noutput = "Q"\n'
    with pytest.raises(CellError, match=r"D-hold_rising rise \(capture\): Q goes from 0 to 0, but a capture trial"):
        garbled(kit, tmp_path, LATCH, old, old + 'rise_capture = ["RESET_B=1 GATE_N=0 D=1", "D=0"]\n')


@pytest.mark.parametrize("old, new, message", [
    ('type = "latch_posedge"', 'type = "latch_negedge"', "clock_gate type 'latch_negedge' is not built"),
    ('enable = "GATE"\nstate', 'enable = "D"\nstate', "the clock gate's enable D is not an input"),
    ('state = "IQ"\n\n# GCLK', 'state = "GATE"\n\n# GCLK', "the clock gate's state GATE is also a port"),
    ('clock = "CLK"\nenable', 'enable', "the clock_gate group lacks clock"),
])
def test_garbled_clock_gate(kit, tmp_path, old, new, message):
    with pytest.raises(CellError, match=message):
        garbled(kit, tmp_path, GATE, old, new)


def test_rising_only_and_falling_only_states_in_both_orders():
    # the clock gate's output rises only with the enable latched high, and falls in two states
    both = {"when": "GATE", "cell_rise": [[0.20]], "rise_transition": [[0.05]],
            "cell_fall": [[0.30]], "fall_transition": [[0.06]]}
    fall_only = {"when": "!GATE", "cell_fall": [[0.33]], "fall_transition": [[0.07]]}
    for states, slow in (([both, fall_only], 1), ([fall_only, both], 0)):
        rise = 1 - slow
        plain, per_state = choose_states(states, NS)
        assert plain == {"rise": [[rise]], "fall": [[slow]]}
        assert per_state is True
        arc = {"states": states, "plain": plain}
        assert plain_table(arc, "fall", "cell_fall") == [[0.33]]
        assert plain_table(arc, "rise", "cell_rise") == [[0.20]]


def test_clock_gate_arc_states(cells):
    arc = cells[GATE].arcs[0]
    assert arc.edges == ["rise", "fall"]
    assert arc.states_with("rise") == [0] and arc.states_with("fall") == [0, 1]


# the follow rule

FOLLOW = Plan("GCLK", 0, 1, cause=0, returns=True)


@pytest.mark.parametrize("result, verdict, reason", [
    ({"lvl": 0.0, "ext": 0.91 * VDD, "dly": 320e-12, "bck": 0.6e-9}, "pass", "delay 320.0 ps"),
    ({"lvl": 0.0, "ext": 0.89 * VDD, "dly": 320e-12, "bck": 0.6e-9}, "fail", "came 0.119 V short"),
    # an overshoot past the far rail is no shortfall: GCLK peaked at 1.224 V on 1.08 V at slow_1p08V_m40C
    ({"lvl": 0.0, "ext": 1.224, "dly": 320e-12, "bck": 0.6e-9}, "pass", "delay 320.0 ps"),
    ({"lvl": 0.0, "ext": 1.11 * VDD, "dly": 320e-12, "bck": 0.6e-9}, "pass", "delay 320.0 ps"),
    ({"lvl": 0.0, "ext": VDD, "dly": 331e-12, "bck": 0.6e-9}, "fail", "delay 331.0 ps over 330.0 ps"),
    ({"lvl": VDD, "ext": VDD, "dly": 250e-12, "bck": None}, "fail", "the other rail"),
    ({"lvl": 0.0, "ext": 0.02, "dly": None, "bck": None}, "fail", "did not cross"),
])
def test_follow_rule(result, verdict, reason):
    got, text = classify(result, FOLLOW, VDD, reference_ns=0.300)
    assert got == verdict and reason in text


@pytest.mark.parametrize("ext, verdict", [(0.09 * VDD, "pass"), (0.11 * VDD, "fail"), (-0.2, "pass")])
def test_follow_of_a_low_pulse_comes_within_ten_percent_of_ground(ext, verdict):
    # a pulse that the output follows down: the extreme is its minimum, and an undershoot below ground is no
    # shortfall
    plan = Plan("GCLK", 1, 0, cause=0, returns=True)
    got, _ = classify({"lvl": VDD, "ext": ext, "dly": 320e-12, "bck": 0.6e-9}, plan, VDD, reference_ns=0.300)
    assert got == verdict


def test_follow_result_without_its_extreme_fails():
    from emberlib.search import SearchError
    with pytest.raises(SearchError, match="lacks ext"):
        classify({"lvl": 0.0, "dly": 320e-12, "bck": 0.6e-9}, FOLLOW, VDD, reference_ns=0.3)


# The reference is the follow trial with a long pulse: it must come back down too, and must have settled high
# before CLK falls.
@pytest.mark.parametrize("result, verdict, reason", [
    ({"lvl": 0.0, "set": 0.91 * VDD, "ext": 0.95 * VDD, "dly": 320e-12, "bck": 4.2e-9}, "pass", "delay 320.0 ps"),
    ({"lvl": 0.0, "set": 0.89 * VDD, "ext": 0.95 * VDD, "dly": 320e-12, "bck": 4.2e-9}, "fail", "not settled"),
    ({"lvl": VDD, "set": VDD, "ext": VDD, "dly": 320e-12, "bck": None}, "fail", "the other rail"),
    ({"lvl": 0.0, "set": 0.89 * VDD, "ext": 0.89 * VDD, "dly": 320e-12, "bck": 4.2e-9}, "fail", "came 0.119 V short"),
])
def test_follow_reference_judges_the_return_and_the_settled_level(result, verdict, reason):
    got, text = classify_reference(result, FOLLOW, VDD)
    assert got == verdict and reason in text


def test_follow_trial_deck_measures_the_swing(kit):
    from emberlib.characterise import Context
    from emberlib.search import trial_deck
    from conftest import AnyStates
    context = Context(GATE, "slow_1p08V_125C", kit=kit, root=ROOT)
    constraint = next(item for item in context.cell.constraints if item.name == "CLK-min_pulse_width")
    trial = next(item for item in trials_of(context, constraint) if item.rule == "follow")
    # no state deck has run here: every node starts at 0 V
    states = AnyStates()
    deck = trial_deck(context, trial, (0.0186, None), 0.2, states, "entry1")
    reference = trial_deck(context, trial, (0.0186, None), 0.2, states, "entry1", reference=True)
    for text in (deck.text, reference.text):
        assert ".meas tran ext max v(gclk_1)" in text and ".meas tran dly" in text
    # CLK ramps over 0.0186 / 0.6 = 0.031 ns from 0.1 ns; the long pulse falls 2 ns after GCLK has settled, which
    # is 2 ns after the rise ends at 0.131 ns, so at 4.131 ns, where the reference reads GCLK
    assert "vclk_1 clk_1 0 pwl(0n 0 0.1n 0 0.131n 1.08 4.131n 1.08 4.162n 0)" in reference.text
    assert ".meas tran set find v(gclk_1) at=4.131e-09" in reference.text
    assert ".meas tran set" not in deck.text

"""How a measuring copy starts: the settled DC point or the state the set-up transient left."""

import re
import textwrap
from types import SimpleNamespace

import pytest

from emberlib import decks as deckgen
from emberlib.cells import parse_sequence, sequence_text
from emberlib.characterise import Context
from emberlib.corners import load_corners
from emberlib.runner import Deck
from emberlib.state import (RECENT, SETTLED, SHORT, History, StateError, copy_block, nodeset, state_deck,
                            state_nodes)
from conftest import CASES, ROOT, deck_head, run_decks

CELL = "sg13g2_dlhq_1"
CORNER = "slow_1p08V_125C"
SETUP = ["GATE=1 D=0", "GATE=0", "D=1"]


@pytest.fixture(scope="module")
def dlhq(kit):
    return Context(CELL, CORNER, kit=kit, root=ROOT)


def setup_of(context, steps):
    return parse_sequence(steps, context.cell.inputs, "test", measured=False)


def state_result(context, late, early):
    """A state deck result with every node at `late` volts 2 ns after the last edge and `early` at 0.2 ns."""
    result = {}
    for node in state_nodes(context):
        result["n_" + node.replace(".", "_")] = late
        result["n02_" + node.replace(".", "_")] = early
    return result


def render_copies(context, copies):
    return deckgen.environment().get_template("copies.sp").render(
        copies=copies, ports=deckgen.ports(context.cell, shared_inputs=False), cell=context.cell.name)


# start lines of a copy

def test_each_history_writes_its_own_start_lines(dlhq):
    setup = setup_of(dlhq, SETUP)
    states = {sequence_text(setup): state_result(dlhq, 0.5, 0.25)}
    nodes = state_nodes(dlhq, 2)
    settled, recent, short = (copy_block(dlhq, 2, setup, [], [], states, history)
                              for history in (SETTLED, RECENT, SHORT))
    assert settled["nodeset"] == [(node, "0.5") for node in nodes] and settled["ic"] == []
    assert recent["ic"] == [(node, "0.5") for node in nodes] and recent["nodeset"] == []
    assert short["ic"] == [(node, "0.25") for node in nodes] and short["nodeset"] == []

    text = render_copies(dlhq, [settled])
    assert ".nodeset v(x2.qint)=0.5" in text and ".ic" not in text
    text = render_copies(dlhq, [recent])
    assert ".ic v(x2.qint)=0.5" in text and ".nodeset" not in text
    assert len(re.findall(r"^\.ic v\(", text, re.MULTILINE)) == len(nodes)


def test_delay_deck_starts_a_copy_per_history(dlhq):
    from emberlib.characterise import BOTH, delay_copies, delay_deck
    from conftest import AnyStates
    arc = next(arc for arc in dlhq.cell.arcs if arc.name == "GATE-Q")
    _, slews, loads = dlhq.grid(arc)
    deck = delay_deck(dlhq, arc, 0, slews[0], loads[:1], AnyStates())
    for number, edge, history, load in delay_copies(arc.states[0], loads[:1], BOTH):
        settled = history == SETTLED
        assert (f".nodeset v(x{number}.qint)=" in deck.text) == settled, number
        assert (f".ic v(x{number}.qint)=" in deck.text) != settled, number
        assert f"d{edge[0]}{load}{history.tag}" in deck.measures
    assert sorted(name for name in deck.measures if name.startswith("d")) == ["df1r", "df1s", "dr1r", "dr1s"]


def test_state_deck_reads_every_node_twice(dlhq):
    # the last step of the set-up starts at 2 ns, so the reads are at 4 ns and 2.2 ns
    deck = state_deck(dlhq, setup_of(dlhq, SETUP))
    for node in state_nodes(dlhq):
        name = node.replace(".", "_")
        assert f".meas tran n_{name} find v({node}) at=4e-09" in deck.text
        assert f".meas tran n02_{name} find v({node}) at=2.2e-09" in deck.text
    assert len(deck.measures) == 2 * len(state_nodes(dlhq))


# missing or garbled inputs

def test_missing_state_result_fails_by_set_up(dlhq):
    setup = setup_of(dlhq, SETUP)
    other = setup_of(dlhq, ["GATE=1 D=1", "D=0"])
    states = {sequence_text(other): state_result(dlhq, 0.5, 0.25)}
    for history in (SETTLED, RECENT):
        with pytest.raises(StateError, match=f"{CELL}: no state deck result for the set-up GATE=1 D=0, GATE=0, D=1"):
            copy_block(dlhq, 1, setup, [], [], states, history)


@pytest.mark.parametrize("history, missing", [(RECENT, "n_x1_qint"), (SHORT, "n02_x1_qint"),
                                              (SETTLED, "n_q_1")])
def test_missing_node_measure_fails_by_name(dlhq, history, missing):
    state = state_result(dlhq, 0.5, 0.25)
    del state[missing]
    # a settled copy takes its nodesets from the 2 ns read
    with pytest.raises(StateError, match=f"{CELL}: the state deck result has no {missing}$"):
        nodeset(dlhq, state, 1, history.read_ns or RECENT.read_ns)
    setup = setup_of(dlhq, SETUP)
    with pytest.raises(StateError, match=f"has no {missing}$"):
        copy_block(dlhq, 1, setup, [], [], {sequence_text(setup): state}, history)


def test_recent_copy_of_a_set_up_without_an_edge_fails(dlhq):
    setup = setup_of(dlhq, ["GATE=1 D=0"])
    states = {sequence_text(setup): state_result(dlhq, 0.5, 0.25)}
    assert copy_block(dlhq, 1, setup, [], [], states, SETTLED)["nodeset"]
    with pytest.raises(StateError, match=r"the set-up GATE=1 D=0 ends with no edge, so its recent history is the "
                                         "settled one"):
        copy_block(dlhq, 1, setup, [], [], states, RECENT)


@pytest.mark.parametrize("name, read, message", [
    ("recent", None, "a recent history needs its read time"),
    ("settled", 2.0, "a recent history needs its read time"),
    ("recent", 1.0, "the state decks read at 2, 0.2 ns after the last edge, not at 1 ns"),
    ("older", None, "history 'older' is neither settled nor recent"),
])
def test_garbled_history_fails(name, read, message):
    with pytest.raises(StateError, match=message):
        History(name, read)


# a floating node in ngspice

STORED_V = 0.5
FLOATING_CORNER = "typ_1p20V_25C"


def floating_context(kit):
    """A one-input cell whose node `store` sits behind an off transistor, as the start lines see it."""
    corner = load_corners(ROOT / "corners.toml", kit)[FLOATING_CORNER]
    cell = SimpleNamespace(name="floating_node", inputs=["A"], outputs={}, ports=["A", "VDD", "VSS"])
    return SimpleNamespace(cell=cell, corner=corner, kit=SimpleNamespace(netlist=CASES / "floating_node.spice"))


def floating_deck(kit):
    """Copy 1 from the settled start and copy 2 from the recent one, the gate held low in both."""
    context = floating_context(kit)
    # the gate's fall is the last edge; the state result is given here, not simulated
    setup = parse_sequence(["A=1", "A=0"], ["A"], "floating node", measured=False)
    states = {sequence_text(setup): {"n_x1_store": STORED_V, "n02_x1_store": STORED_V}}
    copies = [copy_block(context, number, setup, [], [], states, history)
              for number, history in ((1, SETTLED), (2, RECENT))]
    text = deck_head(context, "a floating node from the settled and the recent start") + "vss vss 0 0\n" + \
        (CASES / "floating_node.spice").read_text() + render_copies(context, copies) + textwrap.dedent("""\
        .tran 1p 1.2n 0 1p
        .control
        set num_threads=1
        .endc
        .meas tran settled find v(x1.store) at=1n
        .meas tran recent find v(x2.store) at=1n
        .end
        """)
    return Deck("floating-node-starts", text)


def test_floating_deck_starts_the_recent_copy_from_ic(kit):
    text = floating_deck(kit).text
    assert ".nodeset v(x1.store)=0.5" in text and ".ic v(x2.store)=0.5" in text
    assert "v(x2.store)" not in "".join(line for line in text.splitlines() if line.startswith(".nodeset"))


@pytest.mark.slow
def test_recent_start_keeps_the_charge_of_a_floating_node(kit, tmp_path):
    [result] = run_decks([floating_deck(kit)], kit, tmp_path)
    print(f"store 1 ns into the transient: settled {result['settled']:.4f} V, recent {result['recent']:.4f} V")
    # from the DC point the node sits at ground, the only rail it leaks to, whatever the nodeset said
    assert abs(result["settled"]) < 0.02
    assert abs(result["recent"] - STORED_V) < 0.02

import re
from collections import defaultdict

import pytest

from emberlib import search
from emberlib.cells import sequence_text
from emberlib.characterise import Context
from emberlib.runner import Deck, RunError
from emberlib.state import RECENT, SETTLED, run_states
from conftest import ROOT, committed_constraint_ns, run_decks

CORNER = "slow_1p08V_125C"
SMALLEST = (0.0186, 0.0186)
MID_LOW, MID_HIGH = 0.3, 0.7


@pytest.fixture(scope="module")
def dfrbp(kit):
    return Context("sg13g2_dfrbp_2", CORNER, kit=kit, root=ROOT)


@pytest.fixture(scope="module")
def dlhq(kit):
    return Context("sg13g2_dlhq_1", CORNER, kit=kit, root=ROOT)


def trials(context, name, edge, rule, histories=("searched", "other")):
    """One rule of a table in each of `histories` (a History, "searched" or "other"), by default in every
    history of the table, the searched one first."""
    constraint = next(item for item in context.cell.constraints if item.name == name)
    return [item for which in histories for item in search.trials_of(context, constraint, which)
            if (item.edge, item.rule) == (edge, rule)]


def trial(context, name, edge, rule, history=SETTLED):
    return trials(context, name, edge, rule, [history])[0]


def states_for(context, trials, folder):
    return run_states(context, search.setups_needed(context, trials), workers=2, cache=folder / "cache",
                      runs=folder / "runs", progress=False)


def verdicts(context, trials, offset, slews, folder):
    """Verdict of each trial at one offset, each against its own reference."""
    states = states_for(context, trials, folder)
    decks = []
    for item in trials:
        decks.append(search.trial_deck(context, item, slews, offset, states, "test"))
        if item.plan.cause is not None:
            decks.append(search.trial_deck(context, item, slews, offset, states, "test", reference=True))
    results = iter(run_decks(decks, context.kit, folder))
    found = []
    for item in trials:
        result = next(results)
        reference = next(results)["dly"] * 1e9 if item.plan.cause is not None else None
        found.append(search.classify(result, item.plan, context.corner.vdd, reference))
    return found


@pytest.mark.slow
def test_tight_trial_that_never_switches_is_a_fail(dlhq, tmp_path):
    # D rises 0.3 ns after GATE has closed the latch: Q never moves and the delay measure fails in ngspice
    [(verdict, reason)] = verdicts(dlhq, [trial(dlhq, "D-setup_falling", "rise", "switch")], -0.3, SMALLEST, tmp_path)
    assert verdict == "fail"
    assert "the other rail" in reason


@pytest.mark.slow
def test_garbled_constraint_deck_fails_by_name(dlhq, tmp_path):
    item = trial(dlhq, "D-setup_falling", "rise", "switch")
    states = states_for(dlhq, [item], tmp_path)
    deck = search.trial_deck(dlhq, item, SMALLEST, 0.2, states, "test")
    garbled = Deck(deck.name, deck.text.replace("v(q_1)", "v(q_9)"), may_fail=deck.may_fail)
    with pytest.raises(RunError, match=re.escape(deck.name) + ": ngspice error: .*no such vector as v\\(q_9\\)"):
        run_decks([garbled], dlhq.kit, tmp_path)


def master_mid_supply(context, item, offset, folder):
    """Time (s) that the master's storage nodes spend between 30% and 70% of the supply in one trial."""
    states = states_for(context, [item], folder)
    deck = search.trial_deck(context, item, SMALLEST, offset, states, "master")
    nodes = ("x1.net6", "x1.net4")
    text = deck.text.replace(".control\n", ".control\nset filetype=ascii\n")
    text = "\n".join(line for line in text.splitlines() if not line.startswith(".meas")) + "\n"
    text = text.replace(".tran", ".save time " + " ".join(f"v({node})" for node in nodes) + "\n.tran")
    [result] = run_decks([Deck(deck.name + "-nodes", text, vectors=tuple(f"v({node})" for node in nodes))],
                         context.kit, folder)
    vectors, vdd = result["vectors"], context.corner.vdd
    times = vectors["time"]
    spent = {}
    for node in nodes:
        values = vectors[f"v({node})"]
        spent[node] = sum(times[index + 1] - times[index] for index in range(len(times) - 1)
                          if MID_LOW * vdd < values[index] < MID_HIGH * vdd)
    return spent


@pytest.mark.slow
def test_capture_fails_where_the_quiet_trial_passes_near_mid_supply(dfrbp, tmp_path):
    # D rises 158 ps before the clock edge, 1.2 ps above the settled quiet boundary of the smallest slews
    # (-159.2 ps in the run of this commit): Q stays low, but the master sits near mid-supply, and from the opposite
    # state Q does not take the old data. The recent quiet trial already fails there.
    quiet = trial(dfrbp, "D-hold_rising", "rise", "quiet")
    capture = trial(dfrbp, "D-hold_rising", "rise", "capture")
    (quiet_verdict, quiet_reason), (capture_verdict, capture_reason) = verdicts(dfrbp, [quiet, capture], -0.158,
                                                                                 SMALLEST, tmp_path)
    assert quiet_verdict == "pass", quiet_reason
    assert capture_verdict == "fail", capture_reason
    spent = master_mid_supply(dfrbp, quiet, -0.158, tmp_path)
    assert min(spent.values()) > 300e-12, spent


@pytest.mark.slow
@pytest.mark.parametrize("history", [SETTLED, RECENT], ids=lambda history: history.label)
def test_capture_trial_started_in_the_quiet_state_fails(dfrbp, history, tmp_path):
    capture = trial(dfrbp, "D-hold_rising", "rise", "capture", history)
    quiet = trial(dfrbp, "D-hold_rising", "rise", "quiet", history)
    states = states_for(dfrbp, [capture, quiet], tmp_path)
    # the capture set-up's state deck result replaced by that of the quiet set-up, whose Q already holds the old
    # data: nodesets in the settled history, every node's .ic in the recent one
    swapped = defaultdict(dict, states)
    swapped[sequence_text(capture.setup)] = states[sequence_text(quiet.setup)]
    deck = search.trial_deck(dfrbp, capture, SMALLEST, -0.05, swapped, "test")
    with pytest.raises(RunError, match=re.escape(deck.name) + r": copy 1 output Q .*not 1\.080 V"):
        run_decks([deck], dfrbp.kit, tmp_path)


@pytest.mark.slow
def test_written_hold_against_the_capture_rule_alone(dfrbp, tmp_path):
    # searched in the table's searched history and confirmed in its others, as the build does, so the value is
    # the smallest lattice point at which the capture rule passes in every history
    written = committed_constraint_ns(dfrbp, "D-hold_rising", "rise", (0, 0))
    capture, *others = trials(dfrbp, "D-hold_rising", "rise", "capture")
    table = next(item for item in search.build_tables(dfrbp, dfrbp.cell.constraints)
                 if item.constraint.name == "D-hold_rising" and item.edge == "rise")
    entry = search.Entry(table, [capture], (0, 0), SMALLEST, bracket=(written - 0.010, written + 0.010),
                         confirm=others)
    states = states_for(dfrbp, [capture, *others], tmp_path)
    search.drive(dfrbp, [entry], states, progress=False, workers=2, cache=tmp_path / "cache", runs=tmp_path / "runs")
    assert entry.error is None and entry.finished, entry.error
    print(f"capture rule {entry.search.value * 1e3:.1f} ps in {capture.history.label} and "
          f"{', '.join(item.history.label for item in others)} (escalated: {entry.escalated}), written "
          f"{written * 1e3:.1f} ps")
    assert abs(entry.search.value - written) <= 0.005, (entry.search.value, written)


@pytest.mark.slow
@pytest.mark.xfail(strict=True, reason="listed miss: pending emberlib-own:case:flop-removal-mid-supply (design "
                   "review R19); removal keeps the quiet rule, which passes with the master near mid-supply "
                   "(net6 730 ps between 30% and 70% at -172.5 ps, slow_1p08V_125C, recent history)")
def test_removal_keeps_the_master_off_mid_supply(dfrbp, tmp_path):
    written = committed_constraint_ns(dfrbp, "RESET_B-removal_rising", "rise", (0, 0))
    spent = {item.history.label: master_mid_supply(dfrbp, item, written, tmp_path)
             for item in trials(dfrbp, "RESET_B-removal_rising", "rise", "quiet")}
    print(f"removal {written * 1e3:.1f} ps: " + "; ".join(
        f"{label} " + ", ".join(f"{node} {time * 1e12:.0f} ps" for node, time in times.items())
        for label, times in spent.items()))
    assert all(max(times.values()) < 100e-12 for times in spent.values()), spent

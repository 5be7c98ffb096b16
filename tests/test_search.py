import dataclasses
import math
import re

import pytest

from emberlib import search
from emberlib.search import (Bisection, Plan, SearchError, classify, placed_events, start_bracket,
                             verdict_of)
from emberlib.state import RECENT, SETTLED, SHORT
from conftest import ROOT, AnyStates

PS = 1e-3
VDD = 1.08


def run_to_end(bisection, boundary):
    """Feed a bisection the verdicts of a trial that passes from `boundary` (ns) on."""
    tried = []
    while not bisection.done:
        offset = bisection.offset()
        tried.append(offset)
        bisection.record("pass" if offset >= boundary else "fail")
    return tried


# bisection

def test_boundary_found_to_half_a_picosecond():
    bisection = Bisection(-1.0, 1.0)
    run_to_end(bisection, 0.1234)
    assert bisection.phase == "done"
    assert 0.1234 <= bisection.value <= 0.1234 + 0.5 * PS
    assert bisection.doublings == 0


def test_answer_just_outside_the_first_bracket():
    # relaxed end 10 ps above the guess fails by 0.3 ps, so the bracket moves out once
    guess = 0.2
    bisection = Bisection(guess - 10 * PS, guess + 10 * PS)
    tried = run_to_end(bisection, guess + 10.3 * PS)
    assert bisection.doublings == 1
    assert guess + 10.3 * PS <= bisection.value <= guess + 10.8 * PS
    assert tried[:2] == pytest.approx([guess + 10 * PS, guess + 30 * PS])


def test_answer_just_below_the_first_bracket():
    guess = -0.1
    bisection = Bisection(guess - 10 * PS, guess + 10 * PS)
    run_to_end(bisection, guess - 10.2 * PS)
    assert bisection.doublings == 1
    assert guess - 10.2 * PS <= bisection.value <= guess - 9.7 * PS


def test_beyond_eight_doublings_fails_with_both_results():
    bisection = Bisection(-10 * PS, 10 * PS)
    run_to_end(bisection, 100.0)
    assert bisection.phase == "failed"
    assert bisection.doublings == 8
    assert "no bracket after 8 doublings" in bisection.error
    assert "relaxed end" in bisection.error and "ns fail" in bisection.error
    assert "tight end" in bisection.error
    with pytest.raises(SearchError, match="has not finished"):
        bisection.value


def test_eight_doublings_are_enough_just_inside():
    # bracket widths 20, 40, ... ps: after eight doublings the relaxed end has moved 20 * (2^8 - 1) ps
    bisection = Bisection(-10 * PS, 10 * PS)
    run_to_end(bisection, (10 + 20 * 255 - 1) * PS)
    assert bisection.phase == "done" and bisection.doublings == 8


def test_wide_bracket_ends_on_the_lattice():
    bisection = Bisection(-100.0, 100.0)
    run_to_end(bisection, 12.3451)
    # 200 ns is 400000 steps of 0.5 ps, each bisection halves the width rounded either way, and 2^18 < 400000 <= 2^19
    assert bisection.phase == "done" and 18 <= bisection.steps <= 19
    assert bisection.value == pytest.approx(12.3455)


def test_too_few_steps_for_the_bracket_fail(monkeypatch):
    monkeypatch.setattr(search, "MAX_STEPS", 3)
    bisection = Bisection(0.0, 0.1)
    run_to_end(bisection, 0.0123)
    assert bisection.phase == "failed" and "after 3 bisection steps" in bisection.error


def test_two_starts_end_on_the_same_lattice_point():
    # brackets that share nothing, and a boundary between lattice points
    ends = []
    for low, high in ((-1.0, 1.0), (0.2372, 0.2518), (0.3001, 0.4003), (-0.0507, 0.0109)):
        bisection = Bisection(low, high)
        tried = run_to_end(bisection, 0.24021)
        assert all(abs(offset / 0.0005 - round(offset / 0.0005)) < 1e-9 for offset in tried)
        ends.append(bisection.value)
    assert ends == pytest.approx([0.2405] * 4, abs=1e-12)


def test_earlier_verdicts_carry_into_a_new_search():
    # the committed value passed at 5 ps before; a fresh search that fails at 8 ps contradicts it
    bisection = Bisection(0.008, 0.020, history=[(10, "pass")])
    bisection.record("pass")
    bisection.record("fail")
    assert bisection.phase == "failed" and "passes at +5.0 ps and fails at +8.0 ps" in bisection.error


def test_proof_of_a_committed_value():
    proof = search.Proof(0.2405)
    assert proof.offset() == pytest.approx(0.2405)
    proof.record("pass")
    assert proof.offset() == pytest.approx(0.2400)
    proof.record("fail")
    assert proof.phase == "done" and proof.value == pytest.approx(0.2405) and proof.trials == 2
    for verdicts in (["fail"], ["pass", "pass"]):
        proof = search.Proof(0.2405)
        for verdict in verdicts:
            proof.record(verdict)
        assert proof.phase == "disagree" and not proof.done
    with pytest.raises(SearchError, match="not a lattice point"):
        search.Proof(0.24021)


# a search that starts beside verdicts already known (lattice points of 0.5 ps: 420 is 210.0 ps)

@pytest.mark.parametrize("known, boundary, first", [
    ([(421, "pass"), (420, "pass")], 0.2081, 0.2100 - 0.0025),   # the pass end known: the tight end 2.5 ps below
    ([(420, "pass"), (421, "pass")], 0.2081, 0.2100 - 0.0025),   # the same in the other order
    ([(421, "fail")], 0.2123, 0.2105 + 0.0025),                  # the fail end known: the relaxed end 2.5 ps above
    ([(430, "pass"), (421, "fail")], 0.2123, 0.2125),            # both known: bisection between them
    ([(421, "fail"), (430, "pass")], 0.2123, 0.2125),
    ([(421, "pass")], 0.1900, 0.2105 - 0.0025),                  # a boundary beyond the width widens the bracket
    ([(421, "fail")], 0.2300, 0.2105 + 0.0025),
])
def test_search_beside_known_verdicts_ends_on_the_boundary(known, boundary, first):
    bisection = Bisection.beside(known, 0.0025)
    tried = run_to_end(bisection, boundary)
    assert tried[0] == pytest.approx(first)
    # the lattice point at or above the boundary
    assert bisection.value == pytest.approx({0.2081: 0.2085, 0.2123: 0.2125, 0.1900: 0.1900, 0.2300: 0.2300}[boundary])


def test_search_beside_adjacent_verdicts_is_done():
    bisection = Bisection.beside([(421, "pass"), (420, "fail")], 0.0025)
    assert bisection.done and bisection.trials == 0 and bisection.value == pytest.approx(0.2105)


def test_search_beside_nothing_or_a_contradiction():
    assert Bisection.beside([], 0.0025) is None
    with pytest.raises(SearchError, match="not monotonic: a pass at \\+210.0 ps and a fail at \\+210.5 ps"):
        Bisection.beside([(420, "pass"), (421, "fail")], 0.0025)
    # a pass at the pulse floor leaves nothing below it: the ordinary start takes the entry
    assert Bisection.beside([(1, "pass")], 0.0025, floor=search.PULSE_FLOOR_NS) is None
    floored = Bisection.beside([(3, "pass")], 0.0025, floor=search.PULSE_FLOOR_NS)
    assert floored.offset() == pytest.approx(0.0005)


def test_pulse_that_passes_at_the_floor_fails():
    bisection = Bisection(0.001, 0.1, floor=search.PULSE_FLOOR_NS)
    run_to_end(bisection, -1.0)
    assert bisection.phase == "failed"
    assert "smallest offset allowed" in bisection.error


def test_wrong_verdicts_and_late_ones_fail():
    bisection = Bisection(0.0, 1.0)
    with pytest.raises(SearchError, match="neither pass nor fail"):
        bisection.record("unresolved")
    run_to_end(bisection, 0.5)
    with pytest.raises(SearchError, match="takes no more verdicts"):
        bisection.record("pass")
    with pytest.raises(SearchError, match="is empty"):
        Bisection(0.2, 0.1)


def test_probe_that_passes_ends_the_search():
    search_ = Bisection.probe(-0.0705, search.EXTRAPOLATED_NS)
    tried = run_to_end(search_, -0.1592)
    assert tried == pytest.approx([-0.0705]) and search_.value == pytest.approx(-0.0705) and search_.probed


def test_probe_that_fails_searches_above_it():
    # the quiet boundary 12.3 ps above the capture value: the probe fails and the bracket moves up
    search_ = Bisection.probe(-0.0705, search.EXTRAPOLATED_NS)
    run_to_end(search_, -0.0705 + 12.3 * PS)
    assert not search_.probed and search_.phase == "done"
    assert search_.value == pytest.approx(-0.0705 + 12.5 * PS)
    with pytest.raises(SearchError, match="not a lattice point"):
        Bisection.probe(-0.0708, search.EXTRAPOLATED_NS)


# start brackets

INDEX = [0.0186, 0.51636, 1.263, 2.5074]


def test_first_entry_takes_the_wide_bracket():
    assert start_bracket("setup", (0, 0), {}, INDEX, INDEX) == (-1.0, 1.0)
    assert start_bracket("pulse", (0, 0), {}, INDEX, None) == (0.001, 1.0)


def test_one_neighbour_then_extrapolation_along_the_first_row():
    low, high = start_bracket("setup", (0, 1), {(0, 0): 0.30}, INDEX, INDEX)
    assert (low, high) == pytest.approx((0.275, 0.325))
    # along index_2 against the square root of the slew: 0.20 + (0.20 - 0.30) * (sqrt(1.263) - sqrt(0.51636))
    # / (sqrt(0.51636) - sqrt(0.0186))
    guess = 0.20 - 0.10 * (1.263 ** 0.5 - 0.51636 ** 0.5) / (0.51636 ** 0.5 - 0.0186 ** 0.5)
    low, high = start_bracket("setup", (0, 2), {(0, 0): 0.30, (0, 1): 0.20}, INDEX, INDEX)
    assert (low + high) / 2 == pytest.approx(guess)
    assert high - low == pytest.approx(0.020)


def test_extrapolation_down_the_first_column_in_the_last_interval():
    done = {(0, 0): 0.2, (1, 0): 0.40, (2, 0): 0.60}
    guess = 0.60 + 0.20 * (2.5074 ** 0.5 - 1.263 ** 0.5) / (1.263 ** 0.5 - 0.51636 ** 0.5)
    low, high = start_bracket("hold", (3, 0), done, INDEX, INDEX)
    assert (low + high) / 2 == pytest.approx(guess)
    low, high = start_bracket("pulse", (3, 0), done, INDEX, None)
    assert (low + high) / 2 == pytest.approx(guess)


def test_inner_entry_takes_the_step_of_the_row_above():
    # corners of the 2x2 block all differ: left 0.31, above 0.52, diagonal 0.47
    done = {(2, 2): 0.31, (1, 3): 0.52, (1, 2): 0.47}
    low, high = start_bracket("setup", (2, 3), done, INDEX, INDEX)
    assert (low + high) / 2 == pytest.approx(0.31 + 0.52 - 0.47)
    assert high - low == pytest.approx(0.020)


def test_waits_for_its_neighbours():
    assert start_bracket("setup", (0, 2), {(0, 1): 0.1}, INDEX, INDEX) is None
    assert start_bracket("setup", (1, 1), {(0, 1): 0.1, (1, 0): 0.2}, INDEX, INDEX) is None
    assert start_bracket("pulse", (2, 0), {(0, 0): 0.2}, INDEX, None) is None


# classification

QUIET_LOW = Plan("Q", 0, 0)
SWITCH_UP = Plan("Q", 0, 1, cause=1)


@pytest.mark.parametrize("move, verdict", [(0.099, "pass"), (0.101, "fail")])
def test_quiet_glitch_bound(move, verdict):
    result = {"lvl": 0.0, "ext": move * VDD}
    assert classify(result, QUIET_LOW, VDD)[0] == verdict


def test_quiet_output_at_the_other_rail_fails_and_between_is_unresolved():
    assert classify({"lvl": VDD, "ext": VDD}, QUIET_LOW, VDD)[0] == "fail"
    assert classify({"lvl": 0.5 * VDD, "ext": 0.5 * VDD}, QUIET_LOW, VDD)[0] == "unresolved"


@pytest.mark.parametrize("delay_ps, verdict", [(329.9, "pass"), (330.1, "fail")])
def test_push_out_bound(delay_ps, verdict):
    result = {"lvl": VDD, "dly": delay_ps * 1e-12, "bck": None}
    assert classify(result, SWITCH_UP, VDD, reference_ns=0.300)[0] == verdict


def test_switching_output_that_crosses_back_fails():
    result = {"lvl": VDD, "dly": 250e-12, "bck": 1.2e-9}
    verdict, reason = classify(result, SWITCH_UP, VDD, reference_ns=0.300)
    assert verdict == "fail" and "crossed its threshold back" in reason


def test_tight_trial_that_never_switches_is_a_fail():
    # ngspice reports the delay measure as failed, which the deck allows
    result = {"lvl": 0.0, "dly": None, "bck": None}
    assert classify(result, SWITCH_UP, VDD, reference_ns=0.300)[0] == "fail"


def test_garbled_result_fails():
    with pytest.raises(SearchError, match="lacks lvl"):
        classify({"dly": 250e-12}, SWITCH_UP, VDD, reference_ns=0.3)
    with pytest.raises(SearchError, match="lacks ext"):
        classify({"lvl": 0.0}, QUIET_LOW, VDD)


def test_any_fail_fails_a_combined_trial_in_either_order():
    assert verdict_of([("pass", "a"), ("fail", "b")])[0] == "fail"
    assert verdict_of([("fail", "b"), ("pass", "a")])[0] == "fail"
    assert verdict_of([("unresolved", "a"), ("pass", "b")])[0] == "unresolved"
    assert verdict_of([("pass", "b"), ("unresolved", "a")])[0] == "unresolved"
    assert verdict_of([("unresolved", "a"), ("fail", "b")])[0] == "fail"
    assert verdict_of([("pass", "a"), ("pass", "b")])[0] == "pass"


@pytest.mark.parametrize("quiet, capture", [(-0.0402, -0.0707), (-0.0707, -0.0402)])
def test_hold_takes_the_larger_value_in_either_order(dfrbp, quiet, capture):
    # each rule searched alone to its own boundary, every history at each step: the quiet trial's boundary is its
    # settled one, the capture trial's its recent one, each 10 ps above the other history's; the written value is
    # the larger, set by that rule in that history
    table = table_of(dfrbp, "D-hold_rising")
    entries = search.point_entries(table, table.point_at((0, 0)), bracket=(-0.2, 0.1))
    assert [entry.rule for entry in entries] == ["quiet", "capture"]
    boundaries = {"quiet": {"settled": quiet, "recent": quiet - 0.0100},
                  "capture": {"settled": capture - 0.0100, "recent": capture}}
    for entry, boundary in zip(entries, (quiet, capture)):
        assert [trial.history.label for trial in entry.trials] == ["settled", "recent"] and entry.confirm == []
        entry.search = Bisection(-0.2, 0.1)
        for offset in run_to_end(entry.search, boundary):
            verdicts = {trial.name: "pass" if offset >= boundaries[trial.rule][trial.history.label] else "fail"
                        for trial in entry.trials}
            verdict = "fail" if "fail" in verdicts.values() else "pass"
            entry.history.append((offset, verdict, "", verdicts))
    table.entries = entries
    result = search.point_results(table)[table.point_at((0, 0))]
    # boundaries between lattice points end on the next one up
    lattice = {-0.0402: -0.0400, -0.0707: -0.0705}
    assert result["value"] == pytest.approx(-0.0400)
    assert result["setters"] == ["quiet" if quiet > capture else "capture"]
    assert result["histories"] == ["settled" if quiet > capture else "recent"] and not result["escalated"]
    assert result["rules"] == {"quiet": pytest.approx(lattice[quiet]), "capture": pytest.approx(lattice[capture])}


# placement of the two edges

@pytest.fixture(scope="module")
def dfrbp(kit):
    from emberlib.characterise import Context
    return Context("sg13g2_dfrbp_2", "slow_1p08V_125C", kit=kit, root=ROOT)


def crossing(event, levels):
    share = levels.delay_input("rise") if event.rising else 1 - levels.delay_input("fall")
    return event.start + event.ramp * share


def trial(context, name, edge, rule):
    constraint = next(item for item in context.cell.constraints if item.name == name)
    return next(item for item in search.trials_of(context, constraint) if (item.edge, item.rule) == (edge, rule))


def test_setup_puts_the_data_before_the_clock(dfrbp):
    # D rises with a 0.51636 ns slew, CLK with 0.0186 ns; 0.2 ns of setup between the two 50% points
    events = placed_events(dfrbp, trial(dfrbp, "D-setup_rising", "rise", "switch"), (0.51636, 0.0186), 0.2, 0.1)
    data, clock = events
    assert (data.pin, data.level, clock.pin, clock.level) == ("D", 1, "CLK", 1)
    assert data.ramp == pytest.approx(0.51636 / 0.6)
    assert crossing(clock, dfrbp.levels) - crossing(data, dfrbp.levels) == pytest.approx(0.2)
    assert min(data.start, clock.start) == pytest.approx(0.1)


def test_hold_and_pulse_put_the_second_edge_after(dfrbp):
    events = placed_events(dfrbp, trial(dfrbp, "D-hold_rising", "fall", "capture"), (0.0186, 1.263), -0.05, 0.1)
    clock, data = events
    assert (clock.pin, data.pin, data.level) == ("CLK", "D", 0)
    assert crossing(data, dfrbp.levels) - crossing(clock, dfrbp.levels) == pytest.approx(-0.05)
    events = placed_events(dfrbp, trial(dfrbp, "CLK-min_pulse_width", "fall", "switch"), (2.5074, None), 0.3, 0.1)
    first, second = events
    assert (first.pin, first.level, second.pin, second.level) == ("CLK", 0, "CLK", 1)
    assert crossing(second, dfrbp.levels) - crossing(first, dfrbp.levels) == pytest.approx(0.3)


# the driver, with a stand-in for ngspice

def deck_offset(deck):
    return float(re.search(r"([+-]\d+\.\d+)ps(-late[\d.]+)?$", deck.name).group(1)) / 1e3


def mirrored(result):
    """A flop's result with Q_N, the second watched output, doing the mirror of Q."""
    second = {"lvl2": VDD - result["lvl"]}
    if "set" in result:
        second["set2"] = VDD - result["set"]
    if "ext" in result:
        second["ext2"] = VDD - result["ext"]
    if "dly" in result:
        second.update(dly2=result["dly"], bck2=result["bck"])
    return {**result, **second}


def fake_results(trial_result, reference_level=VDD):
    decks = []

    def run_unique(batch, **options):
        decks.extend(batch)
        return [mirrored({"lvl": reference_level, "set": reference_level, "dly": 300e-12, "bck": None})
                if deck.name.endswith("reference")
                else mirrored(trial_result(deck)) for deck in batch]
    return run_unique, decks


def pinned(constraint, searched="settled", reads=(2.0,)):
    """A constraint group searched in `searched` and confirmed in the other histories, whatever cells.toml gives."""
    return dataclasses.replace(constraint, searched=dict.fromkeys(constraint.edges, searched),
                               reads={edge: list(reads) for edge in constraint.edges})


def table_of(context, name, edge="rise", **histories):
    constraint = pinned(next(item for item in context.cell.constraints if item.name == name), **histories)
    return next(item for item in search.build_tables(context, [constraint]) if item.edge == edge)


def one_entry(context, name="D-setup_rising", **histories):
    table = table_of(context, name, **histories)
    entry = next(item for item in table.entries if item.position == (0, 0))
    entry.bracket = (0.1, 0.3)
    return entry, AnyStates()


def test_unresolved_trial_is_retried_once_then_fails_the_entry(dfrbp, monkeypatch):
    run_unique, decks = fake_results(lambda deck: {"lvl": 0.5 * VDD, "dly": 280e-12, "bck": None})
    monkeypatch.setattr(search, "run_unique", run_unique)
    entry, states = one_entry(dfrbp)
    search.drive(dfrbp, [entry], states, progress=False)
    names = [deck.name for deck in decks]
    # a reference for the searched trial and one for its confirming trial in the recent history
    assert len(names) == 4 and all(name.endswith("reference") for name in names[:2])
    assert "-switch-recent-" in names[1] and "-recent-" not in names[2] + names[3]
    assert names[2].endswith("+300.0000ps") and names[3].endswith("+300.0000ps-late2")
    assert "unresolved also with the settle time 2 ns later" in entry.error
    assert names[3] in entry.error


def test_unresolved_then_resolved_goes_on(dfrbp, monkeypatch):
    seen = []

    def verdict(deck):
        seen.append(deck.name)
        if len(seen) == 1:
            return {"lvl": 0.5 * VDD, "dly": 280e-12, "bck": None}
        offset = deck_offset(deck)
        return {"lvl": VDD, "dly": 280e-12, "bck": None} if offset >= 0.2 else {"lvl": 0.0, "dly": None, "bck": None}

    run_unique, _ = fake_results(verdict)
    monkeypatch.setattr(search, "run_unique", run_unique)
    entry, states = one_entry(dfrbp)
    search.drive(dfrbp, [entry], states, progress=False)
    assert entry.error is None
    assert 0.2 <= entry.search.value <= 0.2 + 0.5 * PS
    assert "late2" in seen[1] and "late" not in seen[2]


def test_quiet_hold_waits_for_the_capture_value_and_probes_it(dfrbp, monkeypatch):
    # the capture trial passes from -70.0 ps settled and -65.2 ps recent, the quiet one from -150 ps in both
    def verdict(deck):
        offset = deck_offset(deck)
        if "-quiet-" in deck.name:
            return {"lvl": 0.0, "ext": 0.01 if offset >= -0.15 else VDD}
        boundary = -0.0652 if "-recent-" in deck.name else -0.07
        if offset >= boundary:
            return {"lvl": 0.0, "dly": 300e-12, "bck": None}
        return {"lvl": VDD, "dly": None, "bck": None}

    # the capture trial of a rising D hold takes Q low
    run_unique, _ = fake_results(verdict, reference_level=0.0)
    monkeypatch.setattr(search, "run_unique", run_unique)
    table = table_of(dfrbp, "D-hold_rising")
    capture, quiet = (next(item for item in table.entries if item.position == (1, 1) and item.rule == rule)
                      for rule in ("capture", "quiet"))
    assert quiet.ceiling is capture
    for entry in (capture, quiet):
        assert [trial.history for trial in entry.trials] == [SETTLED, RECENT] and entry.confirm == []
    capture.bracket = (-0.09, -0.06)
    search.drive(dfrbp, [capture, quiet], AnyStates(), progress=False)
    assert capture.error is None and quiet.error is None
    # the capture value is that of the later history, and every step ran both
    assert capture.search.value == pytest.approx(-0.0650)
    assert all(len(verdicts) == 2 for _, _, _, verdicts in capture.history)
    # one probe at the capture value, in both histories at once, and nothing after it
    assert quiet.search.probed and quiet.search.value == capture.search.value and quiet.decks == 2
    [(offset, verdict, _, verdicts)] = quiet.history
    assert offset == pytest.approx(-0.0650) and verdict == "pass"
    assert sorted(verdicts) == ["D-hold_rising-rise-quiet", "D-hold_rising-rise-quiet-recent"]
    assert quiet.known[search.lattice_point(quiet.search.value)] == {"searched": "pass"}


def test_pass_below_a_fail_fails_the_entry_by_name(dfrbp, monkeypatch):
    # passes from 8 to 12 ps and from 30 ps up: the committed 10 ps and 9.5 ps pass, so the proof disagrees,
    # and the fresh search then fails at 20 ps
    def verdict(deck):
        offset = deck_offset(deck)
        passed = 0.008 <= offset <= 0.012 or offset >= 0.030
        return {"lvl": VDD, "dly": 280e-12, "bck": None} if passed else {"lvl": 0.0, "dly": None, "bck": None}

    run_unique, decks = fake_results(verdict)
    monkeypatch.setattr(search, "run_unique", run_unique)
    entry, states = one_entry(dfrbp)
    entry.committed, entry.bracket = 0.010, (0.0, 0.040)
    search.drive(dfrbp, [entry], states, progress=False)
    assert "not monotonic: the entry passes at +10.0 ps and fails at +20.0 ps" in entry.error
    assert decks[-1].name in entry.error


def hold_entry(context, committed=None):
    table = table_of(context, "D-hold_rising")
    entries = search.point_entries(table, table.point_at((1, 1)), bracket=(-0.09, -0.06), committed=committed,
                                   combined=True)
    assert len(entries) == 1 and entries[0].confirm == []
    assert [(trial.rule, trial.history.label) for trial in entries[0].trials] == [
        ("quiet", "settled"), ("capture", "settled"), ("quiet", "recent"), ("capture", "recent")]
    table.entries = entries
    return table, entries[0]


def hold_verdicts(quiet_ns, capture_ns, recent=None):
    """A hold whose quiet and capture trials pass from their own boundaries (ns) on, and in the recent history from
    those of `recent` where given."""
    def verdict(deck):
        offset = deck_offset(deck)
        quiet, capture = recent if recent and "-recent-" in deck.name else (quiet_ns, capture_ns)
        if "-quiet-" in deck.name:
            return {"lvl": 0.0, "ext": 0.01 if offset >= quiet else VDD}
        if offset >= capture:
            return {"lvl": 0.0, "dly": 300e-12, "bck": None}
        return {"lvl": VDD, "dly": None, "bck": None}
    return verdict


# One lattice step below, the capture trials run first, settled then recent, then the quiet ones in the same order,
# each only while the ones before pass. The counts are two references (the capture trial in both histories), the
# four trials at -40.0 ps and one to four at -40.5 ps.
@pytest.mark.parametrize("quiet, capture, recent, setter, history, below", [
    (-0.0403, -0.0701, None, "quiet", "settled", 3),
    (-0.0702, -0.0404, None, "capture", "settled", 1),
    (-0.0702, -0.0701, (-0.0403, -0.0701), "quiet", "recent", 4),
    (-0.0702, -0.0701, (-0.0702, -0.0404), "capture", "recent", 2),
])
def test_committed_hold_proven_whichever_rule_sets_it(dfrbp, monkeypatch, quiet, capture, recent, setter, history,
                                                      below):
    run_unique, decks = fake_results(hold_verdicts(quiet, capture, recent), reference_level=0.0)
    monkeypatch.setattr(search, "run_unique", run_unique)
    table, entry = hold_entry(dfrbp, committed=-0.0400)
    search.drive(dfrbp, [entry], AnyStates(), progress=False)
    assert entry.error is None and entry.search.value == pytest.approx(-0.0400)
    # proven where it stands, and not searched again
    assert isinstance(entry.search, search.Proof) and entry.search.phase == "done"
    assert entry.decks == 2 + 4 + below and len(decks) == entry.decks
    order = ["capture", "capture-recent", "quiet", "quiet-recent"]
    assert [deck.name.split("-rise-")[1].split("-entry")[0] for deck in decks[6:]] == order[:below]
    assert [deck_offset(deck) for deck in decks[2:]] == pytest.approx([-0.0400] * 4 + [-0.0405] * below)
    result = search.point_results(table)[entry.slews]
    assert result["setters"] == [setter] and result["value"] == pytest.approx(-0.0400)
    assert result["histories"] == [history] and not result["escalated"]


# the larger of the two histories

def switch_verdicts(boundaries):
    """A switching trial that passes from its history's boundary (ns) on: {"settled": ns, "recent": ns}."""
    def verdict(deck):
        boundary = boundaries["recent" if "-recent-" in deck.name else "settled"]
        if deck_offset(deck) >= boundary:
            return {"lvl": VDD, "dly": 280e-12, "bck": None}
        return {"lvl": 0.0, "dly": None, "bck": None}
    return verdict


# Settled and recent boundaries in both orders, with the search in either history. The other history runs once at
# the searched boundary, and where it fails there the entry searches on upward with both.
@pytest.mark.parametrize("searched, settled, recent", [
    ("settled", 0.2103, 0.1952),
    ("settled", 0.1952, 0.2103),
    ("recent", 0.1952, 0.2103),
    ("recent", 0.2103, 0.1952),
])
def test_setup_takes_the_larger_history_in_either_order(dfrbp, monkeypatch, searched, settled, recent):
    boundaries = {"settled": settled, "recent": recent}
    run_unique, decks = fake_results(switch_verdicts(boundaries))
    monkeypatch.setattr(search, "run_unique", run_unique)
    entry, states = one_entry(dfrbp, searched=searched)
    entry.table.entries = [entry]
    search.drive(dfrbp, [entry], states, progress=False)
    assert entry.error is None and entry.finished
    result = search.point_results(entry.table)[entry.slews]
    larger = max(boundaries, key=boundaries.get)
    other = "recent" if searched == "settled" else "settled"
    assert result["value"] == pytest.approx(0.2105)
    assert result["setters"] == ["switch"] and result["histories"] == [larger]
    assert result["escalated"] == (larger != searched)

    # the other history's first trial is at the boundary of the searched one
    searched_boundary = {0.2103: 0.2105, 0.1952: 0.1955}[boundaries[searched]]
    tried = [deck_offset(deck) for deck in decks
             if not deck.name.endswith("reference") and ("-recent-" in deck.name) == (other == "recent")]
    assert tried[0] == pytest.approx(searched_boundary)
    if larger == searched:
        assert len(tried) == 1
    else:
        # both histories pass at the value, and a lattice step below only the larger one fails
        last = {search.lattice_point(offset): verdicts for offset, _, _, verdicts in entry.history}
        value = search.lattice_point(0.2105)
        assert list(last[value].values()) == ["pass", "pass"]
        failing = [name for name, verdict in last[value - 1].items() if verdict == "fail"]
        assert len(last[value - 1]) == 2 and len(failing) == 1
        assert failing[0].endswith("-recent") == (larger == "recent")


def test_other_histories_of_a_table_searched_recent(dfrbp):
    constraint = pinned(next(item for item in dfrbp.cell.constraints if item.name == "D-hold_rising"),
                        searched="recent", reads=(2.0, 0.2))
    searched = search.trials_of(dfrbp, constraint, "searched")
    others = search.trials_of(dfrbp, constraint, "other")
    assert {trial.history for trial in searched} == {RECENT}
    assert {trial.history for trial in others} == {SETTLED, SHORT}
    assert len(others) == 2 * len(searched)
    assert {trial.name for trial in searched}.isdisjoint(trial.name for trial in others)
    alone = search.trials_of(dfrbp, constraint, SETTLED)
    assert [trial.rule for trial in alone] == [trial.rule for trial in searched]
    with pytest.raises(SearchError, match="neither searched, other nor a History"):
        search.trials_of(dfrbp, constraint, "both")


def test_committed_start_far_off_gives_the_same_lattice_point(dfrbp, monkeypatch):
    values = []
    # the ordinary start, 200 ps low and high, and half a picosecond high and low; the recent capture trial sets
    # the value, and every history runs at each step, so nothing is escalated
    for committed in (None, -0.2405, 0.1595, -0.0395, -0.0405):
        run_unique, _ = fake_results(hold_verdicts(-0.0702, -0.0701, recent=(-0.0702, -0.0404)),
                                     reference_level=0.0)
        monkeypatch.setattr(search, "run_unique", run_unique)
        _, entry = hold_entry(dfrbp, committed=committed)
        search.drive(dfrbp, [entry], AnyStates(), progress=False)
        assert entry.error is None, entry.error
        assert not isinstance(entry.search, search.Proof) and not entry.escalated
        values.append(entry.search.value)
    assert values == pytest.approx([-0.0400] * 5, abs=1e-12)


def test_right_committed_setup_ends_in_two_trials(dfrbp, monkeypatch):
    run_unique, decks = fake_results(switch_verdicts({"settled": 0.2103, "recent": 0.1952}))
    monkeypatch.setattr(search, "run_unique", run_unique)
    entry, states = one_entry(dfrbp)
    entry.committed = 0.2105
    search.drive(dfrbp, [entry], states, progress=False)
    assert isinstance(entry.search, search.Proof) and entry.search.trials == 2
    assert entry.search.value == pytest.approx(0.2105)
    # at 210.5 ps both histories, at 210.0 ps the settled one, which fails, after a reference for each history
    assert [deck_offset(deck) for deck in decks[2:]] == pytest.approx([0.2105, 0.2105, 0.2100])


def test_committed_setup_set_by_the_other_history_is_proven_not_searched(dfrbp, monkeypatch):
    # searched in the settled history, but the recent one sets the value: at 210.5 ps both pass, and one lattice
    # step below the settled trial passes and the recent one fails, which proves the value in four decks
    run_unique, decks = fake_results(switch_verdicts({"settled": 0.1952, "recent": 0.2103}))
    monkeypatch.setattr(search, "run_unique", run_unique)
    entry, states = one_entry(dfrbp, searched="settled")
    entry.committed = 0.2105
    entry.table.entries = [entry]
    search.drive(dfrbp, [entry], states, progress=False)
    assert entry.error is None and isinstance(entry.search, search.Proof) and entry.search.phase == "done"
    assert entry.search.value == pytest.approx(0.2105) and not entry.escalated
    trials = [deck for deck in decks if not deck.name.endswith("reference")]
    assert [deck_offset(deck) for deck in trials] == pytest.approx([0.2105, 0.2105, 0.2100, 0.2100])
    assert ["-recent-" in deck.name for deck in trials[2:]] == [False, True]
    result = search.point_results(entry.table)[entry.slews]
    assert result["histories"] == ["recent"] and result["decks"] == 2 + 4


def test_flop_trials_judge_both_outputs(dfrbp):
    capture = trial(dfrbp, "D-hold_rising", "fall", "capture")
    assert [plan.output for plan in capture.plans] == ["Q", "Q_N"]
    q, q_n = capture.plans
    assert (q_n.before, q_n.after, q_n.cause) == (1 - q.before, 1 - q.after, q.cause)
    deck = search.trial_deck(dfrbp, capture, (0.0186, 0.0186), -0.05, AnyStates(), "entry1-1")
    assert {"lvl", "dly", "bck", "lvl2", "dly2", "bck2"} <= set(deck.measures)
    assert "v(q_n_1)" in deck.text and set(deck.may_fail) == {"dly", "bck", "dly2", "bck2"}


@pytest.mark.parametrize("late", ["dly", "dly2"])
def test_either_output_pushed_out_sets_the_value(dfrbp, monkeypatch, late):
    # one output is late (400 ps against a 300 ps reference) below 0.2 ns, the other never
    def result(deck):
        offset = deck_offset(deck)
        values = mirrored({"lvl": VDD, "dly": 280e-12, "bck": None})
        if offset < 0.2:
            values[late] = 400e-12
        return values

    decks = []

    def run_unique(batch, **options):
        decks.extend(batch)
        return [mirrored({"lvl": VDD, "dly": 300e-12, "bck": None}) if deck.name.endswith("reference")
                else result(deck) for deck in batch]

    monkeypatch.setattr(search, "run_unique", run_unique)
    entry, states = one_entry(dfrbp)
    search.drive(dfrbp, [entry], states, progress=False)
    assert entry.error is None and entry.search.value == pytest.approx(0.2)


# deciding a check point against its band

@pytest.mark.parametrize("boundary, side, bounds", [
    (0.2013, "inside", (0.1975, 0.2025)),
    (0.2026, "above", (0.2030, math.inf)),
    (0.1969, "below", (-math.inf, 0.1970)),
])
def test_decision_places_the_value_against_its_band(boundary, side, bounds):
    decision = search.Decision(0.2 - 0.0025, 0.2 + 0.0025)
    tried = run_to_end(decision, boundary)
    assert decision.side == side and decision.bounds == pytest.approx(bounds)
    assert tried[0] == pytest.approx(0.2025) and len(tried) <= 2
    with pytest.raises(SearchError, match="does not find it"):
        decision.value


def test_decision_just_inside_and_just_past_the_band():
    # the lowest passing lattice point 0.1975 ns lies 2.5 ps below 0.2 ns: inside; 0.1970 ns lies 3.0 ps below
    for boundary, side in ((0.19750, "inside"), (0.19700, "below"), (0.20250, "inside"), (0.20300, "above")):
        decision = search.Decision(0.2 - 0.0025, 0.2 + 0.0025)
        run_to_end(decision, boundary)
        assert decision.side == side, boundary


def test_committed_value_anywhere_makes_the_whole_table_take_every_rule_at_once(dfrbp):
    # one committed hold value, the other entries search from their neighbours under the same combined rule
    table_name, edge = "D-hold_rising", "rise"
    tables = search.build_tables(dfrbp, [c for c in dfrbp.cell.constraints if c.name == table_name],
                                 committed={(table_name, edge, (0.0186, 0.0186)): -0.0400})
    table = next(item for item in tables if item.edge == edge)
    assert {entry.rule for entry in table.entries} == {"quiet+capture"}
    assert len(table.entries) == len(table.positions)
    assert sum(entry.committed is not None for entry in table.entries) == 1

import dataclasses

import pytest

from emberlib import decks as deckgen
from emberlib import measure
from emberlib.cells import levels_after
from emberlib.characterise import Context
from emberlib.runner import Deck, RunStats, run
from emberlib.search import (WINDOW_NS, Trial, classify, classify_reference, placed_events, suffix, trial_deck,
                             trials_of)
from emberlib.state import STEPS, SETTLE_NS, TAIL_NS, output_loads, run_states, start_checks
from conftest import ROOT, WORKERS, committed_constraint_ns

CORNER = "slow_1p08V_125C"
CONSTRAINT = "D-hold_rising"
POSITION = (-1, -1)
SLEWS = (2.5074, 2.5074)
LATTICE_NS = 0.0005
DATA_LATE_NS = 3.5
MAX_DOUBLINGS = 8

# capture boundaries (ps) on Q and Q_N in each history of the table (the history study), where the searches start;
# the method writes the largest
HISTORY_PS = {"settled": {"rise": -397.5, "fall": -301.5}, "recent": {"rise": -386.0, "fall": -289.5},
              "recent0.2ns": {"rise": -385.5, "fall": -288.5}}
# how far each variation moves the boundary of the settled history, in which they were measured
MOVES_PS = {"transient reference": {"rise": -0.5, "fall": 0.5},
            "watched Q alone": {"rise": -1.0, "fall": -8.0},
            "watched Q_N alone": {"rise": 0.0, "fall": 0.0},
            "settle time 1 ns": {"rise": 0.0, "fall": 0.0},
            "settle time 8 ns": {"rise": 0.0, "fall": 0.0}}
MOVE_TOLERANCE_PS = 1.0
COMMITTED_TOLERANCE_PS = 0.5


class LatticeSearch:
    """The smallest passing point of the 0.5 ps lattice, from a bracket of `half` points either side of `start`.

    An end that gives the wrong verdict moves outward by the bracket's width, which then doubles, as in the
    package's own search.
    """

    def __init__(self, start, half=4):
        self.low, self.high, self.width = start - half, start + half, 2 * half
        self.phase = "high"
        self.low_fails = False
        self.doublings = 0
        self.history = []

    @property
    def done(self):
        return self.phase == "done"

    @property
    def value(self):
        assert self.done, f"the search has not finished ({self.history})"
        return self.high

    def point(self):
        if self.phase == "high":
            return self.high
        if self.phase == "low":
            return self.low
        return (self.low + self.high) // 2

    def record(self, passed):
        point = self.point()
        self.history.append((point, passed))
        if self.phase == "high":
            if passed:
                self.phase = "bisect" if self.low_fails else "low"
            else:
                self.low, self.high = self.high, self.high + self.width
                self.low_fails = True
                self.widen()
        elif self.phase == "low":
            if passed:
                self.low, self.high = self.low - self.width, self.low
                self.widen()
            else:
                self.phase = "bisect"
        elif passed:
            self.high = point
        else:
            self.low = point
        if self.phase == "bisect" and self.high - self.low <= 1:
            self.phase = "done"

    def widen(self):
        self.doublings += 1
        assert self.doublings <= MAX_DOUBLINGS, f"no bracket after {MAX_DOUBLINGS} doublings: {self.history}"
        self.width *= 2


@dataclasses.dataclass
class Watch:
    """One trial judged on some of its outputs, each (plan number, reference delay in ns or None), at one settle
    time."""
    trial: Trial
    outputs: list
    extra_ns: float = 0.0


class Boundary:
    """A lattice search whose trial passes only when every watch passes."""

    def __init__(self, name, watches, start, half=4):
        self.name, self.watches = name, watches
        self.search = LatticeSearch(start, half)
        self.late = 0.0
        self.reasons = []

    @property
    def done(self):
        return self.search.done

    @property
    def value_ps(self):
        return self.search.value * LATTICE_NS * 1e3

    def decks(self, context, states):
        offset = self.search.point() * LATTICE_NS
        return [trial_deck(context, watch.trial, SLEWS, offset, states, label(watch.trial),
                           extra_ns=watch.extra_ns + self.late) for watch in self.watches]

    def record(self, context, results):
        verdicts = [classify(result, watch.trial.plans[number], context.corner.vdd, reference, suffix(number))
                    for watch, result in zip(self.watches, results) for number, reference in watch.outputs]
        kinds = [verdict for verdict, _ in verdicts]
        self.reasons.append((self.search.point(), verdicts))
        if "fail" not in kinds and "unresolved" in kinds:
            # as the package does: once more with the settle time a window later, then give up
            assert not self.late, f"{self.name}: unresolved twice at {self.search.point()}: {verdicts}"
            self.late = WINDOW_NS
            return
        self.late = 0.0
        self.search.record("fail" not in kinds)


class Runs:
    """Every deck through the package's runner, two workers, each distinct text run once."""

    def __init__(self, context, folder):
        self.context, self.folder = context, folder
        self.results = {}
        self.requested = 0
        self.stats = RunStats()

    def __call__(self, decks):
        self.requested += len(decks)
        fresh = {}
        for deck in decks:
            if deck.text not in self.results:
                fresh.setdefault(deck.text, deck)
        if fresh:
            found = run(list(fresh.values()), workers=WORKERS, cache=self.folder / "cache", runs=self.folder / "runs",
                        kit=self.context.kit, stats=self.stats, progress=False)
            self.results.update(zip(fresh, found))
        return [self.results[deck.text] for deck in decks]


def label(trial):
    return "m4"


def search_all(context, boundaries, states, runs):
    """Every boundary to its end, one trial of each open boundary a round, the round's decks run together."""
    while True:
        active = [boundary for boundary in boundaries if not boundary.done]
        if not active:
            return boundaries
        asked = [boundary.decks(context, states) for boundary in active]
        results = iter(runs([deck for decks in asked for deck in decks]))
        for boundary, decks in zip(active, asked):
            boundary.record(context, [next(results) for _ in decks])


def hold_trials(context):
    """Every trial of the table in every history, by edge, rule and history."""
    constraint = next(item for item in context.cell.constraints if item.name == CONSTRAINT)
    found = trials_of(context, constraint, "searched") + trials_of(context, constraint, "other")
    return {(trial.edge, trial.rule, trial.history.label): trial for trial in found}


def states_of(context, trials, runs):
    setups = [trial.setup for trial in trials]
    return run_states(context, setups, workers=WORKERS, cache=runs.folder / "cache", runs=runs.folder / "runs",
                      stats=runs.stats, progress=False)


def references_ns(context, trial, states, runs):
    """The package's own references of every watched output: the same deck with the data changing long after the
    output has settled, in the trial's history."""
    deck = trial_deck(context, trial, SLEWS, 0.0, states, label(trial), reference=True)
    [result] = runs([deck])
    found = []
    for number, plan in enumerate(trial.plans):
        verdict, reason = classify_reference(result, plan, context.corner.vdd, tag=suffix(number))
        assert verdict == "pass", f"{deck.name}: {reason}"
        found.append(result["dly" + suffix(number)] * 1e9)
    return found


def transient_reference_deck(context, trial, data_late=True):
    """The reference copy set up by a transient in the same deck, with no nodesets, then the clock edge and the
    data changing DATA_LATE_NS after it (threshold to threshold).

    The clock ramp starts where the state deck reads its nodes, so the two histories differ only in what
    follows: the DC point in the package's reference, the transient itself here.
    """
    cell, corner, vdd = context.cell, context.corner, context.corner.vdd
    fast = context.fast_ramps()
    points, _, end = deckgen.stimulus([trial.setup], cell.inputs, vdd, fast, fast, SETTLE_NS, 0.0)
    clock_start = end + SETTLE_NS
    events = placed_events(context, trial, SLEWS, DATA_LATE_NS, clock_start)
    events = events if data_late else events[:1]
    levels = levels_after(trial.setup, cell.inputs)
    for event in sorted(events, key=lambda event: event.start):
        points[event.pin] += [(event.start, levels[event.pin] * vdd), (event.end, event.level * vdd)]
        levels[event.pin] = event.level
    clock = events[trial.plan.cause]
    settle = max(event.end for event in events) + WINDOW_NS
    lines, starts = start_checks(context, 1, trial.setup, clock_start)
    may_fail = ()
    for number, plan in enumerate(trial.plans):
        tag = suffix(number)
        node = plan.output.lower() + "_1"
        output_edge = "rise" if plan.after == 1 else "fall"
        back = "fall" if output_edge == "rise" else "rise"
        lines += [measure.level_statement(f"lvl{tag}", node, settle * 1e-9),
                  measure.delay_statement(f"dly{tag}", f"{clock.pin.lower()}_1", node,
                                          "rise" if clock.rising else "fall", output_edge, context.levels, vdd,
                                          clock.start * 1e-9),
                  f".meas tran bck{tag} when v({node})={context.levels.delay_output(back) * vdd:.6g} {back}=1 "
                  f"td={clock.start * 1e-9:.6g}"]
        may_fail += (f"dly{tag}", f"bck{tag}")
    copies = [{"number": 1, "stimulus": deckgen.sources(points), "loads": output_loads(context), "nodeset": []}]
    what = "data late" if data_late else "data held"
    title = f"constraint {cell.name} {trial.name} {label(trial)} reference after a transient, {what}, at {corner.name}"
    text = deckgen.render("constraint.sp", corner, context.kit, title, copies=copies,
                          ports=deckgen.ports(cell, shared_inputs=False), cell=cell.name, step=STEPS["constraint"],
                          stop=f"{settle + TAIL_NS:.6g}n", measures=lines)
    name = f"{corner.name}/{cell.name}/constraint-{trial.name}-{label(trial)}-transient-" + what.replace(" ", "-")
    return Deck(name, text, may_fail=may_fail, starts=tuple(starts))


def transient_references_ns(context, trial, runs, data_late=True):
    [result] = runs([transient_reference_deck(context, trial, data_late)])
    found = []
    for number, plan in enumerate(trial.plans):
        verdict, reason = classify(result, dataclasses.replace(plan, returns=False), context.corner.vdd,
                                   tag=suffix(number))
        assert verdict == "pass", f"{trial.name} transient reference: {reason}"
        found.append(result["dly" + suffix(number)] * 1e9)
    return found


def lattice_point(value_ns):
    return round(value_ns / LATTICE_NS)


@pytest.mark.slow
def test_capture_hold_at_the_largest_slews(kit, tmp_path):
    context = Context("sg13g2_dfrbp_2", CORNER, kit=kit, root=ROOT)
    runs = Runs(context, tmp_path)
    trials = hold_trials(context)
    edges, histories = ("rise", "fall"), list(HISTORY_PS)
    assert {label for _, _, label in trials} == set(histories), sorted(trials)
    captures = {(edge, label): trials[(edge, "capture", label)] for edge in edges for label in histories}
    states = states_of(context, list(trials.values()), runs)

    # each history's own boundary on Q and Q_N, and the method's, where every history must pass
    references = {key: references_ns(context, trial, states, runs) for key, trial in captures.items()}
    own = {key: Watch(trial, list(enumerate(references[key]))) for key, trial in captures.items()}
    alone = {(edge, label): Boundary(f"{edge} {label}", [own[(edge, label)]],
                                     lattice_point(HISTORY_PS[label][edge] / 1e3), half=1)
             for edge in edges for label in histories}
    method = {edge: Boundary(f"{edge} method", [own[(edge, label)] for label in histories],
                             lattice_point(max(HISTORY_PS[label][edge] for label in histories) / 1e3), half=1)
              for edge in edges}
    search_all(context, list(alone.values()) + list(method.values()), states, runs)
    quiet = {edge: [Watch(trials[(edge, "quiet", label)], [(0, None), (1, None)]) for label in histories]
             for edge in edges}
    combined = {edge: Boundary(f"{edge} with the quiet trial", [own[(edge, label)] for label in histories]
                               + quiet[edge], method[edge].search.value, half=1) for edge in edges}

    # one variation at a time, in the settled history
    settled = {edge: captures[(edge, "settled")] for edge in edges}
    base = {edge: own[(edge, "settled")] for edge in edges}
    variations = {
        "transient reference": {edge: [Watch(trial, list(enumerate(transient_references_ns(context, trial, runs))))]
                                for edge, trial in settled.items()},
        "watched Q alone": {edge: [Watch(trial, [(0, references[(edge, "settled")][0])])]
                            for edge, trial in settled.items()},
        "watched Q_N alone": {edge: [Watch(trial, [(1, references[(edge, "settled")][1])])]
                              for edge, trial in settled.items()},
        "settle time 1 ns": {edge: [dataclasses.replace(base[edge], extra_ns=1.0 - WINDOW_NS)] for edge in edges},
        "settle time 8 ns": {edge: [dataclasses.replace(base[edge], extra_ns=8.0 - WINDOW_NS)] for edge in edges},
    }
    moved = {}
    for name, by_edge in variations.items():
        moved[name] = {edge: Boundary(f"{edge} {name}", watches, lattice_point(
            (HISTORY_PS["settled"][edge] + MOVES_PS[name][edge]) / 1e3), half=1)
            for edge, watches in by_edge.items()}
    boundaries = list(combined.values()) + [boundary for by_edge in moved.values() for boundary in by_edge.values()]
    search_all(context, boundaries, states, runs)

    figures = {}
    for edge in edges:
        figures[edge] = {"committed": committed_constraint_ns(context, CONSTRAINT, edge, POSITION) * 1e3,
                         "method": method[edge].value_ps, "with quiet": combined[edge].value_ps,
                         **{label: alone[(edge, label)].value_ps for label in histories},
                         **{f"reference {output} {label}": references[(edge, label)][number] * 1e3
                            for label in histories for number, output in enumerate(("Q", "Q_N"))},
                         **{name: moved[name][edge].value_ps - alone[(edge, "settled")].value_ps for name in moved}}
        figures[edge] = {key: round(value, 2) for key, value in figures[edge].items()}
    summary = f"{figures} ({runs.stats.simulated} decks run)"
    print(summary)
    for edge in edges:
        assert abs(figures[edge]["method"] - figures[edge]["committed"]) <= COMMITTED_TOLERANCE_PS, summary
        assert figures[edge]["method"] == max(figures[edge][label] for label in histories), summary
        assert figures[edge]["with quiet"] == figures[edge]["method"], summary
        for name in moved:
            assert abs(figures[edge][name] - MOVES_PS[name][edge]) <= MOVE_TOLERANCE_PS, summary

"""Setup, hold, recovery, removal and pulse width, by bisection on the offset between two edges."""

from dataclasses import dataclass, field

from . import EmberError
from . import decks as deckgen
from . import measure
from .cells import base_rule, trial_plan
from .runner import Deck, Progress, run
from .state import EDGE_NS, MAX_STEP, TAIL_NS, copy_block, output_loads, start_checks

PUSH_OUT = 0.10
GLITCH = 0.10
RESOLUTION_NS = 0.0005
MAX_STEPS = 16
MAX_DOUBLINGS = 8
WINDOW_NS = 2.0
WIDE_NS = {"setup": (-1.0, 1.0), "hold": (-1.0, 1.0), "pulse": (0.001, 1.0)}
ONE_NEIGHBOUR_NS = 0.025
EXTRAPOLATED_NS = 0.010
PULSE_FLOOR_NS = 0.0005


class SearchError(EmberError):
    pass


class Bisection:
    """The smallest passing offset (ns) of one entry, from a bracket whose relaxed end passes and tight end fails.

    An end that gives the wrong verdict moves outward by the bracket's width, which then doubles, at most
    MAX_DOUBLINGS times in all. Bisection stops at RESOLUTION_NS or after MAX_STEPS steps, and the answer is
    the passing end.
    """

    def __init__(self, low, high, floor=None):
        if high <= low:
            raise SearchError(f"bracket {low:.6g} to {high:.6g} ns is empty")
        if floor is not None and low < floor:
            low = floor
        self.low, self.high, self.floor = low, high, floor
        self.width = high - low
        self.phase = "relaxed"
        self.tight_known = False
        self.doublings = self.steps = self.trials = 0
        self.last = {}
        self.error = None

    @classmethod
    def probe(cls, value, half):
        """A search that first tries `value`: a pass ends it there, and a fail starts a bracket above it."""
        search = cls(value, value + 2 * half)
        search.phase = "probe"
        return search

    @property
    def done(self):
        return self.phase in ("done", "failed")

    @property
    def probed(self):
        """True when the search ended at its probe, which passed."""
        return self.phase == "done" and self.last.get("probe", (None, None))[1] == "pass"

    @property
    def value(self):
        if self.phase != "done":
            raise SearchError(f"the search has not finished ({self.phase}{': ' + self.error if self.error else ''})")
        return self.high

    def offset(self):
        return {"probe": self.low, "relaxed": self.high, "tight": self.low,
                "bisect": (self.low + self.high) / 2}.get(self.phase)

    def _fail(self, message):
        self.phase = "failed"
        self.error = message

    def _out_of_doublings(self):
        if self.doublings < MAX_DOUBLINGS:
            self.doublings += 1
            return False
        relaxed, tight = self.last.get("relaxed"), self.last.get("tight")
        self._fail(f"no bracket after {MAX_DOUBLINGS} doublings: relaxed end "
                   + (f"{relaxed[0]:.6g} ns {relaxed[1]}" if relaxed else "not tried")
                   + ", tight end " + (f"{tight[0]:.6g} ns {tight[1]}" if tight else "not tried"))
        return True

    def record(self, verdict):
        if verdict not in ("pass", "fail"):
            raise SearchError(f"verdict {verdict!r} is neither pass nor fail")
        if self.done:
            raise SearchError("the search has ended and takes no more verdicts")
        offset = self.offset()
        self.trials += 1
        if self.phase == "probe":
            self.last["probe"] = (offset, verdict)
            if verdict == "pass":
                self.high = offset
                self.phase = "done"
                return
            self.last["tight"] = (offset, verdict)
            self.tight_known = True
            self.phase = "relaxed"
            return
        if self.phase == "relaxed":
            self.last["relaxed"] = (offset, verdict)
            if verdict == "pass":
                self.phase = "bisect" if self.tight_known else "tight"
            elif not self._out_of_doublings():
                # the failing relaxed end is now the tight end, known to fail
                self.low, self.high = self.high, self.high + self.width
                self.width *= 2
                self.tight_known = True
        elif self.phase == "tight":
            self.last["tight"] = (offset, verdict)
            if verdict == "fail":
                self.phase = "bisect"
            elif self.floor is not None and self.low <= self.floor:
                self._fail(f"the trial passes at {self.low:.6g} ns, the smallest offset allowed")
            elif not self._out_of_doublings():
                self.low, self.high = self.low - self.width, self.low
                if self.floor is not None:
                    self.low = max(self.low, self.floor)
                self.width *= 2
        else:
            if verdict == "pass":
                self.high = offset
            else:
                self.low = offset
            self.steps += 1
        if self.phase == "bisect" and (self.high - self.low <= RESOLUTION_NS * (1 + 1e-9) or self.steps >= MAX_STEPS):
            self.phase = "done"


@dataclass(frozen=True)
class Plan:
    """The watched output's level before and after a met trial, and the event that switches it (None: quiet).

    A plan that `returns` (a followed pulse) switches to `after` on its first edge and back to `before` on
    its second.
    """
    output: str
    before: int
    after: int
    cause: int = None
    returns: bool = False

    @property
    def reference(self):
        """The plan of the reference, where only the switching edge comes."""
        return Plan(self.output, self.before, self.after, self.cause)

    @property
    def final(self):
        return self.before if self.returns else self.after


@dataclass
class Trial:
    """One rule of one constraint table: its set-up and what the output must do."""
    constraint: object
    edge: str
    rule: str
    setup: list
    plan: Plan

    @property
    def name(self):
        return f"{self.constraint.name}-{self.edge}-{self.rule}"


def trials_of(context, constraint):
    trials = []
    for edge in constraint.edges:
        for rule in constraint.rules(edge):
            before, after, cause = trial_plan(context.cell, context.logic, constraint, edge, rule)
            trials.append(Trial(constraint, edge, rule, constraint.setups[(edge, rule)],
                                Plan(constraint.output, before, after, cause, returns=base_rule(rule) == "follow")))
    return trials


def placed_events(context, trial, slews, offset, edge_ns):
    """The trial's two ramps at `offset` (ns), placed by their threshold crossings, the first from `edge_ns`.

    Offsets run from the constrained edge to the related one for setup and recovery, from the related
    edge to the constrained one for hold and removal, and between the two edges of a pulse. Ramps of one
    pin that overlap make a clipped pulse.
    """
    constraint = trial.constraint
    crossings = [-offset, 0.0] if constraint.kind == "setup" else [0.0, offset]
    placed = []
    for (pin, level, role), crossing in zip(constraint.events(trial.edge), crossings):
        slew = slews[0] if role == "constrained" else slews[1]
        ramp = context.ramps(slew)[level == 1]
        share = context.levels.delay_input("rise") if level == 1 else 1 - context.levels.delay_input("fall")
        placed.append((pin, level, crossing - ramp * share, ramp))
    shift = edge_ns - min(start for _, _, start, _ in placed)
    return [deckgen.Event(pin, level, start + shift, ramp) for pin, level, start, ramp in placed]


def reference_parts(trial, events, edge_ns):
    """Set-up and event of the trial's reference: every edge before the switching one has long settled."""
    cause = trial.plan.cause
    setup = list(trial.setup) + [{event.pin: (event.level, False)} for event in events[:cause]]
    event = events[cause]
    return setup, [deckgen.Event(event.pin, event.level, edge_ns, event.ramp)]


def trial_deck(context, trial, slews, offset, states, label, extra_ns=0.0, reference=False):
    """One trial of `trial` at `offset` (ns), or its reference, in a deck of one copy."""
    cell, corner, levels, vdd = context.cell, context.corner, context.levels, context.corner.vdd
    events = placed_events(context, trial, slews, offset, EDGE_NS)
    setup, cause = trial.setup, trial.plan.cause
    if reference:
        setup, events = reference_parts(trial, events, EDGE_NS)
        cause = 0
    first = min(event.start for event in events)
    settle = max(event.end for event in events) + WINDOW_NS + extra_ns
    output = trial.plan.output.lower()
    node = f"{output}_1"
    copies = [copy_block(context, 1, setup, events, output_loads(context), states)]
    lines, starts = start_checks(context, 1, setup, first)
    lines.append(measure.level_statement("lvl", node, settle * 1e-9))
    may_fail = ()
    if cause is None or (trial.plan.returns and not reference):
        kind = "max" if trial.plan.before == 0 else "min"
        lines.append(f".meas tran ext {kind} v({node}) from={first * 1e-9:.6g} to={settle * 1e-9:.6g}")
    if cause is not None:
        event = events[cause]
        output_edge = "rise" if trial.plan.after == 1 else "fall"
        back = "fall" if output_edge == "rise" else "rise"
        lines.append(measure.delay_statement("dly", f"{event.pin.lower()}_1", node, "rise" if event.rising else "fall",
                                             output_edge, levels, vdd, event.start * 1e-9))
        lines.append(f".meas tran bck when v({node})={levels.delay_output(back) * vdd:.6g} {back}=1 "
                     f"td={event.start * 1e-9:.6g}")
        may_fail = ("dly", "bck")
    what = "reference" if reference else f"offset {offset * 1e3:.4f} ps"
    title = f"constraint {cell.name} {trial.name} {label} {what} at {corner.name}"
    text = deckgen.render("constraint.sp", corner, context.kit, title, copies=copies,
                          ports=deckgen.ports(cell, shared_inputs=False), cell=cell.name, step=MAX_STEP,
                          stop=f"{settle + TAIL_NS:.6g}n", measures=lines)
    suffix = "reference" if reference else f"{offset * 1e3:+.4f}ps" + (f"-late{extra_ns:g}" if extra_ns else "")
    return Deck(f"{corner.name}/{cell.name}/constraint-{trial.name}-{label}-{suffix}", text, may_fail=may_fail,
                starts=tuple(starts))


def classify(result, plan, vdd, reference_ns=None):
    """pass, fail or unresolved, with the reason, from the measures that every trial gives.

    The output's level at the settle time decides first: near the rail of a met trial it may pass, near
    the other rail it fails, and between the rails the trial is unresolved. A quiet output then must not
    move more than GLITCH of the supply, and a switching one must not cross back and must be at most
    (1 + PUSH_OUT) times the reference delay.
    """
    needed = ["lvl"] + (["ext"] if plan.cause is None or plan.returns else []) + \
        (["dly", "bck"] if plan.cause is not None else [])
    missing = [name for name in needed if name not in result]
    if missing:
        raise SearchError(f"a trial's result lacks {', '.join(missing)}")
    level = result["lvl"]
    if abs(level - plan.final * vdd) > GLITCH * vdd:
        if abs(level - (1 - plan.final) * vdd) <= GLITCH * vdd:
            return "fail", f"{plan.output} at {level:.3f} V, the other rail, at the settle time"
        return "unresolved", f"{plan.output} at {level:.3f} V, between the rails, at the settle time"
    if plan.cause is None:
        swing = abs(result["ext"] - plan.before * vdd)
        if swing > GLITCH * vdd:
            return "fail", f"{plan.output} moved {swing:.3f} V from its rail"
        return "pass", f"{plan.output} moved {swing:.3f} V at most"
    delay = result["dly"]
    if delay is None:
        return "fail", f"{plan.output} did not cross its threshold after the edge"
    if plan.returns:
        short = abs(result["ext"] - plan.after * vdd)
        if short > GLITCH * vdd:
            return "fail", f"{plan.output} came {short:.3f} V short of its rail before returning"
    elif result["bck"] is not None:
        return "fail", f"{plan.output} crossed its threshold back at {result['bck'] * 1e9:.4f} ns"
    delay_ns = delay * 1e9
    if reference_ns is not None and delay_ns > (1 + PUSH_OUT) * reference_ns:
        return "fail", (f"delay {delay_ns * 1e3:.1f} ps over {(1 + PUSH_OUT) * reference_ns * 1e3:.1f} ps, "
                        f"{1 + PUSH_OUT:g} times the reference")
    return "pass", f"delay {delay_ns * 1e3:.1f} ps"


def start_bracket(kind, position, done, index_1, index_2):
    """(low, high) in ns for an entry, from its finished neighbours in the grid; None while they run.

    The first entry takes a wide bracket. The rest of the first row and column start from their one or
    two previous entries, extrapolated linearly against the square root of the slew, along which
    constraints run nearly straight. An inner entry adds the step that the row above took between the
    same two columns to its left neighbour.
    """
    row, column = position
    if (row, column) == (0, 0):
        return WIDE_NS[kind]
    if row >= 1 and column >= 1:
        needed = [(row, column - 1), (row - 1, column), (row - 1, column - 1)]
        if any(place not in done for place in needed):
            return None
        left, above, diagonal = (done[place] for place in needed)
        guess, half = left + above - diagonal, EXTRAPOLATED_NS
        return guess - half, guess + half
    index, along = (index_2, column) if row == 0 else (index_1, row)
    line = [(index[k] ** 0.5, done.get((0, k) if row == 0 else (k, 0))) for k in (along - 1, along - 2) if k >= 0]
    if any(value is None for _, value in line):
        return None
    if len(line) == 1:
        guess, half = line[0][1], ONE_NEIGHBOUR_NS
    else:
        (first_root, first), (second_root, second) = line
        guess = first + (first - second) * (index[along] ** 0.5 - first_root) / (first_root - second_root)
        half = EXTRAPOLATED_NS
    return guess - half, guess + half


@dataclass
class Entry:
    """One grid position of one table, searched under one or more trials, all of which must pass.

    An entry with a `ceiling` waits for that entry and first tries its value: a flop's quiet hold only
    needs searching where its trial fails at the capture value, because the larger of the two is written.
    """
    table: object
    trials: list
    position: tuple
    slews: tuple
    bracket: tuple = None
    ceiling: object = None
    references: list = None
    search: Bisection = None
    extra: float = 0.0
    decks: int = 0
    error: str = None
    history: list = field(default_factory=list)

    @property
    def label(self):
        return "entry" + "-".join(str(index + 1) for index in self.position)

    @property
    def rule(self):
        return "+".join(trial.rule for trial in self.trials)

    @property
    def kind(self):
        return self.trials[0].constraint.kind


@dataclass
class Table:
    constraint: object
    edge: str
    template: str
    index_1: list
    index_2: list
    trials: list
    entries: list = field(default_factory=list)

    @property
    def positions(self):
        columns = range(len(self.index_2)) if self.index_2 is not None else [0]
        return [(row, column) for row in range(len(self.index_1)) for column in columns]

    def values(self, rule):
        return {entry.position: entry.search.value for entry in self.entries
                if entry.rule == rule and entry.search and entry.search.phase == "done"}


def setups_needed(context, trials):
    """Every set-up that a trial or its reference starts from."""
    setups = []
    for trial in trials:
        setups.append(trial.setup)
        if trial.plan.cause is not None:
            events = trial.constraint.events(trial.edge)
            setups.append(list(trial.setup) + [{pin: (level, False)} for pin, level, _ in events[:trial.plan.cause]])
    return setups


def run_unique(decks, **options):
    """Results of decks, each distinct text simulated once."""
    first = {}
    for deck in decks:
        first.setdefault(deck.text, deck)
    unique = list(first.values())
    results = dict(zip((deck.text for deck in unique), run(unique, progress=False, **options)))
    return [results[deck.text] for deck in decks]


def verdict_of(verdicts):
    """A trial of several rules passes when all pass, fails when any fails, and is unresolved otherwise."""
    kinds = [verdict for verdict, _ in verdicts]
    verdict = "fail" if "fail" in kinds else "unresolved" if "unresolved" in kinds else "pass"
    return verdict, "; ".join(reason for _, reason in verdicts)


def drive(context, entries, states, progress=True, **options):
    """Run every entry's search to its end in rounds, one trial of each active entry a round.

    Entries that have a `bracket` start from it; the others start from their neighbours as these finish.
    Returns the entries; those that could not finish carry their error.
    """
    vdd = context.corner.vdd
    jobs = [(entry, number, trial) for entry in entries for number, trial in enumerate(entry.trials)]
    for entry in entries:
        entry.references = [None] * len(entry.trials)
    switching = [(entry, number, trial) for entry, number, trial in jobs if trial.plan.cause is not None]
    decks = [trial_deck(context, trial, entry.slews, 0.0, states, entry.label, reference=True)
             for entry, _, trial in switching]
    for (entry, number, trial), deck, result in zip(switching, decks, run_unique(decks, **options)):
        verdict, reason = classify(result, trial.plan.reference, vdd)
        if verdict != "pass":
            entry.error = f"{deck.name}: the reference trial does not switch as the logic says ({reason})"
        else:
            entry.references[number] = result["dly"] * 1e9
        entry.decks += 1
    meter = Progress(len(entries), "constraint entries") if progress else None
    while True:
        for entry in entries:
            if entry.search is None and entry.error is None and entry.ceiling is not None:
                if entry.ceiling.error:
                    entry.error = f"{entry.rule} {entry.label}: the {entry.ceiling.rule} entry it waits for failed"
                elif entry.ceiling.search and entry.ceiling.search.phase == "done":
                    entry.search = Bisection.probe(entry.ceiling.search.value, EXTRAPOLATED_NS)
                continue
            if entry.search is None and entry.error is None:
                bracket = entry.bracket or start_bracket(entry.kind, entry.position, entry.table.values(entry.rule),
                                                         entry.table.index_1, entry.table.index_2)
                if bracket:
                    entry.search = Bisection(*bracket, floor=PULSE_FLOOR_NS if entry.kind == "pulse" else None)
        active = [entry for entry in entries if entry.search and not entry.search.done and entry.error is None]
        if not active:
            break
        decks = [trial_deck(context, trial, entry.slews, entry.search.offset(), states, entry.label,
                            extra_ns=entry.extra) for entry in active for trial in entry.trials]
        results = iter(zip(decks, run_unique(decks, **options)))
        for entry in active:
            verdicts, names = [], []
            for number, trial in enumerate(entry.trials):
                deck, result = next(results)
                names.append(deck.name)
                verdicts.append(classify(result, trial.plan, vdd, entry.references[number]))
            entry.decks += len(entry.trials)
            verdict, reason = verdict_of(verdicts)
            entry.history.append((entry.search.offset(), verdict, reason))
            if verdict == "unresolved":
                if entry.extra:
                    entry.error = (f"{', '.join(names)}: unresolved also with the settle time {WINDOW_NS:g} ns "
                                   f"later ({reason})")
                entry.extra = WINDOW_NS
                continue
            entry.extra = 0.0
            entry.search.record(verdict)
            if entry.search.phase == "failed":
                entry.error = f"{', '.join(names)}: {entry.search.error}"
        if meter:
            finished = sum(1 for entry in entries if entry.error or (entry.search and entry.search.done))
            meter.show(finished, f"{sum(entry.decks for entry in entries)} decks")
    for entry in entries:
        if entry.search is None and entry.error is None:
            entry.error = f"{entry.rule} {entry.label}: a neighbour's search failed, so no start was found"
    return entries


def larger_of(rules):
    """The written table: per entry the largest value over the rules (a flop's hold: quiet and capture)."""
    tables = list(rules.values())
    result = []
    for row in range(len(tables[0])):
        result.append([])
        for column in range(len(tables[0][row])):
            values = [table[row][column] for table in tables]
            if any(value is None for value in values):
                raise SearchError(f"entry {row + 1},{column + 1} has no value under every rule")
            result[-1].append(max(values))
    return result


def build_tables(context, constraints):
    """A Table per constraint and edge, with an Entry per grid position and rule."""
    tables = []
    for constraint in constraints:
        trials = trials_of(context, constraint)
        for edge in constraint.edges:
            template, index_1, index_2 = context.constraint_grid(constraint, edge)
            table = Table(constraint, edge, template, index_1, index_2,
                          [trial for trial in trials if trial.edge == edge])
            for position in table.positions:
                slews = (index_1[position[0]], index_2[position[1]] if index_2 is not None else None)
                added = {trial.rule: Entry(table, [trial], position, slews) for trial in table.trials}
                # the quiet hold is searched in full at the first entry only, for the record
                for rule in added:
                    capture = rule.replace("quiet", "capture")
                    if base_rule(rule) == "quiet" and capture in added and position != (0, 0):
                        added[rule].ceiling = added[capture]
                table.entries += list(added.values())
            tables.append(table)
    return tables


def constraint_tables(context, constraints, states, progress=True, **options):
    """Search every entry, and return per constraint its grid and, per edge, the written values (library
    units), the value of each rule and the decks each entry took. Raises SearchError naming every entry
    that could not finish."""
    tables = build_tables(context, constraints)
    entries = [entry for table in tables for entry in table.entries]
    drive(context, entries, states, progress=progress, **options)
    failed = [entry.error for entry in entries if entry.error]
    if failed:
        raise SearchError(f"{context.cell.name} at {context.corner.name}: {len(failed)} constraint entries "
                          "failed:\n  " + "\n  ".join(failed))
    unit = 1e-9 / context.time_unit
    result = {}
    for table in tables:
        constraint = table.constraint
        group = result.setdefault(constraint.name, {
            "pin": constraint.pin, "related": constraint.related, "timing_type": constraint.timing_type,
            "template": table.template, "index_1": table.index_1, "index_2": table.index_2, "edges": {}})
        shape = (len(table.index_1), len(table.index_2) if table.index_2 is not None else 1)
        rules = {trial.rule: [[None] * shape[1] for _ in range(shape[0])] for trial in table.trials}
        decks = [[0] * shape[1] for _ in range(shape[0])]
        probed = [[False] * shape[1] for _ in range(shape[0])]
        for entry in table.entries:
            row, column = entry.position
            rules[entry.rule][row][column] = entry.search.value * unit
            decks[row][column] += entry.decks
            probed[row][column] |= entry.search.probed
        group["edges"][table.edge] = {"values": larger_of(rules), "rules": rules, "decks": decks, "probed": probed}
    return result

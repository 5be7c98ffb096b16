"""Setup, hold, recovery, removal and pulse width, by bisection on the offset between two edges."""

import math
from dataclasses import dataclass, field

from . import EmberError
from . import decks as deckgen
from . import measure
from .cells import base_rule, trial_plan
from .runner import Deck, Progress, run
from .state import EDGE_NS, SETTLED, STEPS, TAIL_NS, History, copy_block, output_loads, start_checks

PUSH_OUT = 0.10
GLITCH = 0.10
LATTICE_NS = 0.0005
RESOLUTION_NS = LATTICE_NS
MAX_STEPS = 24
MAX_DOUBLINGS = 8
WINDOW_NS = 2.0
WIDE_NS = {"setup": (-1.0, 1.0), "hold": (-1.0, 1.0), "pulse": (0.001, 1.0)}
ONE_NEIGHBOUR_NS = 0.025
EXTRAPOLATED_NS = 0.010
# the first bracket above a boundary that the other history failed at
CONFIRM_NS = 0.004
PULSE_FLOOR_NS = 0.0005
# a reference's relaxed offset: a constrained edge before the switching one ends this long before that edge's ramp
# begins and at least RELAXED_LEAD_NS before its threshold crossing; an edge after the switching one begins this
# long after the output has settled, at the settle time
RELAXED_GAP_NS = 2.0
RELAXED_LEAD_NS = 3.5


class SearchError(EmberError):
    pass


def lattice_point(offset_ns):
    """The lattice index of an offset that lies on the lattice, or None."""
    point = round(offset_ns / LATTICE_NS)
    return point if abs(point * LATTICE_NS - offset_ns) <= 1e-9 else None


class Walk:
    """What every walk over the lattice shares: it is done once it has ended or failed, and its offset (ns) is that
    of its next point."""

    @property
    def done(self):
        return self.phase in ("done", "failed")

    def offset(self):
        point = self.point()
        return None if point is None else point * LATTICE_NS

    def point_value(self):
        """The lattice point of the value a finished walk found."""
        return lattice_point(self.value)


class Bisection(Walk):
    """The smallest passing lattice point (ns) of one entry, from a bracket whose relaxed end passes and tight end
    fails.

    Offsets are whole multiples of LATTICE_NS, so the answer does not depend on the bracket it started from. An end
    that gives the wrong verdict moves outward by the bracket's width, which then doubles, at most MAX_DOUBLINGS
    times in all. Bisection ends when the two ends are one lattice step apart, and the passing end is the answer. A
    verdict that contradicts an earlier one (a pass below a fail) ends the entry, because the boundary is then not
    one offset.
    """

    def __init__(self, low, high, floor=None, history=None):
        if high <= low:
            raise SearchError(f"bracket {low:.6g} to {high:.6g} ns is empty")
        self.floor = None if floor is None else math.ceil(floor / LATTICE_NS - 1e-9)
        self.low = math.floor(low / LATTICE_NS + 1e-9)
        self.high = math.ceil(high / LATTICE_NS - 1e-9)
        if self.floor is not None:
            self.low = max(self.low, self.floor)
            self.high = max(self.high, self.low + 1)
        self.width = self.high - self.low
        self.phase = "relaxed"
        self.tight_known = False
        self.doublings = self.steps = self.trials = 0
        self.last = {}
        self.error = None
        self.history = list(history or [])

    @classmethod
    def probe(cls, value, half, history=None):
        """A search that first tries the lattice point `value`: a pass ends it there, and a fail starts a bracket
        above it."""
        point = lattice_point(value)
        if point is None:
            raise SearchError(f"probe {value:.6g} ns is not a lattice point")
        search = cls(value, value + 2 * half, history=history)
        search.low = point
        search.phase = "probe"
        return search

    @classmethod
    def above(cls, value, history=None):
        """A search upward from the lattice point `value`, at which the entry is known to fail."""
        point = lattice_point(value)
        if point is None:
            raise SearchError(f"{value:.6g} ns is not a lattice point")
        search = cls(value, value + CONFIRM_NS, history=list(history or []) + [(point, "fail")])
        search.tight_known = True
        search.last["tight"] = (value, "fail")
        return search

    @classmethod
    def beside(cls, history, width, floor=None):
        """A search that starts from verdicts already known [(lattice point, verdict)]: between the highest fail
        and the lowest pass when both are known, else outward from the one end known by `width` (ns), which the
        bracket check widens when it is wrong. None when nothing is known, or when a pass at `floor` leaves
        nothing below it."""
        passes = [point for point, verdict in history if verdict == "pass"]
        fails = [point for point, verdict in history if verdict == "fail"]
        if not passes and not fails:
            return None
        steps = max(1, round(width / LATTICE_NS))
        high = min(passes) if passes else max(fails) + steps
        low = max(fails) if fails else high - steps
        if floor is not None and not fails:
            low = max(low, math.ceil(floor / LATTICE_NS - 1e-9))
            if low >= high:
                # a pass at the floor leaves nothing below it to search
                return None
        if low >= high:
            raise SearchError(f"the known verdicts are not monotonic: a pass at {high * LATTICE_NS * 1e3:+.1f} ps "
                              f"and a fail at {low * LATTICE_NS * 1e3:+.1f} ps")
        search = cls(low * LATTICE_NS, high * LATTICE_NS, floor=floor, history=history)
        search.low, search.high, search.width = low, high, high - low
        search.tight_known = bool(fails)
        if fails:
            search.last["tight"] = (low * LATTICE_NS, "fail")
        if passes:
            search.last["relaxed"] = (high * LATTICE_NS, "pass")
        search.phase = ("bisect" if fails else "tight") if passes else "relaxed"
        if search.phase == "bisect" and high - low <= 1:
            search.phase = "done"
        return search

    @property
    def probed(self):
        """True when the search ended at its probe, which passed."""
        return self.phase == "done" and self.last.get("probe", (None, None))[1] == "pass"

    @property
    def value(self):
        if self.phase != "done":
            raise SearchError(f"the search has not finished ({self.phase}{': ' + self.error if self.error else ''})")
        return self.high * LATTICE_NS

    def point(self):
        return {"probe": self.low, "relaxed": self.high, "tight": self.low,
                "bisect": (self.low + self.high) // 2}.get(self.phase)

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
        point = self.point()
        offset = point * LATTICE_NS
        self.trials += 1
        contradiction = monotonic_breach(self.history, point, verdict)
        self.history.append((point, verdict))
        if contradiction:
            self._fail(contradiction)
            return
        if self.phase == "probe":
            self.last["probe"] = (offset, verdict)
            if verdict == "pass":
                self.high = point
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
                self._fail(f"the trial passes at {offset:.6g} ns, the smallest offset allowed")
            elif not self._out_of_doublings():
                self.low, self.high = self.low - self.width, self.low
                if self.floor is not None:
                    self.low = max(self.low, self.floor)
                self.width *= 2
        else:
            if verdict == "pass":
                self.high = point
            else:
                self.low = point
            self.steps += 1
        if self.phase == "bisect":
            if self.high - self.low <= 1:
                self.phase = "done"
            elif self.steps >= MAX_STEPS:
                self._fail(f"still {(self.high - self.low) * LATTICE_NS * 1e3:g} ps wide after {MAX_STEPS} "
                           "bisection steps")


def monotonic_breach(history, point, verdict):
    """Why a verdict at lattice `point` contradicts the earlier ones of its entry (a pass at or below a fail), or
    None."""
    for earlier, result in history:
        if result == verdict:
            continue
        passing, failing = (point, earlier) if verdict == "pass" else (earlier, point)
        if passing <= failing:
            return (f"not monotonic: the entry passes at {passing * LATTICE_NS * 1e3:+.1f} ps and fails at "
                    f"{failing * LATTICE_NS * 1e3:+.1f} ps")
    return None


class Proof(Walk):
    """Two trials that prove a committed lattice value: the entry passes there and fails one lattice step below.

    Either verdict the other way round leaves the phase "disagree", and the entry is then searched from its
    ordinary start with these verdicts kept in its history.
    """

    def __init__(self, value):
        point = lattice_point(value)
        if point is None:
            raise SearchError(f"committed value {value:.6g} ns is not a lattice point")
        self.at = point
        self.phase = "at"
        self.trials = 0
        self.error = None
        self.history = []
        self.probed = False

    @property
    def value(self):
        if self.phase != "done":
            raise SearchError(f"the proof has not finished ({self.phase})")
        return self.at * LATTICE_NS

    def point(self):
        return {"at": self.at, "below": self.at - 1}.get(self.phase)

    def record(self, verdict):
        if verdict not in ("pass", "fail"):
            raise SearchError(f"verdict {verdict!r} is neither pass nor fail")
        if self.phase not in ("at", "below"):
            raise SearchError("the proof has ended and takes no more verdicts")
        self.trials += 1
        self.history.append((self.point(), verdict))
        if self.phase == "at":
            self.phase = "below" if verdict == "pass" else "disagree"
        else:
            self.phase = "done" if verdict == "fail" else "disagree"


class Decision(Walk):
    """Two trials that place an entry's value against a band (ns) around the value expected there, without finding
    it: a pass at the highest lattice point inside the band and a fail at the highest one below it put the smallest
    passing lattice point inside the band. A fail at the top puts it above the band, a pass below the band puts it
    below. `bounds` gives what is known of the value (ns), open ends as infinities.
    """

    def __init__(self, low, high, history=None):
        if high <= low:
            raise SearchError(f"band {low:.6g} to {high:.6g} ns is empty")
        self.top = math.floor(high / LATTICE_NS + 1e-9)
        self.under = math.ceil(low / LATTICE_NS - 1e-9) - 1
        if self.under >= self.top:
            raise SearchError(f"band {low:.6g} to {high:.6g} ns holds no lattice point")
        self.phase = "top"
        self.side = None
        self.trials = 0
        self.error = None
        self.probed = False
        self.history = list(history or [])

    @property
    def value(self):
        raise SearchError("a decision places a value inside or outside its band and does not find it")

    @property
    def bounds(self):
        if self.phase != "done":
            raise SearchError(f"the decision has not finished ({self.phase})")
        return {"inside": ((self.under + 1) * LATTICE_NS, self.top * LATTICE_NS),
                "above": ((self.top + 1) * LATTICE_NS, math.inf),
                "below": (-math.inf, self.under * LATTICE_NS)}[self.side]

    def point(self):
        return {"top": self.top, "under": self.under}.get(self.phase)

    def record(self, verdict):
        if verdict not in ("pass", "fail"):
            raise SearchError(f"verdict {verdict!r} is neither pass nor fail")
        if self.done:
            raise SearchError("the decision has ended and takes no more verdicts")
        point = self.point()
        self.trials += 1
        contradiction = monotonic_breach(self.history, point, verdict)
        self.history.append((point, verdict))
        if contradiction:
            self.phase, self.error = "failed", contradiction
            return
        if self.phase == "top":
            if verdict == "pass":
                self.phase = "under"
            else:
                self.phase, self.side = "done", "above"
        else:
            self.phase, self.side = "done", "below" if verdict == "pass" else "inside"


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
    def final(self):
        return self.before if self.returns else self.after


@dataclass
class Trial:
    """One rule of one constraint table: its set-up and what each watched output must do (`plans`, the named
    output first)."""
    constraint: object
    edge: str
    rule: str
    setup: list
    plan: Plan
    others: tuple = ()
    history: History = SETTLED

    @property
    def name(self):
        return f"{self.constraint.name}-{self.edge}-{self.rule}" + \
            ("" if self.history == SETTLED else f"-{self.history.label}")

    @property
    def plans(self):
        return (self.plan,) + tuple(self.others)


def table_histories(constraint, edge):
    """The histories a table's trials run in, the searched one first: settled and one recent history per read time
    of the table."""
    histories = [SETTLED] + [History("recent", read) for read in constraint.recent_reads(edge)]
    searched = SETTLED if constraint.searched_history(edge) == "settled" else histories[1]
    return [searched] + [history for history in histories if history != searched]


def every_history(context, constraint):
    """True for a flop's holds, whose histories disagree so often that every bisection step runs all of them."""
    return bool(context.cell.ff) and constraint.timing_type.startswith("hold")


def table_trials(context, constraint, edge, history=None):
    """The trials a table searches with and those that confirm its boundary: the searched history's and the
    others', or for a flop's hold every history's trials and no confirming ones. A `history` runs that one alone."""
    if history is not None:
        return [trial for trial in trials_of(context, constraint, history) if trial.edge == edge], []
    searched = [trial for trial in trials_of(context, constraint) if trial.edge == edge]
    others = [trial for trial in trials_of(context, constraint, "other") if trial.edge == edge]
    if every_history(context, constraint):
        return searched + others, []
    return searched, others


def trials_of(context, constraint, which="searched"):
    """Every trial of a constraint group, a rule of an edge each, in the history `which`: "searched", "other" (a
    trial per rule for each history but the searched one) or a History."""
    trials = []
    for edge in constraint.edges:
        if isinstance(which, History):
            histories = [which]
        elif which == "searched":
            histories = table_histories(constraint, edge)[:1]
        elif which == "other":
            histories = table_histories(constraint, edge)[1:]
        else:
            raise SearchError(f"history {which!r} is neither searched, other nor a History")
        for rule in constraint.rules(edge):
            plans = []
            for output in constraint.outputs:
                before, after, cause = trial_plan(context.cell, context.logic, constraint, edge, rule, output)
                plans.append(Plan(output, before, after, cause, returns=base_rule(rule) == "follow"))
            causes = {plan.cause for plan in plans}
            if len(causes) != 1:
                raise SearchError(f"{context.cell.name} {constraint.name} {edge} ({rule}): the watched outputs "
                                  "switch on different edges")
            for history in histories:
                trials.append(Trial(constraint, edge, rule, constraint.setups[(edge, rule)], plans[0],
                                    tuple(plans[1:]), history))
    return trials


def suffix(number):
    """Measure names of the watched outputs: lvl, dly ... for the first, lvl2, dly2 ... for the second."""
    return "" if number == 0 else str(number + 1)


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


def relaxed_offset(context, trial, slews):
    """The offset (ns, on the lattice) of a switching trial's reference, at which the constrained edge no longer
    moves the output.

    Setup and recovery, and a pulse whose output switches on its second edge, end the first ramp RELAXED_GAP_NS
    before the second begins and at least RELAXED_LEAD_NS before the second's threshold crossing. A capture hold, a
    clock gate's disable hold and a pulse whose output switches on its first edge start the second ramp
    RELAXED_GAP_NS after the output has settled, which is at the settle time WINDOW_NS after the first ramp ends.
    """
    if trial.plan.cause is None:
        raise SearchError(f"{trial.name}: a quiet trial has no reference")
    ramps, shares = [], []
    for pin, level, role in trial.constraint.events(trial.edge):
        ramps.append(context.ramps(slews[0] if role == "constrained" else slews[1])[level == 1])
        shares.append(context.levels.delay_input("rise") if level == 1 else 1 - context.levels.delay_input("fall"))
    if trial.constraint.kind == "setup" or trial.plan.cause == 1:
        gap = max(RELAXED_GAP_NS, RELAXED_LEAD_NS - shares[1] * ramps[1])
    else:
        gap = WINDOW_NS + RELAXED_GAP_NS
    span = (1 - shares[0]) * ramps[0] + gap + shares[1] * ramps[1]
    return math.ceil(span / LATTICE_NS - 1e-9) * LATTICE_NS


def trial_deck(context, trial, slews, offset, states, label, extra_ns=0.0, reference=False, step=None):
    """One trial of `trial` at `offset` (ns) in a deck of one copy, measuring every watched output. The reference
    is the same deck at the relaxed offset, whose output must also have settled before the second edge where the
    first edge switches it."""
    cell, corner, levels, vdd = context.cell, context.corner, context.levels, context.corner.vdd
    if reference:
        offset = relaxed_offset(context, trial, slews)
    events = placed_events(context, trial, slews, offset, EDGE_NS)
    setup, cause = trial.setup, trial.plan.cause
    first = min(event.start for event in events)
    settle = max(event.end for event in events) + WINDOW_NS + extra_ns
    copies = [copy_block(context, 1, setup, events, output_loads(context), states, trial.history)]
    lines, starts = start_checks(context, 1, setup, first)
    may_fail = ()
    for number, plan in enumerate(trial.plans):
        tag = suffix(number)
        node = f"{plan.output.lower()}_1"
        lines.append(measure.level_statement(f"lvl{tag}", node, settle * 1e-9))
        if reference and cause == 0:
            lines.append(measure.level_statement(f"set{tag}", node, events[1].start * 1e-9))
        if cause is None or plan.returns:
            kind = "max" if plan.before == 0 else "min"
            lines.append(f".meas tran ext{tag} {kind} v({node}) from={first * 1e-9:.6g} to={settle * 1e-9:.6g}")
        if cause is not None:
            event = events[cause]
            output_edge = "rise" if plan.after == 1 else "fall"
            back = "fall" if output_edge == "rise" else "rise"
            lines.append(measure.delay_statement(f"dly{tag}", f"{event.pin.lower()}_1", node,
                                                 "rise" if event.rising else "fall", output_edge, levels, vdd,
                                                 event.start * 1e-9))
            lines.append(f".meas tran bck{tag} when v({node})={levels.delay_output(back) * vdd:.6g} {back}=1 "
                         f"td={event.start * 1e-9:.6g}")
            may_fail += (f"dly{tag}", f"bck{tag}")
    what = ("reference at " if reference else "") + f"offset {offset * 1e3:.4f} ps, {trial.history.label}"
    title = f"constraint {cell.name} {trial.name} {label} {what} at {corner.name}"
    text = deckgen.render("constraint.sp", corner, context.kit, title, copies=copies,
                          ports=deckgen.ports(cell, shared_inputs=False), cell=cell.name,
                          step=step or STEPS["constraint"],
                          stop=f"{settle + TAIL_NS:.6g}n", measures=lines)
    label_suffix = "reference" if reference else f"{offset * 1e3:+.4f}ps" + (f"-late{extra_ns:g}" if extra_ns else "")
    return Deck(f"{corner.name}/{cell.name}/constraint-{trial.name}-{label.replace(' ', '')}-{label_suffix}", text,
                may_fail=may_fail,
                starts=tuple(starts))


def classify(result, plan, vdd, reference_ns=None, tag=""):
    """pass, fail or unresolved, with the reason, from the measures that every trial gives of one output (the
    measures of a second watched output carry the tag "2").

    The output's level at the settle time decides first: near the rail of a met trial it may pass, near
    the other rail it fails, and between the rails the trial is unresolved. A quiet output then must not
    move more than GLITCH of the supply, and a switching one must not cross back and must be at most
    (1 + PUSH_OUT) times the reference delay.
    """
    needed = ["lvl"] + (["ext"] if plan.cause is None or plan.returns else []) + \
        (["dly", "bck"] if plan.cause is not None else [])
    missing = [name + tag for name in needed if name + tag not in result]
    if missing:
        raise SearchError(f"a trial's result lacks {', '.join(missing)}")
    result = {name: result[name + tag] for name in needed}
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
        # signed toward the far rail, so an overshoot past it (GCLK at 1.224 V on a 1.08 V supply at -40 C) is no
        # shortfall
        short = plan.after * vdd - result["ext"] if plan.after == 1 else result["ext"] - plan.after * vdd
        if short > GLITCH * vdd:
            return "fail", f"{plan.output} came {short:.3f} V short of its rail before returning"
    elif result["bck"] is not None:
        return "fail", f"{plan.output} crossed its threshold back at {result['bck'] * 1e9:.4f} ns"
    delay_ns = delay * 1e9
    if reference_ns is not None and delay_ns > (1 + PUSH_OUT) * reference_ns:
        return "fail", (f"delay {delay_ns * 1e3:.1f} ps over {(1 + PUSH_OUT) * reference_ns * 1e3:.1f} ps, "
                        f"{1 + PUSH_OUT:g} times the reference")
    return "pass", f"delay {delay_ns * 1e3:.1f} ps"


def classify_reference(result, plan, vdd, tag=""):
    """pass or fail, with the reason, of a reference: the output switches as a met trial's does, and where its first
    edge switches it, it has settled at its new level before the second edge comes."""
    verdict, reason = classify(result, plan, vdd, tag=tag)
    if verdict != "pass" or plan.cause != 0:
        return verdict, reason
    if "set" + tag not in result:
        raise SearchError(f"a reference's result lacks set{tag}")
    level = result["set" + tag]
    if abs(level - plan.after * vdd) > GLITCH * vdd:
        return "fail", f"{plan.output} at {level:.3f} V, not settled at its new level, when the second edge comes"
    return verdict, reason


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
    """One point of one table, searched under one or more trials, all of which must pass.

    The trials run in the table's searched history. The `confirm` trials are the same rules in the other history:
    once the search ends on a lattice point `L`, they run once there, and where one fails the entry searches on
    upward from `L` with both histories together. A committed value and a band to decide against take the confirm
    trials along at every point, so that their verdicts are those of both histories at once.

    An entry with a `ceiling` waits for that entry and first tries its value: a flop's quiet hold only needs
    searching where its trial fails at the capture value, because the larger of the two is written. An entry with a
    `committed` lattice value first tries to prove it (Proof) and falls back to its ordinary start, or, with a
    `near` width (ns), to a search of every history together beside the proof's verdicts (Bisection.beside).
    `position` is the entry's place in its table's grid, or None for a point between grid points, which needs a
    `bracket`.
    """
    table: object
    trials: list
    position: tuple
    slews: tuple
    bracket: tuple = None
    ceiling: object = None
    committed: float = None
    band: tuple = None
    near: float = None
    together: bool = False
    confirm: list = field(default_factory=list)
    references: dict = None
    search: object = None
    extra: float = 0.0
    decks: int = 0
    error: str = None
    history: list = field(default_factory=list)
    prior: list = None
    staged: dict = field(default_factory=dict)
    known: dict = field(default_factory=dict)
    escalated: bool = False
    other_decks: int = 0
    by_slews: bool = False

    @property
    def label(self):
        if self.position is not None and not self.by_slews:
            return "entry" + "-".join(str(index + 1) for index in self.position)
        return "at" + "-".join(f"{slew:g}" for slew in self.slews if slew is not None)

    @property
    def rule(self):
        return "+".join(dict.fromkeys(trial.rule for trial in self.trials))

    @property
    def kind(self):
        return self.trials[0].constraint.kind

    @property
    def every_trial(self):
        return list(self.trials) + list(self.confirm)

    @property
    def finished(self):
        """The search has failed, or it has ended and the other history passes at its value."""
        if self.error is not None:
            return True
        if self.search is None or not self.search.done:
            return False
        if self.search.phase == "failed" or isinstance(self.search, Decision) or not self.confirm:
            return True
        return self.known.get(self.search.point_value(), {}).get("other") == "pass"


@dataclass
class Table:
    constraint: object
    edge: str
    template: str
    index_1: list
    index_2: list
    trials: list
    entries: list = field(default_factory=list)
    confirm: list = field(default_factory=list)
    carried: dict = field(default_factory=dict)
    shift: float = 0.0
    half: float = 0.0

    @property
    def name(self):
        return self.constraint.name

    @property
    def positions(self):
        columns = range(len(self.index_2)) if self.index_2 is not None else [0]
        return [(row, column) for row in range(len(self.index_1)) for column in columns]

    def position_of(self, point):
        """The grid position of a point (index_1 slew, index_2 slew or None), or None between grid points."""
        first, second = point
        if first not in self.index_1 or (self.index_2 is not None and second not in self.index_2):
            return None
        return self.index_1.index(first), self.index_2.index(second) if self.index_2 is not None else 0

    def point_at(self, position):
        return self.index_1[position[0]], self.index_2[position[1]] if self.index_2 is not None else None

    def values(self, rule):
        return {entry.position: entry.search.value for entry in self.entries
                if entry.rule == rule and entry.position is not None and entry.finished and entry.error is None}


def setups_needed(context, trials):
    """Every set-up that a trial starts from; its reference starts from the same."""
    return [trial.setup for trial in trials]


# a round of the constraint search with at least this many decks prints its decks done as it goes
ROUND_PROGRESS_DECKS = 100


def run_unique(decks, progress=False, **options):
    """Results of decks, each distinct text simulated once; a round of ROUND_PROGRESS_DECKS or more shows its
    progress when `progress` is set."""
    first = {}
    for deck in decks:
        first.setdefault(deck.text, deck)
    unique = list(first.values())
    shown = progress and len(unique) >= ROUND_PROGRESS_DECKS
    results = dict(zip((deck.text for deck in unique), run(unique, progress=shown, **options)))
    return [results[deck.text] for deck in decks]


def verdict_of(verdicts):
    """A trial of several rules passes when all pass, fails when any fails, and is unresolved otherwise."""
    kinds = [verdict for verdict, _ in verdicts]
    verdict = "fail" if "fail" in kinds else "unresolved" if "unresolved" in kinds else "pass"
    return verdict, "; ".join(reason for _, reason in verdicts)


def drive(context, entries, states, progress=True, **options):
    """Run every entry's search to its end in rounds, one check of each open entry a round.

    A check runs some trials at one lattice point: every trial at once, or one at a time until one fails (one lattice
    step below a committed value or a band, where one failure decides). Entries that have a `bracket` start from it;
    the others start from their neighbours as these finish. Returns the entries; those that could not finish carry
    their error.
    """
    vdd = context.corner.vdd
    for entry in entries:
        entry.references = {}
    switching = [(entry, trial) for entry in entries for trial in entry.every_trial if trial.plan.cause is not None]
    decks = [trial_deck(context, trial, entry.slews, 0.0, states, entry.label, reference=True)
             for entry, trial in switching]
    meter = Progress(len(entries), "constraint entries") if progress else None
    if meter:
        meter.show(0, f"{len(entries)} entries to search")
    for (entry, trial), deck, result in zip(switching, decks, run_unique(decks, progress=progress, **options)):
        verdicts = [classify_reference(result, plan, vdd, tag=suffix(output)) for output, plan in enumerate(trial.plans)]
        verdict, reason = verdict_of(verdicts)
        if verdict != "pass":
            entry.error = f"{deck.name}: the reference trial does not switch as the logic says ({reason})"
        else:
            entry.references[trial.name] = [result["dly" + suffix(output)] * 1e9 for output in range(len(trial.plans))]
        entry.decks += 1
    while True:
        for entry in entries:
            start_entry(entry)
        active = [entry for entry in entries if entry.search is not None and not entry.finished]
        if not active:
            break
        running = {id(entry): check_of(entry) for entry in active}
        decks = [trial_deck(context, trial, entry.slews, point * LATTICE_NS, states, entry.label, extra_ns=entry.extra)
                 for entry in active for point, trials in [running[id(entry)]] for trial in trials]
        results = iter(zip(decks, run_unique(decks, progress=progress, **options)))
        for entry in active:
            point, trials = running[id(entry)]
            verdicts, names = {}, []
            for trial in trials:
                deck, result = next(results)
                names.append(deck.name)
                references = entry.references.get(trial.name) or [None] * len(trial.plans)
                verdicts[trial.name] = verdict_of([classify(result, plan, vdd, references[output], suffix(output))
                                                   for output, plan in enumerate(trial.plans)])
            entry.decks += len(verdicts)
            searched = entry.trials[0].history
            entry.other_decks += sum(1 for trial in trials if trial.history != searched)
            take_check(entry, point, verdicts, names)
        if meter:
            finished = sum(1 for entry in entries if entry.finished)
            meter.show(finished, f"{sum(entry.decks for entry in entries)} decks")
    for entry in entries:
        if entry.search is None and entry.error is None:
            entry.error = f"{entry.rule} {entry.label}: a neighbour's search failed, so no start was found"
    return entries


def staged_order(entry):
    """Trials one step below a committed value or a band, or at each step of a search of every history together,
    in the order they run until one fails: the searched history's switching rules, its quiet ones, then the other
    history's."""
    searched = sorted(entry.trials, key=lambda trial: base_rule(trial.rule) == "quiet")
    return searched + list(entry.confirm)


def check_of(entry):
    """The lattice point and the trials an entry runs this round."""
    search = entry.search
    if search.done:
        return search.point_value(), list(entry.confirm)
    point = search.point()
    if isinstance(search, Proof) and search.phase == "at" or isinstance(search, Decision) and search.phase == "top":
        return point, entry.every_trial
    if isinstance(search, (Proof, Decision)) or entry.together:
        waiting = [trial for trial in staged_order(entry) if trial.name not in entry.staged]
        return point, waiting[:1]
    return point, list(entry.trials)


def take_check(entry, point, verdicts, names):
    """Judge a round's verdicts {trial name: (verdict, reason)} of an entry at a lattice point."""
    if any(verdict == "unresolved" for verdict, _ in verdicts.values()):
        reason = "; ".join(reason for verdict, reason in verdicts.values() if verdict == "unresolved")
        if entry.extra:
            entry.error = (f"{', '.join(names)}: unresolved also with the settle time {WINDOW_NS:g} ns later "
                           f"({reason})")
        entry.extra = WINDOW_NS
        return
    entry.extra = 0.0
    search = entry.search
    staged = (isinstance(search, (Proof, Decision)) and search.phase in ("below", "under") or entry.together) \
        and not search.done
    if staged:
        entry.staged.update(verdicts)
        if all(verdict == "pass" for verdict, _ in verdicts.values()) and len(entry.staged) < len(entry.every_trial):
            return
        verdicts, entry.staged = dict(entry.staged), {}
    searched = {trial.name for trial in entry.trials}
    known = entry.known.setdefault(point, {})
    for part, names_of in (("searched", searched), ("other", {trial.name for trial in entry.confirm})):
        found = [verdict for name, (verdict, _) in verdicts.items() if name in names_of]
        if "fail" in found:
            known[part] = "fail"
        elif found and len(found) == len(names_of):
            known[part] = "pass"
    verdict = "fail" if any(verdict == "fail" for verdict, _ in verdicts.values()) else "pass"
    reason = "; ".join(reason for _, reason in verdicts.values())
    entry.history.append((point * LATTICE_NS, verdict, reason, {name: item for name, (item, _) in verdicts.items()}))

    if search.done:
        # the other history's one trial at the boundary
        if known.get("other") == "fail":
            escalate(entry)
        return
    search.record(verdict)
    if search.phase == "disagree" and entry.near is not None:
        # a second search near its written value: every history together, beside the proof's verdicts
        entry.committed = None
        entry.trials, entry.confirm, entry.together = entry.every_trial, [], True
        try:
            entry.search = Bisection.beside([(lattice_point(at), verdict) for at, verdict, _, _ in entry.history],
                                            entry.near, floor=PULSE_FLOOR_NS if entry.kind == "pulse" else None)
        except SearchError as error:
            entry.error = f"{', '.join(names)}: {error}"
        if entry.search is None and entry.error is None:
            entry.error = f"{', '.join(names)}: the proof disagreed with a pass at the smallest pulse width allowed"
    elif search.phase == "disagree":
        # the committed value no longer holds: search again from the ordinary start, with what is known of the
        # searched history alone
        entry.prior = [(at, parts["searched"]) for at, parts in entry.known.items() if parts.get("searched")]
        entry.search, entry.committed = None, None
    elif search.phase == "failed":
        entry.error = f"{', '.join(names)}: {search.error}"
    elif search.done and not isinstance(search, Decision) and entry.confirm:
        if entry.known.get(search.point_value(), {}).get("other") == "fail":
            escalate(entry)


def escalate(entry):
    """The other history fails at the searched boundary: search on upward with both histories together."""
    value = entry.search.value
    fails = [(point, verdict) for point, verdict in entry.search.history if verdict == "fail"]
    entry.trials = entry.every_trial
    entry.confirm = []
    entry.escalated = True
    entry.search = Bisection.above(value, history=fails)


@dataclass
class Carried:
    """Values (ns) of the corner built before this one at its process and supply, at the kit's grid points
    {(name, edge, point): ns}, the change of each table's reference delay at its first entry {(name, edge): ns},
    and the half width (ns) of the bracket around each start."""
    corner: str
    values: dict
    shifts: dict
    half: float


def carried_start(entry):
    """The lattice point an entry's bracket is centred on at a corner built for the first time: the other corner's
    value at its point, moved by the change that its finished neighbours in the grid saw between the two corners,
    or at the first entry of its table by the change of the reference delay. None while the neighbours run.

    Between two corners the change runs smoother over the grid than the values, so an inner entry adds the change
    of its left and upper neighbours less that of the diagonal one, and the first row and column continue the step
    of their two previous entries.
    """
    table = entry.table
    change = {position: value - table.carried[table.point_at(position)]
              for position, value in table.values(entry.rule).items() if table.point_at(position) in table.carried}
    row, column = entry.position
    if row and column:
        needed = [(row, column - 1), (row - 1, column), (row - 1, column - 1)]
    else:
        along = column if row == 0 else row
        needed = [(0, k) if row == 0 else (k, 0) for k in (along - 1, along - 2) if k >= 0]
    if any(place not in change for place in needed):
        return None
    if not needed:
        guess = table.shift
    elif row and column:
        left, above, diagonal = (change[place] for place in needed)
        guess = left + above - diagonal
    elif len(needed) == 1:
        guess = change[needed[0]]
    else:
        guess = 2 * change[needed[0]] - change[needed[1]]
    return math.ceil((table.carried[table.point_at(entry.position)] + guess) / LATTICE_NS - 1e-6) * LATTICE_NS


def start_entry(entry):
    """Give an entry its search once its start is known: a committed value, a ceiling, a bracket or neighbours."""
    if entry.search is not None or entry.error is not None:
        return
    if entry.committed is not None:
        entry.search = Proof(entry.committed)
        return
    carried = entry.position is not None and entry.table.point_at(entry.position) in entry.table.carried
    if carried and entry.bracket is None and entry.band is None and entry.ceiling is None:
        start = carried_start(entry)
        if start is not None:
            half = entry.table.half
            entry.search = Bisection(start - half, start + half, floor=PULSE_FLOOR_NS if entry.kind == "pulse" else None,
                                     history=entry.prior)
        return
    if entry.band is not None:
        entry.search = Decision(*entry.band, history=entry.prior)
        return
    if entry.ceiling is not None:
        if entry.ceiling.error:
            entry.error = f"{entry.rule} {entry.label}: the {entry.ceiling.rule} entry it waits for failed"
        elif entry.ceiling.finished:
            entry.search = Bisection.probe(entry.ceiling.search.value, EXTRAPOLATED_NS, history=entry.prior)
        return
    bracket = entry.bracket
    if bracket is None and entry.position is None:
        entry.error = f"{entry.rule} {entry.label}: a point between grid points needs a bracket"
        return
    if bracket is None:
        bracket = start_bracket(entry.kind, entry.position, entry.table.values(entry.rule), entry.table.index_1,
                                entry.table.index_2)
    if bracket:
        entry.search = Bisection(*bracket, floor=PULSE_FLOOR_NS if entry.kind == "pulse" else None,
                                 history=entry.prior)


def point_entries(table, point, bracket=None, committed=None, combined=False, band=None, near=None):
    """The entries that find one table's value at one point.

    Normally one entry a rule, where a quiet hold waits for the value of its capture trial (except at the first
    grid entry, where it is searched in full for the record). A committed value, a `band` to decide against, or
    `combined` gives one entry of every rule at once, which passes only when all pass.
    """
    position = table.position_of(point)
    if committed is not None and lattice_point(committed) is None:
        committed = None
    if committed is not None or band is not None or combined:
        return [Entry(table, list(table.trials), position, point, bracket=bracket, committed=committed, band=band,
                      near=near, confirm=list(table.confirm))]
    rules = dict.fromkeys(trial.rule for trial in table.trials)
    added = {rule: Entry(table, [trial for trial in table.trials if trial.rule == rule], position, point,
                         bracket=bracket, confirm=[other for other in table.confirm if other.rule == rule])
             for rule in rules}
    for rule in added:
        capture = rule.replace("quiet", "capture")
        if base_rule(rule) == "quiet" and capture in added and position != (0, 0):
            added[rule].ceiling = added[capture]
    return list(added.values())


def build_tables(context, constraints, grids=None, points=None, brackets=None, committed=None, combined=False,
                 bands=None, history=None, carried=None):
    """A Table per constraint and edge, with the entries of every point asked for.

    `grids` maps a constraint name to its (index_1, index_2), the kit's grid by default; `points` maps it to the
    points to search, every grid point by default. `brackets`, `committed` and `bands` map (name, edge, point) to a
    start bracket (ns), a committed value (ns) or a band (ns) to decide the value against. A table with any
    committed value takes every rule at once at every point, so that its entries start from each other. The trials
    run in each table's searched history and are confirmed in the other; a `history` (a History) runs them in that
    one alone, as the history study does. With `carried` (a Carried), the entries at its points start from another
    corner's values (carried_start).
    """
    tables = []
    for constraint in constraints:
        for edge in constraint.edges:
            template, index_1, index_2 = context.constraint_grid(constraint, edge)
            if grids and constraint.name in grids:
                index_1, index_2 = grids[constraint.name]
            trials, confirm = table_trials(context, constraint, edge, history)
            table = Table(constraint, edge, template, list(index_1), None if index_2 is None else list(index_2),
                          trials, confirm=confirm)
            if carried is not None:
                table.carried = {point: value for (name, side, point), value in carried.values.items()
                                 if (name, side) == (constraint.name, edge)}
                table.shift = carried.shifts.get((constraint.name, edge), 0.0)
                table.half = carried.half
            wanted = points[constraint.name] if points is not None else [table.point_at(position)
                                                                          for position in table.positions]
            held = {point: (committed or {}).get((constraint.name, edge, point)) for point in wanted}
            together = combined or any(value is not None and lattice_point(value) is not None
                                       for value in held.values())
            for point in wanted:
                key = (constraint.name, edge, point)
                added = point_entries(table, point, (brackets or {}).get(key), held[point], together,
                                      (bands or {}).get(key))
                # a point searched from a bracket is named by its slews, so that its decks are those of the
                # check point it was before it joined the grid
                for entry in added:
                    entry.by_slews = key in (brackets or {})
                table.entries += added
            tables.append(table)
    return tables


def entry_setters(entry, value):
    """The trials of an entry that failed one lattice step below `value`."""
    below = lattice_point(value) - 1
    trials = {trial.name: trial for trial in entry.every_trial}
    for offset, verdict, _, verdicts in reversed(entry.history):
        if lattice_point(offset) == below:
            return [trials[name] for name, result in verdicts.items() if result == "fail"]
    return []


def point_results(table):
    """Per point of a table: the written value (ns, the largest over its rules), the rules known to set it (they
    fail one lattice step below), the decks, and each rule's own value where it was searched alone."""
    grouped = {}
    for entry in table.entries:
        grouped.setdefault(entry.slews, []).append(entry)
    results = {}
    for point, entries in grouped.items():
        if any(isinstance(entry.search, Decision) for entry in entries):
            entry, = entries
            results[point] = {"value": None, "bounds": entry.search.bounds, "setters": [], "decks": entry.decks,
                              "rules": {trial.rule: None for trial in entry.trials}}
            continue
        value = max(entry.search.value for entry in entries)
        setters, histories, rules = set(), set(), {}
        for entry in entries:
            if entry.search.value == value and not entry.search.probed:
                found = entry_setters(entry, value)
                setters.update(trial.rule for trial in found)
                histories.update(trial.history.label for trial in found)
            alone = len({trial.rule for trial in entry.trials}) == 1 and not entry.search.probed
            for trial in entry.trials:
                rules[trial.rule] = entry.search.value if alone else None
        order = [trial.rule for trial in table.trials]
        results[point] = {"value": value, "setters": sorted(setters, key=order.index),
                          "histories": sorted(histories), "escalated": any(entry.escalated for entry in entries),
                          "decks": sum(entry.decks for entry in entries),
                          "other_decks": sum(entry.other_decks for entry in entries), "rules": rules}
    return results


def run_tables(context, tables, states, progress=True, **options):
    """Search every entry of the tables; {(name, edge): {point: result}}. Raises SearchError naming every entry
    that could not finish."""
    entries = [entry for table in tables for entry in table.entries]
    drive(context, entries, states, progress=progress, **options)
    failed = [entry.error for entry in entries if entry.error]
    if failed:
        raise SearchError(f"{context.cell.name} at {context.corner.name}: {len(failed)} constraint entries "
                          "failed:\n  " + "\n  ".join(failed))
    return {(table.name, table.edge): point_results(table) for table in tables}


def grid_group(context, constraint, index_1, index_2, found):
    """The written group of a constraint on its grid, from the results of its points (values in library
    units)."""
    unit = 1e-9 / context.time_unit
    template, *_ = context.constraint_grid(constraint, constraint.edges[0])
    group = {"pin": constraint.pin, "related": constraint.related, "timing_type": constraint.timing_type,
             "template": template, "index_1": list(index_1), "index_2": None if index_2 is None else list(index_2),
             "edges": {}}
    columns = index_2 if index_2 is not None else [None]
    for edge in constraint.edges:
        results = found[(constraint.name, edge)]
        grid = [[results[(first, second)] for second in columns] for first in index_1]
        rules = constraint.rules(edge)
        group["edges"][edge] = {
            "values": [[result["value"] * unit for result in row] for row in grid],
            "setters": [[result["setters"] for result in row] for row in grid],
            "histories": [[result.get("histories", []) for result in row] for row in grid],
            "searched": "every" if every_history(context, constraint) else constraint.searched_history(edge),
            "reads": constraint.recent_reads(edge),
            "decks": [[result["decks"] for result in row] for row in grid],
            "other_decks": [[result.get("other_decks", 0) for result in row] for row in grid],
            "rules": {rule: [[None if result["rules"].get(rule) is None else result["rules"][rule] * unit
                              for result in row] for row in grid] for rule in rules},
        }
    return group


def reference_delays(context, constraints, states, keys, **options):
    """{(constraint name, edge, point): ns} the reference delay of the first switching trial of each table at the
    points asked for. A table whose trials all keep their outputs quiet has none."""
    switching = {}
    for constraint in constraints:
        for trial in trials_of(context, constraint):
            if trial.plan.cause is not None:
                switching.setdefault((constraint.name, trial.edge), trial)
    asked = [key for key in keys if key[:2] in switching]
    decks = [trial_deck(context, switching[key[:2]], key[2], 0.0, states, "", reference=True) for key in asked]
    delays = {}
    for key, deck, result in zip(asked, decks, run_unique(decks, **options)):
        verdict, reason = classify_reference(result, switching[key[:2]].plan, context.corner.vdd)
        if verdict != "pass":
            raise SearchError(f"{deck.name}: the reference trial does not switch as the logic says ({reason})")
        delays[key] = result["dly"] * 1e9
    return delays


def constraint_tables(context, constraints, states, grids=None, committed=None, progress=True, carried=None,
                      **options):
    """Search every grid entry of the constraints, and return per constraint its grid and, per edge, the written
    values (library units), the rules that set each entry, each rule's own values and the decks each entry took.
    Raises SearchError naming every entry that could not finish."""
    tables = build_tables(context, constraints, grids=grids, committed=committed, carried=carried)
    found = run_tables(context, tables, states, progress=progress, **options)
    result = {}
    for constraint in constraints:
        table = next(table for table in tables if table.name == constraint.name)
        result[constraint.name] = grid_group(context, constraint, table.index_1, table.index_2, found)
    return result

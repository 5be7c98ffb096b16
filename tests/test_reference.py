"""A switching trial's reference: the trial itself at a relaxed offset, and how it is judged."""

import re
import zlib

import pytest

from emberlib import search
from emberlib.characterise import Context
from emberlib.search import Plan, SearchError, classify_reference, relaxed_offset, trial_deck, trials_of
from emberlib.state import RECENT, SETTLED
from conftest import ROOT
from test_search import fake_results, switch_verdicts

CORNER = "slow_1p08V_125C"
FLOP = "sg13g2_dfrbp_2"
GATE = "sg13g2_lgcp_1"
VDD = 1.08
LATTICE_NS = 0.0005
# PWL times are printed to six digits, which is 0.1 ps at 10 ns
PRINTED_NS = 2e-4


@pytest.fixture(scope="module")
def contexts(kit):
    return {name: Context(name, CORNER, kit=kit, root=ROOT) for name in (FLOP, GATE)}


class SetupState(dict):
    """A state deck result in which every node measure has its own voltage, different for every set-up."""

    def __init__(self, key):
        super().__init__()
        self.key = key

    def __contains__(self, name):
        return True

    def __missing__(self, name):
        return zlib.crc32(f"{self.key} {name}".encode()) % 1081 / 1000


class SetupStates(dict):
    """State deck results of every set-up, so that a deck started from the wrong set-up shows other voltages."""

    def __contains__(self, key):
        return True

    def __missing__(self, key):
        return SetupState(key)


def trial_of(context, name, edge, rule, history=SETTLED):
    constraint = next(item for item in context.cell.constraints if item.name == name)
    return next(item for item in trials_of(context, constraint, history) if (item.edge, item.rule) == (edge, rule))


def pins_of(trial):
    return {pin for pin, _, _ in trial.constraint.events(trial.edge)}


def normalised(text, pins):
    """Deck lines less the title, the two edges' sources, the .tran line and the reference's settled-level
    measures, with every time in a .meas line blanked."""
    sources = tuple(f"v{pin.lower()}_1 " for pin in pins)
    lines = []
    for line in text.splitlines()[1:]:
        if line.startswith(sources + (".tran ", ".meas tran set")):
            continue
        if line.startswith(".meas"):
            line = re.sub(r"\b(at|td|from|to)=\S+", r"\1=T", line)
        lines.append(line)
    return lines


def ramps(text, pins, threshold=0.5):
    """Every ramp of the two edges' sources in time order: start, end, full-swing duration and crossing (ns)."""
    found = []
    for pin in pins:
        line = next(line for line in text.splitlines() if line.startswith(f"v{pin.lower()}_1 "))
        values = re.search(r"pwl\((.*)\)", line).group(1).split()
        points = [(float(time.rstrip("n")), float(value)) for time, value in zip(values[::2], values[1::2])]
        for (start, low), (end, high) in zip(points, points[1:]):
            if low == high:
                continue
            swing = VDD * (end - start) / abs(high - low)
            crossing = start + (threshold * VDD - low) / (high - low) * (end - start)
            found.append({"start": start, "end": end, "swing": swing, "crossing": crossing})
    return sorted(found, key=lambda ramp: ramp["start"])


# Each kind of switching trial, with an offset inside its search range, and where its reference places the edge
# that does not switch the output: "before" ends it long before the switching edge, "after" starts it long after
# the output has settled.
KINDS = [
    (FLOP, "D-setup_rising", "rise", "switch", 0.2, "before"),
    (FLOP, "RESET_B-recovery_rising", "rise", "switch", 0.2, "before"),
    (FLOP, "D-hold_rising", "rise", "capture", -0.05, "after"),
    (GATE, "GATE-hold_rising", "fall", "capture", 0.05, "after"),
    (FLOP, "CLK-min_pulse_width", "rise", "switch", 0.3, "after"),
    (FLOP, "CLK-min_pulse_width", "fall", "switch", 0.3, "before"),
    (GATE, "CLK-min_pulse_width", "rise", "follow", 0.3, "after"),
]


@pytest.mark.parametrize("history", [SETTLED, RECENT], ids=lambda history: history.label)
@pytest.mark.parametrize("end", ["smallest", "largest"])
@pytest.mark.parametrize("cell, name, edge, rule, offset, relaxed", KINDS,
                         ids=[f"{kind[0]}-{kind[1]}-{kind[2]}-{kind[3]}" for kind in KINDS])
def test_reference_is_the_trial_at_a_relaxed_offset(contexts, cell, name, edge, rule, offset, relaxed, end,
                                                    history):
    context = contexts[cell]
    trial = trial_of(context, name, edge, rule, history)
    assert trial.plan.cause == (1 if relaxed == "before" else 0)
    _, index_1, index_2 = context.constraint_grid(trial.constraint, edge)
    at = 0 if end == "smallest" else -1
    slews = (index_1[at], None if index_2 is None else index_2[at])
    states = SetupStates()
    deck = trial_deck(context, trial, slews, offset, states, "entry")
    reference = trial_deck(context, trial, slews, offset, states, "entry", reference=True)
    pins = pins_of(trial)

    # the same deck but for the two edges' times
    assert normalised(reference.text, pins) == normalised(deck.text, pins)
    start = ".nodeset v(" if history == SETTLED else ".ic v("
    other = ".ic v(" if history == SETTLED else ".nodeset v("
    assert any(line.startswith(start) for line in reference.text.splitlines()) and other not in reference.text
    found, tried = ramps(reference.text, pins), ramps(deck.text, pins)
    assert len(found) == 2
    assert [ramp["swing"] for ramp in found] == pytest.approx([ramp["swing"] for ramp in tried], abs=PRINTED_NS)

    # the relaxed geometry, on the lattice
    first, second = found
    if relaxed == "before":
        gap = second["start"] - first["end"]
        lead = second["crossing"] - first["end"]
        assert gap >= 2.0 - PRINTED_NS and lead >= 3.5 - PRINTED_NS
        assert min(gap - 2.0, lead - 3.5) <= LATTICE_NS + PRINTED_NS
    else:
        settle = first["end"] + 2.0
        assert 2.0 - PRINTED_NS <= second["start"] - settle <= 2.0 + LATTICE_NS + PRINTED_NS
    between = second["crossing"] - first["crossing"]
    title = reference.text.splitlines()[0]
    written = float(re.search(r"reference at offset (\d+\.\d+) ps", title).group(1)) / 1e3
    assert between == pytest.approx(written, abs=PRINTED_NS)
    assert search.lattice_point(written) is not None

    # where the first edge switches the output, the reference reads it as the second edge comes
    reads = [line for line in reference.text.splitlines() if line.startswith(".meas tran set")]
    if relaxed == "after":
        assert len(reads) == len(trial.plans)
        assert all(float(line.split("at=")[1]) * 1e9 == pytest.approx(second["start"], abs=PRINTED_NS)
                   for line in reads)
    else:
        assert reads == []
    assert ".meas tran set" not in deck.text


# Thresholds of the kit's header: inputs at 50%, slews between 20% and 80%, derate 1, so a Liberty slew s ramps
# over s * 1.0 * 100 / (80 - 20) = s / 0.6 ns, and its 50% point lies half way along:
#   0.0186 ns: ramp 0.031 ns, half 0.0155 ns
#   2.5074 ns: ramp 4.179 ns, half 2.0895 ns
# Setup (D, then CLK): D's ramp ends 2 ns before CLK's begins, and at least 3.5 ns before CLK's 50% point.
#   D 0.0186, CLK 0.0186: 2 + 0.0155 < 3.5, so the gap is 3.5 - 0.0155 = 3.4845; 0.0155 + 3.4845 + 0.0155 = 3.5155
#   D 2.5074, CLK 2.5074: 2 + 2.0895 >= 3.5, so the gap is 2;                     2.0895 + 2 + 2.0895 = 6.179
#   D 2.5074, CLK 0.0186: gap 3.4845;                                            2.0895 + 3.4845 + 0.0155 = 5.5895
#   D 0.0186, CLK 2.5074: gap 2;                                                 0.0155 + 2 + 2.0895 = 4.105
# Capture hold (CLK, then D): Q settles 2 ns after CLK's ramp ends, and D's ramp begins 2 ns after that.
#   D 0.0186, CLK 2.5074: 2.0895 + 2 + 2 + 0.0155 = 6.105
#   D 0.51636, CLK 0.51636 (ramp 0.8606, half 0.4303): 0.4303 + 4 + 0.4303 = 4.8606, 9721.2 steps, up to 4.861
# Low pulse of CLK (Q switches on its second edge), 2.5074: gap 2, 2.0895 + 2 + 2.0895 = 6.179
# Every other sum is a whole number of 0.5 ps lattice steps.
@pytest.mark.parametrize("name, edge, rule, slews, expected", [
    ("D-setup_rising", "rise", "switch", (0.0186, 0.0186), 3.5155),
    ("D-setup_rising", "rise", "switch", (2.5074, 2.5074), 6.179),
    ("D-setup_rising", "fall", "switch", (2.5074, 0.0186), 5.5895),
    ("D-setup_rising", "fall", "switch", (0.0186, 2.5074), 4.105),
    ("D-hold_rising", "rise", "capture", (0.0186, 2.5074), 6.105),
    ("D-hold_rising", "fall", "capture", (0.51636, 0.51636), 4.861),
    ("CLK-min_pulse_width", "fall", "switch", (2.5074, None), 6.179),
])
def test_relaxed_offsets_by_hand(contexts, name, edge, rule, slews, expected):
    context = contexts[FLOP]
    header = context.header
    thresholds = [header.threshold(f"{kind}_{side}") for kind in ("input_threshold_pct", "slew_lower_threshold_pct",
                                                                  "slew_upper_threshold_pct")
                  for side in ("rise", "fall")]
    assert thresholds == [50.0, 50.0, 20.0, 20.0, 80.0, 80.0]
    assert header.derate == 1.0 and context.time_unit == 1e-9
    assert relaxed_offset(context, trial_of(context, name, edge, rule), slews) == pytest.approx(expected, abs=1e-9)


def test_quiet_trial_has_no_reference(contexts):
    quiet = trial_of(contexts[FLOP], "D-hold_rising", "rise", "quiet")
    with pytest.raises(SearchError, match="D-hold_rising-rise-quiet: a quiet trial has no reference"):
        relaxed_offset(contexts[FLOP], quiet, (0.0186, 0.0186))


def test_every_entry_and_history_has_its_own_reference_deck(contexts, monkeypatch):
    # two entries of one setup table with the same CLK slew, each searched settled and confirmed recent
    context = contexts[FLOP]
    constraint = next(item for item in context.cell.constraints if item.name == "D-setup_rising")
    table = next(item for item in search.build_tables(context, [constraint]) if item.edge == "rise")
    entries = [next(entry for entry in table.entries if entry.position == position) for position in ((0, 1), (3, 1))]
    assert entries[0].slews[1] == entries[1].slews[1] and entries[0].slews[0] != entries[1].slews[0]
    run_unique, decks = fake_results(switch_verdicts({"settled": 0.2103, "recent": 0.1952}))
    monkeypatch.setattr(search, "run_unique", run_unique)
    for entry in entries:
        entry.bracket = (0.1, 0.3)
    search.drive(context, entries, SetupStates(), progress=False)
    assert all(entry.error is None for entry in entries), [entry.error for entry in entries]
    references = [deck for deck in decks if deck.name.endswith("reference")]
    assert len(references) == 4
    assert len({deck.text for deck in references}) == 4 and len({deck.name for deck in references}) == 4
    for entry in entries:
        assert [trial.history for trial in entry.every_trial] == [SETTLED, RECENT]
        assert sorted(entry.references) == ["D-setup_rising-rise-switch", "D-setup_rising-rise-switch-recent"]


# judging a reference

CAPTURE_LOW = Plan("Q", 1, 0, cause=0)
CAPTURE_HIGH = Plan("GCLK", 0, 1, cause=0)
SETUP_HIGH = Plan("Q", 0, 1, cause=1)


def captured(level, settled):
    return {"lvl": level * VDD, "set": settled, "dly": 300e-12, "bck": None}


def test_reference_not_settled_when_the_second_edge_comes_fails():
    verdict, reason = classify_reference(captured(0, 0.5 * VDD), CAPTURE_LOW, VDD)
    assert verdict == "fail"
    assert reason == "Q at 0.540 V, not settled at its new level, when the second edge comes"


@pytest.mark.parametrize("plan, settled, verdict", [
    (CAPTURE_LOW, 0.099 * VDD, "pass"),
    (CAPTURE_LOW, 0.101 * VDD, "fail"),
    (CAPTURE_HIGH, 0.901 * VDD, "pass"),
    (CAPTURE_HIGH, 0.899 * VDD, "fail"),
])
def test_settled_level_bound(plan, settled, verdict):
    got, reason = classify_reference(captured(plan.after, settled), plan, VDD)
    assert got == verdict, reason
    assert ("not settled" in reason) == (verdict == "fail")


def test_second_output_not_settled_fails_by_name():
    result = {**captured(0, 0.0), "lvl2": VDD, "set2": 0.5 * VDD, "dly2": 310e-12, "bck2": None}
    assert classify_reference(result, CAPTURE_LOW, VDD)[0] == "pass"
    verdict, reason = classify_reference(result, Plan("Q_N", 0, 1, cause=0), VDD, tag="2")
    assert verdict == "fail" and reason.startswith("Q_N at 0.540 V, not settled")


def test_reference_that_does_not_switch_fails_before_its_settled_level():
    verdict, reason = classify_reference(captured(1, VDD), CAPTURE_LOW, VDD)
    assert verdict == "fail" and "the other rail" in reason


def test_reference_switched_by_its_second_edge_needs_no_settled_level():
    assert classify_reference({"lvl": VDD, "dly": 300e-12, "bck": None}, SETUP_HIGH, VDD)[0] == "pass"


@pytest.mark.parametrize("result, plan, tag, missing", [
    ({"lvl": 0.0, "dly": 300e-12, "bck": None}, CAPTURE_LOW, "", "set"),
    ({"lvl2": VDD, "dly2": 310e-12, "bck2": None, "set": VDD}, Plan("Q_N", 0, 1, cause=0), "2", "set2"),
])
def test_reference_without_its_settled_level_fails_by_name(result, plan, tag, missing):
    with pytest.raises(SearchError, match=f"a reference's result lacks {missing}$"):
        classify_reference(result, plan, VDD, tag=tag)

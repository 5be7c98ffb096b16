import re
import textwrap

import pytest

from emberlib import characterise
from emberlib.cells import sequence_text
from emberlib.runner import Deck, RunError
from emberlib.state import RECENT, SETTLED
from conftest import ROOT, deck_head, run_decks

CELL = "sg13g2_dlhq_1"
CORNERS = ["slow_1p08V_m40C", "slow_1p08V_150C"]
EDGE_NS = 0.2
WINDOW_NS = 4.0

# a recent start is the state 2 ns after the set-up's last step began, and the measured edge comes 0.1 ns into the
# measuring deck
SETUP_STEP_NS = 1.0
RECENT_NS = 2.0
LEAD_NS = 0.1

# pre-edge levels, the measured edge and the storage nodes of each case, as fractions of the supply, and the set-up
# steps of cells.toml that lead there
CASES = {
    ("D-Q", "fall"): {"levels": {"GATE": 1, "D": 1}, "edge": ("D", 0), "storage": {},
                      "setup": ["GATE=1 D=0", "D=1"]},
    ("D-Q", "rise"): {"levels": {"GATE": 1, "D": 0}, "edge": ("D", 1), "storage": {},
                      "setup": ["GATE=1 D=1", "D=0"]},
    ("GATE-Q", "rise"): {"levels": {"GATE": 0, "D": 1}, "edge": ("GATE", 1), "storage": {"qint": 0, "qint_b": 1},
                         "setup": ["GATE=1 D=0", "GATE=0", "D=1"]},
}


def ramp_ns(header, slew, edge):
    """Full-swing ramp of a Liberty slew, from the header's thresholds."""
    lower = header.threshold(f"slew_lower_threshold_pct_{edge}") / 100
    upper = header.threshold(f"slew_upper_threshold_pct_{edge}") / 100
    return slew * header.time_unit_s / 1e-9 * header.derate / (upper - lower)


def reference_deck(context, case, edge, slew, load_pf):
    """One copy from the DC point at the pre-edge levels, then the one measured edge, with its own sources."""
    header, corner, vdd = context.header, context.corner, context.corner.vdd
    pin, level = case["edge"]
    input_edge = "rise" if level else "fall"
    ramp = ramp_ns(header, slew, input_edge)
    trigger = header.threshold(f"input_threshold_pct_{input_edge}") / 100 * vdd
    target = header.threshold(f"output_threshold_pct_{edge}") / 100 * vdd
    sources = []
    for name, start in case["levels"].items():
        if name == pin:
            sources.append(f"v{name} {name} 0 pwl(0 {start * vdd} {EDGE_NS}n {start * vdd} "
                           f"{EDGE_NS + ramp:.6g}n {level * vdd})")
        else:
            sources.append(f"v{name} {name} 0 {start * vdd}")
    nodesets = [f".nodeset v(x1.{node})={value * vdd}" for node, value in case["storage"].items()]
    head = deck_head(context, f"{CELL} from its DC point, a reference for the delay template")
    text = head + "\n".join(sources + nodesets) + textwrap.dedent(f"""
        x1 q d gate vdd 0 {CELL}
        cq q 0 {load_pf}p
        .tran 0.5p {EDGE_NS + ramp + WINDOW_NS:.6g}n 0 0.5p
        .control
        set num_threads=1
        .endc
        .meas tran delay trig v({pin.lower()}) val={trigger} {input_edge}=1 targ v(q) val={target} {edge}=1
        .end
        """)
    return Deck(f"reference-{pin}-{edge}-{corner.name}", text)


def recent_reference_deck(context, case, edge, slew, load_pf):
    """One copy driven through its set-up in the same transient, a step a nanosecond at the template's smallest
    slew, then the measured edge 2.1 ns after the set-up's last step began. No nodesets."""
    header, corner, vdd = context.header, context.corner, context.corner.vdd
    fast = header.templates[characterise.DELAY_TEMPLATE].indices[0][0]
    first, *later = case["setup"]
    levels = {name: int(value) for name, value in (word.split("=") for word in first.split())}
    levels = {name: levels.get(name, 0) for name in ("D", "GATE")}
    points = {name: [(0.0, level)] for name, level in levels.items()}
    for number, step in enumerate(later, 1):
        for name, value in (word.split("=") for word in step.split()):
            if int(value) != levels[name]:
                ramp = ramp_ns(header, fast, "rise" if int(value) else "fall")
                points[name] += [(number * SETUP_STEP_NS, levels[name]), (number * SETUP_STEP_NS + ramp, int(value))]
                levels[name] = int(value)
    assert levels == case["levels"], f"{case['setup']} leaves {levels}, not {case['levels']}"

    pin, level = case["edge"]
    input_edge = "rise" if level else "fall"
    start = len(later) * SETUP_STEP_NS + RECENT_NS + LEAD_NS
    ramp = ramp_ns(header, slew, input_edge)
    points[pin] += [(start, 1 - level), (start + ramp, level)]
    sources = [f"v{name} {name} 0 pwl(" + " ".join(f"{time:.6g}n {value * vdd:.6g}" for time, value in values) + ")"
               for name, values in points.items()]
    trigger = header.threshold(f"input_threshold_pct_{input_edge}") / 100 * vdd
    target = header.threshold(f"output_threshold_pct_{edge}") / 100 * vdd
    delay = (f".meas tran delay trig v({pin.lower()}) val={trigger} {input_edge}=1 td={start:.6g}n "
             f"targ v(q) val={target} {edge}=1 td={start:.6g}n")
    head = deck_head(context, f"{CELL} through its set-up, a reference for the recent start")
    text = head + "\n".join(sources) + textwrap.dedent(f"""
        x1 q d gate vdd 0 {CELL}
        cq q 0 {load_pf}p
        .tran 0.5p {start + ramp + WINDOW_NS:.6g}n 0 0.5p
        .control
        set num_threads=1
        .endc
        {delay}
        .end
        """)
    return Deck(f"recent-reference-{pin}-{edge}-{corner.name}", text)


@pytest.mark.slow
@pytest.mark.parametrize("corner", CORNERS)
def test_delay_template_against_dc_start(kit, corner, tmp_path):
    context = characterise.Context(CELL, corner, kit=kit, root=ROOT)
    cases = [key for key in CASES if key in (("D-Q", "fall"), ("GATE-Q", "rise"))]
    arcs = {name: next(arc for arc in context.cell.arcs if arc.name == name) for name, _ in cases}
    setups = [getattr(arc.states[0], edge)[:-1] for arc in arcs.values() for edge in ("rise", "fall")]
    states = characterise.run_states(context, setups, workers=2, cache=tmp_path / "cache", runs=tmp_path / "runs",
                                     progress=False)
    decks, expected = [], []
    for name, edge in cases:
        case = CASES[(name, edge)]
        arc = arcs[name]
        _, slews, loads = context.grid(arc)
        decks.append(characterise.delay_deck(context, arc, 0, slews[0], loads[:1], states))
        decks.append(reference_deck(context, case, edge, slews[0], loads[0] * context.cap_unit / 1e-12))
        expected.append((name, edge))
    results = run_decks(decks, kit, tmp_path)
    misses = []
    for number, (name, edge) in enumerate(expected):
        rows = characterise.delay_rows(context, decks[2 * number], results[2 * number], [None], arcs[name])
        ours = rows[f"settled:cell_{edge}"][0] * context.time_unit
        reference = results[2 * number + 1]["delay"]
        bound = characterise.arc_bound(ours, reference, percent=0.5, picoseconds=0.2, time_unit_s=1)
        print(f"{corner} {name} {edge}: template {ours * 1e12:.2f} ps, DC start {reference * 1e12:.2f} ps, "
              f"bound {bound * 1e12:.2f} ps")
        if abs(ours - reference) > bound:
            misses.append(f"{name} {edge} {(ours - reference) * 1e12:+.2f} ps")
    assert not misses, f"{corner}: " + ", ".join(misses)


@pytest.mark.slow
@pytest.mark.parametrize("corner", CORNERS)
def test_delay_template_against_recent_start(kit, corner, tmp_path):
    context = characterise.Context(CELL, corner, kit=kit, root=ROOT)
    cases = [("D-Q", "fall"), ("GATE-Q", "rise")]
    arcs = {name: next(arc for arc in context.cell.arcs if arc.name == name) for name, _ in cases}
    for name, edge in cases:
        setup = getattr(arcs[name].states[0], edge)[:-1]
        assert sequence_text(setup) == ", ".join(CASES[(name, edge)]["setup"]), (name, edge)
    setups = [getattr(arc.states[0], edge)[:-1] for arc in arcs.values() for edge in ("rise", "fall")]
    states = characterise.run_states(context, setups, workers=2, cache=tmp_path / "cache", runs=tmp_path / "runs",
                                     progress=False)
    decks = []
    for name, edge in cases:
        arc = arcs[name]
        _, slews, loads = context.grid(arc)
        decks.append(characterise.delay_deck(context, arc, 0, slews[0], loads[:1], states))
        decks.append(recent_reference_deck(context, CASES[(name, edge)], edge, slews[0],
                                           loads[0] * context.cap_unit / 1e-12))
    results = run_decks(decks, kit, tmp_path)
    misses = []
    for number, (name, edge) in enumerate(cases):
        rows = characterise.delay_rows(context, decks[2 * number], results[2 * number], [None], arcs[name])
        ours = rows[f"recent:cell_{edge}"][0] * context.time_unit
        settled = rows[f"settled:cell_{edge}"][0] * context.time_unit
        reference = results[2 * number + 1]["delay"]
        bound = characterise.arc_bound(ours, reference, percent=0.5, picoseconds=0.2, time_unit_s=1)
        print(f"{corner} {name} {edge}: recent copy {ours * 1e12:.2f} ps, set-up transient {reference * 1e12:.2f} ps, "
              f"settled copy {settled * 1e12:.2f} ps, bound {bound * 1e12:.2f} ps")
        if abs(ours - reference) > bound:
            misses.append(f"{name} {edge} {(ours - reference) * 1e12:+.2f} ps")
    assert not misses, f"{corner}: " + ", ".join(misses)


def reference_charge_deck(context, levels, storage, pin, slew):
    """Charge drawn by one pin's rise from the DC point, with its own sources."""
    header, corner, vdd = context.header, context.corner, context.corner.vdd
    lower = header.threshold("slew_lower_threshold_pct_rise") / 100
    upper = header.threshold("slew_upper_threshold_pct_rise") / 100
    ramp = slew * header.time_unit_s / 1e-9 * header.derate / (upper - lower)
    sources = [f"v{name} {name} 0 pwl(0 0 {EDGE_NS}n 0 {EDGE_NS + ramp:.6g}n {vdd})" if name == pin
               else f"v{name} {name} 0 {level * vdd}" for name, level in levels.items()]
    nodesets = [f".nodeset v(x1.{node})={value * vdd}" for node, value in storage.items()]
    load = header.templates[characterise.DELAY_TEMPLATE].indices[1][0] * context.cap_unit / 1e-12
    head = deck_head(context, f"{CELL} pin {pin} from its DC point, a reference for the capacitance template")
    text = head + "\n".join(sources + nodesets) + textwrap.dedent(f"""
        x1 q d gate vdd 0 {CELL}
        cq q 0 {load}p
        .tran 0.5p {EDGE_NS + ramp + 1.0:.6g}n 0 0.5p
        .control
        set num_threads=1
        .endc
        .meas tran charge integ i(v{pin.lower()}) from={EDGE_NS}n to={EDGE_NS + ramp + 1.0:.6g}n
        .end
        """)
    return Deck(f"reference-charge-{pin}-{corner.name}", text)


@pytest.mark.slow
@pytest.mark.parametrize("corner", CORNERS)
def test_capacitance_template_against_dc_start(kit, corner, tmp_path):
    # pin D rising with the latch closed on a low Q, the first state of the pin in cells.toml
    context = characterise.Context(CELL, corner, kit=kit, root=ROOT)
    group = next(group for group in context.cell.capacitance if group["pin"] == "D")
    group = {"pin": "D", "states": group["states"][:1]}
    assert group["states"][0]["name"] == "GATE low, Q low"
    options = {"cache": tmp_path / "cache", "runs": tmp_path / "runs", "progress": False}
    setups = [setup for _, _, setup in characterise.capacitance_edges(group)]
    states = characterise.run_states(context, setups, workers=2, **options)
    slew = context.header.templates[characterise.DELAY_TEMPLATE].indices[0][0]
    decks = [characterise.capacitance_deck(context, group, states),
             reference_charge_deck(context, {"GATE": 0, "D": 0}, {"qint": 0, "qint_b": 1}, "D", slew)]
    ours, reference = run_decks(decks, kit, tmp_path)
    ours = characterise.capacitance_values(context, group, ours)["states"]["GATE low, Q low"]["rise"]
    ours_ff = ours * context.cap_unit / 1e-15
    reference_ff = -reference["charge"] / context.corner.vdd / 1e-15
    bound = max(0.003 * reference_ff, 0.01)
    print(f"{corner} D rise: template {ours_ff:.4f} fF, DC start {reference_ff:.4f} fF, bound {bound:.4f} fF")
    assert abs(ours_ff - reference_ff) <= bound


@pytest.mark.slow
def test_opposite_nodesets_fail_by_deck_name(kit, tmp_path):
    # GATE to Q rise wants Q low before GATE rises; the nodesets of the fall's set-up store Q high
    context = characterise.Context(CELL, "slow_1p08V_m40C", kit=kit, root=ROOT)
    arc = next(arc for arc in context.cell.arcs if arc.name == "GATE-Q")
    _, slews, loads = context.grid(arc)
    rise, fall = (sequence_text(getattr(arc.states[0], edge)[:-1]) for edge in ("rise", "fall"))
    options = {"cache": tmp_path / "cache", "runs": tmp_path / "runs", "progress": False}
    states = characterise.run_states(context, [getattr(arc.states[0], edge)[:-1] for edge in ("rise", "fall")],
                                     workers=2, **options)
    swapped = {rise: states[fall], fall: states[rise]}
    deck = characterise.delay_deck(context, arc, 0, slews[0], loads[:1], swapped)
    with pytest.raises(RunError, match=re.escape(deck.name) + r": copy 1 output Q .* shows 1\.0\d+ V before the "
                       r"first edge, not 0\.000 V .*did not start in its intended state"):
        run_decks([deck], kit, tmp_path)


def constraint_references(kit, corner, folder, history, reference):
    """Our reference trials of D setup (D to Q rise through the open latch) and of the GATE pulse (GATE to Q rise)
    in one history, each with the test's own reference deck. Returns (trial name, ours, reference) in seconds."""
    from emberlib import search
    context = characterise.Context(CELL, corner, kit=kit, root=ROOT)
    trials = []
    for name, case in (("D-setup_falling", ("D-Q", "rise")), ("GATE-min_pulse_width", ("GATE-Q", "rise"))):
        constraint = next(item for item in context.cell.constraints if item.name == name)
        item = search.trials_of(context, constraint, history)[0]
        assert sequence_text(item.setup) == ", ".join(CASES[case]["setup"]), item.name
        trials.append((item, case))
    options = {"cache": folder / "cache", "runs": folder / "runs", "progress": False}
    states = characterise.run_states(context, search.setups_needed(context, [item for item, _ in trials]),
                                     workers=2, **options)
    slew = context.header.templates[characterise.DELAY_TEMPLATE].indices[0][0]
    load = context.header.templates[characterise.DELAY_TEMPLATE].indices[1][0] * context.cap_unit / 1e-12
    decks = []
    for item, (name, edge) in trials:
        decks.append(search.trial_deck(context, item, (slew, slew), 0.0, states, "dc", reference=True))
        decks.append(reference(context, CASES[(name, edge)], edge, slew, load))
    results = run_decks(decks, kit, folder)
    return [(item.name, results[2 * number]["dly"], results[2 * number + 1]["delay"])
            for number, (item, _) in enumerate(trials)]


@pytest.mark.slow
@pytest.mark.parametrize("corner", CORNERS)
def test_constraint_template_against_dc_start(kit, corner, tmp_path):
    for name, ours, reference in constraint_references(kit, corner, tmp_path, SETTLED, reference_deck):
        bound = characterise.arc_bound(ours, reference, percent=0.5, picoseconds=0.2, time_unit_s=1)
        print(f"{corner} {name}: template {ours * 1e12:.2f} ps, DC start {reference * 1e12:.2f} ps")
        assert abs(ours - reference) <= bound, name


@pytest.mark.slow
@pytest.mark.parametrize("corner", CORNERS)
def test_constraint_template_against_recent_start(kit, corner, tmp_path):
    for name, ours, reference in constraint_references(kit, corner, tmp_path, RECENT, recent_reference_deck):
        bound = characterise.arc_bound(ours, reference, percent=0.5, picoseconds=0.2, time_unit_s=1)
        print(f"{corner} {name}: template {ours * 1e12:.2f} ps, set-up transient {reference * 1e12:.2f} ps")
        assert abs(ours - reference) <= bound, name

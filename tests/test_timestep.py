import re
import tomllib
from dataclasses import asdict, replace

import pytest

from emberlib import characterise, owncheck, search, timestep
from emberlib.characterise import Context
from emberlib.runner import RunStats
from emberlib.state import CAPPED, CAPPED2, REFERENCE, STEPS, node_measure, state_deck, state_nodes
from emberlib.timestep import (Comparison, Item, Study, StudyError, Sweep, arc_of, bench_report, judge,
                               largest_difference, largest_share, list_items, load_items, report, trial_of,
                               write_items)
from conftest import CASES, ROOT, committed_constraint_ns, run_decks

CELL = "sg13g2_dlhq_1"
CORNER = "slow_1p08V_150C"
DECK = f"{CELL} GATE-Q at {CORNER}"
SWEPT = f"{CELL} D-setup_falling/rise/switch at fast_1p65V_m40C"


def row(template="delay", setting="capped", item="GATE-Q", **values):
    return Comparison(template, CELL, CORNER, item, setting, **values)


def sweep(boundary_ns, reference_ns, setting="capped", error=None):
    return Sweep(CELL, "fast_1p65V_m40C", "D-setup_falling/rise/switch", setting, boundary_ns, reference_ns, error)


# judge: limits

@pytest.mark.parametrize("error, reasons", [
    (0.100, []),
    (0.101, [f"{DECK}: cell_rise load 0.5 0.101 ps from the reference"]),
])
def test_time_error_past_a_tenth_of_a_picosecond_rejects_its_template_only(error, reasons):
    comparisons = [row(time_ps=0.02, where="cell_fall load 0.5"), row(time_ps=error, where="cell_rise load 0.5"),
                   row("capacitance", item="D", capacitance_percent=0.05, where="GATE high rise")]
    assert judge(comparisons, []) == {("delay", "capped"): reasons, ("capacitance", "capped"): []}


@pytest.mark.parametrize("error, reasons", [
    (0.100, []),
    (0.101, [f"{CELL} D at {CORNER}: GATE high rise 0.101% from the reference"]),
])
def test_capacitance_error_past_a_tenth_of_a_percent_rejects(error, reasons):
    comparisons = [row("capacitance", item="D", capacitance_percent=error, where="GATE high rise"),
                   row("charge", item="D", capacitance_percent=0.09, where="rise"), row(time_ps=0.05)]
    assert judge(comparisons, []) == {("capacitance", "capped"): reasons, ("charge", "capped"): [],
                                      ("delay", "capped"): []}


@pytest.mark.parametrize("share, reasons", [
    (0.001, []),
    (0.00101, [f"{CELL} GATE-Q/rise at {CORNER}: n_x1_net3 0.101% of the supply from the reference"]),
])
def test_state_node_past_a_tenth_of_a_percent_of_the_supply_rejects(share, reasons):
    comparisons = [row("state", item="GATE-Q/rise", voltage=share, where="n_x1_net3"), row(time_ps=0.05)]
    assert judge(comparisons, []) == {("state", "capped"): reasons, ("delay", "capped"): []}


# The fine grid is 0.01 ps, so a shift of exactly 0.1 ps is a real outcome, and 0.0124 - 0.0123 ns comes out a
# hair under it in binary.
@pytest.mark.parametrize("boundary_ns, reference_ns, reasons", [
    (0.012399, 0.0123, []),
    (0.0124, 0.0123, [f"{SWEPT}: boundary +0.100 ps from the reference's"]),
    (0.0123, 0.0124, [f"{SWEPT}: boundary -0.100 ps from the reference's"]),
    (0.0016, 0.0015, [f"{SWEPT}: boundary +0.100 ps from the reference's"]),
    (0.012401, 0.0123, [f"{SWEPT}: boundary +0.101 ps from the reference's"]),
])
def test_fine_sweep_shift_of_a_tenth_of_a_picosecond_rejects(boundary_ns, reference_ns, reasons):
    comparisons = [row("constraint", item="D-setup_falling/rise/switch", time_ps=0.05), row(time_ps=0.05)]
    verdicts = judge(comparisons, [sweep(0.0121, 0.0121), sweep(boundary_ns, reference_ns)])
    assert verdicts == {("constraint", "capped"): reasons, ("delay", "capped"): []}


def test_run_stopped_with_timestep_too_small_rejects():
    verdicts = judge([row(time_ps=0.02, retried=True), row("state", item="GATE-Q/rise", voltage=0.0002)], [])
    assert verdicts == {("delay", "capped"): [f"{DECK}: stopped with timestep too small and ran again with a "
                                              "halved step"], ("state", "capped"): []}


def test_failed_deck_rejects():
    verdicts = judge([row(error="ngspice exited with status 1"), row(setting="fixed", time_ps=0.02)], [])
    assert verdicts == {("delay", "capped"): [f"{DECK}: ngspice exited with status 1"], ("delay", "fixed"): []}


@pytest.mark.parametrize("failed, reason", [
    (sweep(None, None, error="no bracket after 8 widenings"), "fine sweep no bracket after 8 widenings"),
    (sweep(None, 0.0123), "fine sweep has no boundary"),
    (sweep(0.0123, None), "fine sweep has no boundary"),
])
def test_fine_sweep_that_failed_or_found_no_boundary_rejects(failed, reason):
    verdicts = judge([], [sweep(0.0121, 0.0121, setting="fixed"), failed])
    assert verdicts == {("constraint", "capped"): [f"{SWEPT}: {reason}"], ("constraint", "fixed"): []}


# worst values

@pytest.mark.parametrize("names", [["cell_rise", "cell_fall"], ["cell_fall", "cell_rise"]])
@pytest.mark.parametrize("ours, worst, where", [
    ({"cell_rise": 1.5, "cell_fall": 2.75}, 1.5, "cell_fall"),
    ({"cell_rise": 0.75, "cell_fall": 2.25}, 1.5, "cell_rise"),
])
def test_largest_difference_names_the_largest(names, ours, worst, where):
    reference = {"cell_rise": 1.5, "cell_fall": 2.0}
    assert largest_difference(ours, reference, names, 2.0) == (worst, where)


def test_largest_difference_skips_a_value_missing_at_both_settings():
    assert largest_difference({"cell_rise": 1.25, "cell_fall": None}, {"cell_rise": 1.0}, ["cell_rise", "cell_fall"],
                              1.0) == (0.25, "cell_rise")
    assert largest_difference({}, {}, ["cell_rise"], 1.0) == (None, "")


@pytest.mark.parametrize("ours, reference", [
    ({"cell_rise": 1.0}, {"cell_rise": 1.0, "cell_fall": 2.0}),
    ({"cell_rise": 1.0, "cell_fall": 2.0}, {"cell_rise": 1.0}),
    ({"cell_rise": 1.0, "cell_fall": None}, {"cell_rise": 1.0, "cell_fall": 2.0}),
])
def test_largest_difference_of_a_value_at_one_setting_only_fails(ours, reference):
    with pytest.raises(StudyError, match="cell_fall is given at one setting and not at the other"):
        largest_difference(ours, reference, ["cell_rise", "cell_fall"], 1.0)


@pytest.mark.parametrize("ours, worst, where", [
    ({"rise": 2.02, "fall": 4.02}, 1.0, "rise"),
    ({"rise": 2.01, "fall": 4.08}, 2.0, "fall"),
])
def test_largest_share_names_the_largest(ours, worst, where):
    share, name = largest_share(ours, {"rise": 2.0, "fall": 4.0})
    assert (share, name) == (pytest.approx(worst), where)


@pytest.mark.parametrize("ours, reference", [
    ({"rise": 2.0}, {"rise": 2.0, "fall": 4.0}),
    ({"rise": 2.0, "fall": 4.0}, {"rise": 2.0}),
])
def test_largest_share_of_a_value_at_one_setting_only_fails(ours, reference):
    with pytest.raises(StudyError, match="fall is given at one setting and not at the other"):
        largest_share(ours, reference)


def test_largest_share_of_a_zero_reference_fails():
    with pytest.raises(StudyError, match="rise is zero at the reference"):
        largest_share({"rise": 0.01, "fall": 4.0}, {"rise": 0.0, "fall": 4.0})


# the deck list

ENTRY = 'template = "delay"\ncell = "sg13g2_dlhq_1"\nname = "GATE-Q"\n'


def listed(tmp_path, text):
    path = tmp_path / "decks.toml"
    path.write_text(text)
    return path


def test_missing_deck_list_fails(tmp_path):
    with pytest.raises(StudyError, match=r"study deck list \S+nodecks.toml does not exist"):
        load_items(tmp_path / "nodecks.toml")


@pytest.mark.parametrize("text, message", [
    ("[[deck]\n" + ENTRY, "does not read as TOML"),
    ("", "names no deck"),
    ("deck = 3\n", "deck is not a list of tables"),
    ('deck = ["GATE-Q"]\n', "deck is not a list of tables"),
    ("[[deck]]\n" + ENTRY + 'end = "middle"\n', "deck 1 end 'middle' is neither smallest nor largest"),
    ("[[deck]]\n" + ENTRY + 'sweep = "no"\n', "deck 1 sweep 'no' is neither true nor false"),
    ("[[deck]]\n" + ENTRY + 'corner = "slow_1p08V_150C"\n', "deck 1 has unknown keys corner"),
    ("[[deck]]\n" + ENTRY.replace("delay", "leakage"),
     "deck 1 names template 'leakage', not one of delay, constraint, capacitance, charge, state"),
])
def test_garbled_deck_list_fails(tmp_path, text, message):
    with pytest.raises(StudyError, match=re.escape(message)):
        load_items(listed(tmp_path, text))


@pytest.mark.parametrize("key", ["template", "cell", "name"])
def test_deck_without_its_template_cell_or_name_fails(tmp_path, key):
    second = "\n".join(line for line in ENTRY.splitlines() if not line.startswith(key))
    with pytest.raises(StudyError, match=f"deck 2 lacks {key}$"):
        load_items(listed(tmp_path, f"[[deck]]\n{ENTRY}\n[[deck]]\n{second}\n"))


def test_written_deck_list_reads_back(tmp_path):
    items = [Item("delay", CELL, "GATE-Q", "largest"), Item("state", CELL, "GATE-Q/fall"),
             Item("constraint", CELL, "D-setup_falling/rise/switch", "smallest", sweep=True),
             Item("constraint", CELL, "D-setup_falling/rise/switch", "largest")]
    write_items(items, tmp_path / "decks.toml", "test")
    assert load_items(tmp_path / "decks.toml") == items


def test_committed_deck_list_follows_cells_toml(kit):
    items = load_items(CASES / "timestep-study.toml")
    assert {item.cell for item in items} == {"sg13g2_dfrbp_2", "sg13g2_sdfbbp_1", "sg13g2_dlhq_1", "sg13g2_dllrq_1",
                                             "sg13g2_lgcp_1"}
    assert {item.template for item in items} == {"delay", "constraint", "capacitance", "charge", "state"}
    cells = tomllib.loads((ROOT / "cells.toml").read_text())
    contexts = [Context(cell, "fast_1p65V_m40C", kit=kit, root=ROOT) for cell in cells]
    assert items == list_items(contexts)


# names that cells.toml lacks (rendered only)

@pytest.mark.parametrize("item, message", [
    (Item("delay", CELL, "CLK-Q"), "sg13g2_dlhq_1 arc CLK-Q is not in cells.toml"),
    (Item("state", CELL, "CLK-Q/rise"), "sg13g2_dlhq_1 arc CLK-Q is not in cells.toml"),
    (Item("state", CELL, "GATE-Q/sideways"), "the arc's first side state has no sideways edge"),
    (Item("capacitance", CELL, "CLK"), "sg13g2_dlhq_1 has no capacitance pin CLK"),
    (Item("charge", CELL, "CLK"), "sg13g2_dlhq_1 has no capacitance pin CLK"),
    (Item("constraint", CELL, "D-setup_falling/rise/switch"), "no deck of template constraint"),
])
def test_study_deck_of_a_name_cells_toml_lacks_fails(context_150, item, message):
    with pytest.raises(StudyError, match=re.escape(message)):
        Study([item], progress=False).deck(context_150, item, CAPPED)


def test_study_deck_carries_its_setting(context_150):
    deck, _ = Study([], progress=False).deck(context_150, Item("state", CELL, "GATE-Q/rise"), CAPPED)
    assert deck.name.endswith("@capped")
    assert ".options reltol=1e-6 trtol=1\n" in deck.text
    assert re.search(r"^\.tran 1\.9p \S+ 0 10p$", deck.text, re.MULTILINE)


@pytest.mark.parametrize("name, message", [
    ("CLK-setup_rising/rise/switch", "sg13g2_dlhq_1 constraint CLK-setup_rising is not in cells.toml"),
    ("D-setup_falling/rise/quiet", "D-setup_falling has no rise quiet trial"),
    ("D-setup_falling/sideways/switch", "D-setup_falling has no sideways switch trial"),
    ("D-setup_falling/rise", "a constraint deck is named constraint/edge/rule"),
])
def test_trial_of_a_rule_cells_toml_lacks_fails(context_150, name, message):
    with pytest.raises(StudyError, match=re.escape(message)):
        trial_of(context_150, Item("constraint", CELL, name))


def test_arc_of_an_arc_cells_toml_lacks_fails(context_150):
    assert arc_of(context_150, Item("state", CELL, "GATE-Q/rise")).name == "GATE-Q"
    with pytest.raises(StudyError, match="sg13g2_dlhq_1 arc Q-GATE is not in cells.toml"):
        arc_of(context_150, Item("delay", CELL, "Q-GATE"))


# the report

def test_report_table_and_misses():
    comparisons = [
        row(setting="fixed", time_ps=0.03, where="cell_fall load 0.5", core_seconds=1.0, reference_seconds=6.0),
        row(setting="fixed", time_ps=0.101, where="cell_rise load 0.5", core_seconds=2.0, reference_seconds=7.0),
        row(time_ps=0.05, core_seconds=1.0, reference_seconds=5.0),
        row(time_ps=0.08, core_seconds=2.0, reference_seconds=7.0),
        row("capacitance", item="D", capacitance_percent=0.07, core_seconds=1.0, reference_seconds=3.0),
        row("capacitance", item="GATE", capacitance_percent=0.02, core_seconds=1.0, reference_seconds=3.0),
        row("charge", item="D", capacitance_percent=0.02, core_seconds=2.0, reference_seconds=4.0),
        row("charge", item="GATE", capacitance_percent=0.09, core_seconds=2.0, reference_seconds=4.0),
        row("state", item="GATE-Q/rise", voltage=0.0009, core_seconds=1.0, reference_seconds=2.0),
        row("state", item="GATE-Q/fall", voltage=0.0004, retried=True, core_seconds=1.0, reference_seconds=2.0),
        row("constraint", setting="fixed", item="D-setup_falling/rise/switch", error="ngspice exited with status 1"),
        row("constraint", item="D-setup_falling/rise/switch", time_ps=0.04, core_seconds=1.0, reference_seconds=4.0),
    ]
    sweeps = [sweep(0.00005, 0.0), sweep(-0.00003, 0.0), sweep(0.00012, 0.0, setting="fixed")]
    record = {"comparisons": [asdict(item) for item in comparisons], "sweeps": [asdict(item) for item in sweeps],
              "core_seconds": 40.0, "decks": 24, "simulated": 20}
    lines = report(record, "python -m emberlib report-step", "abc1234").splitlines()

    table = [line for line in lines[:lines.index("## Misses of the settings used")]
             if line.split(" | ")[1:2] in (["fixed"], ["capped"])]
    assert table == [
        "| delay | fixed | 2 | 0.101 |  |  | | 0 | 0 | no |  |",
        "| delay | capped | 2 | 0.080 |  |  | | 0 | 0 | yes |  |",
        "| constraint | fixed | 1 |  |  |  | 0.120 | 0 | 1 | no |  |",
        "| constraint | capped | 1 | 0.040 |  |  | 0.050 | 0 | 0 | yes |  |",
        "| capacitance | capped | 2 |  | 0.070 |  | | 0 | 0 | yes | yes |",
        "| charge | capped | 2 |  | 0.090 |  | | 0 | 0 | yes | yes |",
        "| state | capped | 2 |  |  | 0.090 | | 1 | 0 | no |  |",
    ]
    # capacitance and charge use the capped setting, which holds; the misses are all of settings not used
    used = lines[lines.index("## Misses of the settings used") + 2]
    assert used == "None."
    others = lines[lines.index("## Misses of the other settings") + 4:lines.index("## Largest time errors") - 1]
    assert others == [
        f"| constraint | fixed | 2 | {CELL} D-setup_falling/rise/switch at {CORNER}: ngspice exited with status 1 |",
        f"| delay | fixed | 1 | {DECK}: cell_rise load 0.5 0.101 ps from the reference |",
        f"| state | capped | 1 | {CELL} GATE-Q/fall at {CORNER}: stopped with timestep too small and ran again with a "
        "halved step |",
    ]
    largest = lines[lines.index("## Largest time errors") + 4]
    assert largest == f"| delay | fixed | {CELL} | {CORNER} | GATE-Q | cell_rise load 0.5 | 0.101 |"


# the bench

def test_bench_ratio_is_fixed_over_adopted():
    steps = {"delay": CAPPED2, "state": CAPPED}
    lines = bench_report({"delay": {"fixed": 3.0, "adopted": 1.2}, "state": {"fixed": 0.5, "adopted": 2.0}}, 12,
                         "python -m emberlib bench-step", "load average 2.0", steps).splitlines()
    assert lines[0] == ("python -m emberlib bench-step: 12 decks simulated, the fixed step and the adopted setting "
                        "alternating, load average 2.0")
    assert [line.split() for line in lines[2:]] == [["delay", "capped2", "3.0", "1.2", "2.50"],
                                                    ["state", "capped", "0.5", "2.0", "0.25"],
                                                    ["all", "3.5", "3.2", "1.09"]]


def test_bench_set_ups_run_with_its_workers_and_cache(monkeypatch):
    # the set-ups the bench decks start from run in the bench's own pool and cache, not in one of all cores
    made = {}

    class Stop(Exception):
        pass

    def fake_study(items, corners, **options):
        made.update(options)
        raise Stop

    monkeypatch.setattr(timestep, "Study", fake_study)
    with pytest.raises(Stop):
        timestep.bench([], ("slow_1p08V_150C",), workers=2, cache="build/bench-cache", runs="build/bench-runs")
    assert made == {"workers": 2, "cache": "build/bench-cache", "runs": "build/bench-runs", "progress": False}


@pytest.mark.parametrize("seconds", [{"fixed": 3.0}, {"adopted": 1.2}])
def test_bench_without_one_setting_fails(seconds):
    with pytest.raises(StudyError, match="the bench has no delay decks at one of the settings"):
        bench_report({"delay": seconds, "state": {"fixed": 0.5, "adopted": 2.0}}, 3, "bench", "")


# the adopted settings against the 0.1 ps reference, sg13g2_dlhq_1 at slow_1p08V_150C

def at_setting(deck, step):
    return replace(deck, name=f"{deck.name}@{step.name}")


@pytest.fixture(scope="module")
def compared(kit, context_150, tmp_path_factory):
    """Each template's deck at the reference and at its adopted setting, run together: {(template, kind, setting
    name): (deck, result)}, with the inputs the comparisons need."""
    folder = tmp_path_factory.mktemp("timestep")
    context = context_150
    arc = next(arc for arc in context.cell.arcs if arc.name == "GATE-Q")
    _, slews, loads = context.grid(arc)
    loads = [loads[0], loads[-1]]
    group = {"pin": "D", "states": context.cell.capacitance[0]["states"][:1]}
    assert context.cell.capacitance[0]["pin"] == "D"
    constraint = next(item for item in context.cell.constraints if item.name == "D-setup_falling")
    trial = search.trials_of(context, constraint)[0]
    assert (trial.edge, trial.rule) == ("rise", "switch")
    _, index_1, index_2 = context.constraint_grid(constraint, "rise")
    trial_slews = (index_1[0], index_2[0])
    written = committed_constraint_ns(context, "D-setup_falling", "rise", (0, 0))
    state_setup = arc.states[0].rise[:-1]

    # the same start for both settings, so that only the deck under study changes
    setups = [getattr(arc.states[0], edge)[:-1] for edge in arc.states[0].edges]
    setups += [setup for _, _, setup in characterise.capacitance_edges(group)] + [trial.setup]
    states = characterise.run_states(context, setups, workers=2, cache=folder / "cache", runs=folder / "runs",
                                     progress=False)

    # reference decks first, so that the longest starts first
    jobs = []
    for adopted in (False, True):
        steps = {template: STEPS[template] if adopted else REFERENCE for template in STEPS}
        setting = "adopted" if adopted else "reference"
        charge, windows = owncheck.charge_deck(context, group, states, step=steps["charge"])
        decks = {
            ("delay", "deck"): characterise.delay_deck(context, arc, 0, slews[0], loads, states, step=steps["delay"]),
            ("capacitance", "deck"): characterise.capacitance_deck(context, group, states, step=steps["capacitance"]),
            ("charge", "deck"): charge,
            ("state", "deck"): state_deck(context, state_setup, step=steps["state"]),
            ("constraint", "reference"): search.trial_deck(context, trial, trial_slews, 0.0, states, "step",
                                                           reference=True, step=steps["constraint"]),
            ("constraint", "written"): search.trial_deck(context, trial, trial_slews, written, states, "step",
                                                         step=steps["constraint"]),
            ("constraint", "early"): search.trial_deck(context, trial, trial_slews, written - 0.0005, states, "step",
                                                       step=steps["constraint"]),
        }
        jobs += [((template, kind, setting), at_setting(deck, steps[template]), steps[template])
                 for (template, kind), deck in decks.items()]
    for (_, _, setting), deck, step in jobs:
        assert re.search(rf"^\.tran {re.escape(step.print_step)} \S+ 0 {re.escape(step.cap)}$", deck.text, re.MULTILINE)
        if setting == "reference":
            assert re.search(r"^\.tran 0\.1p \S+ 0 0\.1p$", deck.text, re.MULTILINE)

    stats = RunStats()
    results = run_decks([deck for _, deck, _ in jobs], kit, folder, stats=stats)
    # a retried run halves its step, so it no longer ran at the setting under test
    assert [name for name, entry in stats.simulations.items() if entry["retried"]] == []
    found = {key: (deck, result) for (key, deck, _), result in zip(jobs, results)}
    return {"decks": found, "arc": arc, "loads": loads, "group": group, "windows": windows, "trial": trial,
            "written": written}


def both(compared, template, kind="deck"):
    return compared["decks"][(template, kind, "adopted")], compared["decks"][(template, kind, "reference")]


def delay_seconds(context, deck, result, loads, arc):
    rows = characterise.delay_rows(context, deck, result, loads, arc)
    return {f"{name} load {load:g}": value * context.time_unit for name, row in rows.items()
            for load, value in zip(loads, row)}


@pytest.mark.slow
def test_adopted_delay_step_within_a_tenth_of_a_picosecond(context_150, compared):
    (deck, result), (reference_deck, reference) = both(compared, "delay")
    arc, loads = compared["arc"], compared["loads"]
    ours = delay_seconds(context_150, deck, result, loads, arc)
    theirs = delay_seconds(context_150, reference_deck, reference, loads, arc)
    assert len(theirs) == 24
    worst, where = largest_difference(ours, theirs, sorted(set(ours) | set(theirs)), 1e12)
    assert worst <= 0.1, f"{where}: {worst:.4f} ps"


@pytest.mark.slow
def test_adopted_capacitance_step_within_a_tenth_of_a_percent(context_150, compared):
    (_, result), (_, reference) = both(compared, "capacitance")
    group = compared["group"]
    ours = characterise.capacitance_values(context_150, group, result)["states"]["GATE low, Q low"]
    theirs = characterise.capacitance_values(context_150, group, reference)["states"]["GATE low, Q low"]
    worst, where = largest_share(ours, theirs)
    assert worst <= 0.1, f"{where}: {worst:.4f}%"


@pytest.mark.slow
def test_adopted_charge_step_within_a_tenth_of_a_percent(context_150, compared):
    (_, result), (_, reference) = both(compared, "charge")
    group, windows = compared["group"], compared["windows"]
    ours = owncheck.second_capacitance(context_150, group, result, windows)
    theirs = owncheck.second_capacitance(context_150, group, reference, windows)
    worst, where = largest_share(ours, theirs)
    assert worst <= 0.1, f"{where}: {worst:.4f}%"


@pytest.mark.slow
def test_adopted_state_step_within_a_tenth_of_a_percent_of_the_supply(context_150, compared):
    (_, result), (_, reference) = both(compared, "state")
    names = [node_measure(node, read) for read in (2.0, 0.2) for node in state_nodes(context_150)]
    worst, where = largest_difference(result, reference, names, 1 / 1.08)
    assert worst is not None
    assert worst <= 0.001, f"{where}: {worst * 100:.4f}% of the supply"


def constraint_verdicts(context, compared, setting):
    """pass or fail of the trial at the written value and 0.5 ps below, against the reference at the same setting."""
    trial, vdd = compared["trial"], context.corner.vdd
    reference = compared["decks"][("constraint", "reference", setting)][1]
    assert search.classify_reference(reference, trial.plan, vdd)[0] == "pass"
    return {kind: search.classify(compared["decks"][("constraint", kind, setting)][1], trial.plan, vdd,
                                  reference["dly"] * 1e9)[0] for kind in ("written", "early")}


@pytest.mark.slow
def test_adopted_constraint_step_keeps_crossings_and_verdicts(context_150, compared):
    assert compared["written"] == pytest.approx(0.1510)

    # crossing times of the trial and its reference
    for kind in ("written", "early", "reference"):
        (_, result), (_, reference) = both(compared, "constraint", kind)
        names = sorted({name for name in list(result) + list(reference) if name.startswith(("dly", "bck"))})
        assert "dly" in names
        worst, where = largest_difference(result, reference, names, 1e12)
        assert worst <= 0.1, f"{kind} {where}: {worst:.4f} ps"

    # the adopted setting's verdicts are those of the reference
    adopted = constraint_verdicts(context_150, compared, "adopted")
    assert adopted["written"] == "pass"
    assert adopted == constraint_verdicts(context_150, compared, "reference")


@pytest.mark.slow
def test_adopted_constraint_step_fails_half_a_picosecond_below_the_written_value(context_150, compared):
    assert constraint_verdicts(context_150, compared, "adopted")["early"] == "fail"


@pytest.mark.slow
def test_short_window_gives_the_values_of_the_full_one(kit, context_150, tmp_path):
    # the smallest and the largest slew and load of GATE to Q, where the output settles last
    context = context_150
    arc = next(arc for arc in context.cell.arcs if arc.name == "GATE-Q")
    _, slews, loads = context.grid(arc)
    setups = [getattr(arc.states[0], edge)[:-1] for edge in ("rise", "fall")]
    states = characterise.run_states(context, setups, workers=2, cache=tmp_path / "cache", runs=tmp_path / "runs",
                                     progress=False)
    points = [(slews[0], loads[0]), (slews[-1], loads[-1])]
    decks = [characterise.delay_deck(context, arc, 0, slew, [load], states, window=window)
             for window in (characterise.SHORT_WINDOW_NS, characterise.DELAY_WINDOW_NS) for slew, load in points]
    results = run_decks(decks, kit, tmp_path)
    rows = [characterise.delay_rows(context, deck, result, [deck_load], arc)
            for deck, result, deck_load in zip(decks, results, [load for _, load in points] * 2)]
    for short, full in zip(rows[:2], rows[2:]):
        for name, values in full.items():
            assert short[name][0] == pytest.approx(values[0], abs=1e-5), name

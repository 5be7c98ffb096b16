"""sg13g2_sdfbbp_1: side states of constraints, clear_preset_var from simulation, and the test_cell group."""

import json

import pytest

from emberlib.cells import CellError, base_rule, load_cells
from emberlib.characterise import CharacteriseError, choose_states, clear_preset_vars, plain_table
from emberlib.liberty import LibertyError, state_group, scan_test_cell, trials_note
from emberlib.search import build_tables
from conftest import ROOT, changed_cells

CELLS = ROOT / "cells.toml"
SCAN = "sg13g2_sdfbbp_1"
VDD = 1.08
NS = 1e-9


@pytest.fixture(scope="module")
def scan(kit):
    return load_cells(kit, CELLS, [SCAN])[SCAN]


def garbled(kit, tmp_path, old, new):
    return changed_cells(kit, tmp_path, old, new, SCAN)


# side states of a constraint

def test_side_state_keys(scan):
    constraint = next(item for item in scan.constraints if item.name == "SCE-hold_rising")
    assert constraint.rules("rise") == ["quiet", "quiet_2", "capture", "capture_2"]
    assert [base_rule(rule) for rule in constraint.rules("fall")] == ["quiet", "quiet", "capture", "capture"]


def test_second_side_state_without_a_first_fails(kit, tmp_path):
    old = 'rise = ["RESET_B=1 SET_B=1 SCD=1", "CLK=1", "CLK=0", "D=1", "D=0"]\nrise_2'
    with pytest.raises(CellError, match="rise switch_2 has no switch trial before it"):
        garbled(kit, tmp_path, old, 'rise_2')
    with pytest.raises(CellError, match="rise switch_3 has no switch_2 trial before it"):
        garbled(kit, tmp_path, old, old.replace("rise_2", "rise_3"))


def test_hold_side_state_without_its_capture_trial_fails(kit, tmp_path):
    old = 'rise_capture_2 = ["RESET_B=1 SET_B=1", "CLK=1", "CLK=0", "D=1"]\n'
    with pytest.raises(CellError, match="needs a rise_capture set-up for each quiet one"):
        garbled(kit, tmp_path, old, "")


def test_side_state_that_does_not_switch_fails(kit, tmp_path):
    # SCE rising with D and SCD both high selects the same level: Q cannot switch
    text = CELLS.read_text()
    old = 'rise_2 = ["RESET_B=1 SET_B=1 D=1", "CLK=1", "CLK=0", "D=0", "D=1"]\nfall = ["RESET_B=1 SET_B=1 SCE=1 D=1"'
    assert old in text
    with pytest.raises(CellError, match=r"SCE-setup_rising rise \(switch_2\): Q goes from 1 to 1"):
        garbled(kit, tmp_path, old, old.replace('rise_2 = ["RESET_B=1 SET_B=1 D=1"', 'rise_2 = ["RESET_B=1 SET_B=1 D=1 SCD=1"'))


def test_quiet_side_state_waits_for_its_own_capture_value(kit):
    from emberlib.characterise import Context
    context = Context(SCAN, "slow_1p08V_125C", kit=kit, root=ROOT)
    constraint = next(item for item in context.cell.constraints if item.name == "SCE-hold_rising")
    table = next(table for table in build_tables(context, [constraint]) if table.edge == "rise")
    entries = {(entry.rule, entry.position): entry for entry in table.entries}
    assert entries[("quiet", (1, 1))].ceiling is entries[("capture", (1, 1))]
    assert entries[("quiet_2", (1, 1))].ceiling is entries[("capture_2", (1, 1))]
    assert entries[("quiet_2", (0, 0))].ceiling is None


def test_trials_note_counts_each_trial():
    values = [[0.2, 0.3]]
    rules = {"switch": [[0.2, 0.1]], "switch_2": [[0.1, 0.3]]}
    setters = [[["switch"], ["switch_2"]]]
    note = trials_note("SCE-setup_rising", "rise", {"values": values, "rules": rules, "setters": setters})
    assert "largest of 2 trials (switch, switch_2)" in note and "set by switch at 1, switch_2 at 1 of 2 entries" in note
    setters = [[["switch_2"], ["switch_2"]]]
    note = trials_note("SCE-setup_rising", "rise", {"values": values, "rules": rules, "setters": setters})
    assert "set by switch at 0, switch_2 at 2 of 2 entries" in note


def test_trials_note_keeps_the_rule_order_of_the_cell_after_sorted_json():
    # the build passes its rules in the cell's order; the tables file sorts them, and a second render must agree
    values = [[-0.2, -0.3]]
    setters = [[["capture"], ["quiet", "capture"]]]
    built = {"values": values, "rules": {"quiet": [[None, None]], "capture": [[None, None]]}, "setters": setters}
    read_back = json.loads(json.dumps(built, sort_keys=True))
    assert list(read_back["rules"]) == ["capture", "quiet"]
    note = trials_note("D-hold_rising", "rise", built)
    assert note == trials_note("D-hold_rising", "rise", read_back)
    assert "largest of 2 trials (quiet, capture)" in note and "set by quiet at 1, capture at 2 of 2 entries" in note


# clear_preset_var1 and 2 from the simulation with both asserted

class Both:
    """A context whose two both-asserted state decks left Q and Q_N at the given voltages."""

    def __init__(self, cell, logic, corner, voltages):
        from emberlib.cells import sequence_text
        self.cell, self.logic, self.corner = cell, logic, corner
        self.states = {sequence_text(setup): {"n_q_1": q, "n_q_n_1": q_n}
                       for setup, (q, q_n) in zip(cell.both_asserted, voltages)}


@pytest.fixture(scope="module")
def both(kit, scan):
    from types import SimpleNamespace
    from emberlib.cells import cell_logic
    corner = SimpleNamespace(name="slow_1p08V_125C", vdd=VDD)
    return lambda voltages: Both(scan, cell_logic(scan), corner, voltages)


@pytest.mark.parametrize("voltages, expected", [
    (((VDD, 0.0), (VDD, 0.0)), {"clear_preset_var1": "H", "clear_preset_var2": "L"}),
    (((0.0, VDD), (0.0, VDD)), {"clear_preset_var1": "L", "clear_preset_var2": "H"}),
    (((0.0, 0.0), (0.0, 0.0)), {"clear_preset_var1": "L", "clear_preset_var2": "L"}),
    # 10% of the supply from the rail is 0.108 V: 0.107 V is taken as the rail
    (((0.973, 0.107), (VDD, 0.0)), {"clear_preset_var1": "H", "clear_preset_var2": "L"}),
    # the first set-up starts from a cleared flop, the second from a preset one: each keeps its state
    (((0.0, VDD), (VDD, 0.0)), {"clear_preset_var1": "N", "clear_preset_var2": "N"}),
])
def test_clear_preset_vars(both, voltages, expected):
    context = both(voltages)
    assert clear_preset_vars(context, context.states) == expected


@pytest.mark.parametrize("voltages, message", [
    (((VDD, 0.0), (0.5, 0.0)), "Q sits at 0.500 V"),
    (((0.973, 0.0), (VDD, 0.109)), "Q_N sits at 0.109 V"),
    # each takes the opposite of its state: no clear_preset_var value says that
    (((VDD, 0.0), (0.0, VDD)), "which no clear_preset_var value describes"),
])
def test_clear_preset_vars_that_cannot_be_written_fail(both, voltages, message):
    context = both(voltages)
    with pytest.raises(CharacteriseError, match=message):
        clear_preset_vars(context, context.states)


@pytest.mark.parametrize("kept, message", [
    (1, r"no state deck result for clear and preset asserted after RESET_B=0 SET_B=1 \(RESET_B=0 SET_B=1, SET_B=0\)"),
    (0, r"no state deck result for clear and preset asserted after RESET_B=1 SET_B=0 \(RESET_B=1 SET_B=0, RESET_B=0\)"),
])
def test_missing_both_asserted_state_fails(both, kept, message):
    context = both(((VDD, 0.0), (VDD, 0.0)))
    with pytest.raises(CharacteriseError, match=r"sg13g2_sdfbbp_1 at slow_1p08V_125C: no state deck result"):
        clear_preset_vars(context, {})
    # one of the two present, in both orders
    key = list(context.states)[kept]
    with pytest.raises(CharacteriseError, match=message):
        clear_preset_vars(context, {key: context.states[key]})


def test_both_asserted_state_without_an_output_node_fails(both):
    context = both(((VDD, 0.0), (VDD, 0.0)))
    states = {key: dict(value) for key, value in context.states.items()}
    del states["RESET_B=1 SET_B=0, RESET_B=0"]["n_q_n_1"]
    with pytest.raises(CharacteriseError, match="the state deck with clear and preset asserted after RESET_B=1 SET_B=0 "
                                                "has no n_q_n_1"):
        clear_preset_vars(context, states)


def test_clear_preset_var_in_cells_toml_fails(kit, tmp_path):
    with pytest.raises(CellError, match="come from simulation, not from cells.toml"):
        garbled(kit, tmp_path, 'preset = "!SET_B"\n', 'preset = "!SET_B"\nclear_preset_var1 = "H"\n')


def test_both_asserted_from_one_state_only_fails(kit, tmp_path):
    with pytest.raises(CellError, match="must start from a cleared and a preset flop"):
        garbled(kit, tmp_path, '["RESET_B=1 SET_B=0", "RESET_B=0"]]', '["RESET_B=0 SET_B=1", "SET_B=0"]]')


def test_ff_group_without_simulated_clear_preset_fails(scan):
    with pytest.raises(LibertyError, match="lack clear_preset_var1 and 2"):
        state_group("ff", scan.ff, ("next_state", "clocked_on"), {}, "    ")
    lines = state_group("ff", scan.ff, ("next_state", "clocked_on"),
                        {"clear_preset": {"clear_preset_var1": "H", "clear_preset_var2": "L"}}, "    ")
    assert '      clear_preset_var1 : "H";' in lines and '      clear_preset_var2 : "L";' in lines


# the test_cell group

def test_test_cell_group(scan):
    lines = scan_test_cell(scan, {"clear_preset": {"clear_preset_var1": "H", "clear_preset_var2": "L"}})
    text = "\n".join(lines)
    assert "pin (SCD) {\n        direction : input;\n        signal_type : test_scan_in;" in text
    assert "pin (SCE) {\n        direction : input;\n        signal_type : test_scan_enable;" in text
    assert '      ff (IQ,IQN) {\n        next_state : "D";' in text
    assert 'function : "IQ";\n        signal_type : test_scan_out;' in text
    assert 'function : "IQN";\n        signal_type : test_scan_out_inverted;' in text


@pytest.mark.parametrize("old, new, message", [
    ('scan_in = "SCD"', 'scan_in = "SDI"', "the test_cell's scan_in SDI is not an input"),
    ('next_state = "D"\nscan_in', 'next_state = "SCD"\nscan_in', "must name inputs other than the scan pins"),
    ('scan_enable = "SCE"\n', "", "the test_cell group lacks scan_enable"),
])
def test_garbled_test_cell(kit, tmp_path, old, new, message):
    with pytest.raises(CellError, match=message):
        garbled(kit, tmp_path, old, new)


# the slowest side state of the asynchronous arcs

def test_slowest_of_eight_states_in_both_orders():
    base = [[0.50, 0.61], [0.97, 1.10]]
    states = []
    for number in range(8):
        table = [[value + 0.001 * number for value in row] for row in base]
        states.append({"when": f"s{number}", "cell_fall": table, "fall_transition": table})
    # the last state is slowest everywhere but at one entry, where the third is
    states[2]["cell_fall"][1][0] = 1.2
    for ordered, last, third in ((states, 7, 2), (states[::-1], 0, 5)):
        plain, _ = choose_states(ordered, NS)
        assert plain == {"fall": [[last, last], [third, last]]}
        assert plain_table({"states": ordered, "plain": plain}, "fall", "cell_fall") == [[0.507, 0.617], [1.2, 1.107]]


# committed files: the plain table holds the slowest state at every entry

def timing_groups(path, cell):
    from liberty.parser import parse_liberty
    library = parse_liberty(path.read_text())
    groups = {}
    for pin in library.get_group("cell", cell).get_groups("pin"):
        for timing in pin.get_groups("timing"):
            key = (str(pin.args[0]).strip('"'), str(timing["related_pin"]).strip('"'), str(timing["timing_type"]))
            when = str(timing["when"]).strip('"') if timing["when"] is not None else ""
            groups.setdefault(key, {})[when] = {group.group_name: group.get_array("values").tolist()
                                                for group in timing.groups if group.group_name.startswith("cell_")
                                                or group.group_name.endswith("_transition")}
    return groups


def plain_is_slowest(groups):
    """Misses of the rule: every plain delay entry is the largest of the per-state ones, and every plain slew
    entry the largest of theirs."""
    misses = []
    for key, variants in groups.items():
        states = {when: tables for when, tables in variants.items() if when}
        if not states or "" not in variants:
            continue
        for edge in ("rise", "fall"):
            name, slew = f"cell_{edge}", f"{edge}_transition"
            having = [tables for tables in states.values() if name in tables]
            if name not in variants[""]:
                continue
            plain = variants[""]
            for row in range(len(plain[name])):
                for column in range(len(plain[name][row])):
                    delays = [tables[name][row][column] for tables in having]
                    if plain[name][row][column] != max(delays):
                        misses.append((key, name, row, column))
                    elif plain[slew][row][column] != max(tables[slew][row][column] for tables in having):
                        misses.append((key, slew, row, column))
    return misses


@pytest.mark.parametrize("cell", ["sg13g2_dfrbp_2", "sg13g2_dllrq_1", pytest.param(SCAN, marks=pytest.mark.xfail(
    strict=True, reason="listed miss: pending emberlib:liberty:sg13g2_sdfbbp_1/*/present (no committed sg13g2_sdfbbp_1 file "
    "until its release build on refined indices lands)"))])
@pytest.mark.parametrize("corner", ["slow_1p08V_125C", "slow_1p08V_150C"])
def test_committed_plain_tables_hold_the_slowest_state(cell, corner):
    groups = timing_groups(ROOT / "liberty" / corner / f"{cell}.lib", cell)
    assert any(len(variants) > 1 for variants in groups.values()), "no arc with per-state tables to check"
    assert plain_is_slowest(groups) == []


def test_plain_table_from_a_faster_state_is_caught_in_both_orders():
    slow = {"cell_fall": [[0.6]], "fall_transition": [[0.2]]}
    fast = {"cell_fall": [[0.5]], "fall_transition": [[0.1]]}
    for plain in (fast, slow):
        for states in ({"a": slow, "b": fast}, {"a": fast, "b": slow}):
            groups = {("Q", "R", "clear"): {"": plain, **states}}
            assert (plain_is_slowest(groups) == []) == (plain is slow)
    wrong_slew = {"cell_fall": [[0.6]], "fall_transition": [[0.1]]}
    assert plain_is_slowest({("Q", "R", "clear"): {"": wrong_slew, "a": slow, "b": fast}}) != []
    # the largest slew may come from the state with the faster delay
    crossed = {"cell_fall": [[0.5]], "fall_transition": [[0.3]]}
    plain = {"cell_fall": [[0.6]], "fall_transition": [[0.3]]}
    for states in ({"a": slow, "b": crossed}, {"a": crossed, "b": slow}):
        assert plain_is_slowest({("Q", "R", "clear"): {"": plain, **states}}) == []
        assert plain_is_slowest({("Q", "R", "clear"): {"": slow, **states}}) != []


@pytest.mark.parametrize("old, new, message", [
    ('both_asserted = [["RESET_B=0 SET_B=1", "SET_B=0"], ["RESET_B=1 SET_B=0", "RESET_B=0"]]\n', "",
     "needs both_asserted, two set-ups that assert both"),
    ('["RESET_B=1 SET_B=0", "RESET_B=0"]]', '["RESET_B=1 SET_B=0", "D=1"]]',
     "both_asserted 2: the last step does not assert clear and preset"),
    ('["RESET_B=0 SET_B=1", "SET_B=0"], ', '["RESET_B=0 SET_B=0"], ', "set the state first, then assert both"),
])
def test_garbled_both_asserted(kit, tmp_path, old, new, message):
    with pytest.raises(CellError, match=message):
        garbled(kit, tmp_path, old, new)

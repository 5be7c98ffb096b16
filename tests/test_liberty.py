import dataclasses

import pytest
from liberty.parser import parse_liberty

from emberlib.cells import load_cells
from emberlib.characterise import choose_states
from emberlib.corners import load_corners
from emberlib.liberty import LibertyError, merge, write_cell_library
from conftest import CELL, ROOT

TEMPLATE = "TIMING_DELAY_7x7ds1"
INDEX_1 = [0.0186, 2.5074]
INDEX_2 = [0.001, 0.3]
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def table(base):
    return [[base + 0.01234567, base + 0.45678912], [base + 0.78901234, base + 1.23456789]]


def state(when="", rise=0.2, fall=0.3):
    return {"when": when, "cell_rise": table(rise), "rise_transition": table(0.0266631),
            "cell_fall": table(fall), "fall_transition": table(0.0242679)}


def arc(pin, related, timing_type, timing_sense, states):
    plain, per_state = choose_states(states, 1e-9)
    return {"pin": pin, "related": related, "timing_type": timing_type, "timing_sense": timing_sense,
            "template": TEMPLATE, "index_1": INDEX_1, "index_2": INDEX_2, "states": states, "plain": plain,
            "per_state": per_state}


CONSTRAINT_INDEX = [0.0186, 2.5074]


def grid(base):
    """A 2x2 constraint table whose corners all differ, in either order of its indices."""
    return [[base + 0.011, base + 0.047], [base + 0.203, base + 0.389]]


def constraints():
    setup = {"values": grid(0.15), "rules": {"switch": grid(0.15)}, "decks": [[9, 8], [8, 8]],
             "setters": [[["switch"]] * 2] * 2}
    hold_rise = {"values": grid(-0.07), "rules": {"quiet": grid(-0.16), "capture": grid(-0.07)}, "decks": [[9] * 2] * 2,
                 "setters": [[["capture"]] * 2] * 2}
    # the quiet trial sets one entry of the fall table, and ties with the capture trial at another
    quiet = grid(-0.15)
    quiet[1][1] = 0.5
    capture = grid(-0.03)
    values = [[max(quiet[row][column], capture[row][column]) for column in range(2)] for row in range(2)]
    hold_fall = {"values": values, "rules": {"quiet": quiet, "capture": capture}, "decks": [[9] * 2] * 2,
                 "setters": [[["capture"], ["capture", "quiet"]], [["capture"], ["quiet"]]]}
    pulse = {"values": [[0.116], [0.689]], "rules": {"switch": [[0.116], [0.689]]}, "decks": [[14], [14]],
             "setters": [[["switch"]], [["switch"]]]}
    common = {"template": "CONSTRAINT_4x4", "index_1": CONSTRAINT_INDEX, "index_2": CONSTRAINT_INDEX}
    return {
        "D-setup_falling": {"pin": "D", "related": "GATE", "timing_type": "setup_falling", **common,
                            "edges": {"rise": setup, "fall": {**setup, "values": grid(0.07)}}},
        "D-hold_falling": {"pin": "D", "related": "GATE", "timing_type": "hold_falling", **common,
                           "edges": {"rise": hold_rise, "fall": hold_fall}},
        "GATE-min_pulse_width": {"pin": "GATE", "related": "GATE", "timing_type": "min_pulse_width",
                                 "template": "mpw_CONSTRAINT_4x4", "index_1": CONSTRAINT_INDEX, "index_2": None,
                                 "edges": {"rise": pulse}},
    }


def tables(gate_states=None):
    leakage = [("!D&!GATE&!Q", 5257.061), ("!D&!GATE&Q", 4094.0712), ("!D&GATE&!Q", 6010.3645),
               ("D&!GATE&!Q", 6670.1234), ("D&!GATE&Q", 4501.9876), ("D&GATE&Q", 5078.8765)]
    return {
        "arcs": {"D-Q": arc("Q", "D", "combinational", "positive_unate", [state("GATE", 0.25, 0.24)]),
                 "GATE-Q": arc("Q", "GATE", "rising_edge", "non_unate", gate_states or [state()])},
        "constraints": constraints(),
        "capacitance": {"D": {"rise": 0.002656370, "fall": 0.002657250, "capacitance": 0.002657250},
                        "GATE": {"rise": 0.003060417, "fall": 0.003061769, "capacitance": 0.003061769}},
        "leakage": [{"when": when, "value": value} for when, value in leakage],
        "run": {"digest": "0123456789abcdef", "decks": 18, "simulated": 18, "cached": 0, "core_seconds": 1.0},
    }


def write(kit, header, folder, corner_name, data, **corner_changes):
    cell = load_cells(kit, ROOT / "cells.toml", [CELL])[CELL]
    corner = dataclasses.replace(load_corners(ROOT / "corners.toml", kit)[corner_name], **corner_changes)
    path = folder / corner_name / f"{CELL}.lib"
    write_cell_library(path, cell, corner, data, header, kit, "a unit test")
    text = path.read_text()
    return path, text, parse_liberty(text)


def top_comment(text):
    block = text[:text.index("*/")]
    return " ".join(line.strip(" /*") for line in block.splitlines())


def same(written, value):
    return f"{float(written):.6g}" == f"{value:.6g}"


def strings(value):
    return str(value).strip('"')


def check_tables(timing, chosen):
    for name in TABLES:
        group = timing.get_group(name)
        assert [strings(argument) for argument in group.args] == [TEMPLATE]
        assert group.get_array("index_1").tolist() == [INDEX_1]
        assert group.get_array("index_2").tolist() == [INDEX_2]
        values = group.get_array("values").tolist()
        expected = chosen[name]
        assert all(same(values[row][column], expected[row][column]) for row in range(2) for column in range(2)), name


# one cell file

@pytest.fixture(scope="module")
def written(kit, header, tmp_path_factory):
    data = tables()
    _, text, library = write(kit, header, tmp_path_factory.mktemp("liberty"), "slow_1p08V_150C", data)
    return data, text, library.get_group("cell", CELL), library


def test_library_header(written):
    _, text, _, library = written
    assert library.args == ["emberlib_slow_1p08V_150C"]
    conditions = library.get_group("operating_conditions", "slow_1p08V_150C")
    assert (conditions["process"], conditions["temperature"], conditions["voltage"]) == (1, 150, 1.08)
    assert library.get_attributes("voltage_map") == [["VDD", 1.08], ["VSS", 0]]
    assert not library.get_groups("wire_load") and "default_wire_load" not in library
    assert "wire_load" not in text


def test_supply_pins_and_state(written):
    _, _, cell, _ = written
    assert cell.get_group("pg_pin", "VDD")["pg_type"] == "primary_power"
    assert cell.get_group("pg_pin", "VSS")["pg_type"] == "primary_ground"
    latch = cell.get_group("latch")
    assert latch.args == ["IQ", "IQN"]
    assert (strings(latch["data_in"]), strings(latch["enable"])) == ("D", "GATE")
    assert strings(cell.get_group("pin", "Q")["function"]) == "IQ"


def test_input_capacitance(written):
    data, _, cell, _ = written
    for pin, values in data["capacitance"].items():
        group = cell.get_group("pin", pin)
        for attribute, key in (("capacitance", "capacitance"), ("rise_capacitance", "rise"),
                               ("fall_capacitance", "fall")):
            assert same(group[attribute], values[key]), (pin, attribute)


def test_leakage_per_state(written):
    data, _, cell, _ = written
    leakage = {strings(group["when"]): group["value"] for group in cell.get_groups("leakage_power")}
    assert len(leakage) == len(data["leakage"])
    for entry in data["leakage"]:
        assert same(leakage[entry["when"]], entry["value"]), entry["when"]
    mean = sum(entry["value"] for entry in data["leakage"]) / len(data["leakage"])
    assert same(cell["cell_leakage_power"], mean)


def test_timing_arcs(written):
    data, _, cell, _ = written
    timings = cell.get_group("pin", "Q").get_groups("timing")
    assert len(timings) == 2
    for name, expected in data["arcs"].items():
        [timing] = [group for group in timings if strings(group["related_pin"]) == expected["related"]]
        assert strings(timing["timing_type"]) == expected["timing_type"], name
        assert strings(timing["timing_sense"]) == expected["timing_sense"], name
        assert timing["when"] is None
        check_tables(timing, expected["states"][0])


def test_constraint_groups(written):
    data, _, cell, _ = written
    for name, expected in data["constraints"].items():
        [timing] = [group for group in cell.get_group("pin", expected["pin"]).get_groups("timing")
                    if strings(group["timing_type"]) == expected["timing_type"]]
        assert strings(timing["related_pin"]) == expected["related"], name
        for edge in ("rise", "fall"):
            groups = timing.get_groups(f"{edge}_constraint")
            if edge not in expected["edges"]:
                assert not groups, (name, edge)
                continue
            [group] = groups
            assert [strings(argument) for argument in group.args] == [expected["template"]]
            assert group.get_array("index_1").tolist() == [CONSTRAINT_INDEX]
            values = group.get_array("values").tolist()
            table = expected["edges"][edge]["values"]
            if expected["index_2"] is None:
                assert group["index_2"] is None
                assert len(values) == 1 and all(same(values[0][row], table[row][0]) for row in range(2)), name
            else:
                assert group.get_array("index_2").tolist() == [CONSTRAINT_INDEX]
                assert all(same(values[row][column], table[row][column]) for row in range(2)
                           for column in range(2)), (name, edge)


def test_hold_rules_named_in_the_comment(written):
    _, text, _, _ = written
    comment = top_comment(text)
    assert "push-out fraction p = 0.1" in comment
    assert "lattice of 0.5 ps" in comment
    assert "D-hold_falling rise: the largest of 2 trials (quiet, capture) at each entry, set by quiet at 0, capture " \
           "at 4 of 4 entries" in comment
    assert "D-hold_falling fall: the largest of 2 trials (quiet, capture) at each entry, set by quiet at 2, capture " \
           "at 3 of 4 entries (a trial sets an entry where it fails one lattice step below the written value, and " \
           "a tie counts for each)." in comment


def test_missing_constraint_fails(kit, header, tmp_path):
    data = tables()
    del data["constraints"]["D-hold_falling"]
    with pytest.raises(LibertyError, match=r"tables hold constraints \['D-setup_falling', 'GATE-min_pulse_width'\]"):
        write(kit, header, tmp_path, "slow_1p08V_150C", data)


def test_role_comment(kit, header, tmp_path):
    _, text, _ = write(kit, header, tmp_path, "slow_1p08V_150C", tables())
    comment = top_comment(text)
    assert "extrapolated" in comment
    assert "SG13G2 Process Specification, section 1.2" in comment

    _, text, _ = write(kit, header, tmp_path, "slow_1p08V_125C", tables())
    comment = top_comment(text)
    assert "shipped" in comment
    assert "extrapolated" not in comment


def test_extrapolation_follows_temperature(kit, header, tmp_path):
    _, text, _ = write(kit, header, tmp_path, "slow_1p08V_150C", tables(), role="new")
    assert "extrapolated" in top_comment(text)


def test_per_state_arc(kit, header, tmp_path):
    # two made-up side states: the first is slower in rise, the second in fall
    states = [state("D", rise=0.40, fall=0.30), state("!D", rise=0.30, fall=0.40)]
    data = tables(gate_states=states)
    assert data["arcs"]["GATE-Q"]["per_state"] is True
    assert data["arcs"]["GATE-Q"]["plain"] == {"rise": [[0, 0], [0, 0]], "fall": [[1, 1], [1, 1]]}
    _, _, library = write(kit, header, tmp_path, "slow_1p08V_150C", data)

    timings = [group for group in library.get_group("cell", CELL).get_group("pin", "Q").get_groups("timing")
               if strings(group["related_pin"]) == "GATE"]
    by_when = {strings(group["when"]) if group["when"] is not None else None: group for group in timings}
    assert sorted(by_when, key=str) == sorted([None, "D", "!D"], key=str)
    plain = {**{name: states[0][name] for name in ("cell_rise", "rise_transition")},
             **{name: states[1][name] for name in ("cell_fall", "fall_transition")}}
    check_tables(by_when[None], plain)
    check_tables(by_when["D"], states[0])
    check_tables(by_when["!D"], states[1])
    assert strings(by_when["!D"]["sdf_cond"]) == "!D"


def test_plain_table_mixes_states_where_they_cross(kit, header, tmp_path):
    # the first state is slower in rise at the small slew, the second at the large one
    first, second = state("D", rise=0.40, fall=0.30), state("!D", rise=0.30, fall=0.20)
    second["cell_rise"] = [[0.35, 0.40], [1.30, 1.70]]
    data = tables(gate_states=[first, second])
    assert data["arcs"]["GATE-Q"]["plain"]["rise"] == [[0, 0], [1, 1]]
    _, text, library = write(kit, header, tmp_path, "slow_1p08V_150C", data)
    timings = [group for group in library.get_group("cell", CELL).get_group("pin", "Q").get_groups("timing")
               if strings(group["related_pin"]) == "GATE" and group["when"] is None]
    values = timings[0].get_group("cell_rise").get_array("values").tolist()
    expected = [first["cell_rise"][0], second["cell_rise"][1]]
    assert all(same(values[row][column], expected[row][column]) for row in range(2) for column in range(2))
    assert "GATE-Q rise: the plain table holds the slowest state entry by entry: state 1 of 2 (D) at 2 of 4 " \
           "entries, state 2 of 2 (!D) at 2 of 4 entries" in top_comment(text)


def test_per_state_arc_needs_when(kit, header, tmp_path):
    states = [state("", rise=0.40, fall=0.30), state("!D", rise=0.30, fall=0.40)]
    data = tables(gate_states=states)
    assert data["arcs"]["GATE-Q"]["per_state"] is True
    with pytest.raises(LibertyError, match="GATE to Q: a per-state table needs a when in every state"):
        write(kit, header, tmp_path, "slow_1p08V_150C", data)


# merge

@pytest.fixture
def cell_file(kit, header, tmp_path):
    path, text, _ = write(kit, header, tmp_path / "liberty", "slow_1p08V_150C", tables())
    return path, text


def test_merge(cell_file, tmp_path):
    path, text = cell_file
    twin = path.with_name("sg13g2_dlhq_1_twin.lib")
    twin.write_text(text.replace(f"cell ({CELL})", f"cell ({CELL}_twin)"))
    out = merge([twin, path], tmp_path / "lib" / "emberlib_slow_1p08V_150C.lib", "slow_1p08V_150C")
    merged = out.read_text()
    library = parse_liberty(merged)
    assert [group.args[0] for group in library.get_groups("cell")] == [CELL, f"{CELL}_twin"]
    assert merged.count("library (") == 1
    for name in ("time_unit", "slew_upper_threshold_pct_rise", "operating_conditions (",
                 "lu_table_template (TIMING_DELAY_7x7ds1)", "lu_table_template (mpw_CONSTRAINT_4x4)"):
        assert merged.count(name) == 1, name


def test_merge_header_differs(cell_file, tmp_path):
    path, text = cell_file
    assert text.count("nom_voltage : 1.08;") == 1
    other = path.with_name("other.lib")
    other.write_text(text.replace("nom_voltage : 1.08;", "nom_voltage : 1.2;").replace(f"cell ({CELL})", "cell (other)"))
    with pytest.raises(LibertyError, match="has a header that differs from the other files of slow_1p08V_150C"):
        merge([path, other], tmp_path / "merged.lib", "slow_1p08V_150C")


def test_merge_needs_cells(cell_file, tmp_path):
    path, text = cell_file
    empty = path.with_name("empty.lib")
    empty.write_text(text[:text.index(f"  cell ({CELL})")] + "}\n")
    with pytest.raises(LibertyError, match="empty.lib is not a one-library file with cells"):
        merge([path, empty], tmp_path / "merged.lib", "slow_1p08V_150C")
    with pytest.raises(LibertyError, match="no Liberty file"):
        merge([], tmp_path / "merged.lib", "slow_1p08V_150C")


def test_index_notes_list_the_added_points(kit, header, tmp_path):
    data = tables()
    data["index"] = {"arc": {"GATE-Q": {"status": "refined", "added_1": [0.0966], "added_2": [0.0085187], "rounds": 1,
                                        "check_points": 26, "largest_left": {"table": "1/rise_transition",
                                                                             "at": [2.5074, 0.003839],
                                                                             "error_ps": -0.79, "share": 0.77}}},
                     "constraint": {"D-setup_falling": {"status": "refined", "added_1": [], "added_2": [],
                                                        "rounds": 0, "check_points": 24, "placed": 24}}}
    _, text, _ = write(kit, header, tmp_path, "slow_1p08V_125C", data)
    comment = top_comment(text)
    assert "GATE-Q delay index: index_1 adds 0.0966; index_2 adds 0.0085187 (1 round of refinement from the kit's " \
           "index, 26 check points; largest miss left -0.79 ps, 0.77 of half the bound, in 1/rise_transition at " \
           "2.5074, 0.003839)." in comment
    assert "D-setup_falling constraint index: the kit's points alone (0 rounds of refinement from the kit's index, " \
           "24 check points; 24 of them placed by two trials within half the bound, without their value)." in comment


def test_index_note_of_a_run_from_the_committed_index(kit, header, tmp_path):
    data = tables()
    data["index"] = {"arc": {"GATE-Q": {"status": "refined", "added_1": [], "added_2": [0.0085187], "rounds": 0,
                                        "start": "committed", "check_points": 26}}, "constraint": {}}
    _, text, _ = write(kit, header, tmp_path, "slow_1p08V_125C", data)
    assert "GATE-Q delay index: index_2 adds 0.0085187 (0 rounds of refinement from the index committed before, " \
           "checked once more, 26 check points)." in top_comment(text)


def test_left_out_group_is_named_and_not_written(kit, header, tmp_path):
    data = tables()
    del data["arcs"]["GATE-Q"]
    data["left_out"] = {"GATE-Q": "plain/cell_rise still misses half the bound by +2.80 ps"}
    _, text, library = write(kit, header, tmp_path, "slow_1p08V_125C", data)
    assert "GATE-Q is left out of this file: plain/cell_rise still misses half the bound by +2.80 ps." in \
        top_comment(text)
    pin = library.get_group("cell", CELL).get_group("pin", "Q")
    assert [strings(timing["related_pin"]) for timing in pin.get_groups("timing")] == ["D"]

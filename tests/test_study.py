"""The history study and the history notes of a written Liberty file."""

import json
import re

import pytest

from emberlib import study
from emberlib.cells import parse_sequence, sequence_text
from emberlib.characterise import Context
from emberlib.index import RefinedIndexError
from emberlib.liberty import history_notes
from emberlib.state import node_measure, state_nodes
from emberlib.study import (StudyError, TableDifference, floating_nodes, history_report, load_study,
                            operating_point_deck, study_points)
from conftest import ROOT

CELL = "sg13g2_dlhq_1"
CORNER = "slow_1p08V_125C"
SETUP = ["GATE=1 D=1", "D=0"]


@pytest.fixture(scope="module")
def dlhq(kit):
    return Context(CELL, CORNER, kit=kit, root=ROOT)


# studied points

def test_corners_and_centre_of_a_table():
    index_1, index_2 = [0.1, 0.2, 0.4, 0.8], [1.0, 3.0, 9.0]
    assert study_points(index_1, index_2) == [(0.1, 1.0), (0.1, 9.0), (0.8, 1.0), (0.8, 9.0), (0.4, 3.0)]
    assert study_points([0.1, 0.2, 0.4], None) == [(0.1, None), (0.4, None), (0.2, None)]


def test_small_tables_have_no_duplicate_points():
    assert study_points([1.0, 2.0], [10.0, 20.0]) == [(1.0, 10.0), (1.0, 20.0), (2.0, 10.0), (2.0, 20.0)]
    assert study_points([1.0], [10.0, 20.0, 30.0]) == [(1.0, 10.0), (1.0, 30.0), (1.0, 20.0)]
    assert study_points([1.0, 2.0], None) == [(1.0, None), (2.0, None)]
    assert study_points([1.0], None) == [(1.0, None)]


# differences between the histories

def table(settled, recent, **others):
    points = [(float(number), None) for number in range(len(settled))]
    return TableDifference("arc", "GATE-Q", "cell_rise", points, {"settled": settled, "recent": recent, **others})


@pytest.mark.parametrize("recent, largest, worse", [
    ([0.5, 1.25, 1.0], -0.5, "settled"),
    ([1.5, 0.75, 1.0], 0.5, "recent"),
    ([1.5, 0.625, 0.625], 0.5, "settled"),
    ([0.5, 1.375, 1.375], -0.5, "recent"),
    ([0.5, 1.25, 1.25], -0.5, "settled"),
    ([1.5, 0.75, 0.75], 0.5, "settled"),
])
def test_largest_difference_keeps_its_sign_and_the_sum_names_the_worse(recent, largest, worse):
    row = table([1.0, 1.0, 1.0], recent)
    assert row.difference("recent") == pytest.approx([value - 1.0 for value in recent])
    assert row.largest("recent") == pytest.approx(largest)
    assert row.worse() == worse


@pytest.mark.parametrize("settled, recent, relative, percent", [
    ([2.0, 0.5], [2.4, 0.3], -40.0, 20.0),
    ([2.0, 0.5], [1.6, 0.7], 40.0, 40.0),
    ([2.0, 0.5], [1.6, 0.3], -40.0, -20.0),
    ([-0.5, 1.0], [-0.25, 1.0], 50.0, 50.0),
])
def test_relative_differences_in_percent_of_the_settled_value(settled, recent, relative, percent):
    row = table(settled, recent)
    assert row.largest_relative("recent") == pytest.approx(relative)
    assert row.largest_percent("recent") == pytest.approx(percent)


def test_difference_against_another_history():
    row = table([1.0, 1.0], [1.25, 0.5], **{"recent0.2ns": [1.0, 0.625]})
    assert row.difference("recent0.2ns", "recent") == pytest.approx([-0.25, 0.125])
    assert row.largest("recent0.2ns", "recent") == pytest.approx(-0.25)
    assert row.largest("recent", "recent0.2ns") == pytest.approx(0.25)


# floating nodes

def test_operating_point_deck_starts_from_nodesets_and_reads_every_node(dlhq):
    setup = parse_sequence(SETUP, dlhq.cell.inputs, "test", measured=False)
    states = {sequence_text(setup): {node_measure(node): 0.5 for node in state_nodes(dlhq)}}
    deck = operating_point_deck(dlhq, setup, states)
    assert re.search(r"^\.nodeset v\(", deck.text, re.MULTILINE)
    assert not re.search(r"^\.ic ", deck.text, re.MULTILINE)
    for node in state_nodes(dlhq):
        assert f".meas tran {node_measure(node)} find v({node}) at=1e-12" in deck.text


def test_floating_node_just_past_a_tenth_of_the_supply(dlhq, monkeypatch):
    # the limit is 108 mV (10% of 1.08 V), and qint settles 109 mV from its transient level and net8 107 mV
    setup = parse_sequence(SETUP, dlhq.cell.inputs, "test", measured=False)
    key = sequence_text(setup)
    states = {key: {node_measure(node): 0.5 for node in state_nodes(dlhq)}}
    settled = dict(states[key], n_x1_qint=0.609, n_x1_net8=0.393)
    decks = []

    def fake_run(batch, **options):
        decks.extend(batch)
        return [settled for _ in batch]

    monkeypatch.setattr(study, "run", fake_run)
    found = floating_nodes(dlhq, [setup, setup], states)
    assert len(decks) == 1
    assert found == [(key, "qint", 0.5, 0.609)]


def test_kit_grid_studies_the_kit_index_without_an_index_file(kit, monkeypatch, tmp_path):
    # a cell with no release build has no refined index; the study then takes the kit's own index
    seen = {}
    monkeypatch.setattr(study, "Context", lambda cell, corner: Context(cell, corner, kit=kit, root=ROOT))
    monkeypatch.setattr(study, "run_states", lambda context, setups, **options: {})
    monkeypatch.setattr(study, "committed_starts", lambda context, folder, grids: {})
    monkeypatch.setattr(study, "floating_nodes", lambda context, setups, states, **options: [])

    def fake_delay(context, arcs, grids, states, **options):
        seen.update(grids)
        seen["arcs"] = [arc.name for arc in arcs]
        return []

    monkeypatch.setattr(study, "delay_study", fake_delay)
    monkeypatch.setattr(study, "constraint_study", lambda *arguments, **options: [])
    result = study.history_study(CELL, CORNER, index=study.KIT_GRID, starts=tmp_path)
    context = Context(CELL, CORNER, kit=kit, root=ROOT)
    arc = context.cell.arcs[0]
    _, slews, loads = context.grid(arc)
    assert seen[arc.name] == (slews, loads)
    assert seen["arcs"] == [item.name for item in context.cell.arcs]
    assert result["tables"] == []


def test_study_of_a_missing_index_file_fails_by_name(kit, monkeypatch, tmp_path):
    monkeypatch.setattr(study, "Context", lambda cell, corner: Context(cell, corner, kit=kit, root=ROOT))
    with pytest.raises(RefinedIndexError, match=f"{CELL}.index.toml does not exist"):
        study.history_study(CELL, CORNER, index=tmp_path)


@pytest.mark.parametrize("fresh", [False, True])
def test_point_without_a_committed_value(dlhq, monkeypatch, fresh):
    # a cell with a committed file must have every studied value; a fresh cell searches from the wide bracket
    constraint = next(item for item in dlhq.cell.constraints if item.timing_type.startswith("setup"))
    grids = {constraint.name: ([0.1, 0.2, 0.4], [0.1, 0.3, 0.9])}
    points = study_points(*grids[constraint.name])
    committed = {(constraint.name, edge, point): -0.05 for edge in constraint.edges for point in points[1:]}
    calls = []

    def fake_build(context, chosen, **options):
        calls.append(options)
        return []

    monkeypatch.setattr(study.search, "build_tables", fake_build)
    monkeypatch.setattr(study.search, "run_tables", lambda *arguments, **options: {
        (constraint.name, edge): {point: {"value": -0.05} for point in points} for edge in constraint.edges})
    if not fresh:
        with pytest.raises(StudyError, match=r"no committed value to start the study from"):
            study.constraint_study(dlhq, [constraint], grids, {}, committed)
        return
    rows = study.constraint_study(dlhq, [constraint], grids, {}, committed, fresh=True)
    first = (constraint.name, constraint.edges[0], points[0])
    # a setup's wide bracket runs from -1 ns to +1 ns
    assert all(call["brackets"][first] == (-1.0, 1.0) and first not in call["committed"] for call in calls)
    assert all((constraint.name, constraint.edges[0], points[1]) in call["brackets"] for call in calls)
    assert len(rows) == len(constraint.edges)


# stored studies

def test_missing_study_fails_by_name(tmp_path):
    with pytest.raises(StudyError, match="nokit.json does not exist"):
        load_study(tmp_path / "nokit.json")


@pytest.mark.parametrize("text", ['{"tables": [', '{"cell": "sg13g2_dlhq_1"}', "[]"])
def test_garbled_study_fails_by_name(tmp_path, text):
    path = tmp_path / "garbled.json"
    path.write_text(text)
    with pytest.raises(StudyError, match="garbled.json does not read"):
        load_study(path)


STUDY = {
    "cell": "sg13g2_dfrbp_2", "corner": CORNER, "unit_ns": 1.0,
    "tables": [
        {"kind": "arc", "group": "CLK-Q", "table": "cell_rise", "points": [[0.0186, 0.001], [2.5074, 0.3]],
         "values": {"settled": [0.2, 0.3], "recent": [0.19, 0.32]}},
        {"kind": "constraint", "group": "D-hold_rising", "table": "rise", "points": [[0.0186, 0.0186], [2.5, 2.5]],
         "values": {"settled": [0.05, -0.02], "recent": [0.03, -0.02], "recent0.2ns": [0.035, -0.01]}},
    ],
    "floating": [{"setup": "CLK=0 D=1, CLK=1", "node": "qint", "transient": 0.5, "settled": 1.08}],
    "decks": 10, "simulated": 4, "core_seconds": 12.5,
}


def test_study_reads_back(tmp_path):
    path = tmp_path / "study.json"
    path.write_text(json.dumps(STUDY))
    data, rows = load_study(path)
    assert data["cell"] == "sg13g2_dfrbp_2"
    assert [(row.kind, row.group, row.table) for row in rows] == [("arc", "CLK-Q", "cell_rise"),
                                                                  ("constraint", "D-hold_rising", "rise")]
    assert rows[0].points == [(0.0186, 0.001), (2.5074, 0.3)]
    assert rows[1].values["recent0.2ns"] == [0.035, -0.01]


def test_report_gives_signed_differences_and_the_worse_history(tmp_path):
    path = tmp_path / "study.json"
    path.write_text(json.dumps(STUDY))
    text = history_report([load_study(path)], "make history-study", "abc1234")
    assert f"| sg13g2_dfrbp_2 | {CORNER} | arc CLK-Q | cell_rise | +20.00 | +6.67 |  | recent |" in text
    assert f"| sg13g2_dfrbp_2 | {CORNER} | constraint D-hold_rising | rise | -20.00 |  | +10.0 | settled |" in text
    assert f"| sg13g2_dfrbp_2 | {CORNER} | CLK=0 D=1, CLK=1 | qint | 0.500 | 1.080 |" in text
    assert f"| sg13g2_dfrbp_2 | {CORNER} | 10 | 4 | 12.5 |  |" in text
    assert "10% of the supply" in text


# history notes of a Liberty file

def test_history_note_counts_each_history_and_names_the_reads():
    hold = {"histories": [[["recent"], []], [["settled", "recent"], ["recent0.2ns"]]], "searched": "recent",
            "reads": [2.0, 0.2]}
    tables = {"arcs": {}, "constraints": {"D-hold_rising": {"edges": {"rise": hold, "fall": {"searched": "recent"}}}}}
    notes = history_notes(tables)
    assert notes == ["D-hold_rising rise: the settled history and two recent ones (read 2 ns and 0.2 ns after the "
                     "last edge), searched in the recent history and confirmed in the others at each entry, the "
                     "smallest lattice point at which all pass. One lattice step below, the recent history failed "
                     "at 2, the recent0.2ns history failed at 1, the settled history failed at 1 of 4 entries (where "
                     "one history failed there, the ones not yet tried were not run)."]


def test_history_note_of_an_arc_is_the_general_sentence():
    notes = history_notes({"arcs": {"GATE-Q": {}}, "constraints": {}})
    assert len(notes) == 1
    assert "larger of two histories" in notes[0] and "settled" in notes[0] and "recent" in notes[0]

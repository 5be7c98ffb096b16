import json
import shutil

import pytest

from emberlib.report import ReportError, search_cost_report, search_cost_rows
from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "search-cost"


def test_only_the_kit_grid_points_are_counted():
    rows = search_cost_rows(CASES, ["sg13g2_dlhq_1"], ["slow_1p08V_m40C"])
    by_table = {row["table"]: row for row in rows}
    # the corners of each 3x3 table, without the added row 0.2 and column 0.3: 14 + 7 + 9 + 6 and 11 + 5 + 8 + 4
    assert by_table["D-setup_falling rise"]["entries"] == 4 and by_table["D-setup_falling rise"]["decks"] == 36
    assert by_table["D-setup_falling fall"]["decks"] == 28
    # a pulse width has one axis: 13 + 12 without the added 0.05
    assert by_table["GATE-min_pulse_width rise"]["entries"] == 2 and by_table["GATE-min_pulse_width rise"]["decks"] == 25
    assert {row["starts"] for row in rows} == {"slow_1p08V_125C"}


def test_report_gives_decks_an_entry_per_table_and_cell():
    text = search_cost_report(CASES, ["sg13g2_dlhq_1"], ["slow_1p08V_m40C"], "the command", "the run")
    assert "| sg13g2_dlhq_1 | slow_1p08V_m40C | D-setup_falling rise | slow_1p08V_125C | 4 | 36 | 9.0 |" in text
    assert "| sg13g2_dlhq_1 | slow_1p08V_m40C | GATE-min_pulse_width rise | slow_1p08V_125C | 2 | 25 | 12.5 |" in text
    # (36 + 28 + 25) / 10
    assert "| sg13g2_dlhq_1 | slow_1p08V_m40C | 10 | 8.9 |" in text


def test_missing_or_garbled_tables_fail_by_name(tmp_path):
    with pytest.raises(ReportError, match="sg13g2_dfrbp_2.json does not exist"):
        search_cost_rows(CASES, ["sg13g2_dfrbp_2"], ["slow_1p08V_m40C"])
    folder = tmp_path / "slow_1p08V_m40C"
    folder.mkdir()
    stored = json.loads((CASES / "slow_1p08V_m40C" / "sg13g2_dlhq_1.json").read_text())
    del stored["constraints"]["D-setup_falling"]["edges"]["rise"]["decks"]
    (folder / "sg13g2_dlhq_1.json").write_text(json.dumps(stored))
    with pytest.raises(ReportError, match="sg13g2_dlhq_1.json does not hold a build's constraint tables"):
        search_cost_rows(tmp_path, ["sg13g2_dlhq_1"], ["slow_1p08V_m40C"])
    (folder / "sg13g2_dlhq_1.json").write_text("{ not json")
    with pytest.raises(ReportError, match="sg13g2_dlhq_1.json does not hold a build's constraint tables"):
        search_cost_rows(tmp_path, ["sg13g2_dlhq_1"], ["slow_1p08V_m40C"])
    stored["constraints"] = {}
    (folder / "sg13g2_dlhq_1.json").write_text(json.dumps(stored))
    with pytest.raises(ReportError, match="holds no constraint table"):
        search_cost_rows(tmp_path, ["sg13g2_dlhq_1"], ["slow_1p08V_m40C"])

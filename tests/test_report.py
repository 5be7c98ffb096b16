import json

import pytest

from emberlib.report import ReportError, arc_errors, load_report, signoff_summary


def item(name, table, ngspice):
    return {"name": name, "status": "pass", "table_ps": table, "ngspice_ps": ngspice}


def report(items):
    return {"verdict": "PASS", "figures": {"kit_median_error_slow_1p08V_125C_plain_pct": 1.2},
            "checks": {"arcs": {"status": "pass", "items": items}}}


def test_error_and_kind():
    errors = arc_errors(report([item("c/k/delay/D-Q/rise", 110.0, [100.0, 100.0]),
                                item("c/k/slew/D-Q/rise/between", 95.0, [100.0])]))
    assert errors["delay on the grid"][0][1] == pytest.approx(10.0)
    assert errors["slew between points"][0][1] == pytest.approx(-5.0)


def test_delay_against_the_slowest_and_slew_against_the_nearest_in_both_orders():
    for values in ([100.0, 90.0], [90.0, 100.0]):
        errors = arc_errors(report([item("c/k/delay/D-Q/rise", 95.0, values), item("c/k/slew/D-Q/rise", 97.0, values)]))
        assert errors["delay on the grid"][0][1] == pytest.approx(-5.0)
        assert errors["slew on the grid"][0][1] == pytest.approx(-3.0)


def test_worst_item_in_both_orders():
    small, large = item("c/k/delay/A/rise", 101.0, [100.0]), item("c/k/delay/B/rise", 97.0, [100.0])
    for items in ([small, large], [large, small]):
        text = signoff_summary(report(items), "cmd", "abc")
        assert "| delay on the grid | 2 | -3.00% | `c/k/delay/B/rise` |" in text


def test_missing_or_garbled_report_fails(tmp_path):
    with pytest.raises(ReportError, match="does not exist"):
        load_report(tmp_path / "report.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{")
    with pytest.raises(ReportError, match="does not parse"):
        load_report(garbled)
    partial = tmp_path / "partial.json"
    partial.write_text(json.dumps({"verdict": "PASS"}))
    with pytest.raises(ReportError, match="has no checks"):
        load_report(partial)


def test_zero_ngspice_delay_fails():
    with pytest.raises(ReportError, match="c/k/delay/D-Q/rise: ngspice gives 0 ps"):
        arc_errors(report([item("c/k/delay/D-Q/rise", 1.0, [0.0])]))


def test_items_not_passed_and_notes_are_listed():
    data = report([item("c/k/delay/D-Q/rise", 101.0, [100.0])])
    data["checks"]["liberty"] = {"status": "open", "notes": ["corners with no lib: x"], "items": [
        {"name": "cell/corner/present", "status": "fail", "text": "cell is not in the lib", "pending": "not yet"},
        {"name": "other/present", "status": "fail", "text": "other is not in the lib"},
        {"name": "fine", "status": "pass", "text": "0 pins disagree"}]}
    text = signoff_summary(data, "cmd", "abc")
    assert "| liberty | `cell/corner/present` | fail | cell is not in the lib | not yet |" in text
    assert "| liberty | `other/present` | fail | other is not in the lib | not on the pending list |" in text
    assert "`fine`" not in text
    assert "- liberty: corners with no lib: x" in text


# the index refinement report

def refined_files(tmp_path, shares):
    from emberlib.index import write_index
    groups = {"arc": {}, "constraint": {}}
    for number, share in enumerate(shares):
        groups["arc"][f"A{number}"] = {"status": "refined", "index_1": [0.0186, 0.1, 0.5], "index_2": [0.001, 0.3],
                                       "added_1": [0.1], "added_2": [], "rounds": 1, "check_points": 10,
                                       "decks": 20, "largest_left": {"table": "plain/cell_rise", "at": [0.2, 0.01],
                                                                     "error_ps": share * 2.0, "share": share}}
    write_index(tmp_path / "slow_1p08V_125C" / "sg13g2_dlhq_1.index.toml", "sg13g2_dlhq_1", "slow_1p08V_125C",
                "production", groups, "a unit test")


@pytest.mark.parametrize("shares", [(0.3, 0.9), (0.9, 0.3)])
def test_refinement_rows_sum_and_take_the_largest_miss_in_either_order(tmp_path, shares):
    from emberlib.report import refinement_rows
    refined_files(tmp_path, shares)
    summary, gained = refinement_rows(["sg13g2_dlhq_1"], ["slow_1p08V_125C"], tmp_path)
    row, = summary
    assert (row["groups"], row["gained"], row["added"], row["check_points"], row["decks"]) == (2, 2, 2, 20, 40)
    assert row["worst"][0] == pytest.approx(0.9) and row["worst"][2] == pytest.approx(1.8)
    assert len(gained) == 2


def test_refinement_report_without_its_index_fails(tmp_path):
    from emberlib.index import RefinedIndexError
    from emberlib.report import refinement_rows
    with pytest.raises(RefinedIndexError, match="does not exist"):
        refinement_rows(["sg13g2_dlhq_1"], ["slow_1p08V_125C"], tmp_path)

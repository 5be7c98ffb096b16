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
    with pytest.raises(ReportError):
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

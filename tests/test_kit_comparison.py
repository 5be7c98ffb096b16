"""The kit comparison per arc class on small reference tables, and its failures on garbled ones."""

import pytest

from emberlib.__main__ import main
from emberlib.cells import load_cells
from emberlib.comparison import (ComparisonError, Group, compare, comparison_report, draw, histogram,
                                 histogram_lines, nearest_rank, read_reference)
from emberlib.report import load_report
from conftest import CASES, ROOT

CASE = CASES / "kit-comparison"
SMALL = CASE / "small"
CORNER = "slow_1p08V_125C"
HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps"
LIBRARY_CELLS = ["sg13g2_dlhq_1", "sg13g2_dfrbp_2", "sg13g2_dllrq_1", "sg13g2_lgcp_1"]


@pytest.fixture(scope="module")
def cells(kit):
    return load_cells(kit, ROOT / "cells.toml", LIBRARY_CELLS)


def small(cells, root=None):
    report_path = SMALL / "report.json"
    reference = read_reference(SMALL / "models" / f"reference.{CORNER}.csv", CORNER)
    return compare(load_report(report_path), report_path, [reference], cells, root=root or SMALL)


def written(tmp_path, rows, name="reference.csv"):
    path = tmp_path / name
    path.write_text("\n".join([HEADER] + rows) + "\n")
    return read_reference(path, CORNER)


def group(comparison, kind, tables):
    return next(item for item in comparison.corners[0].groups() if (item.kind, item.tables) == (kind, tables))


def report_of(comparison):
    return comparison_report(comparison, "python -m emberlib kit-comparison --corner slow_1p08V_125C",
                             commits={})


# classes, statistics and bins

def test_classes_median_and_bins_by_hand(cells):
    comparison = small(cells)
    clock = group(comparison, "clock to output", "delay and transition")
    # CLK-Q gives -3, -0.5, +1, +3 and -4%, and the clock gate's CLK to GCLK +2.5%
    assert sorted(clock.errors) == pytest.approx([-4, -3, -0.5, 1, 2.5, 3])
    assert clock.median() == pytest.approx(0.25)
    assert clock.median_size() == pytest.approx(2.75)
    assert clock.percentile_size() == pytest.approx(4)
    assert group(comparison, "clock to output", "delay").median() == pytest.approx(0.25)
    assert group(comparison, "clock to output", "transition").median() == pytest.approx(-0.5)

    # -4% lies on a bin edge and belongs to the bin above it, and so does the latch's +2%
    assert histogram(clock.errors, 2.0) == [(-4, -2, 2), (-2, 0, 1), (0, 2, 1), (2, 4, 2)]
    assert histogram_lines(histogram(clock.errors, 2.0), "%") == [
        "-4 to -2% 2 " + "#" * 40, " -2 to 0% 1 " + "#" * 20, "  0 to 2% 1 " + "#" * 20, "  2 to 4% 2 " + "#" * 40]
    latch = group(comparison, "data to output through the latch", "delay and transition")
    assert latch.errors == pytest.approx([2]) and histogram(latch.errors, 2.0) == [(2, 4, 1)]

    # constraints in ps, a kit value of 0 included
    hold = group(comparison, "hold", "rise and fall constraint")
    assert sorted(hold.errors) == pytest.approx([-3, 0.5, 12])
    assert hold.median() == pytest.approx(0.5) and hold.median_size() == pytest.approx(3)
    assert histogram(hold.errors, 10.0) == [(-10, 0, 1), (0, 10, 1), (10, 20, 1)]
    assert group(comparison, "pulse width", "rise and fall constraint").errors == pytest.approx([-150])


def test_far_values_gather_in_open_bins():
    bins = histogram([-2500, -150, 30, 4000], 100.0)
    assert bins[0] == (None, -2000, 1) and bins[-1] == (2000, None, 1)
    # every bin between the open ones is listed, the empty ones too
    assert len(bins) == 42 and (-200, -100, 1) in bins and (0, 100, 1) in bins
    assert sum(count for *_, count in bins) == 4
    assert histogram_lines(bins, " ps")[0].strip() == "below -2000 ps 1 " + "#" * 40


def test_ninetieth_percentile_is_the_nearest_rank():
    # of ten sizes the ninth smallest (linear interpolation would give 9.1), of eleven the tenth
    assert nearest_rank(range(1, 11), 0.9) == 9
    assert nearest_rank(range(1, 12), 0.9) == 10
    assert nearest_rank([7.5], 0.9) == 7.5
    assert nearest_rank([5, 1, 4, 2, 3], 0.9) == 5


@pytest.mark.parametrize("first, second, worst", [
    ("103", "98", +3.0), ("98", "103", +3.0), ("97", "102", -3.0), ("102", "97", -3.0)])
def test_largest_error_in_both_orders(tmp_path, cells, first, second, worst):
    reference = written(tmp_path, [f"sg13g2_dfrbp_2,CLK-Q,rising_edge,cell_rise,0 0,{first},100",
                                   f"sg13g2_dfrbp_2,CLK-Q,rising_edge,cell_fall,2 1,{second},100"])
    entry = Group("clock to output", "delay", reference.entries).worst()
    assert entry.error == pytest.approx(worst)
    assert entry.place == ("sg13g2_dfrbp_2 CLK-Q cell_rise at index 0 0" if first in ("103", "97")
                           else "sg13g2_dfrbp_2 CLK-Q cell_fall at index 2 1")


@pytest.mark.parametrize("first, second, worst", [("12", "-4", +14.0), ("-4", "12", +14.0), ("-14", "8", -12.0),
                                                  ("8", "-14", -12.0)])
def test_largest_constraint_error_in_both_orders(tmp_path, first, second, worst):
    reference = written(tmp_path, [f"sg13g2_dfrbp_2,CLK-D,hold_rising,rise_constraint,0 0,{first},-2",
                                   f"sg13g2_dfrbp_2,CLK-D,hold_rising,fall_constraint,0 0,{second},-2"])
    assert Group("hold", "rise and fall constraint", reference.entries).worst().error == pytest.approx(worst)


# equal sizes: the first in the file is the worst entry, as the report says, also where the division leaves
# +3.000000000000007% for 10.3 ps against 10 ps and +2.999999999999995% for 30.9 ps against 30 ps
@pytest.mark.parametrize("first, second, worst", [
    ("103,100", "97,100", +3.0), ("97,100", "103,100", -3.0), ("97,100", "10.3,10", -3.0),
    ("10.3,10", "97,100", +3.0), ("30.9,30", "103,100", +3.0), ("103,100", "30.9,30", +3.0)])
def test_the_first_of_equal_errors_is_the_worst(tmp_path, first, second, worst):
    reference = written(tmp_path, [f"sg13g2_dfrbp_2,CLK-Q,rising_edge,cell_rise,0 0,{first}",
                                   f"sg13g2_dfrbp_2,CLK-Q,rising_edge,cell_fall,2 1,{second}"])
    entry = Group("clock to output", "delay", reference.entries).worst()
    assert entry.place == "sg13g2_dfrbp_2 CLK-Q cell_rise at index 0 0"
    assert entry.error == pytest.approx(worst)


# 0.3 - 0.1 is 0.19999999999999998 and 0.2 - 0 is 0.2
@pytest.mark.parametrize("first, second, worst", [("12,-2", "-16,-2", +14.0), ("-16,-2", "12,-2", -14.0),
                                                  ("0.3,0.1", "0.2,0", 0.2), ("0.2,0", "0.3,0.1", 0.2)])
def test_the_first_of_equal_constraint_errors_is_the_worst(tmp_path, first, second, worst):
    reference = written(tmp_path, [f"sg13g2_dfrbp_2,CLK-D,hold_rising,rise_constraint,0 0,{first}",
                                   f"sg13g2_dfrbp_2,CLK-D,hold_rising,fall_constraint,0 0,{second}"])
    entry = Group("hold", "rise and fall constraint", reference.entries).worst()
    assert entry.table == "rise_constraint"
    assert entry.error == pytest.approx(worst)


@pytest.mark.parametrize("values, width, bins", [
    # 20 bins either side of zero: -2000 ps is the low edge of the twentieth bin below, 2000 ps that of the open bin
    ([-2000.0], 100.0, [(-2000, -1900, 1)]),
    ([-2000.5], 100.0, [(None, -2000, 1)]),
    ([1999.5], 100.0, [(1900, 2000, 1)]),
    ([2000.0], 100.0, [(2000, None, 1)]),
    ([-40.0, 39.9], 2.0, [(-40, -38, 1)] + [(low, low + 2, 0) for low in range(-38, 38, 2)] + [(38, 40, 1)]),
    ([-40.1, 40.0], 2.0, [(None, -40, 1)] + [(low, low + 2, 0) for low in range(-40, 40, 2)] + [(40, None, 1)]),
])
def test_open_bins_begin_exactly_twenty_bins_out(values, width, bins):
    assert histogram(values, width) == bins


def test_open_bin_labels_at_the_edge():
    lines = histogram_lines(histogram([-2000.5, -2000.0, 2000.0], 100.0), " ps")
    assert len(lines) == 42
    assert lines[:3] == ["   below -2000 ps 1 " + "#" * 40, "-2000 to -1900 ps 1 " + "#" * 40, "-1900 to -1800 ps 0"]
    assert lines[-1] == "2000 ps and above 1 " + "#" * 40
    assert histogram_lines(histogram([2000.0], 100.0), " ps") == ["2000 ps and above 1 " + "#" * 40]


def test_a_class_without_rows(cells):
    comparison = small(cells)
    assert comparison.corners[0].classes["recovery"] == []
    text = report_of(comparison)
    assert "| recovery | rise and fall constraint | 0 | | | | | |" in text
    assert "| set or reset to output | delay and transition | 0 | | | | | |" in text
    assert "### recovery\n\nBins of 10 ps, each holding its lower edge.\n\n```\nno entries\n```" in text


# the report

def test_report_names_its_command_run_and_figures(cells):
    text = report_of(small(cells))
    lines = text.splitlines()
    assert lines[0] == "# Kit comparison"
    assert "Generated by emberlib (`python -m emberlib kit-comparison --corner slow_1p08V_125C`)" in lines[2]
    assert lines[4] == "It read these files of the signoff run `emberlib` (signoff 1.6c, verdict OPEN):"
    assert f"| `{SMALL / 'models' / 'reference.slow_1p08V_125C.csv'}` |" in text
    assert "These files are not in this work tree: `liberty/slow_1p08V_125C/sg13g2_dfrbp_2.lib`." in text
    assert "| `kit_median_error_slow_1p08V_125C_plain_pct` | 2.5000% | bounded; its item reads \"2.5 % (at most " \
           "25), the median of 7 entries\" | 2.5000% over 7 entries |" in text
    assert "| `kit_median_error_slow_1p08V_125C_constraints_pct` | 30.0000% | reported, not bounded | not " \
           "recomputed, as the kit gives 0 ps at some entries |" in text
    assert "| clock to output | delay and transition | 6 | +0.25% | 2.75% | 4.00% | -4.00% | sg13g2_dfrbp_2 CLK-Q " \
           "fall_transition at index 0 0 |" in text
    assert "| hold | rise and fall constraint | 3 | +0.50 ps | 3.00 ps | 12.00 ps | +12.00 ps | sg13g2_dfrbp_2 " \
           "CLK-D rise_constraint at index 0 0 |" in text


def test_arcs_items_by_class(cells):
    comparison = small(cells)
    text = report_of(comparison)
    # CLK-Q +2% and -2% and the clock gate's +10%; RESET_B-Q held to its slowest state, 110 ps
    assert "| slow_1p08V_125C | clock to output | 3 | 2 | 1 | 0 | 3 | 2.00% |" in text
    assert "| slow_1p08V_125C | set or reset to output | 1 | 1 | 0 | 0 | 1 | 4.55% |" in text
    assert "| slow_1p08V_125C | data to output through the latch | 1 | 1 | 0 | 0 | 1 | 1.00% |" in text
    assert "| slow_1p08V_125C | setup | 1 | 1 | 0 | 0 | 0 |  |" in text
    assert "Items without an arc class: 1 leakage." in text
    assert "- corner slow_1p08V_125C: constraints are not judged here" in text


def test_the_same_bytes_name_the_run(cells, tmp_path):
    library = tmp_path / "liberty" / "slow_1p08V_125C" / "sg13g2_dfrbp_2.lib"
    library.parent.mkdir(parents=True)
    library.write_text("library (x) { }\n")
    comparison = small(cells, root=tmp_path)
    assert comparison.inputs["different"] == ["liberty/slow_1p08V_125C/sg13g2_dfrbp_2.lib"]
    assert "and none of them holds the same bytes" in report_of(comparison)


def test_one_picture_a_corner(cells, tmp_path):
    comparison = small(cells)
    path = draw(comparison.corners[0], comparison, tmp_path)
    assert path.name == "kit-comparison-slow_1p08V_125C.png"
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert f"`{path}` draws the same histograms." in report_of(comparison)


def test_command_on_the_small_run(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "kit-comparison.md"
    assert main(["kit-comparison", "--corner", CORNER, "--signoff", str(SMALL), "--pictures", str(tmp_path),
                 "--out", str(out)]) == 0
    text = out.read_text()
    assert f"`python -m emberlib kit-comparison --corner {CORNER} --signoff {SMALL} --pictures {tmp_path}`" in text
    assert (tmp_path / f"kit-comparison-{CORNER}.png").exists()


# failures

def test_a_missing_reference_fails_by_name(tmp_path, monkeypatch, capsys):
    with pytest.raises(ComparisonError, match=r"reference\.csv does not exist"):
        read_reference(tmp_path / "reference.csv", CORNER)
    monkeypatch.chdir(ROOT)
    assert main(["kit-comparison", "--corner", CORNER, "--corner", "typ_1p20V_25C", "--signoff", str(SMALL),
                 "--pictures", str(tmp_path), "--out", str(tmp_path / "kit-comparison.md")]) == 1
    assert f"{SMALL}/models/reference.typ_1p20V_25C.csv does not exist" in capsys.readouterr().err
    assert not (tmp_path / "kit-comparison.md").exists()


def test_a_corner_the_kit_does_not_ship_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert main(["kit-comparison", "--corner", "slow_1p08V_150C", "--signoff", str(SMALL), "--pictures",
                 str(tmp_path), "--out", str(tmp_path / "kit-comparison.md")]) == 1
    assert "the kit ships no Liberty at slow_1p08V_150C" in capsys.readouterr().err


def test_garbled_references_fail_by_name(tmp_path):
    with pytest.raises(ComparisonError, match=r"missing-column\.csv lacks the column kit_ps"):
        read_reference(CASE / "missing-column.csv", CORNER)
    with pytest.raises(ComparisonError, match=r"unparsed-number\.csv line 3: own_ps '98\.4\.1' is not a number"):
        read_reference(CASE / "unparsed-number.csv", CORNER)
    with pytest.raises(ComparisonError, match=r"line 2: kit_ps 'nan' is not a number"):
        written(tmp_path, ["sg13g2_dfrbp_2,CLK-Q,rising_edge,cell_rise,0 0,97,nan"])
    with pytest.raises(ComparisonError, match=r"line 2 does not have the 7 fields of the header"):
        written(tmp_path, ["sg13g2_dfrbp_2,CLK-Q,rising_edge,cell_rise,0 0,97"])
    with pytest.raises(ComparisonError, match=r"line 2: the kit's cell_rise is 0 ps"):
        written(tmp_path, ["sg13g2_dfrbp_2,CLK-Q,rising_edge,cell_rise,0 0,97,0"])
    with pytest.raises(ComparisonError, match=r"reference\.csv holds no entry"):
        written(tmp_path, [])


def test_a_row_without_its_arc_in_cells_toml_fails(tmp_path, cells):
    reference = written(tmp_path, ["sg13g2_dfrbp_2,CLK-Q,falling_edge,cell_rise,0 0,97,100"])
    report_path = SMALL / "report.json"
    with pytest.raises(ComparisonError, match=r"reference\.csv line 2: sg13g2_dfrbp_2 has no falling_edge arc CLK-Q"):
        compare(load_report(report_path), report_path, [reference], cells)


def test_a_missing_figure_fails(tmp_path, cells):
    report_path = SMALL / "report.json"
    report = load_report(report_path)
    del report["figures"]["kit_median_error_slow_1p08V_125C_constraints_pct"]
    reference = read_reference(SMALL / "models" / f"reference.{CORNER}.csv", CORNER)
    with pytest.raises(ComparisonError, match="has no figure kit_median_error_slow_1p08V_125C_constraints_pct"):
        compare(report, report_path, [reference], cells)


def test_an_empty_field_fails_by_name(tmp_path):
    with pytest.raises(ComparisonError, match=r"reference\.csv line 2: index empty"):
        written(tmp_path, ["sg13g2_dfrbp_2,CLK-Q,rising_edge,cell_rise,,97,100"])
    with pytest.raises(ComparisonError, match=r"reference\.csv line 3: timing_type, kit_ps empty"):
        written(tmp_path, ["sg13g2_dfrbp_2,CLK-Q,rising_edge,cell_rise,0 0,97,100",
                           "sg13g2_dfrbp_2,CLK-Q, ,cell_rise,0 1,97,"])


def test_an_unknown_table_fails_by_name(tmp_path):
    with pytest.raises(ComparisonError, match=r"reference\.csv line 2: table 'cell_rse' is not a delay, transition or "
                                              "constraint table"):
        written(tmp_path, ["sg13g2_dfrbp_2,CLK-Q,rising_edge,cell_rse,0 0,97,100"])


def test_a_row_of_a_cell_or_constraint_that_cells_toml_lacks_fails(tmp_path, cells):
    report_path = SMALL / "report.json"
    reference = written(tmp_path, ["sg13g2_nocell_1,CLK-Q,rising_edge,cell_rise,0 0,97,100"])
    with pytest.raises(ComparisonError, match=r"reference\.csv line 2: cells\.toml does not describe sg13g2_nocell_1"):
        compare(load_report(report_path), report_path, [reference], cells)
    reference = written(tmp_path, ["sg13g2_dfrbp_2,CLK-D,hold_rising,rise_constraint,0 0,10,-2",
                                   "sg13g2_dfrbp_2,CLK-D,hold_falling,rise_constraint,0 0,10,-2"])
    with pytest.raises(ComparisonError, match=r"reference\.csv line 3: sg13g2_dfrbp_2 has no hold_falling of D against "
                                              r"CLK in cells\.toml"):
        compare(load_report(report_path), report_path, [reference], cells)


@pytest.mark.parametrize("cut", ["arcs", "items"])
def test_a_run_without_arcs_items_fails(cells, cut):
    report_path = SMALL / "report.json"
    report = load_report(report_path)
    if cut == "arcs":
        del report["checks"]["arcs"]
    else:
        del report["checks"]["arcs"]["items"]
    reference = read_reference(SMALL / "models" / f"reference.{CORNER}.csv", CORNER)
    with pytest.raises(ComparisonError, match="report.json has no items of the arcs check"):
        compare(report, report_path, [reference], cells)


@pytest.mark.parametrize("cut", ["reference", "item"])
def test_a_run_without_the_corners_plain_item_fails(cells, cut):
    report_path = SMALL / "report.json"
    report = load_report(report_path)
    if cut == "reference":
        del report["checks"]["reference"]
    else:
        report["checks"]["reference"]["items"][0]["name"] = "slow_1p08V_150C/plain"
    reference = read_reference(SMALL / "models" / f"reference.{CORNER}.csv", CORNER)
    with pytest.raises(ComparisonError, match=r"small/report\.json has no item slow_1p08V_125C/plain of the reference "
                                              "check"):
        compare(report, report_path, [reference], cells)

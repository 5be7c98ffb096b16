"""The change report on edited copies of a small Liberty file, and its reading of old files through git."""

import subprocess

import pytest

from emberlib.__main__ import main
from emberlib.cells import Arc, ArcState, Cell, Constraint
from emberlib.changes import ChangesError, Text, changes_report, compare, differs_from_head, text_at
from emberlib.readback import ReadbackError
from conftest import CASES, ROOT

BASE = CASES / "changes" / "sg13g2_dfrbp_2.lib"
TEXT = BASE.read_text()
CLOCK_RISE = '"0.4, 0.5, 0.6", \\\n            "0.7, 0.8, 0.9"'
SETUP_RISE = '"-0.1505, -0.03", \\\n            "0.151, 0.051", \\\n            "0.205, 0.1"'


def small_flop():
    """sg13g2_dfrbp_2 cut down to the timing groups of the test file."""
    cell = Cell(name="sg13g2_dfrbp_2", footprint="dfrbp", description="",
                ports=["CLK", "D", "RESET_B", "Q", "VDD", "VSS"], inputs=["CLK", "D", "RESET_B"], outputs={"Q": "IQ"},
                clocks=["CLK"], ff={"state": ["IQ", "IQN"]})
    cell.arcs = [Arc("Q", "CLK", "rising_edge", "non_unate", [ArcState("", rise=[], fall=[])]),
                 Arc("Q", "RESET_B", "clear", "positive_unate", [ArcState("!CLK", fall=[]), ArcState("CLK", fall=[])])]
    cell.constraints = [Constraint("D", "CLK", "setup_rising", "Q", {("rise", "switch"): [], ("fall", "switch"): []}),
                        Constraint("D", "CLK", "hold_rising", "Q", {("rise", "quiet"): []}),
                        Constraint("CLK", "CLK", "min_pulse_width", "Q", {("rise", "follow"): []})]
    return cell


def edited(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


def without_group(text, marker):
    """The text without the timing group that holds `marker`."""
    start = text.rindex("      timing () {", 0, text.index(marker))
    end = text.index("\n      }\n", start) + len("\n      }\n")
    return text[:start] + text[end:]


def changes(new, old=TEXT):
    return compare(Text("old.lib", old), Text("new.lib", new), small_flop())


def clock_rise(first, last):
    return edited(TEXT, CLOCK_RISE, f'"{first}, 0.5, 0.6", \\\n            "0.7, 0.8, {last}"')


def setup_rise(first, last):
    rows = f'"{first}, -0.03", \\\n            "0.151, 0.051", \\\n            "0.205, {last}"'
    return edited(TEXT, SETUP_RISE, rows)


def git(folder, *arguments):
    subprocess.run(["git", "-c", "user.name=emberlib", "-c", "user.email=emberlib@localhost",
                    "-c", "commit.gpgsign=false", *arguments], cwd=folder, check=True, capture_output=True)


# figures

def test_hand_calculated_figures_and_their_rows():
    # 400.0 ps to 404.0 ps is +1.000%, and -150.5 ps to -148.0 ps is +2.5 ps
    new = edited(edited(TEXT, '"0.4, 0.5, 0.6"', '"0.404, 0.5, 0.6"'), '"-0.1505, -0.03"', '"-0.148, -0.03"')
    result = changes(new)
    delay, setup = result.kinds["delay"], result.kinds["setup_rising"]
    assert delay.entry.change == pytest.approx(1.0)
    assert (delay.entry.table, delay.entry.pin, delay.entry.related, delay.entry.edge, delay.entry.when,
            delay.entry.index_1, delay.entry.index_2) == ("cell_rise", "Q", "CLK", "rise", "", 0.0186, 0.001)
    assert setup.entry.change == pytest.approx(2.5)
    assert (setup.entry.table, setup.entry.pin, setup.entry.related, setup.entry.index_1, setup.entry.index_2) == \
        ("rise_constraint", "D", "CLK", 0.0186, 0.0186)
    # six entries a delay table: two of the clock arc, three of the reset arc (plain, when !CLK, when CLK)
    assert {kind: largest.compared for kind, largest in result.kinds.items()} == \
        {"delay": 30, "slew": 30, "setup_rising": 12, "hold_rising": 6, "min_pulse_width": 3}
    assert result.unpaired == []
    text = changes_report([("slow_1p08V_125C", result)], "python -m emberlib report-changes --old abc1234",
                          "abc1234", "def5678")
    assert text.splitlines()[0] == ("Made by `python -m emberlib report-changes --old abc1234`, from the files at "
                                    "abc1234 against the working tree at HEAD def5678.")
    assert ("| sg13g2_dfrbp_2 | slow_1p08V_125C | delay | 30 | +1.000% | Q from CLK cell_rise at index_1 0.0186, "
            "index_2 0.001: 400.000 to 404.000 ps |") in text
    assert ("| sg13g2_dfrbp_2 | slow_1p08V_125C | setup_rising | 12 | +2.500 ps | D from CLK rise_constraint at "
            "index_1 0.0186, index_2 0.0186: -150.500 to -148.000 ps |") in text
    assert "| sg13g2_dfrbp_2 | slow_1p08V_125C | slew | 30 | 0.000% | no entry changed |" in text


def test_a_state_table_is_named_with_its_when():
    new = edited(TEXT, '"0.686, 0.786, 0.902"', '"0.686, 0.786, 0.9"')
    entry = changes(new).kinds["delay"].entry
    assert entry.name == "Q from RESET_B cell_fall when CLK at index_1 2.5074, index_2 0.6"
    # 902 ps to 900 ps
    assert entry.change == pytest.approx(-2 / 902 * 100)


def test_the_first_line_names_the_files_that_differ_from_head():
    text = changes_report([("slow_1p08V_125C", changes(TEXT))], "report", "HEAD~1 (abc1234)", "def5678",
                          ["liberty/slow_1p08V_125C/sg13g2_dfrbp_2.lib"])
    assert text.splitlines()[0] == ("Made by `report`, from the files at HEAD~1 (abc1234) against the working tree "
                                    "at HEAD def5678, where liberty/slow_1p08V_125C/sg13g2_dfrbp_2.lib differs "
                                    "from HEAD.")


# the largest change

@pytest.mark.parametrize("first, last, change, index_1, index_2", [
    ("0.408", "0.873", -3.0, 2.5074, 0.6),   # +2% first, -3% last
    ("0.388", "0.918", -3.0, 0.0186, 0.001),  # -3% first, +2% last
    ("0.412", "0.882", 3.0, 0.0186, 0.001),   # +3% first, -2% last
    ("0.392", "0.927", 3.0, 2.5074, 0.6),     # -2% first, +3% last
])
def test_the_larger_delay_change_wins_from_either_position(first, last, change, index_1, index_2):
    largest = changes(clock_rise(first, last)).kinds["delay"]
    assert largest.entry.change == pytest.approx(change)
    assert (largest.entry.index_1, largest.entry.index_2) == (index_1, index_2)


@pytest.mark.parametrize("first, last, change, index_1, index_2", [
    ("-0.1475", "0.096", -4.0, 2.5074, 2.5074),  # +3 ps first, -4 ps last
    ("-0.1545", "0.103", -4.0, 0.0186, 0.0186),  # -4 ps first, +3 ps last
    ("-0.1465", "0.097", 4.0, 0.0186, 0.0186),   # +4 ps first, -3 ps last
    ("-0.1535", "0.104", 4.0, 2.5074, 2.5074),   # -3 ps first, +4 ps last
])
def test_the_larger_constraint_change_wins_from_either_position(first, last, change, index_1, index_2):
    largest = changes(setup_rise(first, last)).kinds["setup_rising"]
    assert largest.entry.change == pytest.approx(change)
    assert (largest.entry.index_1, largest.entry.index_2) == (index_1, index_2)


@pytest.mark.parametrize("first, last, change, index_1", [
    ("0.404", "0.890991", -1.001, 2.5074),   # +1.000% first, -1.001% last
    ("0.395996", "0.909", -1.001, 0.0186),   # -1.001% first, +1.000% last
])
def test_a_delay_change_just_past_another_by_a_thousandth_per_cent(first, last, change, index_1):
    largest = changes(clock_rise(first, last)).kinds["delay"]
    assert largest.entry.change == pytest.approx(change, abs=1e-9)
    assert largest.entry.index_1 == index_1


@pytest.mark.parametrize("first, last, change, index_1", [
    ("-0.148", "0.097499", -2.501, 2.5074),    # +2.500 ps first, -2.501 ps last
    ("-0.153001", "0.1025", -2.501, 0.0186),   # -2.501 ps first, +2.500 ps last
])
def test_a_constraint_change_just_past_another_by_a_thousandth_ps(first, last, change, index_1):
    largest = changes(setup_rise(first, last)).kinds["setup_rising"]
    assert largest.entry.change == pytest.approx(change, abs=1e-9)
    assert largest.entry.index_1 == index_1


# index points

def test_only_the_index_points_both_files_hold_are_compared():
    # the new table drops the load 0.0468 and adds 0.3 and 0.45, whose large values must not count
    new = edited(TEXT, 'index_2 ("0.001, 0.0468, 0.6");\n          values ( \\\n            ' + CLOCK_RISE,
                 'index_2 ("0.001, 0.3, 0.45, 0.6");\n          values ( \\\n            '
                 '"0.4, 9.0, 9.0, 0.6", \\\n            "0.7, 9.0, 9.0, 0.909"')
    largest = changes(new).kinds["delay"]
    assert largest.compared == 28
    assert largest.entry.change == pytest.approx(1.0)
    assert (largest.entry.index_1, largest.entry.index_2, largest.entry.old) == (2.5074, 0.6, pytest.approx(900.0))
    # the same tables with old and new swapped: the points only the old file holds now are not compared
    swapped = changes(TEXT, old=new).kinds["delay"]
    assert swapped.compared == 28
    assert swapped.entry.change == pytest.approx(-9 / 909 * 100)


@pytest.mark.parametrize("written, compared, change", [
    ("0.6000005", 30, 1.0),   # 8.3e-7 of the point apart: the same point
    ("0.6000007", 28, 0.0),   # 1.17e-6 apart: a point of its own, not compared
])
def test_index_points_are_matched_to_six_significant_digits(written, compared, change):
    new = edited(TEXT, 'index_2 ("0.001, 0.0468, 0.6");\n          values ( \\\n            ' + CLOCK_RISE,
                 f'index_2 ("0.001, 0.0468, {written}");\n          values ( \\\n            '
                 '"0.4, 0.5, 0.6", \\\n            "0.7, 0.8, 0.909"')
    largest = changes(new).kinds["delay"]
    assert largest.compared == compared
    assert largest.entry.change == pytest.approx(change)


def test_a_table_without_a_shared_index_point_is_listed():
    new = edited(TEXT, 'index_1 ("0.0186, 1.263, 2.5074");\n          values ( \\\n            "0.16, 0.201, 0.31"',
                 'index_1 ("0.02, 1.3, 2.6");\n          values ( \\\n            "0.16, 0.201, 0.31"')
    result = changes(new)
    assert result.kinds["min_pulse_width"].compared == 0
    assert [(item.name, item.why) for item in result.unpaired] == \
        [("CLK-min_pulse_width rise_constraint", "in both files, which share no index point")]
    assert "| min_pulse_width | 0 | none compared |  |" in changes_report([("slow_1p08V_125C", result)], "report",
                                                                           "abc1234", "def5678")


# tables in one file

def test_a_table_in_only_one_file_is_listed_either_way():
    cut = without_group(TEXT, "timing_type : hold_rising;")
    for old, new, why in ((TEXT, cut, "only in the old file"), (cut, TEXT, "only in the new file")):
        result = changes(new, old=old)
        assert result.kinds["hold_rising"].compared == 0
        assert [(item.name, item.why) for item in result.unpaired] == [("D-hold_rising rise_constraint", why)]
        text = changes_report([("slow_1p08V_125C", result)], "report", "abc1234", "def5678")
        assert "| sg13g2_dfrbp_2 | slow_1p08V_125C | hold_rising | 0 | none compared |  |" in text
        assert f"- sg13g2_dfrbp_2 slow_1p08V_125C D-hold_rising rise_constraint: {why}" in text


def test_a_state_table_in_one_file_or_neither_is_listed():
    cut = without_group(TEXT, 'when : "CLK";')
    result = changes(cut)
    assert result.kinds["delay"].compared == 24 and result.kinds["slew"].compared == 24
    assert [(item.name, item.why) for item in result.unpaired] == [
        ("RESET_B-Q cell_fall when CLK", "only in the old file"),
        ("RESET_B-Q fall_transition when CLK", "only in the old file")]
    both = changes(cut, old=cut)
    assert [item.why for item in both.unpaired] == ["in neither file", "in neither file"]


# inputs that do not read

def test_a_missing_or_garbled_file_fails_by_name(tmp_path):
    with pytest.raises(ReadbackError, match=r"none\.lib does not exist"):
        compare(tmp_path / "none.lib", BASE, small_flop())
    with pytest.raises(ReadbackError, match=r"new\.lib does not parse as Liberty"):
        changes(TEXT[:TEXT.index("  cell (")])
    with pytest.raises(ReadbackError, match=r"old\.lib holds no cell sg13g2_dfrbp_2"):
        changes(TEXT, old=TEXT.replace("cell (sg13g2_dfrbp_2)", "cell (sg13g2_dfrbq_1)"))
    with pytest.raises(ReadbackError, match=r"new\.lib: CLK to Q cell_rise does not read"):
        changes(edited(TEXT, '"0.4, 0.5, 0.6"', '"0.4, 0.5"'))
    with pytest.raises(ReadbackError, match=r"old\.lib: time_unit"):
        changes(TEXT, old=edited(TEXT, 'time_unit : "1ns";', 'time_unit : "1 second";'))


def test_a_delay_of_zero_in_the_old_file_fails_by_name():
    with pytest.raises(ChangesError, match=r"Q from CLK cell_rise at index_1 0\.0186, index_2 0\.001 is 0 ps in the "
                                           "old file"):
        changes(TEXT, old=edited(TEXT, '"0.4, 0.5, 0.6"', '"0, 0.5, 0.6"'))


# git

def test_old_files_are_read_through_git_and_fail_by_name(tmp_path):
    path = "liberty/slow_1p08V_125C/sg13g2_dfrbp_2.lib"
    (tmp_path / path).parent.mkdir(parents=True)
    (tmp_path / path).write_text(TEXT)
    git(tmp_path, "init", "-q")
    git(tmp_path, "add", path)
    git(tmp_path, "commit", "-q", "-m", "one file")
    found = text_at("HEAD", path, tmp_path)
    assert (found.name, found.text) == (f"HEAD:{path}", TEXT)
    assert not differs_from_head(path, tmp_path)
    with pytest.raises(ChangesError, match="git knows no revision nokit in "):
        text_at("nokit", path, tmp_path)
    with pytest.raises(ChangesError, match=r"liberty/slow_1p08V_150C/sg13g2_dfrbp_2\.lib is absent at HEAD"):
        text_at("HEAD", "liberty/slow_1p08V_150C/sg13g2_dfrbp_2.lib", tmp_path)
    (tmp_path / path).write_text(edited(TEXT, '"0.4, 0.5, 0.6"', '"0.404, 0.5, 0.6"'))
    assert differs_from_head(path, tmp_path)
    other = "liberty/slow_1p08V_150C/sg13g2_dfrbp_2.lib"
    (tmp_path / other).parent.mkdir()
    (tmp_path / other).write_text(TEXT)
    assert differs_from_head(other, tmp_path)


def test_the_command_fails_naming_an_unknown_revision(monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert main(["report-changes", "--cell", "sg13g2_dlhq_1", "--corner", "slow_1p08V_150C", "--old", "nokit"]) == 1
    assert "emberlib: git knows no revision nokit in " in capsys.readouterr().err

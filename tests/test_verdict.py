"""The worst-temperature verdict on hand-written tables, and on the committed files."""

import shutil

import pytest

from emberlib.__main__ import main
from emberlib.cells import Arc, ArcState, Cell, Constraint
from emberlib.corners import load_corners
from emberlib.readback import ReadbackError
from emberlib.verdict import Entry, VerdictError, draw, history_difference, judge, load_history, verdict_report
from conftest import CASES, ROOT

VERDICT = CASES / "verdict"
LIBRARY_CELLS = ["sg13g2_dlhq_1", "sg13g2_dfrbp_2", "sg13g2_dllrq_1", "sg13g2_lgcp_1"]

# the tests' kit index: the corner points of the real ones, so that every written table has one point more
DELAY = ([0.0186, 2.5074], [0.001, 0.6])
CONSTRAINT = ([0.0186, 2.5074], [0.0186, 2.5074])
PULSE = ([0.0186, 2.5074], None)


def small_flop(name="sg13g2_dfrbp_2"):
    """sg13g2_dfrbp_2 cut down to the timing groups of the hand-written files."""
    cell = Cell(name=name, footprint="dfrbp", description="", ports=["CLK", "D", "RESET_B", "Q", "VDD", "VSS"],
                inputs=["CLK", "D", "RESET_B"], outputs={"Q": "IQ"}, clocks=["CLK"], ff={"state": ["IQ", "IQN"]})
    cell.arcs = [Arc("Q", "CLK", "rising_edge", "non_unate", [ArcState("", rise=[], fall=[])]),
                 Arc("Q", "RESET_B", "clear", "positive_unate", [ArcState("!CLK", fall=[]), ArcState("CLK", fall=[])])]
    cell.constraints = [Constraint("D", "CLK", "setup_rising", "Q", {("rise", "switch"): [], ("fall", "switch"): []}),
                        Constraint("D", "CLK", "hold_rising", "Q", {("rise", "quiet"): []}),
                        Constraint("CLK", "CLK", "min_pulse_width", "Q", {("rise", "follow"): []})]
    return cell


def small_kit_index(cell_name, corner_name):
    return {"CLK-Q": DELAY, "RESET_B-Q": DELAY, "D-setup_rising": CONSTRAINT, "D-hold_rising": CONSTRAINT,
            "CLK-min_pulse_width": PULSE}


def verdict_of(corners="corners.toml", liberty=VERDICT / "liberty", cells=None, kit_index=small_kit_index):
    return judge(cells or [small_flop()], load_corners(VERDICT / corners), liberty,
                 load_history(VERDICT / "history-study.md"), kit_index)


def supply_named(result, title):
    return next(supply for supply in result.supplies if supply.title == title)


def table(supply, group, name, state=""):
    return next(item for item in supply.tables if (item.group, item.table, item.state) == (group, name, state))


def report_of(result):
    return verdict_report(result, "python -m emberlib verdict --cell sg13g2_dfrbp_2", ["sg13g2_dfrbp_2"],
                          commits={str(path): "abc1234" for path in result.files})


def row(text, group, name):
    return next(line for line in text.splitlines() if line.startswith(f"| sg13g2_dfrbp_2 | {group} |")
                and f"| {name} |" in line)


# worst temperature

def test_unequal_values_in_both_orders_of_the_corners():
    verdicts = []
    for corners in ("corners.toml", "corners-reversed.toml"):
        low = supply_named(verdict_of(corners), "slow 1.08 V")
        assert [corner.temp for corner in low.corners] == [-40, 125, 150]
        cold, hot = table(low, "CLK-Q", "cell_rise"), table(low, "CLK-Q", "cell_fall")
        assert cold.most_worst() == [-40] and cold.worst_counts()[-40] == 4
        assert hot.most_worst() == [150] and hot.worst_counts()[150] == 4
        assert not cold.mixed and not hot.mixed
        verdicts.append([(item.group, item.name, item.most_worst(), [entry.values for entry in item.entries])
                         for item in low.tables])
    assert verdicts[0] == verdicts[1]


def test_only_the_kit_points_are_compared():
    # the added load 0.0468 has 150 C worst in CLK-Q cell_rise, where -40 C is worst at every kit point
    cold = table(supply_named(verdict_of(), "slow 1.08 V"), "CLK-Q", "cell_rise")
    assert [entry.point for entry in cold.entries] == [(0.0186, 0.001), (0.0186, 0.6), (2.5074, 0.001), (2.5074, 0.6)]
    assert all(entry.worst() == {-40} for entry in cold.entries)


def test_a_kit_point_the_table_lacks_fails_naming_file_and_table():
    def kit_index(cell_name, corner_name):
        return {**small_kit_index(cell_name, corner_name), "CLK-Q": ([0.0186, 2.5074], [0.001, 0.3])}
    with pytest.raises(VerdictError, match=r"slow_1p08V_m40C/sg13g2_dfrbp_2\.lib: CLK to Q cell_rise lacks the kit's "
                                           r"index_2 point 0\.3"):
        verdict_of(kit_index=kit_index)


@pytest.mark.parametrize("odd, message", [
    ("slow_1p08V_150C", "at slow_1p08V_150C differs from the one at slow_1p08V_m40C"),
    ("slow_1p08V_m40C", "at slow_1p08V_125C differs from the one at slow_1p08V_m40C"),
])
def test_a_kit_index_that_differs_between_temperatures_fails(odd, message):
    # the written tables hold the load 0.0468, so every file reads and the index check is reached
    def kit_index(cell_name, corner_name):
        grids = small_kit_index(cell_name, corner_name)
        if corner_name == odd:
            grids["CLK-Q"] = ([0.0186, 2.5074], [0.001, 0.0468, 0.6])
        return grids
    with pytest.raises(VerdictError, match=rf"sg13g2_dfrbp_2 CLK-Q: the kit's index {message}, so the "
                                           "temperatures share no entries"):
        verdict_of(kit_index=kit_index)


def test_tie_just_inside_and_just_outside_half_a_picosecond():
    slew = table(supply_named(verdict_of(), "slow 1.08 V"), "CLK-Q", "fall_transition")
    inside, outside = slew.entries[0], slew.entries[1]
    assert inside.margin() == pytest.approx(0.49) and inside.worst() == {125, 150}
    assert outside.margin() == pytest.approx(0.51) and outside.worst() == {150}
    assert slew.worst_counts() == {125: 1, 150: 4}
    assert not slew.mixed
    assert Entry((1.0, None), {-40: 100.0, 125: 100.4999}).worst() == {-40, 125}
    assert Entry((1.0, None), {-40: 100.0, 125: 100.5001}).worst() == {125}


def test_a_worst_temperature_that_changes_over_the_grid_is_mixed():
    result = verdict_of()
    slew = table(supply_named(result, "slow 1.08 V"), "CLK-Q", "rise_transition")
    assert [entry.worst() for entry in slew.entries] == [{-40}, {-40}, {150}, {150}]
    assert slew.mixed
    text = report_of(result)
    assert "| mixed |" in row(text, "CLK-Q", "rise_transition")
    assert "| mixed |" not in row(text, "CLK-Q", "cell_rise")


def test_per_state_tables_are_judged_with_the_plain_one():
    low = supply_named(verdict_of(), "slow 1.08 V")
    assert table(low, "RESET_B-Q", "cell_fall").most_worst() == [-40]
    assert table(low, "RESET_B-Q", "cell_fall", "!CLK").most_worst() == [-40]
    assert table(low, "RESET_B-Q", "cell_fall", "CLK").most_worst() == [150]
    assert "| set or reset to output | cell_fall when CLK | 150 °C (extrapolated) |" in report_of(verdict_of())


def test_margin_to_the_runner_up_against_a_hand_calculation():
    # CLK to Q rise at the smallest slew and load, as written at -40 C, 125 C and 150 C (ns)
    cold, warm, hot = 0.31274, 0.30412, 0.30863
    margin_ps = (cold - max(warm, hot)) * 1000
    result = verdict_of()
    entry = table(supply_named(result, "slow 1.08 V"), "CLK-Q", "cell_rise").entries[0]
    assert entry.values == pytest.approx({-40: cold * 1000, 125: warm * 1000, 150: hot * 1000})
    assert entry.margin() == pytest.approx(margin_ps)
    assert f"312.74 / 304.12 / 308.63, -40 °C by {margin_ps:.2f} |" in row(report_of(result), "CLK-Q", "cell_rise")


def test_extrapolated_temperature_is_marked():
    text = report_of(verdict_of())
    assert "| clock to output | cell_fall | 150 °C (extrapolated) | 0% | 0% | 100% |" in text


# fastest temperature

def test_fastest_temperature_and_an_entry_inside_the_history_difference():
    low = supply_named(verdict_of(), "slow 1.08 V")
    plain = table(low, "RESET_B-Q", "cell_fall")
    # the plain table takes the larger of its states' rows, 2.00 ps and 3.00 ps
    assert plain.history == 3.0
    assert [entry.fastest(plain.history) for entry in plain.entries] == [{150}, None, {150}, {150}]
    withheld = plain.entries[1]
    assert sorted(withheld.values.values())[1] - sorted(withheld.values.values())[0] == pytest.approx(1.86)
    assert plain.fastest_counts() == ({150: 3}, 1)
    assert table(low, "RESET_B-Q", "cell_fall", "CLK").fastest_counts() == ({-40: 4}, 0)
    assert table(low, "CLK-Q", "cell_fall").fastest_counts() == ({-40: 4}, 0)
    text = report_of(verdict_of())
    assert row(text, "RESET_B-Q", "cell_fall").endswith(
        "| 150 °C (extrapolated) at 3 of 4, withheld at 1 of 4 (history difference 3.00) |")


@pytest.mark.parametrize("values, fastest", [
    ({-40: 110.0, 125: 103.0, 150: 100.0}, {150}),
    ({-40: 110.0, 125: 100.0, 150: 103.0}, {125}),
    ({-40: 110.0, 125: 102.99, 150: 100.0}, None),
    ({-40: 110.0, 125: 100.0, 150: 102.99}, None),
])
def test_fastest_temperature_at_the_history_difference_and_just_inside_it(values, fastest):
    assert Entry((1.0, None), values).fastest(3.0) == fastest


def test_fastest_temperatures_that_tie():
    # 0.5 ps apart and a history difference of 0.5 ps: given, and a tie under the 0.5 ps rule
    assert Entry((1.0, None), {-40: 100.5, 125: 100.0, 150: 104.0}).fastest(0.5) == {-40, 125}
    assert Entry((1.0, None), {-40: 100.0, 125: 100.5, 150: 104.0}).fastest(0.5) == {-40, 125}
    assert Entry((1.0, None), {-40: 100.51, 125: 100.0, 150: 104.0}).fastest(0.5) == {125}


# RESET_B to Q fall at slew 0.0186 and load 0.6 in the plain tables, whose history difference is 3.00 ps. Read in ns
# and scaled, 0.62328 and 0.62028 come out 2.9999999999998863 ps apart.
@pytest.mark.parametrize("warm, hot, fastest, counts", [
    ("0.62328", "0.62028", {150}, ({150: 4}, 0)),
    ("0.62028", "0.62328", {125}, ({150: 3, 125: 1}, 0)),
    ("0.62327", "0.62028", None, ({150: 3}, 1)),
    ("0.62028", "0.62327", None, ({150: 3}, 1)),
])
def test_fastest_temperature_of_written_values_exactly_the_history_difference_apart(tmp_path, warm, hot, fastest,
                                                                                    counts):
    liberty = tmp_path / "liberty"
    shutil.copytree(VERDICT / "liberty", liberty)
    for corner, old, value in (("slow_1p08V_125C", "0.62231", warm), ("slow_1p08V_150C", "0.62045", hot)):
        path = liberty / corner / "sg13g2_dfrbp_2.lib"
        # the first of the two rows is the plain table's, the other a state's
        path.write_text(path.read_text().replace(old, value, 1))
    plain = table(supply_named(verdict_of(liberty=liberty), "slow 1.08 V"), "RESET_B-Q", "cell_fall")
    entry = plain.entries[1]
    assert entry.point == (0.0186, 0.6)
    assert entry.fastest(plain.history) == fastest
    assert plain.fastest_counts() == counts


def test_a_table_without_a_history_row_gives_no_fastest_temperature():
    low = supply_named(verdict_of(), "slow 1.08 V")
    assert table(low, "CLK-Q", "cell_rise").history is None
    assert table(low, "CLK-Q", "cell_rise").fastest_counts() is None
    assert row(report_of(verdict_of()), "CLK-Q", "cell_rise").endswith(
        "| not given, the History study has no row for arc CLK-Q cell_rise |")


def test_history_rows_of_the_committed_study():
    history = load_history(ROOT / "reports" / "history-study.md")
    cell = small_flop()
    reset = next(arc for arc in cell.arcs if arc.name == "RESET_B-Q")
    clock = next(arc for arc in cell.arcs if arc.name == "CLK-Q")
    assert history_difference(history, "sg13g2_dfrbp_2", clock, "", "cell_fall") == (1.89, "cell_fall")
    value, source = history_difference(history, "sg13g2_dfrbp_2", reset, "", "cell_fall")
    assert value == 6.22 and source == "largest of 1/cell_fall, 2/cell_fall"
    assert history_difference(history, "sg13g2_dfrbp_2", reset, "CLK", "cell_fall") == (5.87, "2/cell_fall")


def test_a_history_study_that_is_missing_or_does_not_read_fails(tmp_path):
    with pytest.raises(VerdictError, match="does not exist"):
        load_history(tmp_path / "history-study.md")
    text = (VERDICT / "history-study.md").read_text()
    broken = tmp_path / "broken.md"
    broken.write_text(text.replace("| +1.62 |", "| 1.6x |"))
    with pytest.raises(VerdictError, match=r"broken\.md line 8 does not read"):
        load_history(broken)
    headless = tmp_path / "headless.md"
    headless.write_text(text.replace("| worse |", "| worst |", 1))
    with pytest.raises(VerdictError, match="has no table headed"):
        load_history(headless)


def history_text(*rows):
    header = "| " + " | ".join(["cell", "corner", "group", "table", "recent - settled (ps)", "(%)",
                                "recent 0.2 ns - recent (ps)", "worse"]) + " |"
    return "\n".join(["# History study", "", header, "|---|---|---|---|---|---|---|---|", *rows, ""]) + "\n"


def test_a_history_table_without_its_rule_line_or_rows_fails(tmp_path):
    text = (VERDICT / "history-study.md").read_text()
    ruleless = tmp_path / "ruleless.md"
    ruleless.write_text(text.replace("|---|---|---|---|---|---|---|---|\n", ""))
    with pytest.raises(VerdictError, match=r"ruleless\.md line 7: the table's rule line is missing"):
        load_history(ruleless)
    last = tmp_path / "last.md"
    last.write_text(text[:text.index("|---|")])
    with pytest.raises(VerdictError, match=r"last\.md line 7: the table's rule line is missing"):
        load_history(last)
    empty = tmp_path / "empty.md"
    empty.write_text(history_text())
    with pytest.raises(VerdictError, match=r"empty\.md: the table of differences has no row"):
        load_history(empty)
    short = tmp_path / "short.md"
    short.write_text(history_text("| sg13g2_dfrbp_2 | slow_1p08V_125C | arc CLK-Q | cell_fall | +1.62 |"))
    with pytest.raises(VerdictError, match=r"short\.md line 5 does not read \(not a row of the table\)"):
        load_history(short)


@pytest.mark.parametrize("first, second", [("+3.00", "-8.00"), ("-8.00", "+3.00"), ("+8.00", "-3.00"),
                                           ("-3.00", "+8.00")])
def test_a_table_studied_at_two_corners_takes_the_larger_size_in_either_order(tmp_path, first, second):
    # the key has no corner, so the rows of slow_1p08V_125C and typ_1p20V_25C give one difference, the larger size,
    # which is the largest of the cell, group and table in the study that the report names
    path = tmp_path / "history-study.md"
    path.write_text(history_text(
        f"| sg13g2_dfrbp_2 | slow_1p08V_125C | arc CLK-Q | cell_fall | {first} | +0.63 |  | recent |",
        f"| sg13g2_dfrbp_2 | typ_1p20V_25C | arc CLK-Q | cell_fall | {second} | +0.63 |  | recent |",
        "| sg13g2_dfrbp_2 | typ_1p20V_25C | arc CLK-Q | fall_transition | +0.08 | +0.30 |  | recent |"))
    assert load_history(path) == {("sg13g2_dfrbp_2", "arc CLK-Q", "cell_fall"): 8.0,
                                  ("sg13g2_dfrbp_2", "arc CLK-Q", "fall_transition"): 0.08}


# what cannot be judged

def test_an_arc_missing_at_one_temperature_gets_no_verdict():
    result = verdict_of()
    low = supply_named(result, "slow 1.08 V")
    assert [(item.cell, item.group, [corner.name for corner in item.unwritten]) for item in low.unjudged] == \
        [("sg13g2_dfrbp_2", "D-hold_rising", ["slow_1p08V_125C"])]
    assert not [item for item in low.tables if item.group == "D-hold_rising"]
    assert "- sg13g2_dfrbp_2 D-hold_rising: not written at 125 °C (slow_1p08V_125C)" in report_of(result)


def test_a_supply_with_one_temperature_built_gets_no_verdict():
    result = verdict_of()
    typical = supply_named(result, "typ 1.20 V")
    assert [corner.name for corner in typical.built] == ["typ_1p20V_150C"]
    assert typical.reason == "only 150 °C (extrapolated) is built, and 25 °C (typ_1p20V_25C) is not"
    assert not typical.tables
    assert {item.group for item in typical.unjudged} == {"CLK-Q", "RESET_B-Q", "D-setup_rising", "D-hold_rising",
                                                         "CLK-min_pulse_width"}
    text = report_of(result)
    assert "No verdict is given at this supply, because only 150 °C (extrapolated) is built" in text
    assert "- sg13g2_dfrbp_2: CLK-Q, RESET_B-Q, D-setup_rising, D-hold_rising, CLK-min_pulse_width" in text


def test_a_corner_folder_without_files_is_not_built(tmp_path):
    liberty = tmp_path / "liberty"
    shutil.copytree(VERDICT / "liberty", liberty)
    (liberty / "typ_1p20V_25C").mkdir()
    typical = supply_named(verdict_of(liberty=liberty), "typ 1.20 V")
    assert [corner.name for corner in typical.built] == ["typ_1p20V_150C"]


def test_a_garbled_file_fails_naming_it(tmp_path):
    liberty = tmp_path / "liberty"
    shutil.copytree(VERDICT / "liberty", liberty)
    garbled = liberty / "slow_1p08V_125C" / "sg13g2_dfrbp_2.lib"
    garbled.write_text(garbled.read_text()[:3000])
    with pytest.raises(ReadbackError, match=rf"{garbled} does not parse as Liberty"):
        verdict_of(liberty=liberty)


def test_a_table_that_does_not_fit_its_index_fails_naming_the_file(tmp_path):
    liberty = tmp_path / "liberty"
    shutil.copytree(VERDICT / "liberty", liberty)
    path = liberty / "slow_1p08V_150C" / "sg13g2_dfrbp_2.lib"
    path.write_text(path.read_text().replace('"0.30863, 0.49913, 0.51567"', '"0.30863, 0.49913"'))
    with pytest.raises(ReadbackError, match=rf"{path}"):
        verdict_of(liberty=liberty)


def test_a_missing_file_fails_naming_it():
    latch = small_flop("sg13g2_dlhq_1")
    with pytest.raises(ReadbackError, match=r"slow_1p08V_m40C/sg13g2_dlhq_1\.lib does not exist"):
        verdict_of(cells=[small_flop(), latch])


def test_a_file_of_another_corner_fails_naming_it(tmp_path):
    liberty = tmp_path / "liberty"
    shutil.copytree(VERDICT / "liberty", liberty)
    shutil.copy(liberty / "slow_1p08V_150C" / "sg13g2_dfrbp_2.lib", liberty / "slow_1p08V_125C")
    with pytest.raises(VerdictError, match=r"slow_1p08V_125C/sg13g2_dfrbp_2\.lib: nom_temperature is 150"):
        verdict_of(liberty=liberty)


# report and picture

def test_report_names_its_command_and_the_commit_of_every_file_read():
    result = verdict_of()
    lines = report_of(result).splitlines()
    assert lines[0] == "# Worst-temperature verdict"
    assert "`python -m emberlib verdict --cell sg13g2_dfrbp_2`" in lines[2] and "generated" in lines[2].lower()
    assert lines[4:6] == ["| Liberty file read | last commit |", "|---|---|"]
    assert lines[6:10] == [f"| `{path}` | abc1234 |" for path in result.files]
    assert len(result.files) == 4


def test_one_picture_a_supply(tmp_path):
    result = verdict_of()
    for supply in result.supplies:
        path = draw(supply, tmp_path)
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["verdict-slow_1p08V.png", "verdict-typ_1p20V.png"]
    assert "`" + str(tmp_path / "verdict-slow_1p08V.png") + "` maps the worst temperature" in report_of(result)


# the committed files

def test_committed_files_give_no_verdict_at_the_low_supply_without_minus_40(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "verdict.md"
    arguments = ["verdict"] + [word for cell in LIBRARY_CELLS for word in ("--cell", cell)] + \
        ["--pictures", str(tmp_path), "--out", str(out)]
    assert main(arguments) == 0
    text = out.read_text()
    assert "| slow 1.08 V | -40 °C, 125 °C, 150 °C (extrapolated) | 125 °C, 150 °C (extrapolated) | " \
           "none, because -40 °C (slow_1p08V_m40C) is not built |" in text
    for corner in ("slow_1p08V_125C", "slow_1p08V_150C"):
        for cell in LIBRARY_CELLS:
            assert f"| `liberty/{corner}/{cell}.lib` | " in text
    assert "- sg13g2_lgcp_1: CLK-GCLK, GATE-setup_rising, GATE-hold_rising, CLK-min_pulse_width" in text
    assert "cells.toml also describes sg13g2_sdfbbp_1, which this run was not asked to judge" in text
    assert (tmp_path / "verdict-slow_1p08V.png").exists()


def test_an_unknown_cell_fails(monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert main(["verdict", "--cell", "sg13g2_nocell_1", "--out", "/dev/null"]) == 1
    assert "sg13g2_nocell_1" in capsys.readouterr().err


def test_a_state_missing_at_one_temperature_is_not_judged(tmp_path):
    liberty = tmp_path / "liberty"
    shutil.copytree(VERDICT / "liberty", liberty)
    path = liberty / "slow_1p08V_125C" / "sg13g2_dfrbp_2.lib"
    path.write_text(path.read_text().replace('when : "CLK";', 'when : "CLK&D";'))
    low = supply_named(verdict_of(liberty=liberty), "slow 1.08 V")
    assert {item.state for item in low.tables if item.group == "RESET_B-Q"} == {"", "!CLK"}
    assert low.notes == ["sg13g2_dfrbp_2 RESET_B-Q when CLK is not written at 125 °C (slow_1p08V_125C), so that "
                         "state is not judged"]

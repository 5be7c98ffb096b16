import json
import re

import pytest

from emberlib.mapping import MappingError, cell_counts, judge, map_design
from conftest import ROOT

LIBERTY = ROOT / "liberty" / "slow_1p08V_150C" / "sg13g2_dlhq_1.lib"
DESIGN = ROOT / "designs" / "latch_stage.v"


def test_exact_cells_pass():
    judge({"sg13g2_dlhq_1": 2}, {"sg13g2_dlhq_1": 2})


def test_count_just_off_or_generic_cell_fails():
    with pytest.raises(MappingError, match="differ"):
        judge({"sg13g2_dlhq_1": 1}, {"sg13g2_dlhq_1": 2})
    with pytest.raises(MappingError, match="unmapped"):
        judge({"sg13g2_dlhq_1": 1, "$_DLATCH_P_": 1}, {"sg13g2_dlhq_1": 2})


def test_missing_or_garbled_statistics_fail(tmp_path):
    with pytest.raises(MappingError, match="no statistics"):
        cell_counts(tmp_path / "stat.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{")
    with pytest.raises(MappingError, match="does not hold"):
        cell_counts(garbled)
    partial = tmp_path / "partial.json"
    partial.write_text(json.dumps({"modules": {}}))
    with pytest.raises(MappingError, match="does not hold"):
        cell_counts(partial)


def test_latch_stage_maps_onto_the_written_latch(tmp_path):
    counts = map_design(DESIGN, "latch_stage", LIBERTY, {"sg13g2_dlhq_1": 2}, work=tmp_path)
    assert counts == {"sg13g2_dlhq_1": 2}


def test_library_without_a_latch_group_fails(tmp_path):
    text = re.sub(r"\n    latch \(IQ,IQN\) \{.*?\n    \}", "", LIBERTY.read_text(), flags=re.DOTALL)
    assert "latch (" not in text
    stripped = tmp_path / "no_latch.lib"
    stripped.write_text(text)
    with pytest.raises(MappingError, match=r"yosys exited with 1 on \S+latch_stage\.v with \S+no_latch\.lib") as error:
        map_design(DESIGN, "latch_stage", stripped, {"sg13g2_dlhq_1": 2}, work=tmp_path)
    assert "D latches are not supported" in str(error.value)

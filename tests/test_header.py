import pytest

from emberlib.corners import load_corners
from emberlib.header import THRESHOLDS, UNITS, HeaderError, matched_header, read_header
from conftest import CASES, CELL, ROOT, copy_kit, parsed, shipped_library

SMALL = CASES / "small_header.lib"
INDEX = '"0.02, 0.2, 2.0"'


def garbled(tmp_path, old, new):
    text = SMALL.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "garbled.lib"
    path.write_text(text.replace(old, new))
    return path


def plain(value):
    if isinstance(value, list):
        return [plain(item) for item in value]
    text = str(value).strip('"')
    try:
        return float(text)
    except ValueError:
        return text


# reader

def test_small_header_reads():
    header = read_header(SMALL)
    assert header.threshold("slew_upper_threshold_pct_fall") == 80
    assert header.derate == 1
    assert header.time_unit_s == pytest.approx(1e-9)
    assert header.capacitance_unit_f == pytest.approx(1e-12)
    assert header.templates["DELAY_3x2"].indices == [[0.02, 0.2, 2.0], [0.001, 0.3]]


def test_missing_file(tmp_path):
    with pytest.raises(HeaderError, match="absent.lib does not exist"):
        read_header(tmp_path / "absent.lib")


@pytest.mark.parametrize("old, new, message", [
    (INDEX, '"0.02, 0.2, 0.2"', "index_1 is not rising"),
    (INDEX, '"0.2, 0.02, 2.0"', "index_1 is not rising"),
    (INDEX, '"0.02, 0.2x, 2.0"', "index_1 does not read"),
    ("output_threshold_pct_rise : 50;", "output_threshold_pct_rise : fifty;", "output_threshold_pct_rise is not a number"),
    ("  slew_derate_from_library : 1;\n", "", "has no slew_derate_from_library"),
])
def test_garbled_header(tmp_path, old, new, message):
    with pytest.raises(HeaderError, match=message):
        read_header(garbled(tmp_path, old, new))


# shipped corners

def test_every_header_source_matches(kit):
    sources = sorted({corner.header for corner in load_corners(ROOT / "corners.toml", kit).values()})
    assert len(sources) == 6
    for source in sources:
        header = matched_header(kit, source)
        assert header.source == str(kit.liberty(source))


def test_unknown_header_source(kit):
    with pytest.raises(HeaderError, match="slow_1p08V_150C is not a shipped corner"):
        matched_header(kit, "slow_1p08V_150C")


def test_one_corner_differs(kit, tmp_path):
    copied = copy_kit(kit, tmp_path, ["libs.ref/sg13g2_stdcell/lib"])
    changed = copied.liberty("fast_1p65V_m40C")
    text = changed.read_text()
    assert text.count("output_threshold_pct_rise : 50;") == 1
    changed.write_text(text.replace("output_threshold_pct_rise : 50;", "output_threshold_pct_rise : 51;"))
    with pytest.raises(HeaderError, match="output_threshold_pct_rise differs .* in fast_1p65V_m40C"):
        matched_header(copied, "slow_1p08V_125C")


# written header against the shipped one (R9)

@pytest.mark.parametrize("corner", ["slow_1p08V_125C", "slow_1p08V_150C"])
def test_written_header_is_shipped(kit, corner):
    source = load_corners(ROOT / "corners.toml", kit)[corner].header
    written = parsed(str(ROOT / "liberty" / corner / f"{CELL}.lib"))
    shipped = shipped_library(kit, source)
    for name in THRESHOLDS + ["slew_derate_from_library"] + UNITS:
        assert written[name] is not None, f"{corner}: {name} is not written"
        assert shipped[name] is not None, f"{source}: {name} is not shipped"
        assert plain(written[name]) == plain(shipped[name]), name

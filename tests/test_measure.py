import math

import pytest

from emberlib import measure
from emberlib.header import Header
from emberlib.measure import MeasureError, Thresholds, check_settled, thresholds
from emberlib.runner import RunError
from conftest import run_decks, spice_deck

VDD = 1.08
RC_NS = 1.0
RISE_NS, FALL_NS = 1.0, 11.0


@pytest.fixture(scope="module")
def levels(header):
    return thresholds(header)


def rc_body():
    pwl = f"0 0 {RISE_NS}n 0 {RISE_NS + 0.001}n {VDD} {FALL_NS}n {VDD} {FALL_NS + 0.001}n 0"
    return [f"vin in 0 pwl({pwl})", "r1 in out 1k", "c1 out 0 1p", ".tran 2p 21n 0 2p"]


# RC reference

@pytest.mark.slow
def test_rc_delay_and_slew(kit, levels, tmp_path):
    lines = []
    for edge, start in (("rise", RISE_NS), ("fall", FALL_NS)):
        after = (start - 0.5) * 1e-9
        lines.append(measure.delay_statement(f"d{edge}", "in", "out", edge, edge, levels, VDD, after))
        lines.append(measure.slew_statement(f"s{edge}", "out", edge, levels, VDD, after))
    [result] = run_decks([spice_deck("rc-reference", rc_body(), lines)], kit, tmp_path)
    for edge in ("rise", "fall"):
        assert result[f"d{edge}"] == pytest.approx(math.log(2) * RC_NS * 1e-9, rel=0.005), edge
        slew = measure.slew_value(result[f"s{edge}"], levels)
        assert slew == pytest.approx(math.log(4) * RC_NS * 1e-9, rel=0.005), edge


@pytest.mark.slow
def test_rise_slew_on_falling_edge_fails(kit, levels, tmp_path):
    swapped = measure.slew_statement("swapped", "out", "rise", levels, VDD, (FALL_NS - 0.5) * 1e-9)
    with pytest.raises(RunError, match="rc-swapped-edge: measure swapped failed"):
        run_decks([spice_deck("rc-swapped-edge", rc_body(), [swapped])], kit, tmp_path)


# larger end of each threshold pair

def driven(name, edge, end_fraction, statement):
    start, end = (0.0, end_fraction * VDD) if edge == "rise" else (VDD, end_fraction * VDD)
    body = [f"vin in 0 pwl(0 0 1n 0 1.001n {VDD})", f"vnode node 0 pwl(0 {start} 1n {start} 3n {end:.6g})",
            ".tran 2p 4n 0 2p"]
    return spice_deck(name, body, [statement])


ENDS = [
    # kind, edge, reaching, stopping short
    ("slew", "rise", 0.805, 0.795),
    ("slew", "fall", 0.195, 0.205),
    ("delay", "rise", 0.505, 0.495),
    ("delay", "fall", 0.495, 0.505),
]


@pytest.mark.slow
@pytest.mark.parametrize("kind, edge, reaching, short", ENDS)
def test_threshold_ends(kit, levels, tmp_path, kind, edge, reaching, short):
    if kind == "slew":
        statement = measure.slew_statement("m", "node", edge, levels, VDD, 0.5e-9)
    else:
        statement = measure.delay_statement("m", "in", "node", "rise", edge, levels, VDD, 0.5e-9)
    [result] = run_decks([driven(f"{kind}-{edge}-reaching", edge, reaching, statement)], kit, tmp_path / "reaching")
    assert result["m"] > 0
    with pytest.raises(RunError, match=f"{kind}-{edge}-short: measure m failed"):
        run_decks([driven(f"{kind}-{edge}-short", edge, short, statement)], kit, tmp_path / "short")


# thresholds accessor

SHIPPED = {"input_threshold_pct_rise": "50", "input_threshold_pct_fall": "50",
           "output_threshold_pct_rise": "50", "output_threshold_pct_fall": "50",
           "slew_lower_threshold_pct_rise": "20", "slew_lower_threshold_pct_fall": "20",
           "slew_upper_threshold_pct_rise": "80", "slew_upper_threshold_pct_fall": "80",
           "slew_derate_from_library": "1"}


def fake_header(**changes):
    return Header(source="test", attributes={**SHIPPED, **changes})


def test_thresholds_of_the_shipped_header(levels):
    assert levels == Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)
    assert thresholds(fake_header()) == levels


def test_ramp():
    levels = thresholds(fake_header())
    assert levels.ramp(0.3, "rise") == pytest.approx(0.5)
    assert levels.ramp(0.3, "fall") == pytest.approx(0.5)
    assert thresholds(fake_header(slew_derate_from_library="0.5")).ramp(0.3, "rise") == pytest.approx(0.25)


@pytest.mark.parametrize("changes", [
    {"input_threshold_pct_rise": "0"},
    {"output_threshold_pct_fall": "100"},
    {"slew_lower_threshold_pct_rise": "-1"},
    {"slew_upper_threshold_pct_fall": "100.5"},
])
def test_percentage_outside(changes):
    with pytest.raises(MeasureError, match="not a percentage between 0 and 100"):
        thresholds(fake_header(**changes))


def test_percentage_just_inside():
    levels = thresholds(fake_header(input_threshold_pct_rise="0.5", output_threshold_pct_fall="99.5"))
    assert (levels.input_rise, levels.output_fall) == (0.005, 0.995)


@pytest.mark.parametrize("changes", [
    {"slew_lower_threshold_pct_rise": "80"},
    {"slew_lower_threshold_pct_fall": "80.5"},
    {"slew_upper_threshold_pct_rise": "20"},
])
def test_slew_band_unordered(changes):
    with pytest.raises(MeasureError, match="not ordered"):
        thresholds(fake_header(**changes))


def test_slew_band_just_ordered():
    levels = thresholds(fake_header(slew_lower_threshold_pct_rise="79.5"))
    assert levels.slew_band("rise") == (0.795, 0.8)


@pytest.mark.parametrize("derate", ["0", "-0.5", "1.001"])
def test_derate_outside(derate):
    with pytest.raises(MeasureError, match="outside"):
        thresholds(fake_header(slew_derate_from_library=derate))


@pytest.mark.parametrize("derate", ["1", "0.001"])
def test_derate_inside(derate):
    assert thresholds(fake_header(slew_derate_from_library=derate)).derate == float(derate)


# settled output

@pytest.mark.parametrize("low_to_high", [True, False])
def test_settled_margin(low_to_high):
    vdd = 1.2
    first, last = (0.0, vdd) if low_to_high else (vdd, 0.0)
    inside, past = 0.119, 0.121
    toward = 1 if low_to_high else -1
    check_settled(first + toward * inside, last - toward * inside, low_to_high, vdd, "inside")
    with pytest.raises(MeasureError, match="past-start: output starts"):
        check_settled(first + toward * past, last, low_to_high, vdd, "past-start")
    with pytest.raises(MeasureError, match="past-end: output ends"):
        check_settled(first, last - toward * past, low_to_high, vdd, "past-end")


# sign convention against ngspice

@pytest.mark.slow
def test_source_current_signs(kit, tmp_path):
    body = [f"vpin pin 0 pwl(0 0 1n 0 1.1n {VDD} 5n {VDD} 5.1n 0)", "cpin pin 0 1p",
            f"vsupply supply 0 {VDD}", "rleak supply 0 10k", ".tran 2p 9n 0 2p"]
    lines = [measure.charge_statement("qrise", "vpin", 0.5e-9, 4e-9),
             measure.charge_statement("qfall", "vpin", 4.5e-9, 8.5e-9),
             measure.current_statement("isupply", "vsupply", 2e-9)]
    [result] = run_decks([spice_deck("source-signs", body, lines)], kit, tmp_path)
    assert result["qrise"] < 0 < result["qfall"]
    assert result["isupply"] < 0
    assert measure.capacitance_value(result["qrise"], VDD) == pytest.approx(1e-12, rel=0.001)
    assert measure.capacitance_value(result["qfall"], -VDD) == pytest.approx(1e-12, rel=0.001)
    assert measure.leakage_value(result["isupply"], VDD) == pytest.approx(VDD ** 2 / 10e3, rel=0.001)


def test_zero_swing():
    with pytest.raises(MeasureError, match="zero swing"):
        measure.capacitance_value(1e-15, 0)

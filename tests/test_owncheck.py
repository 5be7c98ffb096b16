import textwrap

import pytest

from emberlib.kit import find_kit
from emberlib.measure import capacitance_value, charge_statement
from emberlib.owncheck import (CapacitanceRow, CheckError, capacitance_bound, compare_capacitance, integrate,
                               worst_row, written_capacitance)
from emberlib.runner import Deck, run


def row(written, second, pin="D"):
    return CapacitanceRow("sg13g2_dlhq_1", "slow_1p08V_150C", pin, "capacitance", written, second)


# bound: 3% or 0.1 fF, the larger

def test_bound_is_the_larger_of_percent_and_floor():
    assert capacitance_bound(2.0) == pytest.approx(0.1)
    assert capacitance_bound(5.0) == pytest.approx(0.15)


def test_floor_just_inside_and_just_past():
    assert row(2.0999, 2.0).passed
    assert not row(2.1001, 2.0).passed
    assert not row(1.8999, 2.0).passed


def test_percent_just_past_with_more_than_the_floor():
    # 3.01% of 3.654 fF is 0.11 fF, above the 0.1 fF floor
    second = 3.654
    assert not row(second * 1.0301, second).passed
    assert row(second * 1.0299, second).passed


def test_worst_row_in_both_orders():
    small, large = row(2.01, 2.0, "D"), row(2.08, 2.0, "GATE")
    assert worst_row([small, large]).pin == "GATE"
    assert worst_row([large, small]).pin == "GATE"
    with pytest.raises(CheckError):
        worst_row([])


# trapezoidal integral against hand values

def test_integral_of_a_ramp_by_hand():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 2.0, 4.0, 6.0]
    assert integrate(times, values, 0.0, 3.0) == pytest.approx(9.0)
    assert integrate(times, values, 0.5, 2.5) == pytest.approx(6.0)


def test_integral_window_outside_or_garbled_fails():
    with pytest.raises(CheckError):
        integrate([0.0, 1.0], [1.0, 1.0], 0.0, 1.5)
    with pytest.raises(CheckError):
        integrate([0.0, 2.0, 1.0], [1.0, 1.0, 1.0], 0.0, 1.0)
    with pytest.raises(CheckError):
        integrate([0.0, 1.0], [1.0], 0.0, 1.0)


# written values and their pairing

LIBERTY = textwrap.dedent("""\
    library (sample) {
      capacitive_load_unit (1,pf);
      cell (sg13g2_dlhq_1) {
        pin (D) {
          direction : input;
          capacitance : 0.0027;
          rise_capacitance : 0.0026;
          fall_capacitance : 0.0027;
        }
        pin (Q) {
          direction : output;
        }
      }
    }
    """)


def test_written_values_in_femtofarad(tmp_path):
    path = tmp_path / "cell.lib"
    path.write_text(LIBERTY)
    values = written_capacitance(path, "sg13g2_dlhq_1", 1000.0)
    assert values == {"D": {"rise_capacitance": pytest.approx(2.6), "fall_capacitance": pytest.approx(2.7),
                            "capacitance": pytest.approx(2.7)}}


def test_missing_garbled_or_incomplete_liberty_fails(tmp_path):
    with pytest.raises(CheckError, match="does not exist"):
        written_capacitance(tmp_path / "none.lib", "sg13g2_dlhq_1", 1000.0)
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(LIBERTY.replace("cell (sg13g2_dlhq_1) {", "cell (sg13g2_dlhq_1) {{"))
    with pytest.raises(CheckError, match="does not parse"):
        written_capacitance(garbled, "sg13g2_dlhq_1", 1000.0)
    incomplete = tmp_path / "incomplete.lib"
    incomplete.write_text(LIBERTY.replace("      rise_capacitance : 0.0026;\n", ""))
    with pytest.raises(CheckError, match="rise_capacitance"):
        written_capacitance(incomplete, "sg13g2_dlhq_1", 1000.0)


def test_pins_must_pair():
    written = {"D": {"capacitance": 2.7}}
    with pytest.raises(CheckError, match="no second simulation"):
        compare_capacitance("c", "k", written, {})
    with pytest.raises(CheckError, match="no capacitance for GATE"):
        compare_capacitance("c", "k", written, {"D": {"rise": 2.6, "fall": 2.7}, "GATE": {"rise": 3, "fall": 3}})


def test_capacitance_judged_against_the_larger_edge():
    rows = compare_capacitance("c", "k", {"D": {"capacitance": 2.7}}, {"D": {"rise": 1.0, "fall": 2.7}})
    assert rows[0].second_ff == 2.7
    rows = compare_capacitance("c", "k", {"D": {"capacitance": 2.7}}, {"D": {"rise": 2.7, "fall": 1.0}})
    assert rows[0].second_ff == 2.7


# charge over swing on a plain 10 fF capacitor

@pytest.mark.slow
def test_charge_measure_on_a_known_capacitor(tmp_path):
    deck = textwrap.dedent(f"""\
        * charge over swing of a 10 fF capacitor
        vin in 0 pwl(0 0 1n 0 1.031n 1.08 3n 1.08 3.031n 0)
        c1 in 0 10f
        .tran 1p 5n 0 1p
        .control
        set num_threads=1
        .endc
        {charge_statement("qr", "vin", 1e-9, 2.031e-9)}
        {charge_statement("qf", "vin", 3e-9, 4.031e-9)}
        .end
        """)
    result = run([Deck("capacitor", deck)], workers=1, cache=tmp_path / "cache", runs=tmp_path / "runs",
                 kit=find_kit(), progress=False)[0]
    assert capacitance_value(result["qr"], 1.08) == pytest.approx(10e-15, rel=1e-3)
    assert capacitance_value(result["qf"], -1.08) == pytest.approx(10e-15, rel=1e-3)

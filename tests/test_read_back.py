"""The committed Liberty of the clock gate and the negative-enable latch, read back by OpenSTA and Yosys."""

import itertools
import os
import re
import subprocess

import pytest

from emberlib.cells import cell_logic, load_cells
from emberlib.liberty import merge
from emberlib.mapping import MappingError, map_design
from conftest import CASES, ROOT

CORNERS = ["slow_1p08V_125C", "slow_1p08V_150C"]
GATE = "sg13g2_lgcp_1"
LATCH = "sg13g2_dllrq_1"


class ReadBackError(AssertionError):
    pass


def committed(corner, cell):
    return ROOT / "liberty" / corner / f"{cell}.lib"


def opensta(script, environment):
    result = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True,
                            env={**os.environ, **environment}, timeout=120)
    text = result.stdout + result.stderr
    if result.returncode != 0:
        raise ReadBackError(f"sta exited with {result.returncode}: {text[-400:]}")
    warnings = [line for line in text.splitlines() if re.match(r"\s*(Warning|Error)", line)]
    if warnings:
        raise ReadBackError("OpenSTA: " + "; ".join(warnings))
    return text


def clock_gate_read_back(liberty):
    """OpenSTA reads the clock gate without a warning, keeps the gated clock low with the enable tied low,
    and lists the statetable's internal pin and the clock gate's arcs."""
    text = opensta(CASES / "clock_gate_query.tcl", {"EMBERLIB_LIBERTY": str(liberty),
                                                     "EMBERLIB_NETLIST": str(CASES / "clock_gate_top.v")})
    constant = re.search(r"^GCLK (\S+)$", text, re.MULTILINE)
    if not constant:
        raise ReadBackError("report_constant printed no line for GCLK")
    if constant.group(1) != "0":
        raise ReadBackError(f"with the enable tied low GCLK is {constant.group(1)}, not 0: OpenSTA does not "
                            "take the cell for a clock gate")
    if not re.search(r"^ IQ internal$", text, re.MULTILINE):
        raise ReadBackError("OpenSTA lists no internal pin IQ, which the statetable drives")
    arcs = re.findall(r"^ (\S+ -> \S+)\n  (\w[\w ]*)$", text, re.MULTILINE)
    wanted = {("CLK -> GCLK", "combinational"), ("CLK -> GATE", "setup"), ("CLK -> GATE", "hold"),
              ("CLK -> CLK", "width")}
    if not wanted <= set(arcs):
        raise ReadBackError(f"OpenSTA lists arcs {sorted(set(arcs))}, lacking {sorted(wanted - set(arcs))}")
    return text


def latch_enable_read_back(liberty):
    """The edges OpenSTA reads for the latch's enable to Q arc."""
    script = CASES / "latch_query.tcl"
    text = opensta(script, {"EMBERLIB_LIBERTY": str(liberty)})
    match = re.search(r"^ GATE_N -> Q\n  Latch En to Q\n((?:  [v^] -> [v^]\n)+)", text, re.MULTILINE)
    if not match:
        raise ReadBackError("OpenSTA lists no Latch En to Q arc from GATE_N")
    return sorted(line.strip() for line in match.group(1).splitlines())


def edited(tmp_path, source, old, new, count=1):
    text = source.read_text()
    if old not in text:
        raise AssertionError(f"{old!r} is not in {source}")
    path = tmp_path / source.name
    path.write_text(text.replace(old, new, count))
    return path


# the clock gate in OpenSTA

@pytest.mark.parametrize("corner", CORNERS)
def test_clock_gate_reads_back_in_opensta(corner):
    clock_gate_read_back(committed(corner, GATE))


def test_clock_gate_without_its_enable_pin_attribute_fails(tmp_path):
    path = edited(tmp_path, committed(CORNERS[0], GATE), "      clock_gate_enable_pin : true;\n", "")
    with pytest.raises(ReadBackError, match="GCLK is X, not 0"):
        clock_gate_read_back(path)


def test_clock_gate_with_a_garbled_statetable_fails(tmp_path):
    path = edited(tmp_path, committed(CORNERS[0], GATE), 'statetable ("CLK GATE"', 'statetable ("CLK ENABLE"')
    with pytest.raises(ReadBackError, match="statetable input port ENABLE not found"):
        clock_gate_read_back(path)
    path = edited(tmp_path, committed(CORNERS[0], GATE), "H - : - : N", "H - : - : Q")
    with pytest.raises(ReadBackError, match="table internal value 'Q' not recognized"):
        clock_gate_read_back(path)


def test_missing_library_fails(tmp_path):
    with pytest.raises(ReadBackError, match=r"(?s)sta exited with 1: .*Error: cannot read file \S+absent\.lib"):
        clock_gate_read_back(tmp_path / "absent.lib")


# the statetable against the cell's logic

def statetable(text):
    match = re.search(r'statetable \("(\w+) (\w+)", "(\w+)"\) \{\s*table : "(.*?)";', text, re.DOTALL)
    if not match:
        raise ReadBackError("no statetable of two inputs and one internal node")
    clock, enable, node, body = match.groups()
    rows = [row.replace("\\", "").split(":") for row in body.split(",")]
    return clock, enable, node, [([part for part in inputs.split()], now.strip(), after.strip())
                                 for inputs, now, after in rows]


def next_state(rows, clock, enable, state):
    """The statetable's next value of its node (0, 1 or 'N' for no change) where exactly one row matches."""
    matches = []
    for inputs, now, after in rows:
        if all(want in ("-", level) for want, level in zip(inputs, ("LH"[clock], "LH"[enable]))) and \
                now in ("-", "LH"[state]):
            matches.append(after)
    if len(matches) != 1:
        raise ReadBackError(f"{len(matches)} statetable rows match clock {clock}, enable {enable}, state {state}")
    return {"L": 0, "H": 1, "N": "N"}[matches[0]]


@pytest.mark.parametrize("corner", CORNERS)
def test_statetable_is_the_cells_logic(kit, corner):
    cell = load_cells(kit, ROOT / "cells.toml", [GATE])[GATE]
    logic = cell_logic(cell)
    clock, enable, node, rows = statetable(committed(corner, GATE).read_text())
    assert (clock, enable, node) == (cell.clock_gate["clock"], cell.clock_gate["enable"], cell.clock_gate["state"])
    for clock_level, enable_level, state in itertools.product((0, 1), repeat=3):
        levels = {clock: clock_level, enable: enable_level, "IQ": state, "IQN": 1 - state}
        # an open latch takes its data; a closed one keeps its node, which the statetable writes N
        expected = logic.data.value(levels) if logic.control.value(levels) == 1 else "N"
        assert next_state(rows, clock_level, enable_level, state) == expected, (clock_level, enable_level, state)


def test_statetable_row_with_the_wrong_value_fails():
    rows = [(["L", "L"], "-", "L"), (["L", "H"], "-", "L"), (["H", "-"], "-", "N")]
    assert next_state(rows, 0, 1, 0) == 0
    rows = [(["L", "-"], "-", "L"), (["L", "H"], "-", "H"), (["H", "-"], "-", "N")]
    with pytest.raises(ReadBackError, match="2 statetable rows match"):
        next_state(rows, 0, 1, 0)


def test_clock_gate_pins_written():
    text = committed(CORNERS[0], GATE).read_text()
    assert 'clock_gating_integrated_cell : "latch_posedge";' in text
    for pin, attribute in (("CLK", "clock_gate_clock_pin"), ("GATE", "clock_gate_enable_pin"),
                           ("GCLK", "clock_gate_out_pin")):
        group = re.search(rf"\n    pin \({pin}\) \{{\n(.*?)\n    \}}", text, re.DOTALL)
        assert group and f"      {attribute} : true;" in group.group(1), pin
    assert 'state_function : "CLK&IQ";' in text


# the negative enable in OpenSTA

@pytest.mark.parametrize("corner", CORNERS)
def test_negative_enable_opens_on_the_falling_edge_in_opensta(corner):
    assert latch_enable_read_back(committed(corner, LATCH)) == ["v -> ^", "v -> v"]
    assert "timing_type : falling_edge;" in committed(corner, LATCH).read_text()


def test_enable_arc_with_the_sense_swapped_fails(tmp_path):
    # OpenSTA finds a latch that opens on the rising edge of GATE_N at odds with setup on that same edge
    path = edited(tmp_path, committed(CORNERS[0], LATCH), "timing_type : falling_edge;", "timing_type : rising_edge;")
    with pytest.raises(ReadBackError, match="latch enable rising_edge is inconsistent with GATE_N -> D setup_rising"):
        latch_enable_read_back(path)


# Yosys

def merged(tmp_path, corner, cells):
    return merge([committed(corner, cell) for cell in cells], tmp_path / f"{corner}.lib", corner)


@pytest.mark.parametrize("corner", CORNERS)
def test_yosys_gates_a_register_bank_with_the_clock_gate(tmp_path, corner):
    library = merged(tmp_path, corner, [GATE, "sg13g2_dfrbp_2"])
    counts = map_design(ROOT / "designs/clock_gate_bank.v", "clock_gate_bank", library,
                        {GATE: 1, "sg13g2_dfrbp_2": 4}, work=tmp_path, clock_gate=True)
    assert counts == {GATE: 1, "sg13g2_dfrbp_2": 4}


def test_yosys_finds_no_clock_gate_without_the_attribute(tmp_path):
    library = merged(tmp_path, CORNERS[0], [GATE, "sg13g2_dfrbp_2"])
    stripped = edited(tmp_path, library, '    clock_gating_integrated_cell : "latch_posedge";\n', "")
    with pytest.raises(MappingError, match="unmapped"):
        map_design(ROOT / "designs/clock_gate_bank.v", "clock_gate_bank", stripped,
                   {GATE: 1, "sg13g2_dfrbp_2": 4}, work=tmp_path, clock_gate=True)


@pytest.mark.parametrize("corner", CORNERS)
def test_yosys_maps_a_reset_latch_onto_the_negative_enable_latch(tmp_path, corner):
    counts = map_design(ROOT / "designs/reset_latch.v", "reset_latch", committed(corner, LATCH), {LATCH: 2},
                        work=tmp_path)
    assert counts == {LATCH: 2}


def test_yosys_rejects_the_latch_with_its_enable_sense_swapped(tmp_path):
    path = edited(tmp_path, committed(CORNERS[0], LATCH), 'enable : "!GATE_N";', 'enable : "GATE_N";')
    with pytest.raises(MappingError, match="unmapped"):
        map_design(ROOT / "designs/reset_latch.v", "reset_latch", path, {LATCH: 2}, work=tmp_path)


# the scan flop's test_cell in OpenSTA

SCAN = "sg13g2_sdfbbp_1"
# listed miss: the scan flop's files are out of the library until its rebuild on refined indices lands
SCAN_OUT = pytest.mark.xfail(strict=True, reason="listed miss: pending emberlib:liberty:sg13g2_sdfbbp_1/*/present (no "
                             "committed sg13g2_sdfbbp_1 file until its release build on refined indices lands)")


def scan_read_back(liberty):
    """The scan signal type OpenSTA reads for each pin of the test_cell."""
    text = opensta(CASES / "scan_query.tcl", {"EMBERLIB_LIBERTY": str(liberty)})
    if "no test_cell" in text:
        raise ReadBackError("OpenSTA finds no test_cell")
    return dict(re.findall(r"^test (\S+) (\S+)$", text, re.MULTILINE))


@SCAN_OUT
@pytest.mark.parametrize("corner", CORNERS)
def test_scan_pins_read_back_in_opensta(corner):
    assert scan_read_back(committed(corner, SCAN)) == {
        "CLK": "none", "D": "none", "RESET_B": "none", "SET_B": "none",
        "SCD": "input", "SCE": "enable", "Q": "output", "Q_N": "output_inverted"}


@SCAN_OUT
def test_scan_flop_without_its_test_cell_fails(tmp_path):
    text = committed(CORNERS[0], SCAN).read_text()
    start = text.index("    test_cell () {")
    end = text.index("\n    }\n", text.index("      pin (Q_N) {", start)) + len("\n    }\n")
    path = tmp_path / f"{SCAN}.lib"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(ReadBackError, match="no test_cell"):
        scan_read_back(path)

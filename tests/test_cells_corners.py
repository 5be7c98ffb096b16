import re
import tomllib

import pytest

from emberlib.cells import CellError, last_edge_pins, load_cells
from emberlib.corners import CornerError, load_corners
from emberlib.kit import KitError, find_kit
from emberlib.liberty import STATETABLES
from emberlib.search import table_histories
from conftest import CELL, HEADER_SOURCE, ROOT, changed_cells, shipped_library

CELLS = ROOT / "cells.toml"


def shipped_string(value):
    return str(value).strip('"')


# cells.toml against the kit

def verilog_ports(kit, cell):
    text = kit.verilog.read_text()
    module = re.search(rf"^module {cell} \((.*?)\);(.*?)^endmodule", text, re.MULTILINE | re.DOTALL)
    assert module, f"{cell} has no module in {kit.verilog}"
    directions = {}
    for direction, names in re.findall(r"^\s*(input|output)\s+([^;]+);", module.group(2), re.MULTILINE):
        for name in names.split(","):
            directions[name.strip()] = direction
    ports = [port.strip() for port in module.group(1).split(",")]
    return ports, directions


def test_ports_match_verilog(kit):
    cell = load_cells(kit, CELLS, [CELL])[CELL]
    ports, directions = verilog_ports(kit, CELL)
    assert sorted(cell.ports) == sorted(ports + ["VDD", "VSS"])
    assert sorted(cell.outputs) == sorted(port for port in ports if directions[port] == "output")
    assert sorted(cell.inputs) == sorted(port for port in ports if directions[port] == "input")


def test_functions_match_shipped(kit):
    cell = load_cells(kit, CELLS, [CELL])[CELL]
    shipped = shipped_library(kit, HEADER_SOURCE).get_group("cell", CELL)
    for pin, function in cell.outputs.items():
        assert shipped_string(shipped.get_group("pin", pin)["function"]) == function, pin
    latch = shipped.get_group("latch")
    assert [str(name) for name in latch.args] == cell.latch["state"]
    for key in ("data_in", "enable"):
        assert shipped_string(latch[key]) == cell.latch[key], key


def test_new_cells_match_shipped_logic(kit):
    cells = load_cells(kit, CELLS, ["sg13g2_dllrq_1", "sg13g2_lgcp_1"])
    shipped = shipped_library(kit, HEADER_SOURCE)
    latch = shipped.get_group("cell", "sg13g2_dllrq_1").get_group("latch")
    for key in ("data_in", "enable", "clear"):
        assert shipped_string(latch[key]) == cells["sg13g2_dllrq_1"].latch[key], key
    gate = cells["sg13g2_lgcp_1"]
    group = shipped.get_group("cell", "sg13g2_lgcp_1")
    assert shipped_string(group["clock_gating_integrated_cell"]) == gate.clock_gate["type"]
    table = group.get_group("statetable")
    inputs, node = (shipped_string(argument) for argument in table.args)
    assert inputs.split() == [gate.clock_gate["clock"], gate.clock_gate["enable"]]
    rows = [" ".join(row.split()) for row in shipped_string(table["table"]).replace("\\", "").split(",")]
    assert rows == STATETABLES[gate.clock_gate["type"]]
    function = shipped_string(group.get_group("pin", "GCLK")["state_function"])
    assert function.replace(" * ", "&").replace(node, gate.clock_gate["state"]) == gate.outputs["GCLK"]


# garbled cells.toml

@pytest.mark.parametrize("old, new, message", [
    ('"D=1*"', '"D=2*"', r"step word 'D=2\*' is not PIN=0 or PIN=1"),
    ('"D=1*"', '"E=1*"', "E is not an input"),
    ('rise = ["GATE=1 D=1", "D=0", "D=1*"]', 'rise = ["GATE=1* D=1", "D=0", "D=1*"]',
     "exactly one edge, in the last step"),
    ('rise = ["GATE=1 D=1", "D=0", "D=1*"]', 'rise = ["GATE=1 D=1", "D=0", "GATE=0*"]',
     "the measured edge is on GATE, not D"),
    ('{ name = "GATE high", setup = ["GATE=1 D=0"] }', '{ name = "GATE high", setup = ["GATE=1 D=1"] }',
     "the set-up must leave D low"),
    ('when = "D&GATE&Q"\nsetup = ["GATE=1 D=1"]', 'when = "D&GATE&Q"\nsetup = ["GATE=1 D=1*"]',
     "a set-up sequence has no measured edge"),
    ('footprint = "dlhq"', 'footprint = "dlhq', "does not parse"),
    ('rise = ["GATE=1 D=0", "GATE=0", "D=1", "GATE=1*"]',
     'rise = ["GATE=1 D=1", "GATE=0", "D=0", "D=1", "GATE=1*"]',
     "arc GATE-Q state 1 rise: Q goes from 1 to 1, not a rise"),
    ('rise = ["GATE=1 D=0", "GATE=0", "D=1", "GATE=1*"]', 'rise = ["GATE=0 D=0", "D=1", "GATE=1*"]',
     r"after GATE=0 D=0, D=1 the level of Q is not known"),
])
def test_garbled_cells(kit, tmp_path, old, new, message):
    with pytest.raises(CellError, match=message):
        changed_cells(kit, tmp_path, old, new, CELL)


# the last step of a set-up must move a data input, or the recent start is the settled one

@pytest.mark.parametrize("name, old, new, message", [
    (CELL, 'rise = ["GATE=1 D=0", "GATE=0", "D=1", "GATE=1*"]', 'rise = ["GATE=1 D=1", "GATE=0", "D=1", "GATE=1*"]',
     r"arc GATE-Q state 1 rise: the set-up GATE=1 D=1, GATE=0, D=1 ends with a step that changes no input"),
    (CELL, 'rise = ["GATE=1 D=1", "D=0"]', 'rise = ["GATE=1 D=0"]',
     r"D-setup_falling rise \(switch\): the set-up GATE=1 D=0 ends with a step that changes no input"),
    (CELL, 'rise = ["GATE=1 D=1", "D=0"]', 'rise = ["GATE=1 D=1", "D=0", "D=0"]',
     r"D-setup_falling rise \(switch\): the set-up GATE=1 D=1, D=0, D=0 ends with a step that changes no input"),
    (CELL, 'rise = ["GATE=1 D=1", "D=0", "D=1*"]', 'rise = ["GATE=0 D=0", "GATE=1", "D=1*"]',
     r"arc D-Q state 1 rise: the set-up GATE=0 D=0, GATE=1 ends with an edge of GATE, not of a data input \(D\)"),
    # D named in the last step but left where it was
    (CELL, 'rise = ["GATE=1 D=1", "D=0", "D=1*"]', 'rise = ["GATE=0 D=0", "GATE=1 D=0", "D=1*"]',
     r"the set-up GATE=0 D=0, GATE=1 D=0 ends with an edge of GATE, not of a data input \(D\)"),
    ("sg13g2_dfrbp_2", 'rise = ["RESET_B=1 D=0", "CLK=1", "CLK=0", "D=1", "D=0"]',
     'rise = ["RESET_B=1 D=0", "CLK=1", "CLK=0"]',
     r"D-setup_rising rise \(switch\): the set-up RESET_B=1 D=0, CLK=1, CLK=0 ends with an edge of CLK, not of a "
     r"data input \(D\)"),
    ("sg13g2_lgcp_1", 'rise = ["CLK=0 GATE=1", "GATE=0"]', 'rise = ["CLK=0 GATE=0", "CLK=1", "CLK=0"]',
     r"GATE-setup_rising rise \(switch\): the set-up CLK=0 GATE=0, CLK=1, CLK=0 ends with an edge of CLK, not of a "
     r"data input \(GATE\)"),
])
def test_setup_that_does_not_end_on_a_data_edge_fails(kit, tmp_path, name, old, new, message):
    with pytest.raises(CellError, match=message):
        changed_cells(kit, tmp_path, old, new, name)


def test_last_step_that_moves_the_data_with_the_gate_passes(kit, tmp_path):
    old = 'rise = ["GATE=1 D=1", "D=0", "D=1*"]'
    path = tmp_path / "cells.toml"
    path.write_text(CELLS.read_text().replace(old, 'rise = ["GATE=0 D=1", "GATE=1 D=0", "D=1*"]', 1))
    cell = load_cells(kit, path, [CELL])[CELL]
    arc = next(arc for arc in cell.arcs if arc.name == "D-Q")
    assert last_edge_pins(arc.states[0].rise[:-1]) == ["GATE", "D"]


def test_missing_cells_file(kit, tmp_path):
    with pytest.raises(CellError, match="absent.toml does not exist"):
        load_cells(kit, tmp_path / "absent.toml")


# corners.toml

def test_corners_match_limits(kit):
    corners = load_corners(ROOT / "corners.toml", kit)
    limits = tomllib.loads((ROOT / "signoff" / "emberlib.limits.toml").read_text())["corner"]
    assert len(corners) == 13
    assert sorted(corners) == sorted(limit["name"] for limit in limits)
    for limit in limits:
        corner = corners[limit["name"]]
        expected = (limit["process"], limit["vdd"], limit["temp"], "res_" + limit.get("res", "typ"),
                    "cap_" + limit.get("cap", "typ"))
        assert (corner.process, corner.vdd, corner.temp, corner.res, corner.cap) == expected, corner.name


BASE = {"name": "slow_1p08V_150C", "process": "ss", "mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs",
        "vdd": 1.08, "temp": 150, "header": "slow_1p08V_125C", "role": "new, extrapolated"}


def one_corner(tmp_path, **changes):
    entry = {**BASE, **changes}
    lines = ["[[corner]]"] + [f"{key} = {value!r}".replace("'", '"') for key, value in entry.items()]
    path = tmp_path / "corners.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_one_corner_loads(kit, tmp_path):
    corner = load_corners(one_corner(tmp_path), kit)["slow_1p08V_150C"]
    assert corner.extrapolated and not corner.shipped


@pytest.mark.parametrize("changes, message", [
    ({"mos": "mos_ff"}, "has process ss and section mos_ff"),
    ({"res": "res_wxs"}, "takes res_wxs and cap_wcs, not the wcs sections of its process"),
    ({"cap": "cap_bcs"}, "takes res_wcs and cap_bcs, not the wcs sections of its process"),
    ({"header": "typ_1p20V_150C"}, "header source typ_1p20V_150C is not a shipped corner"),
    ({"vdd": 1.081}, "has vdd 1.081"),
    ({"temp": 125}, "has temp 125"),
    ({"role": "shipped"}, "has role 'shipped', but the models cover -40 C to 125 C"),
    ({"name": "slow_1p08V_125C", "temp": 125, "role": "new"}, "disagrees with the kit's shipped corners"),
    ({"name": "slow_1.08V_150C"}, "does not follow the kit's pattern"),
])
def test_wrong_corner(kit, tmp_path, changes, message):
    with pytest.raises(CornerError, match=message):
        load_corners(one_corner(tmp_path, **changes), kit)


def test_missing_or_garbled_corners(tmp_path):
    with pytest.raises(CornerError, match="absent.toml does not exist"):
        load_corners(tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]]\nname = \n")
    with pytest.raises(CornerError, match="does not parse"):
        load_corners(garbled)


# kit

def test_unknown_kit():
    with pytest.raises(KitError, match="'nokit' is not supported"):
        find_kit("nokit")


def test_kit_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        find_kit()


def test_kit_incomplete(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="kit ihp-sg13g2 is incomplete .* missing .*sg13g2_stdcell.spice"):
        find_kit()


# the recent reads of a hold table: 2.0 ns always, 0.2 ns may be added, the first listed is searched

READS = 'recent_reads_ns = { rise = [0.2, 2.0], fall = [0.2, 2.0] }'


@pytest.mark.parametrize("new, message", [
    ('recent_reads_ns = { rise = [0.2], fall = [0.2, 2.0] }', r"recent_reads_ns rise = \[0.2\] must hold 2.0"),
    ('recent_reads_ns = { rise = [2.0, 2.0], fall = [0.2, 2.0] }', r"rise = \[2.0, 2.0\] must hold 2.0 .* each once"),
    ('recent_reads_ns = { rise = [2.0, 1.0], fall = [0.2, 2.0] }', r"rise = \[2.0, 1.0\] must hold 2.0 and may add 0.2"),
    ('recent_reads_ns = { rise = [], fall = [0.2, 2.0] }', r"rise = \[\] must hold 2.0"),
    ('recent_reads_ns = { rise = "2.0", fall = [0.2, 2.0] }', r"rise = '2.0' must hold 2.0"),
    ('recent_reads_ns = { rise = [0.2, 2.0], high = [2.0] }', r"recent_reads_ns names high, which is not an edge"),
    ('recent_reads_ns = [0.2, 2.0]', r"recent_reads_ns must map an edge to a list of read times"),
])
def test_garbled_recent_reads_fail(kit, tmp_path, new, message):
    with pytest.raises(CellError, match=message):
        changed_cells(kit, tmp_path, READS, new, "sg13g2_dfrbp_2")


@pytest.mark.parametrize("reads, order", [("[0.2, 2.0]", [0.2, None, 2.0]), ("[2.0, 0.2]", [2.0, None, 0.2]),
                                          ("[2.0]", [2.0, None])])
def test_first_recent_read_listed_is_searched(kit, tmp_path, reads, order):
    # the hold is searched in a recent history: its first read comes first, then settled, then the other read
    cells = changed_cells(kit, tmp_path, READS, f"recent_reads_ns = {{ rise = {reads}, fall = [0.2, 2.0] }}",
                         "sg13g2_dfrbp_2")
    hold = next(item for item in cells["sg13g2_dfrbp_2"].constraints if item.name == "D-hold_rising")
    assert [item.read_ns for item in table_histories(hold, "rise")] == order
    assert [item.read_ns for item in table_histories(hold, "fall")] == [0.2, None, 2.0]


"""Liberty text for one cell and corner, and the merge of a corner's cells."""

import re
from pathlib import Path

from . import EmberError
from .header import THRESHOLDS, UNITS
from .cells import RULES, base_rule
from .characterise import plain_table
from .kit import cell_area, ngspice_version
from .search import GLITCH, PUSH_OUT, RESOLUTION_NS

RESOLUTION_PS = RESOLUTION_NS * 1e3

PROCESS_SPECIFICATION = ("SG13G2 Process Specification, section 1.2 (Process Control), gives -40 C to 125 C as "
                         "the range over which the temperature coefficients of the models were extracted")


class LibertyError(EmberError):
    pass


def number(value):
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def vector(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def library_name(corner):
    return f"emberlib_{corner.name}"


def role_text(corner):
    if corner.extrapolated:
        return (f"Corner {corner.name} ({corner.role}): {corner.temp:g} C lies outside the models' -40 C to 125 C. "
                f"The {PROCESS_SPECIFICATION}, so every figure in this file is extrapolated beyond the models.")
    if corner.shipped:
        return f"Corner {corner.name} ({corner.role}): the kit ships this corner, so its tables are compared with ours."
    return f"Corner {corner.name} ({corner.role}): inside the models' -40 C to 125 C."


def comment(lines):
    body = []
    for line in lines:
        words, current = line.split(), ""
        for word in words:
            if current and len(current) + len(word) > 96:
                body.append(current)
                current = word
            else:
                current = f"{current} {word}".strip()
        body.append(current)
    return "/*\n" + "\n".join(f" * {line}".rstrip() for line in body) + "\n */\n"


def header_text(corner, header, templates):
    """The library attributes, copied by name from the shipped header of the corner's header source."""
    attributes = header.attributes
    lines = [f"library ({library_name(corner)}) {{", "  delay_model : table_lookup;"]
    for name in UNITS:
        value = attributes[name]
        if name == "capacitive_load_unit":
            lines.append(f"  {name} ({value[0]},{value[1]});")
        else:
            lines.append(f'  {name} : "{value}";')
    for name in THRESHOLDS:
        lines.append(f"  {name} : {attributes[name]};")
    lines.append(f"  slew_derate_from_library : {attributes['slew_derate_from_library']};")
    lines.append(f"  default_max_transition : {attributes['default_max_transition']};")
    lines += [
        f"  nom_process : {number(header.nom_process)};",
        f"  nom_temperature : {number(corner.temp)};",
        f"  nom_voltage : {number(corner.vdd)};",
        f"  voltage_map (VDD, {number(corner.vdd)});",
        "  voltage_map (VSS, 0);",
        f"  operating_conditions ({corner.name}) {{",
        f"    process : {number(header.nom_process)};",
        f"    temperature : {number(corner.temp)};",
        f"    voltage : {number(corner.vdd)};",
        "  }",
        f"  default_operating_conditions : {corner.name};",
    ]
    for name in templates:
        template = header.templates[name]
        lines.append(f"  {template.kind} ({name}) {{")
        for position, variable in enumerate(template.variables, 1):
            lines.append(f"    variable_{position} : {variable};")
        for position, index in enumerate(template.indices, 1):
            lines.append(f"    index_{position} ({vector(index)});")
        lines.append("  }")
    return "\n".join(lines) + "\n"


def table_group(name, template, index_1, index_2, values, indent):
    """A table group; with no index_2 the values, one per index_1 point, are written as one row."""
    pad = " " * indent
    if index_2 is None:
        values = [[row[0] for row in values]]
    rows = [f"{pad}    {vector(row)}" for row in values]
    return "\n".join([
        f"{pad}{name} ({template}) {{",
        f"{pad}  index_1 ({vector(index_1)});",
        *([f"{pad}  index_2 ({vector(index_2)});"] if index_2 is not None else []),
        f"{pad}  values ( \\",
        ", \\\n".join(rows) + " \\",
        f"{pad}  );",
        f"{pad}}}",
    ])


def constraint_group(group):
    lines = ["      timing () {", f'        related_pin : "{group["related"]}";',
             f"        timing_type : {group['timing_type']};"]
    for edge in ("rise", "fall"):
        if edge in group["edges"]:
            lines.append(table_group(f"{edge}_constraint", group["template"], group["index_1"], group["index_2"],
                                     group["edges"][edge]["values"], 8))
    lines.append("      }")
    return lines


def timing_groups(arc):
    """The plain timing group, each entry from the slowest state, and per-state groups where written."""
    groups = []
    names = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}
    edges = [edge for edge in ("rise", "fall") if edge in arc["plain"]]
    if arc["per_state"] and not all(state["when"] for state in arc["states"]):
        raise LibertyError(f"{arc['related']} to {arc['pin']}: a per-state table needs a when in every state")
    variants = [(None, {name: plain_table(arc, edge, name) for edge in edges for name in names[edge]})]
    if arc["per_state"]:
        variants += [(state["when"], state) for state in arc["states"]]
    for when, tables in variants:
        lines = ["    timing () {", f'      related_pin : "{arc["related"]}";']
        if when:
            lines.append(f'      when : "{when}";')
            lines.append(f'      sdf_cond : "{when}";')
        lines += [f"      timing_sense : {arc['timing_sense']};", f"      timing_type : {arc['timing_type']};"]
        for edge in [edge for edge in edges if f"cell_{edge}" in tables]:
            for name in names[edge]:
                lines.append(table_group(name, arc["template"], arc["index_1"], arc["index_2"], tables[name], 6))
        lines.append("    }")
        groups.append("\n".join(lines))
    return groups


def state_notes(tables):
    notes = []
    for name, arc in sorted(tables["arcs"].items()):
        count = len(arc["states"])
        for edge in [edge for edge in ("rise", "fall") if edge in arc["plain"]]:
            chosen = [index for row in arc["plain"][edge] for index in row]
            taken = sorted(set(chosen), key=chosen.index)
            label = lambda index: f"state {index + 1} of {count}" + (f" ({arc['states'][index]['when']})"
                                                                      if arc["states"][index]["when"] else "")
            having = sum(1 for state in arc["states"] if f"cell_{edge}" in state)
            if len(taken) == 1:
                held = f"the plain table holds {label(taken[0])}"
            else:
                held = "the plain table holds the slowest state entry by entry: " + ", ".join(
                    f"{label(index)} at {chosen.count(index)} of {len(chosen)} entries" for index in taken)
            if having > 1:
                held += " (the delay; each transition entry is the largest over the states)"
            notes.append(f"{name} {edge}: {held}"
                         + (", the only legal state that gives this edge." if having == 1 and count > 1
                            else ", the only legal state." if having == 1
                            else "; per-state tables with when are written too." if arc["per_state"]
                            else ", the slowest; all legal states agree within the arc bound."))
    return notes


def state_group(kind, group, keys, tables, pad):
    """A latch or ff group; clear_preset_var1 and 2 come from the simulation with both asserted."""
    if cell_needs_both(group) and "clear_preset" not in tables:
        raise LibertyError("the tables lack clear_preset_var1 and 2, which the simulation with clear and preset "
                           "both asserted gives")
    values = {**group, **tables.get("clear_preset", {})}
    lines = [f"{pad}{kind} ({','.join(group['state'])}) {{"]
    for key in keys + ("clear", "preset", "clear_preset_var1", "clear_preset_var2"):
        if key in values:
            lines.append(f'{pad}  {key} : "{values[key]}";')
    return lines + [f"{pad}}}"]


def cell_needs_both(group):
    return "clear" in group and "preset" in group


SCAN_OUTPUTS = ("test_scan_out", "test_scan_out_inverted")


def scan_test_cell(cell, tables):
    """The test_cell group that scan insertion reads: the flop without its scan mux, and the scan pins."""
    scan = cell.test_cell
    lines = ["    test_cell () {"]
    for pin in cell.inputs:
        lines += [f"      pin ({pin}) {{", "        direction : input;"]
        if pin == scan["scan_in"]:
            lines.append("        signal_type : test_scan_in;")
        if pin == scan["scan_enable"]:
            lines.append("        signal_type : test_scan_enable;")
        lines.append("      }")
    lines += state_group("ff", {**cell.ff, "next_state": scan["next_state"]}, ("next_state", "clocked_on"), tables,
                         "      ")
    for pin, function in cell.outputs.items():
        if function not in cell.ff["state"]:
            raise LibertyError(f"{cell.name}: output {pin} ({function}) shows neither state variable of the test cell")
        lines += [f"      pin ({pin}) {{", "        direction : output;", f'        function : "{function}";',
                  f"        signal_type : {SCAN_OUTPUTS[cell.ff['state'].index(function)]};", "      }"]
    return lines + ["    }"]


STATETABLES = {
    # latch_posedge: the latch is open while the clock is low and holds (N) while it is high
    "latch_posedge": ["L L : - : L", "L H : - : H", "H - : - : N"],
}


def statetable_lines(group):
    """The statetable of a clock gate, its inputs ordered clock then enable, and the internal pin it drives."""
    rows = STATETABLES[group["type"]]
    table = ", \\\n".join(f"{' ' * 15 if number else ''}{row}" for number, row in enumerate(rows))
    return [f'    statetable ("{group["clock"]} {group["enable"]}", "{group["state"]}") {{',
            f'      table : "{table}";',
            "    }",
            f"    pin ({group['state']}) {{",
            "      direction : internal;",
            f'      internal_node : "{group["state"]}";',
            "    }"]


def cell_text(cell, tables, kit, header):
    leakage = tables["leakage"]
    average = sum(state["value"] for state in leakage) / len(leakage)
    gate = cell.clock_gate
    lines = [f"  cell ({cell.name}) {{",
             f"    area : {number(cell_area(kit, cell.name))};",
             f'    cell_footprint : "{cell.footprint}";',
             *([f'    clock_gating_integrated_cell : "{gate["type"]}";'] if gate else []),
             f"    cell_leakage_power : {number(average)};",
             "    pg_pin (VDD) {", "      pg_type : primary_power;", '      voltage_name : "VDD";', "    }",
             "    pg_pin (VSS) {", "      pg_type : primary_ground;", '      voltage_name : "VSS";', "    }"]
    for state in leakage:
        lines += ["    leakage_power () {", f'      when : "{state["when"]}";', f"      value : {number(state['value'])};",
                  '      related_pg_pin : "VDD";', "    }"]
    for kind, group, keys in (("latch", cell.latch, ("data_in", "enable")), ("ff", cell.ff, ("next_state", "clocked_on"))):
        if group:
            lines += state_group(kind, group, keys, tables, "    ")
    if cell.test_cell:
        lines += scan_test_cell(cell, tables)
    if gate:
        lines += statetable_lines(gate)
    max_transition = header.attributes["default_max_transition"]
    for pin in cell.inputs:
        values = tables["capacitance"].get(pin)
        if values is None:
            raise LibertyError(f"{cell.name}: no capacitance for input {pin}")
        lines.append(f"    pin ({pin}) {{")
        if pin in cell.clocks:
            lines.append("      clock : true;")
        if gate and pin in (gate["clock"], gate["enable"]):
            lines.append(f"      clock_gate_{'clock' if pin == gate['clock'] else 'enable'}_pin : true;")
        lines += ["      direction : input;", '      related_power_pin : "VDD";', '      related_ground_pin : "VSS";',
                  f"      capacitance : {number(values['capacitance'])};",
                  f"      rise_capacitance : {number(values['rise'])};",
                  f"      fall_capacitance : {number(values['fall'])};",
                  f"      max_transition : {max_transition};"]
        for _, group in sorted(tables.get("constraints", {}).items()):
            if group["pin"] == pin:
                lines += constraint_group(group)
        lines.append("    }")
    for pin, function in cell.outputs.items():
        arcs = [arc for arc in tables["arcs"].values() if arc["pin"] == pin]
        # a clock gate's output is a function of its internal state, written as its state_function
        lines += [f"    pin ({pin}) {{", *(["      clock_gate_out_pin : true;"] if gate else []),
                  "      direction : output;",
                  f'      {"state_function" if gate else "function"} : "{function}";',
                  '      related_power_pin : "VDD";', '      related_ground_pin : "VSS";']
        if arcs:
            lines.append(f"      max_capacitance : {number(max(arcs[0]['index_2']))};")
        for arc in arcs:
            lines += ["  " + line for group in timing_groups(arc) for line in group.splitlines()]
        lines.append("    }")
    lines.append("  }")
    return "\n".join(lines) + "\n"


DEFAULT_RULES = {"setup": "switch", "hold": "quiet", "pulse": "switch"}
RULE_TEXT = {
    "switch": "{output} switches within 1 + p times its reference delay",
    "quiet": "{output} keeps its level, moving at most the glitch bound",
    "capture": "{output} takes the old data on the related edge within 1 + p times its reference delay and keeps it",
    "follow": "{output} follows the pulse, reaching within the glitch bound of the far rail, its first edge "
              "within 1 + p times its reference delay",
}


def trials_note(name, edge, table):
    """Which trials set how many entries of a table written as the largest over several trials."""
    setters = [rules for row in table["setters"] for rules in row]
    # the order of the cell's own rules, so that a table read back from its sorted JSON renders the same note
    order = sorted(table["rules"], key=lambda rule: (RULES.index(base_rule(rule)), rule))
    counts = {rule: sum(1 for rules in setters if rule in rules) for rule in order}
    return (f"{name} {edge}: the largest of {len(counts)} trials ({', '.join(counts)}) at each entry, set by "
            + ", ".join(f"{rule} at {count}" for rule, count in counts.items())
            + f" of {len(setters)} entries (a trial sets an entry where it fails one lattice step below the "
            "written value, and a tie counts for each).")


def constraint_notes(tables, cell):
    groups = tables.get("constraints", {})
    if not groups:
        return []
    notes = [f"Setup, hold, recovery, removal and pulse width are the smallest passing offset on a lattice of "
             f"{RESOLUTION_PS:g} ps, found by bisection. A switching trial passes when its output delay is at most "
             f"{1 + PUSH_OUT:g} times that of its reference (push-out fraction p = {PUSH_OUT:g}), and a quiet one "
             f"when its output moves at most {GLITCH * 100:g}% of the supply."]
    watched = {tuple(constraint.outputs) for constraint in cell.constraints if len(constraint.outputs) > 1}
    for outputs in sorted(watched):
        notes.append(f"Every trial judges {' and '.join(outputs)}, each against its own reference, and passes only "
                     "when all of them pass.")
    for name, group in sorted(groups.items()):
        for edge, table in sorted(group["edges"].items()):
            rules = list(table["rules"])
            kind = "pulse" if group["timing_type"] == "min_pulse_width" else \
                "setup" if group["timing_type"].split("_")[0] in ("setup", "recovery") else "hold"
            if len(rules) == 1 and base_rule(rules[0]) != DEFAULT_RULES[kind]:
                rule = base_rule(rules[0])
                output = next(constraint.output for constraint in cell.constraints if constraint.name == name)
                notes.append(f"{name} {edge}: the {rule} rule, {RULE_TEXT[rule].format(output=output)}.")
            if len(rules) > 1:
                notes.append(trials_note(name, edge, table))
    return notes


def index_notes(tables):
    """Per timing group, the points its refined index adds to the kit's, and what its check points left."""
    notes = []
    for kind, label in (("arc", "delay"), ("constraint", "constraint")):
        for name, group in sorted(tables.get("index", {}).get(kind, {}).items()):
            if group["status"] != "refined":
                continue
            added = [f"index_{axis} adds {', '.join(number(value) for value in group[f'added_{axis}'])}"
                     for axis in (1, 2) if group.get(f"added_{axis}")]
            rounds = group["rounds"]
            start = "from the index committed before, checked once more" if group.get("start") == "committed" \
                else "from the kit's index"
            text = (f"{name} {label} index: " + ("; ".join(added) if added else "the kit's points alone")
                    + f" ({rounds} round{'' if rounds == 1 else 's'} of refinement {start}, {group['check_points']} "
                    "check points")
            left = group.get("largest_left")
            if left:
                at = ", ".join(number(value) for value in left["at"] if value is not None)
                text += (f"; largest miss left {left['error_ps']:+.2f} ps, {left['share']:.2f} of half the bound, "
                         f"in {left['table']} at {at}")
            if group.get("placed"):
                text += (f"; {group['placed']} of them placed by two trials within half the bound, without their "
                         "value")
            notes.append(text + ").")
    return notes


def history_notes(tables):
    """How the two histories enter the tables: delay and slew take the larger, a constraint the smallest lattice
    point at which both pass, and which history set how many entries of each constraint table."""
    notes = []
    if tables.get("arcs"):
        notes.append("Each delay and slew entry is the larger of two histories: settled (the DC point at the "
                     "pre-edge inputs) and recent (every node as the set-up transient left it 2 ns after its last "
                     "edge, given as .ic).")
    for name, group in sorted(tables.get("constraints", {}).items()):
        for edge, table in sorted(group["edges"].items()):
            if "histories" not in table:
                continue
            marks = [histories for row in table["histories"] for histories in row]
            counts = {label: sum(1 for labels in marks if label in labels)
                      for label in sorted({label for labels in marks for label in labels})}
            reads = table.get("reads", [2.0])
            recent = "the recent" if len(reads) == 1 else \
                "two recent ones (read " + " and ".join(f"{read:g} ns" for read in reads) + " after the last edge)"
            others = "the other" if len(reads) == 1 else "the others"
            how = ("searched in every history at each step" if table["searched"] == "every" else
                   f"searched in the {table['searched']} history and confirmed in {others} at each entry")
            notes.append(f"{name} {edge}: the settled history and {recent}, {how}, the smallest lattice point at "
                         "which all pass. One lattice step below, "
                         + (", ".join(f"the {label} history failed at {count}" for label, count in counts.items())
                            or "no history was seen to fail")
                         + f" of {len(marks)} entries (where one history failed there, the ones not yet tried were "
                         "not run).")
    return notes


def left_out_notes(tables):
    return [f"{name} is left out of this file: {reason}." for name, reason in sorted(tables.get("left_out", {}).items())]


def write_cell_library(path, cell, corner, tables, header, kit, command):
    templates = sorted({arc["template"] for arc in tables["arcs"].values()}
                       | {group["template"] for group in tables.get("constraints", {}).values()})
    missing = [name for name in templates if name not in header.templates]
    if missing:
        raise LibertyError(f"templates {', '.join(missing)} are not in the shipped header")
    left_out = set(tables.get("left_out", {}))
    expected = {arc.name for arc in cell.arcs} - left_out
    if set(tables["arcs"]) != expected:
        raise LibertyError(f"{cell.name} at {corner.name}: tables hold arcs {sorted(tables['arcs'])}, "
                           f"the description {sorted(expected)}")
    expected = {constraint.name for constraint in cell.constraints} - left_out
    if set(tables.get("constraints", {})) != expected:
        raise LibertyError(f"{cell.name} at {corner.name}: tables hold constraints "
                           f"{sorted(tables.get('constraints', {}))}, the description {sorted(expected)}")
    notes = [
        f"Generated file: written by emberlib ({command}). Do not edit; characterise again instead.",
        role_text(corner),
        f"Run {tables['run']['digest']}: {tables['run']['decks']} ngspice decks, {ngspice_version().split(' :')[0]}, "
        f"kit {kit.name}, "
        f"sections {corner.mos}, {corner.res}, {corner.cap}, plain cell netlists.",
        f"Header attributes are copied from the kit's shipped {corner.header} Liberty.",
    ] + left_out_notes(tables) + index_notes(tables) + history_notes(tables) + state_notes(tables) + \
        constraint_notes(tables, cell)
    text = comment(notes) + header_text(corner, header, templates) + cell_text(cell, tables, kit, header) + "}\n"
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


CELL = re.compile(r"^  cell \(", re.MULTILINE)


def split_library(text, path):
    start = text.find("library (")
    first = CELL.search(text)
    end = text.rstrip().rfind("}")
    if start < 0 or first is None or end < first.start():
        raise LibertyError(f"{path} is not a one-library file with cells")
    return text[:start], text[start:first.start()], text[first.start():end]


def merge(paths, out, corner):
    """One library for a corner: the header once, then every cell."""
    if not paths:
        raise LibertyError(f"no Liberty file to merge for {corner}")
    header, cells, sources = None, [], []
    for path in sorted(paths):
        text = Path(path).read_text()
        _, library_header, body = split_library(text, path)
        if header is None:
            header = library_header
        elif library_header != header:
            raise LibertyError(f"{path} has a header that differs from the other files of {corner}")
        cells.append(body)
        run = re.search(r"Run ([0-9a-f]+):", text)
        sources.append(f"{path} (run {run.group(1) if run else 'unknown'})")
    text = comment(["Generated file: merged by emberlib (make merge) from " + ", ".join(sources) + "."])
    text += header + "".join(cells) + "}\n"
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out

"""The history study: every table of a cell at its grid corners and centre, settled against recent."""

import json
from dataclasses import dataclass
from pathlib import Path

from . import EmberError
from . import decks as deckgen
from . import measure
from . import search
from .cells import sequence_text
from .characterise import (DELAY_NAMES, Context, committed_starts, constraint_index, delay_points)
from .index import group_index, index_path, read_index
from .runner import Deck, RunStats, run
from .state import (RECENT, SETTLED, SHORT, TimeStep, copy_block, node_measure, run_states, state_nodes)

FLOATING_SHARE = 0.10
STUDY_HALF_NS = 0.010
# a rule whose short read is worse than its 2 ns read by more than this reads its recent state there (ns)
SHORT_WORSE_NS = 0.0005
# a delay or slew table may run one history alone where the other is never slower by more than this (percent)
ONE_HISTORY_PERCENT = 0.5
KIT_GRID = "kit"  # history_study(index=KIT_GRID) studies the kit's own index


class StudyError(EmberError):
    pass


def study_points(index_1, index_2):
    """The four grid corners of a table and its centre entry (a pulse width: both ends and the centre)."""
    if index_2 is None:
        points = [(index_1[0], None), (index_1[-1], None), (index_1[len(index_1) // 2], None)]
    else:
        points = [(index_1[0], index_2[0]), (index_1[0], index_2[-1]), (index_1[-1], index_2[0]),
                  (index_1[-1], index_2[-1]), (index_1[len(index_1) // 2], index_2[len(index_2) // 2])]
    return list(dict.fromkeys(points))


def flop_hold(context, constraint):
    return bool(context.cell.ff) and constraint.timing_type.startswith("hold")


# a transient of two points, so the nodes are read at the DC point
OPERATING_POINT = TimeStep("operating point", "0.1p", tight=False, print_step="0.1p")


def operating_point_deck(context, setup, states):
    """The settled start of a set-up alone: the DC point at its pre-edge levels with its nodesets, every node read
    right after time zero."""
    cell, corner = context.cell, context.corner
    copies = [copy_block(context, 1, setup, [], [], states, SETTLED)]
    lines = [measure.level_statement(node_measure(node), node, 1e-12) for node in state_nodes(context)]
    text = deckgen.render("state.sp", corner, context.kit, f"operating point {cell.name} after "
                          f"{sequence_text(setup)} at {corner.name}", copies=copies,
                          ports=deckgen.ports(cell, shared_inputs=False), cell=cell.name, step=OPERATING_POINT, stop="0.002n",
                          measures=lines)
    return Deck(f"{corner.name}/{cell.name}/operating-point-{sequence_text(setup)}", text)


def floating_nodes(context, setups, states, workers=None, stats=None):
    """Nodes whose voltage at the end of a state deck (2 ns after the last edge) and at the settled DC point differ by
    more than FLOATING_SHARE of the supply: [(set-up text, node, transient V, DC V)]."""
    distinct = {}
    for setup in setups:
        distinct.setdefault(sequence_text(setup), setup)
    decks = [operating_point_deck(context, setup, states) for setup in distinct.values()]
    results = run(decks, workers=workers, kit=context.kit, stats=stats)
    found = []
    limit = FLOATING_SHARE * context.corner.vdd
    for (key, setup), result in zip(distinct.items(), results):
        for node in state_nodes(context):
            name = node_measure(node)
            transient, settled = states[key][name], result[name]
            if abs(transient - settled) > limit:
                found.append((key, node.split(".", 1)[-1], transient, settled))
    return found


@dataclass
class TableDifference:
    """One table's values in each history at the studied entries (ns)."""
    kind: str
    group: str
    table: str
    points: list
    values: dict

    def difference(self, history, against="settled"):
        """Per point, history minus `against`."""
        return [self.values[history][number] - self.values[against][number] for number in range(len(self.points))]

    def largest(self, history, against="settled"):
        """The difference of the largest size, with its sign."""
        return max(self.difference(history, against), key=abs)

    def worse(self):
        """The history whose values are larger over the studied entries (settled on a tie)."""
        return "recent" if sum(self.difference("recent")) > 0 else "settled"

    def largest_relative(self, history, against="settled"):
        """The difference of the largest size in percent of `against`, with its sign."""
        return max((100 * (new - old) / abs(old) for new, old in zip(self.values[history], self.values[against])),
                   key=abs)

    def largest_percent(self, history, against="settled"):
        """The largest amount by which `history` is slower than `against`, in percent of `against`."""
        return max(100 * (new - old) / abs(old) for new, old in zip(self.values[history], self.values[against]))


def delay_study(context, arcs, grids, states, workers=None, stats=None):
    requests = [(arc, point) for arc in arcs for point in study_points(*grids[arc.name])]
    found = delay_points(context, requests, states, workers=workers, stats=stats)
    rows = []
    for arc in arcs:
        points = study_points(*grids[arc.name])
        for number, state in enumerate(arc.states):
            for edge in state.edges:
                for name in (f"cell_{edge}", f"{edge}_transition"):
                    values = {history.label: [found[(arc.name, point)][number][f"{history.label}:{name}"]
                                              for point in points] for history in (SETTLED, RECENT)}
                    label = name if len(arc.states) == 1 else f"{number + 1}/{name}"
                    rows.append(TableDifference("arc", arc.name, label, points, values))
    return rows


def constraint_study(context, constraints, grids, states, committed, workers=None, stats=None, fresh=False):
    """Each table's value at its studied points, searched in each history alone from the committed value (a proof
    of two trials where it still holds) and otherwise from 10 ps either side of it. With `fresh` (a cell with no
    committed file), a point without a committed value is searched from the wide bracket of a first build's first
    entry."""
    rows = []
    histories = {constraint.name: [SETTLED, RECENT] + ([SHORT] if flop_hold(context, constraint) else [])
                 for constraint in constraints}
    found = {}
    for history in (SETTLED, RECENT, SHORT):
        chosen = [constraint for constraint in constraints if history in histories[constraint.name]]
        if not chosen:
            continue
        points = {constraint.name: study_points(*grids[constraint.name]) for constraint in chosen}
        brackets, starts = {}, {}
        for constraint in chosen:
            for edge in constraint.edges:
                for point in points[constraint.name]:
                    key = (constraint.name, edge, point)
                    if key not in committed and fresh:
                        # alone in its table, the point has no neighbours to start from: the first entry's bracket
                        brackets[key] = search.WIDE_NS[constraint.kind]
                        continue
                    if key not in committed:
                        raise StudyError(f"{context.cell.name} {constraint.name} {edge} at {point}: no committed value "
                                         "to start the study from")
                    starts[key] = committed[key]
                    brackets[key] = (committed[key] - STUDY_HALF_NS, committed[key] + STUDY_HALF_NS)
        tables = search.build_tables(context, chosen, grids=grids, points=points, brackets=brackets,
                                     committed=starts, combined=True, history=history)
        # named by grid position as the build names them, so that the build takes these decks from the cache
        for table in tables:
            for entry in table.entries:
                entry.by_slews = False
        for (name, edge), by_point in search.run_tables(context, tables, states, workers=workers,
                                                        stats=stats).items():
            for point, result in by_point.items():
                found[(name, edge, history.label, point)] = result["value"]
    for constraint in constraints:
        points = study_points(*grids[constraint.name])
        for edge in constraint.edges:
            values = {history.label: [found[(constraint.name, edge, history.label, point)] for point in points]
                      for history in histories[constraint.name]}
            rows.append(TableDifference("constraint", constraint.name, edge, points, values))
    return rows


def history_study(cell_name, corner_name, index="liberty", starts="liberty", workers=None, stats=None):
    """Both histories (and for a flop's hold the short recent read) at the studied points of every table of a cell,
    and the floating nodes of its set-ups. `index` is the folder of the refined index files, or KIT_GRID for the
    kit's own index."""
    context = Context(cell_name, corner_name)
    cell = context.cell
    stats = stats if stats is not None else RunStats()
    # a cell with no release build yet takes the kit's own index, whose corners a refined index keeps
    location = None if index == KIT_GRID else index_path(index, corner_name, cell_name)
    found = None if location is None else read_index(location, cell_name, corner_name)

    def grid(kind, name, index_1, index_2):
        group = {"index_1": index_1, "index_2": index_2} if found is None else \
            group_index(found, kind, name, index_1, index_2, location)
        return group["index_1"], group["index_2"]

    def kept(kind, items):
        return [item for item in items if found is None or found[kind][item.name]["status"] != "left out"]

    grids = {arc.name: grid("arc", arc.name, *context.grid(arc)[1:]) for arc in cell.arcs}
    grids.update({constraint.name: grid("constraint", constraint.name, *constraint_index(context, constraint)[1:])
                  for constraint in cell.constraints})
    arcs, constraints = kept("arc", cell.arcs), kept("constraint", cell.constraints)
    setups = [getattr(state, edge)[:-1] for arc in arcs for state in arc.states for edge in state.edges]
    trials = [trial for constraint in constraints for trial in search.trials_of(context, constraint)]
    setups += search.setups_needed(context, trials)
    states = run_states(context, setups, workers=workers, stats=stats)
    committed = committed_starts(context, starts, {name: (None, *grid) for name, grid in grids.items()})
    rows = delay_study(context, arcs, grids, states, workers=workers, stats=stats)
    rows += constraint_study(context, constraints, grids, states, committed, workers=workers, stats=stats,
                             fresh=index == KIT_GRID)
    nodes = floating_nodes(context, setups, states, workers=workers, stats=stats)
    return {"cell": cell_name, "corner": corner_name, "unit_ns": context.time_unit / 1e-9,
            "tables": [{"kind": row.kind, "group": row.group, "table": row.table, "points": row.points,
                        "values": row.values} for row in rows],
            "floating": [{"setup": setup, "node": node, "transient": transient, "settled": settled}
                         for setup, node, transient, settled in nodes],
            "decks": stats.decks, "simulated": stats.simulated, "core_seconds": round(stats.core_seconds, 1)}


def load_study(path):
    path = Path(path)
    if not path.exists():
        raise StudyError(f"history study {path} does not exist")
    try:
        data = json.loads(path.read_text())
        rows = [TableDifference(item["kind"], item["group"], item["table"],
                                [tuple(point) for point in item["points"]], item["values"]) for item in data["tables"]]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise StudyError(f"history study {path} does not read: {error}") from None
    return data, rows


def history_report(studies, command, commit):
    """Markdown: per table the largest difference of each history from the settled one, the worse history, and the
    floating nodes found."""
    lines = ["# History study", "",
             f"Made by `{command}` from `python -m emberlib history-study` runs on commit {commit}. Each table is "
             "taken at its four grid corners and its centre entry (a pulse width at both ends and the centre) in the "
             "settled history (DC point at the pre-edge inputs) and the recent one (every node as the set-up "
             "transient left it 2 ns after its last edge, as .ic); a flop's hold also 0.2 ns after it. Differences "
             "are recent minus settled, the one of largest size over the studied entries, in ps and for delay and "
             "slew also in percent of the settled value.", "",
             "| cell | corner | group | table | recent - settled (ps) | (%) | recent 0.2 ns - recent (ps) | worse |",
             "|---|---|---|---|---|---|---|---|"]
    for data, rows in studies:
        unit_ps = data["unit_ns"] * 1e3
        for row in rows:
            largest = row.largest("recent") * unit_ps
            percent = f"{row.largest_relative('recent'):+.2f}" if row.kind == "arc" else ""
            short = f"{row.largest('recent0.2ns', 'recent') * unit_ps:+.1f}" if "recent0.2ns" in row.values else ""
            lines.append(f"| {data['cell']} | {data['corner']} | {row.kind} {row.group} | {row.table} | "
                         f"{largest:+.2f} | {percent} | {short} | {row.worse()} |")
    lines += ["", "## Floating nodes", "",
              f"Nodes whose voltage 2 ns after the set-up's last edge and at the settled DC point differ by more than "
              f"{FLOATING_SHARE * 100:g}% of the supply.", "",
              "| cell | corner | set-up | node | transient (V) | DC point (V) |", "|---|---|---|---|---|---|"]
    for data, _ in studies:
        for item in data["floating"]:
            lines.append(f"| {data['cell']} | {data['corner']} | {item['setup']} | {item['node']} | "
                         f"{item['transient']:.3f} | {item['settled']:.3f} |")
    lines += ["", "## Runs", "", "| cell | corner | decks | simulated | core-seconds | wall (s) |",
              "|---|---|---|---|---|---|"]
    for data, _ in studies:
        lines.append(f"| {data['cell']} | {data['corner']} | {data['decks']} | {data['simulated']} | "
                     f"{data['core_seconds']} | {data.get('wall_seconds', '')} |")
    return "\n".join(lines) + "\n"

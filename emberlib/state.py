"""The state before the edge: set-up transients, nodesets, cell copies and the start check."""

from . import decks as deckgen
from . import measure
from .cells import levels_after, outputs_after, sequence_text
from .kit import internal_nodes
from .runner import Deck, Start, run

SETTLE_NS = 1.0
EDGE_NS = 0.1
START_MARGIN = 0.1
TAIL_NS = 0.1
MAX_STEP = "1.9p"
DELAY_TEMPLATE = "TIMING_DELAY_7x7ds1"


def output_loads(context, measured=None, load=None):
    """Load of every output (pF): the measured one takes `load`, the others the smallest index."""
    smallest = context.header.templates[DELAY_TEMPLATE].indices[1][0] * context.cap_unit / 1e-12
    return [(pin.lower(), f"{load if pin == measured else smallest:.6g}") for pin in context.cell.outputs]


def start_checks(context, number, setup, at_ns, vectors=False):
    """Level measures of every output of copy `number` at `at_ns`, and the level each must show.

    A deck that logs vectors reads the output's logged voltage instead, and needs no measure.
    """
    expected = outputs_after(context.logic, setup, f"{context.cell.name} copy {number}")
    vdd = context.corner.vdd
    lines, starts = [], []
    for pin, level in expected.items():
        node = f"{pin.lower()}_{number}"
        what = f"copy {number} output {pin} (after {sequence_text(setup)})"
        if vectors:
            starts.append(Start(f"v({node})", level * vdd, START_MARGIN * vdd, what, at=at_ns * 1e-9))
            continue
        name = f"p{number}_{pin.lower()}"
        lines.append(measure.level_statement(name, node, at_ns * 1e-9))
        starts.append(Start(name, level * vdd, START_MARGIN * vdd, what))
    return lines, starts


def copy_block(context, number, setup, events, loads, states):
    before = levels_after(setup, context.cell.inputs)
    points = deckgen.event_points(before, events, context.corner.vdd)
    return {"number": number, "stimulus": deckgen.sources(points), "loads": loads,
            "nodeset": nodeset(context, states[sequence_text(setup)], number)}


def state_deck(context, setup, step=MAX_STEP):
    """A transient that drives one copy through a set-up sequence, and reads every node at the end."""
    cell, corner = context.cell, context.corner
    fast = context.fast_ramps()
    points, _, stop = deckgen.stimulus([setup], cell.inputs, corner.vdd, fast, fast, SETTLE_NS, 0.0)
    stop += SETTLE_NS
    lines = [measure.level_statement(node_measure(node), node, stop * 1e-9) for node in state_nodes(context)]
    copies = [{"number": 1, "stimulus": deckgen.sources(points), "loads": [], "nodeset": []}]
    text = deckgen.render("state.sp", corner, context.kit, f"state {cell.name} after {sequence_text(setup)} "
                          f"at {corner.name}", copies=copies, ports=deckgen.ports(cell, shared_inputs=False),
                          cell=cell.name, step=step, stop=f"{stop + TAIL_NS:.6g}n", measures=lines)
    return Deck(f"{corner.name}/{cell.name}/state-{sequence_text(setup)}", text)


def state_nodes(context, number=1):
    outputs = [f"{pin.lower()}_{number}" for pin in context.cell.outputs]
    return outputs + [f"x{number}.{node}" for node in internal_nodes(context.kit, context.cell.name)]


def node_measure(node):
    return "n_" + node.replace(".", "_")


def nodeset(context, state, number):
    """Node voltages of a state deck's copy, renamed for copy `number` of another deck."""
    return [(target, f"{state[node_measure(source)]:.6g}")
            for source, target in zip(state_nodes(context), state_nodes(context, number))]


def run_states(context, setups, **options):
    """Node voltages after every distinct set-up sequence, keyed by its text; `options` go to the runner."""
    distinct = {}
    for setup in setups:
        distinct.setdefault(sequence_text(setup), setup)
    results = run([state_deck(context, setup) for setup in distinct.values()], kit=context.kit, **options)
    return dict(zip(distinct, results))

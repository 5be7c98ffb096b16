"""The state before the edge: set-up transients, the two histories, cell copies and the start check."""

from dataclasses import dataclass

from . import EmberError
from . import decks as deckgen
from . import measure
from .cells import last_edge_pins, levels_after, outputs_after, sequence_text
from .kit import internal_nodes
from .runner import Deck, Start, run

SETTLE_NS = 1.0
EDGE_NS = 0.1
START_MARGIN = 0.1
TAIL_NS = 0.1
DELAY_TEMPLATE = "TIMING_DELAY_7x7ds1"
# times after the set-up's last edge at which the state deck reads every node
RECENT_NS = 2.0
SHORT_NS = 0.2
READS_NS = (RECENT_NS, SHORT_NS)


class StateError(EmberError):
    pass


@dataclass(frozen=True)
class TimeStep:
    """How a transient is stepped: ngspice's print step, its largest internal step (TMAX) and, where `tight`, error
    control tightened to reltol 1e-6 and trtol 1, under which ngspice takes long steps where nothing moves."""
    name: str
    cap: str
    tight: bool = True
    print_step: str = "1.9p"

    @property
    def options(self):
        return ".options reltol=1e-6 trtol=1" if self.tight else ""


# the first design's fixed step, the candidate, the smaller caps the study tried where the candidate missed, and the
# reference the study compares them with
FIXED = TimeStep("fixed", "1.9p", tight=False)
CAPPED = TimeStep("capped", "10p")
CAPPED2 = TimeStep("capped2", "2p")
CAPPED1 = TimeStep("capped1", "1p")
# some caps stop a deck with "timestep too small" at a PWL corner after a quiet stretch, and which decks they stop
# changes erratically with the cap: of 81 reference decks of sg13g2_dfrbp_2 that 1 ps stopped (0.5 ps on the retry
# too), 0.9 ps stopped 17, 0.8 ps 24, and 0.95 ps and 1.9 ps none
CAPPED19 = TimeStep("capped1.9", "1.9p")
CAPPED095 = TimeStep("capped0.95", "0.95p")
REFERENCE = TimeStep("reference", "0.1p", print_step="0.1p")
SETTINGS = {step.name: step for step in (FIXED, CAPPED, CAPPED2, CAPPED19, CAPPED1, CAPPED095, REFERENCE)}

# the setting of each template, as the time-step study adopted it (doc/method.rst, "Time step"): at the 10 ps cap a
# 1 fF slew came 0.13 ps off, a state node read 0.2 ns after an edge 0.19% of the supply, and a constraint trial at
# the largest slews moved its boundary by 0.14 ps, so those templates take the smaller caps that passed
STEPS = {"delay": CAPPED19, "constraint": CAPPED095, "capacitance": CAPPED, "charge": CAPPED, "state": CAPPED19}


@dataclass(frozen=True)
class History:
    """How a measuring copy starts. Settled: the DC point at the pre-edge inputs, the stored state picked by
    nodesets. Recent: every node as the set-up transient left it `read_ns` after its last edge, given as .ic, so
    that a floating node keeps the charge the last edge coupled onto it."""
    name: str
    read_ns: float = None

    def __post_init__(self):
        if self.name not in ("settled", "recent"):
            raise StateError(f"history {self.name!r} is neither settled nor recent")
        if (self.name == "recent") != (self.read_ns is not None):
            raise StateError(f"a recent history needs its read time, and only a recent one has one ({self})")
        if self.read_ns is not None and self.read_ns not in READS_NS:
            raise StateError(f"the state decks read at {', '.join(f'{read:g}' for read in READS_NS)} ns after "
                             f"the last edge, not at {self.read_ns:g} ns")

    @property
    def label(self):
        if self.name == "settled":
            return "settled"
        return "recent" if self.read_ns == RECENT_NS else f"recent{self.read_ns:g}ns"

    @property
    def tag(self):
        """One letter for measure names: s, r, or t for the short recent read."""
        if self.name == "settled":
            return "s"
        return "r" if self.read_ns == RECENT_NS else "t"


SETTLED = History("settled")
RECENT = History("recent", RECENT_NS)
SHORT = History("recent", SHORT_NS)
BOTH = (SETTLED, RECENT)


def history_named(name, read_ns=RECENT_NS):
    return SETTLED if name == "settled" else History("recent", read_ns)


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


def copy_block(context, number, setup, events, loads, states, history=SETTLED):
    """One cell copy of a measuring deck: its sources from the pre-edge levels of `setup`, its loads, and its start
    in `history`."""
    before = levels_after(setup, context.cell.inputs)
    points = deckgen.event_points(before, events, context.corner.vdd)
    key = sequence_text(setup)
    if key not in states:
        raise StateError(f"{context.cell.name}: no state deck result for the set-up {key}")
    block = {"number": number, "stimulus": deckgen.sources(points), "loads": loads, "nodeset": [], "ic": []}
    if history.name == "settled":
        block["nodeset"] = nodeset(context, states[key], number)
    else:
        if not last_edge_pins(setup):
            raise StateError(f"{context.cell.name}: the set-up {key} ends with no edge, so its recent history is "
                             "the settled one")
        block["ic"] = nodeset(context, states[key], number, history.read_ns)
    return block


def state_deck(context, setup, step=None):
    """A transient that drives one copy through a set-up sequence, and reads every node 2 ns and 0.2 ns after the
    set-up's last step began (the end of the deck is the later read)."""
    cell, corner = context.cell, context.corner
    fast = context.fast_ramps()
    points, _, stop = deckgen.stimulus([setup], cell.inputs, corner.vdd, fast, fast, SETTLE_NS, 0.0)
    last = stop - SETTLE_NS
    stop = last + RECENT_NS
    lines = [measure.level_statement(node_measure(node, read), node, (last + read) * 1e-9)
             for read in READS_NS for node in state_nodes(context)]
    copies = [{"number": 1, "stimulus": deckgen.sources(points), "loads": [], "nodeset": [], "ic": []}]
    text = deckgen.render("state.sp", corner, context.kit, f"state {cell.name} after {sequence_text(setup)} "
                          f"at {corner.name}", copies=copies, ports=deckgen.ports(cell, shared_inputs=False),
                          cell=cell.name, step=step or STEPS["state"], stop=f"{stop + TAIL_NS:.6g}n", measures=lines)
    return Deck(f"{corner.name}/{cell.name}/state-{sequence_text(setup)}", text)


def state_nodes(context, number=1):
    outputs = [f"{pin.lower()}_{number}" for pin in context.cell.outputs]
    return outputs + [f"x{number}.{node}" for node in internal_nodes(context.kit, context.cell.name)]


def node_measure(node, read_ns=RECENT_NS):
    """The measure of a node's voltage in a state deck: n_ at the end, 2 ns after the last edge, and n02_ at 0.2 ns."""
    prefix = "n_" if read_ns == RECENT_NS else f"n{read_ns:g}".replace(".", "") + "_"
    return prefix + node.replace(".", "_")


def nodeset(context, state, number, read_ns=RECENT_NS):
    """Node voltages of a state deck's copy at one of its reads, renamed for copy `number` of another deck."""
    values = []
    for source, target in zip(state_nodes(context), state_nodes(context, number)):
        name = node_measure(source, read_ns)
        if name not in state:
            raise StateError(f"{context.cell.name}: the state deck result has no {name}")
        values.append((target, f"{state[name]:.6g}"))
    return values


def run_states(context, setups, **options):
    """Node voltages after every distinct set-up sequence, keyed by its text; `options` go to the runner."""
    distinct = {}
    for setup in setups:
        distinct.setdefault(sequence_text(setup), setup)
    results = run([state_deck(context, setup) for setup in distinct.values()], kit=context.kit, **options)
    return dict(zip(distinct, results))

import textwrap
from dataclasses import dataclass

import pytest

from emberlib.cells import sequence_text
from emberlib.characterise import Context
from emberlib.owncheck import written_capacitance
from emberlib.runner import Deck
from conftest import ROOT, committed_constraint_ns, deck_head, run_decks

CORNER = "slow_1p08V_125C"
STEP = "0.5p"
CLOCK_AT_NS = 1.0
WINDOW_NS = 2.0
PUSH_OUT = 1.10
BOUND_NS = 0.005
SMALLEST = 0.0186

# a recent start: the set-up runs a step a nanosecond at the smallest slew, and the first measured ramp starts its
# read time plus the measuring deck's own lead after the set-up's last step began
SETUP_STEP_NS = 1.0
LEAD_NS = 0.1

# set-ups of cells.toml for the trials below, and the read times of their recent histories
SETUP_RISE = ["RESET_B=1 D=0", "CLK=1", "CLK=0", "D=1", "D=0"]
CAPTURE_RISE = ["RESET_B=1 D=1", "CLK=1", "CLK=0", "D=0"]
SETUP_READS_NS = [2.0]
HOLD_READS_NS = [0.2, 2.0]


def header_numbers(context, slew):
    """Full-swing ramp (ns) of a Liberty slew, and the input and output threshold voltages, from the header."""
    header, vdd = context.header, context.corner.vdd
    lower = header.threshold("slew_lower_threshold_pct_rise") / 100
    upper = header.threshold("slew_upper_threshold_pct_rise") / 100
    ramp = slew * header.time_unit_s / 1e-9 * header.derate / (upper - lower)
    return ramp, header.threshold("input_threshold_pct_rise") / 100 * vdd, \
        header.threshold("output_threshold_pct_rise") / 100 * vdd


@dataclass
class Start:
    """How a deck's flop starts: from the DC point with its slave and master nodes set by `storage` (fractions of
    the supply), or through the set-up `steps` run as a transient in the deck, with no nodesets."""
    label: str
    storage: dict = None
    steps: list = None
    read_ns: float = None


def settled(storage):
    return Start("settled", storage=storage)


def recent(steps, read_ns):
    return Start("recent" if read_ns == 2.0 else f"recent{read_ns:g}ns", steps=list(steps), read_ns=read_ns)


def step_points(context, steps):
    """PWL points (ns, fraction) of RESET_B, D and CLK through a set-up, the levels it leaves and the time its
    last step begins. Every input starts low and the first step holds from time zero."""
    fast, _, _ = header_numbers(context, SMALLEST)
    levels = {"RESET_B": 0, "D": 0, "CLK": 0}
    points = {}
    for number, step in enumerate(steps):
        for pin, value in (word.split("=") for word in step.split()):
            value = int(value)
            if number == 0:
                points[pin] = [(0.0, value)]
            elif value != levels[pin]:
                at = number * SETUP_STEP_NS
                points.setdefault(pin, [(0.0, levels[pin])])
                points[pin] += [(at, levels[pin]), (at + fast, value)]
            levels[pin] = value
    for pin, level in levels.items():
        points.setdefault(pin, [(0.0, level)])
    return points, levels, (len(steps) - 1) * SETUP_STEP_NS


def source(pin, points, vdd):
    if len(points) == 1:
        return f"v{pin.lower()} {pin.lower()} 0 {points[0][1] * vdd:.6g}"
    return f"v{pin.lower()} {pin.lower()} 0 pwl(" + " ".join(f"{time:.6g}n {level * vdd:.6g}"
                                                             for time, level in points) + ")"


def flop_deck(context, name, start, data, q_edge, slew=SMALLEST):
    """sg13g2_dfrbp_2 from `start` with RESET_B high, the clock rising and D from `data` = (before, after, its
    crossing in ns after the clock's, or None). From the DC point the clock's 50% point is at CLOCK_AT_NS. Q makes
    `q_edge` and Q_N the opposite edge; both are measured, as the method judges a flop on both outputs, and Q is
    read where the first measured ramp starts."""
    vdd = context.corner.vdd
    ramp, trigger, target = header_numbers(context, slew)
    qn_edge = {"rise": "fall", "fall": "rise"}[q_edge]
    before, after, offset = data
    data_first = max(0.0, -offset) if offset is not None else 0.0
    if start.steps is None:
        points = {"RESET_B": [(0.0, 1)], "D": [(0.0, before)], "CLK": [(0.0, 0)]}
        clock_at = CLOCK_AT_NS
    else:
        points, levels, last = step_points(context, start.steps)
        assert levels == {"RESET_B": 1, "D": before, "CLK": 0}, f"{name}: {start.steps} leaves {levels}"
        clock_at = last + start.read_ns + LEAD_NS + ramp / 2 + data_first
    clock_start = clock_at - ramp / 2
    first = clock_start - data_first
    points["CLK"] += [(clock_start, 0), (clock_start + ramp, 1)]
    if offset is not None:
        data_start = clock_at + offset - ramp / 2
        points["D"] += [(data_start, before), (data_start + ramp, after)]
    stop = clock_at + max(0.0, offset or 0.0) + ramp / 2 + WINDOW_NS
    nodesets = [f".nodeset v(x1.{node})={value * vdd}" for node, value in (start.storage or {}).items()]
    after_clock = f"td={clock_start:.6g}n"
    clock = f"trig v(clk) val={trigger} rise=1 {after_clock}"
    text = deck_head(context, f"sg13g2_dfrbp_2 {name}, a second simulation") + "\n".join(
        [source(pin, points[pin], vdd) for pin in ("RESET_B", "D", "CLK")] + [
            "x1 q qn clk d reset_b vdd 0 sg13g2_dfrbp_2", "cq q 0 0.001p", "cqn qn 0 0.001p"] + nodesets
    ) + textwrap.dedent(f"""
        .tran {STEP} {stop:.6g}n 0 {STEP}
        .control
        set num_threads=1
        .endc
        .meas tran start find v(q) at={first:.6g}n
        .meas tran delay {clock} targ v(q) val={target} {q_edge}=1 {after_clock}
        .meas tran delay_n {clock} targ v(qn) val={target} {qn_edge}=1 {after_clock}
        .meas tran level find v(q) at={stop - 0.01:.6g}n
        .meas tran level_n find v(qn) at={stop - 0.01:.6g}n
        .end
        """)
    return Deck(f"second-{name}", text, may_fail=("delay", "delay_n"))


def captures(context, results, reference, q_high_after):
    """The flop took its data: Q and Q_N each at its new rail, no later than 1.1 times its own delay in the
    reference deck."""
    vdd = context.corner.vdd
    for suffix, high in (("", q_high_after), ("_n", not q_high_after)):
        delay = results["delay" + suffix]
        if abs(results["level" + suffix] - (vdd if high else 0.0)) >= 0.1 * vdd:
            return False
        if delay is None or delay > PUSH_OUT * reference["delay" + suffix]:
            return False
    return True


@pytest.fixture(scope="module")
def dfrbp(kit):
    return Context("sg13g2_dfrbp_2", CORNER, kit=kit, root=ROOT)


# storage nodes: master net6 and net4, slave net5 and net2 (Q follows net5)
def stored(q, d):
    return {"net6": 1 - d, "net4": d, "net5": q, "net2": 1 - q}


def assert_table_histories(context, name, rule, steps, reads):
    """The trial of the rise table starts from `steps`, and the table's recent histories read at `reads`."""
    constraint = next(item for item in context.cell.constraints if item.name == name)
    assert sequence_text(constraint.setups[("rise", rule)]) == ", ".join(steps), (name, rule)
    assert list(constraint.recent_reads("rise")) == reads, name


def judge(context, name, starts, reference_data, trial_data, q_edge, value, folder):
    """Per history, whether the flop takes its data at value + 5 ps and at value - 5 ps, each against the
    reference of its own history. `starts` holds the start of every history's trials and of its reference."""
    vdd = context.corner.vdd
    decks = []
    for trial, reference in starts:
        decks.append(flop_deck(context, f"{name}-{trial.label}-reference", reference, reference_data, q_edge))
        for offset in (value + BOUND_NS, value - BOUND_NS):
            decks.append(flop_deck(context, f"{name}-{trial.label}-{offset * 1e3:.2f}ps", trial, trial_data(offset),
                                   q_edge))
    results = run_decks(decks, context.kit, folder)
    for deck, result in zip(decks, results):
        expected = 0.0 if q_edge == "rise" else vdd
        assert abs(result["start"] - expected) < 0.1 * vdd, f"{deck.name}: Q at {result['start']:.3f} V at the start"
    verdicts = {}
    for number, (trial, _) in enumerate(starts):
        reference, late, early = results[3 * number:3 * number + 3]
        assert reference["delay"] and reference["delay_n"], f"{decks[3 * number].name}: the reference does not switch"
        verdicts[trial.label] = [captures(context, result, reference, q_edge == "rise") for result in (late, early)]
        print(f"{name} {value * 1e3:.1f} ps, {trial.label}: reference {delays(reference)}; "
              + "; ".join(f"{sign}5 ps {delays(result)}, {'captures' if took else 'fails'}"
                          for sign, result, took in (("+", late, verdicts[trial.label][0]),
                                                     ("-", early, verdicts[trial.label][1]))))
    return verdicts


def delays(result):
    return ", ".join(f"{output} {result[name] * 1e12 if result[name] else float('nan'):.1f} ps"
                     for output, name in (("Q", "delay"), ("Q_N", "delay_n")))


def agrees(verdicts):
    """The written value holds: every history captures at value + 5 ps, and at least one fails at value - 5 ps."""
    return all(late for late, _ in verdicts.values()) and not all(early for _, early in verdicts.values())


def setup_agrees(context, value, folder):
    """D rises `value` ns before the clock from a stored low Q, settled and in the recent history."""
    starts = [(settled(stored(0, 0)), settled(stored(0, 1)))]
    starts += [(recent(SETUP_RISE, read), recent(SETUP_RISE + ["D=1"], read)) for read in SETUP_READS_NS]
    return agrees(judge(context, "setup", starts, (1, 1, None), lambda offset: (0, 1, -offset), "rise", value,
                        folder))


def hold_agrees(context, value, folder):
    """From a stored high Q with D low, D rises `value` ns after the clock, and Q must still take the old low level
    in time, settled and in both recent histories."""
    starts = [(settled(stored(1, 0)), settled(stored(1, 0)))]
    starts += [(recent(CAPTURE_RISE, read), recent(CAPTURE_RISE, read)) for read in HOLD_READS_NS]
    return agrees(judge(context, "hold", starts, (0, 0, None), lambda offset: (0, 1, offset), "fall", value,
                        folder))


@pytest.mark.slow
def test_written_setup_against_a_second_simulation(dfrbp, tmp_path):
    assert_table_histories(dfrbp, "D-setup_rising", "switch", SETUP_RISE, SETUP_READS_NS)
    rise, fall = (committed_constraint_ns(dfrbp, "D-setup_rising", edge, (0, 0)) for edge in ("rise", "fall"))
    assert abs(rise - fall) > 2 * BOUND_NS, "the entry must tell the two edges apart"
    assert setup_agrees(dfrbp, rise, tmp_path / "rise")
    # the fall table's value in the rise trial, and half the written value, must both be caught
    assert not setup_agrees(dfrbp, fall, tmp_path / "swapped")
    assert not setup_agrees(dfrbp, rise / 2, tmp_path / "half")


@pytest.mark.slow
def test_written_hold_against_a_second_simulation(dfrbp, tmp_path):
    assert_table_histories(dfrbp, "D-hold_rising", "capture", CAPTURE_RISE, HOLD_READS_NS)
    rise, fall = (committed_constraint_ns(dfrbp, "D-hold_rising", edge, (0, 0)) for edge in ("rise", "fall"))
    assert abs(rise - fall) > 2 * BOUND_NS, "the entry must tell the two edges apart"
    assert hold_agrees(dfrbp, rise, tmp_path / "rise")
    assert not hold_agrees(dfrbp, fall, tmp_path / "swapped")
    assert not hold_agrees(dfrbp, rise * 2, tmp_path / "double")


@pytest.mark.slow
def test_written_capacitance_against_a_second_simulation(kit, tmp_path):
    # D of sg13g2_dlhq_1 rising in each of its three states, the largest charge over swing
    context = Context("sg13g2_dlhq_1", "slow_1p08V_150C", kit=kit, root=ROOT)
    corner, vdd = context.corner, context.corner.vdd
    ramp, _, _ = header_numbers(context, 0.0186)
    states = {"closed, Q low": (0, {"qint": 0, "qint_b": 1}), "closed, Q high": (0, {"qint": 1, "qint_b": 0}),
              "open": (1, {})}
    decks = []
    for name, (gate, storage) in states.items():
        nodesets = "\n".join(f".nodeset v(x1.{node})={value * vdd}" for node, value in storage.items())
        head = deck_head(context, f"sg13g2_dlhq_1 D rise {name}, a second simulation")
        text = head + textwrap.dedent(f"""\
            vgate gate 0 {gate * vdd}
            vd d 0 pwl(0 0 0.2n 0 {0.2 + ramp:.6g}n {vdd})
            x1 q d gate vdd 0 sg13g2_dlhq_1
            cq q 0 0.001p
            """) + nodesets + textwrap.dedent(f"""
            .tran {STEP} {1.2 + ramp:.6g}n 0 {STEP}
            .control
            set num_threads=1
            .endc
            .meas tran charge integ i(vd) from=0.2n to={1.2 + ramp:.6g}n
            .end
            """)
        decks.append(Deck(f"second-charge-{name.replace(' ', '-').replace(',', '')}", text))
    second_ff = max(-result["charge"] / vdd / 1e-15 for result in run_decks(decks, kit, tmp_path))
    path = ROOT / "liberty" / corner.name / "sg13g2_dlhq_1.lib"
    written_ff = written_capacitance(path, "sg13g2_dlhq_1", context.cap_unit / 1e-15)["D"]["rise_capacitance"]
    bound = max(0.03 * second_ff, 0.1)
    assert abs(written_ff - second_ff) <= bound, (written_ff, second_ff)
    assert abs(written_ff / 2 - second_ff) > bound and abs(written_ff * 2 - second_ff) > bound


@pytest.mark.slow
def test_unmeasured_output_at_the_smallest_load_is_the_slower_condition(dfrbp, tmp_path):
    # RESET_B to Q with D high and CLK low (640.8 ps slew, 129.6 fF on Q), Q_N at 1 fF against 129.6 fF
    vdd = dfrbp.corner.vdd
    ramp, trigger, target = header_numbers(dfrbp, 0.6408)
    decks = []
    for load in ("0.001", "0.1296"):
        nodesets = "\n".join(f".nodeset v(x1.{node})={value * vdd}" for node, value in stored(1, 1).items())
        text = deck_head(dfrbp, f"sg13g2_dfrbp_2 reset with Q_N at {load} pF, a second simulation") + textwrap.dedent(f"""\
            vreset reset_b 0 pwl(0 {vdd} 0.1n {vdd} {0.1 + ramp:.6g}n 0)
            vd d 0 {vdd}
            vclk clk 0 0
            x1 q qn clk d reset_b vdd 0 sg13g2_dfrbp_2
            cq q 0 0.1296p
            cqn qn 0 {load}p
            """) + nodesets + textwrap.dedent(f"""
            .tran {STEP} {0.1 + ramp + 4:.6g}n 0 {STEP}
            .control
            set num_threads=1
            .endc
            .meas tran delay trig v(reset_b) val={trigger} fall=1 targ v(q) val={target} fall=1
            .end
            """)
        decks.append(Deck(f"second-reset-qn-{load}", text))
    light, heavy = (result["delay"] for result in run_decks(decks, dfrbp.kit, tmp_path))
    print(f"RESET_B to Q: {light * 1e12:.1f} ps with Q_N at 1 fF, {heavy * 1e12:.1f} ps at 129.6 fF")
    assert light > heavy * 1.02


def clock_gate_pulse_deck(context, name, width, slew=0.0186):
    """sg13g2_lgcp_1 with GATE high, latched while CLK is low from the DC point: CLK rises with its 50% point
    at CLOCK_AT_NS and, for a `width` in ns, falls that long after, clipped where the two ramps meet."""
    vdd = context.corner.vdd
    ramp, trigger, target = header_numbers(context, slew)
    rise_start = CLOCK_AT_NS - ramp / 2
    if width is None:
        clock = f"pwl(0 0 {rise_start:.6g}n 0 {rise_start + ramp:.6g}n {vdd})"
    else:
        fall_start = CLOCK_AT_NS + width - ramp / 2
        # the two ramps meet halfway between the end of the rise and the start of the fall when they overlap
        peak = min(rise_start + ramp, (rise_start + ramp + fall_start) / 2)
        top = vdd * (peak - rise_start) / ramp
        points = [(0, 0), (rise_start, 0), (peak, top)] + ([(fall_start, top)] if fall_start > peak else []) + \
            [(max(peak, fall_start) + top / vdd * ramp, 0)]
        clock = "pwl(" + " ".join(f"{time:.6g}n {level:.6g}" for time, level in points) + ")"
    stop = CLOCK_AT_NS + (width or 0) + ramp + WINDOW_NS
    text = deck_head(context, f"sg13g2_lgcp_1 {name}, a second simulation") + textwrap.dedent(f"""\
        vgate gate 0 {vdd}
        vclk clk 0 {clock}
        x1 gclk clk gate vdd 0 sg13g2_lgcp_1
        cg gclk 0 0.001p
        .tran {STEP} {stop:.6g}n 0 {STEP}
        .control
        set num_threads=1
        .endc
        .meas tran delay trig v(clk) val={trigger} rise=1 targ v(gclk) val={target} rise=1
        .meas tran peak max v(gclk)
        .meas tran level find v(gclk) at={stop - 0.01:.6g}n
        .end
        """)
    return Deck(f"second-{name}", text, may_fail=("delay",))


def pulse_agrees(context, value, folder):
    """GCLK follows a CLK high pulse of value + 5 ps (within 10% of the supply, back low at the end, its rise
    no later than 1.1 times that under a long pulse) and does not follow one of value - 5 ps."""
    decks = [clock_gate_pulse_deck(context, "pulse-reference", None)]
    for width in (value + BOUND_NS, value - BOUND_NS):
        decks.append(clock_gate_pulse_deck(context, f"pulse-{width * 1e3:.2f}ps", width))
    reference, wide, narrow = run_decks(decks, context.kit, folder)
    vdd = context.corner.vdd
    print(f"CLK high pulse {value * 1e3:.1f} ps: reference {reference['delay'] * 1e12:.1f} ps; "
          + "; ".join(f"{name} delay {result['delay'] * 1e12 if result['delay'] else float('nan'):.1f} ps, "
                      f"peak {result['peak']:.3f} V" for name, result in (("+5 ps", wide), ("-5 ps", narrow))))

    def follows(result):
        return (result["delay"] is not None and result["delay"] <= PUSH_OUT * reference["delay"]
                and result["peak"] >= 0.9 * vdd and result["level"] <= 0.1 * vdd)
    return follows(wide) and not follows(narrow)


@pytest.mark.slow
def test_clock_gate_high_pulse_against_a_second_simulation(kit, tmp_path):
    # signoff finds no input sequence for this table (GCLK follows the pulse), so only our decks judge it
    context = Context("sg13g2_lgcp_1", CORNER, kit=kit, root=ROOT)
    rise, fall = (committed_constraint_ns(context, "CLK-min_pulse_width", edge, (0, 0)) for edge in ("rise", "fall"))
    assert abs(rise - fall) > 2 * BOUND_NS, "the entry must tell the two edges apart"
    assert pulse_agrees(context, rise, tmp_path / "rise")
    assert not pulse_agrees(context, fall, tmp_path / "swapped")
    assert not pulse_agrees(context, rise / 2, tmp_path / "half")

import pytest

from emberlib import characterise
from emberlib.runner import RunStats
from conftest import run_decks

REFERENCE_STEP = "0.1p"


@pytest.mark.slow
def test_design_step_against_reference(kit, context_150, tmp_path):
    context = context_150
    arc = next(arc for arc in context.cell.arcs if arc.name == "GATE-Q")
    _, slews, loads = context.grid(arc)
    loads = [loads[0], loads[-1]]

    # One capacitance state per pin is kept, because the 0.1 ps decks take most of the suite's time.
    groups = [{"pin": group["pin"], "states": group["states"][:1]} for group in context.cell.capacitance]

    # reference decks first, so the longest one starts first
    decks = []
    for step in (REFERENCE_STEP, characterise.MAX_STEP):
        decks.append(characterise.delay_deck(context, arc, 0, 0, slews[:1], loads, step=step))
        decks += [characterise.capacitance_deck(context, group, step=step) for group in groups]
    half = len(decks) // 2
    assert len({deck.text for deck in decks}) == len(decks)
    assert all(f".tran {REFERENCE_STEP} " in deck.text for deck in decks[:half])

    stats = RunStats()
    results = run_decks(decks, kit, tmp_path, stats=stats)
    assert stats.retried == 0, "a retry halves the step, so the design step was not what ran"
    reference, design = results[:half], results[half:]

    # delay and slew within 0.1 ps
    tolerance = 0.1e-12 / context.time_unit
    ours = characterise.delay_rows(context, decks[half], design[0], loads)
    fine = characterise.delay_rows(context, decks[0], reference[0], loads)
    for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        for load, value, reference_value in zip(loads, ours[name], fine[name]):
            assert abs(value - reference_value) <= tolerance, f"{name} at {load}: {value} against {reference_value}"

    # capacitance within 0.5%
    for number, group in enumerate(groups, 1):
        ours = characterise.capacitance_values(context, group, design[number])
        fine = characterise.capacitance_values(context, group, reference[number])
        for state, values in ours["states"].items():
            for edge in ("rise", "fall"):
                assert values[edge] == pytest.approx(fine["states"][state][edge], rel=0.005), (group["pin"], state)

import textwrap

import pytest

from emberlib.characterise import Context, leakage_deck, leakage_values, run_states
from emberlib.runner import Deck, run
from conftest import deck_head

CORNER = "slow_1p08V_125C"


def plain_operating_point(context, gate, data, nodeset, tmp_path):
    """Supply power of one copy at its operating point, from a deck that does not go through the templates."""
    vdd = context.corner.vdd
    lines = "\n".join(f".nodeset v(x1.{node})={value * vdd}" for node, value in nodeset.items())
    text = deck_head(context, "leakage of sg13g2_dlhq_1, a second simulation") + textwrap.dedent(f"""\
        vd d 0 {data * vdd}
        vgate gate 0 {gate * vdd}
        x1 q d gate vdd 0 sg13g2_dlhq_1
        """) + lines + textwrap.dedent("""
        .tran 1p 2p
        .control
        set num_threads=1
        .endc
        .meas tran supply find i(vdd) at=1p
        .end
        """)
    result = run([Deck("leakage-second", text)], workers=1, cache=tmp_path / "cache", runs=tmp_path / "runs",
                 kit=context.kit, progress=False)[0]
    return -result["supply"] * vdd / context.header.leakage_unit_w


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("leakage")
    context = Context("sg13g2_dlhq_1", CORNER)
    states = run_states(context, [state["setup"] for state in context.cell.leakage], workers=2,
                        cache=folder / "cache", runs=folder / "runs", progress=False)
    result = run([leakage_deck(context, states)], workers=1, cache=folder / "cache", runs=folder / "runs",
                 kit=context.kit, progress=False)[0]
    return context, {state["when"]: state["value"] for state in leakage_values(context, result)}


@pytest.mark.slow
def test_transparent_state_against_a_plain_operating_point(written, tmp_path):
    context, values = written
    second = plain_operating_point(context, gate=1, data=1, nodeset={}, tmp_path=tmp_path)
    assert values["D&GATE&Q"] == pytest.approx(second, rel=0.005)


@pytest.mark.slow
def test_stored_state_against_hand_picked_nodesets(written, tmp_path):
    # D high with the latch closed on a low Q: only the storage loop is given, as fractions of the supply
    context, values = written
    second = plain_operating_point(context, gate=0, data=1, nodeset={"qint": 0, "qint_b": 1}, tmp_path=tmp_path)
    assert values["D&!GATE&!Q"] == pytest.approx(second, rel=0.005)
    assert values["D&!GATE&!Q"] != pytest.approx(values["D&GATE&Q"], rel=0.05)

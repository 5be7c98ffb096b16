import errno
import os
import re

import pytest

from emberlib import characterise, runner
from emberlib.runner import Deck, RunError, RunStats, cache_key, parse_output
from conftest import AnyStates, copy_kit, run_decks, spice_deck, with_corner

RC = ["vin in 0 pwl(0 0 1n 0 1.001n 1)", "r1 in out 1k", "c1 out 0 1p", ".tran 2p 6n 0 2p"]
DELAY = ".meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1"
IMPOSSIBLE = ".meas tran never trig v(in) val=0.5 rise=1 targ v(out) val=2 rise=1"


def short_gate_deck(context):
    arc = next(arc for arc in context.cell.arcs if arc.name == "GATE-Q")
    _, slews, loads = context.grid(arc)
    # rendered, never run: every node of every state at 0 V
    states = AnyStates()
    return characterise.delay_deck(context, arc, 0, slews[0], [loads[0], loads[-1]], states)


@pytest.fixture(scope="module")
def gate_deck(context_150):
    return short_gate_deck(context_150)


# cache key

def test_key_stays_when_nothing_changes(kit, gate_deck):
    assert cache_key(gate_deck.text, kit) == cache_key(gate_deck.text, kit)


def test_key_follows_temperature_and_section(kit, context_150, gate_deck):
    key = cache_key(gate_deck.text, kit)
    for changes in ({"temp": 27.0}, {"mos": "mos_ff"}):
        other = short_gate_deck(with_corner(context_150, **changes))
        assert other.text != gate_deck.text
        assert cache_key(other.text, kit) != key, changes
    dropped = gate_deck.text.replace(".temp 150\n", "")
    assert dropped != gate_deck.text
    assert cache_key(dropped, kit) != key


def test_key_follows_model_bytes(kit, gate_deck, tmp_path):
    copied = copy_kit(kit, tmp_path, ["libs.tech/ngspice", "libs.ref/sg13g2_stdcell/spice"])
    before = cache_key(gate_deck.text, copied)
    model = copied.models / "sg13g2_moslv_parm.lib"
    data = bytearray(model.read_bytes())

    # the first model's reference temperature, 27.0 to 28.0
    position = data.index(b"27.0", data.index(b".model"))
    data[position + 1] = ord("8")
    model.write_bytes(bytes(data))
    assert cache_key(gate_deck.text, copied) != before


def test_key_follows_spiceinit(kit, gate_deck, tmp_path):
    copied = copy_kit(kit, tmp_path, ["libs.tech/ngspice", "libs.ref/sg13g2_stdcell/spice"])
    before = cache_key(gate_deck.text, copied)
    copied.spiceinit.write_text(copied.spiceinit.read_text() + "option warn=1\n")
    assert cache_key(gate_deck.text, copied) != before


# deck checks

def test_deck_needs_one_thread():
    text = "* t\nr1 a 0 1k\n.control\n{}\n.endc\n.end\n"
    with pytest.raises(RunError, match="num_threads"):
        Deck("no-threads", text.format(""))
    with pytest.raises(RunError, match="num_threads"):
        Deck("two-threads", text.format("set num_threads=2"))
    Deck("one-thread", text.format("set num_threads=1"))


def test_deck_rejects_run_in_control():
    text = "* t\nr1 a 0 1k\n.control\nset num_threads=1\nrun\n.endc\n.end\n"
    with pytest.raises(RunError, match="run-in-control.*simulates twice"):
        Deck("run-in-control", text)


# failures, real ngspice

@pytest.mark.slow
def test_failed_measure_not_allowed(kit, tmp_path):
    deck = spice_deck("rc-impossible-level", RC, [DELAY, IMPOSSIBLE])
    with pytest.raises(RunError, match=r"rc-impossible-level: measure never failed") as caught:
        run_decks([deck], kit, tmp_path)
    log = re.search(r"\(log (\S+)\)", str(caught.value)).group(1)
    assert os.path.exists(log)


@pytest.mark.slow
def test_failed_measure_allowed(kit, tmp_path):
    deck = spice_deck("rc-may-fail", RC, [DELAY, IMPOSSIBLE], may_fail=["never"])
    [result] = run_decks([deck], kit, tmp_path)
    assert result["never"] is None
    assert result["delay"] == pytest.approx(0.693e-9, rel=0.01)


@pytest.mark.slow
def test_non_zero_exit(kit, tmp_path):
    body = ["vin in 0 1", "x1 in out nosuchcell", "r1 out 0 1k", ".tran 1p 1n"]
    deck = spice_deck("unknown-subckt", body, [".meas tran level find v(out) at=0.5n"])
    with pytest.raises(RunError, match=r"unknown-subckt: ngspice exited with [1-9]"):
        run_decks([deck], kit, tmp_path)


# failures, synthetic logs

HEAD = """Circuit: * emberlib test
delay               =  6.931459e-10 targ=  1.693646e-09 trig=  1.000500e-09
"""
SLEW = "slew                =  1.386279e-09 targ=  2.609925e-09 trig=  1.223646e-09\n"
LOG = HEAD + SLEW
MEASURES = [DELAY, ".meas tran slew trig v(out) val=0.2 rise=1 targ v(out) val=0.8 rise=1"]


def synthetic(log, may_fail=()):
    return parse_output(spice_deck("synthetic", RC, MEASURES, may_fail), log)


def test_log_reads():
    result, error = synthetic(LOG)
    assert error is None
    assert result == {"delay": 6.931459e-10, "slew": 1.386279e-09}


@pytest.mark.parametrize("log, reason", [
    (LOG + "Error: no such vector out\n", "ngspice error: Error: no such vector"),
    (LOG + SLEW, "measure slew is printed twice"),
    (HEAD + SLEW.replace("1.386279e-09", "nan"), "measure slew is not finite"),
    (HEAD + SLEW.replace("1.386279e-09", "-inf"), "measure slew is not finite"),
    (HEAD + SLEW.replace("1.386279e-09", "1.3x-09"), "measure slew does not parse"),
    (HEAD, "measure slew is missing"),
    (HEAD + "Error: measure  slew  trig(TARG) : out of interval\n", "measure slew failed and its template does not"),
])
def test_log_failures(log, reason):
    result, error = synthetic(log)
    assert result is None
    assert error.startswith(reason), error


def test_log_allowed_failure():
    log = HEAD + " .meas tran slew trig v(out) val=0.2 rise=1 targ v(out) val=0.8 rise=1 failed!\n"
    result, error = synthetic(log, may_fail=["slew"])
    assert error is None
    assert result == {"delay": 6.931459e-10, "slew": None}


# one thread per run (R3) and the cache

@pytest.mark.slow
def test_one_thread_and_one_print(kit, context_150, tmp_path):
    # a recent copy starts from every node of its state deck, so the deck that runs needs real states
    arc = next(arc for arc in context_150.cell.arcs if arc.name == "GATE-Q")
    _, slews, loads = context_150.grid(arc)
    setups = [getattr(arc.states[0], edge)[:-1] for edge in arc.states[0].edges]
    states = characterise.run_states(context_150, setups, workers=2, cache=tmp_path / "cache",
                                     runs=tmp_path / "state-runs", progress=False)
    deck = characterise.delay_deck(context_150, arc, 0, slews[0], [loads[0], loads[-1]], states)
    outcome = runner.simulate(deck, kit, tmp_path / "runs")
    assert outcome.error is None, outcome.error
    assert outcome.cpu / outcome.wall < 1.1
    log = (tmp_path / "runs" / f"worker-{os.getpid()}" / "deck.log").read_text()
    for name in deck.measures:
        printed = re.findall(rf"^{name}\s+=", log, re.MULTILINE | re.IGNORECASE)
        assert len(printed) == 1, f"{name} printed {len(printed)} times"


@pytest.mark.slow
def test_second_run_from_cache(kit, tmp_path):
    decks = [spice_deck(f"rc-{resistance}", [line.replace("1k", resistance) for line in RC], [DELAY])
             for resistance in ("1k", "2k")]
    first, second = RunStats(), RunStats()
    results = run_decks(decks, kit, tmp_path, stats=first)
    assert (first.decks, first.simulated, first.cached) == (2, 2, 0)
    again = run_decks(decks, kit, tmp_path, stats=second, runs="runs-again")
    assert (second.decks, second.simulated, second.cached) == (2, 0, 2)
    assert again == results
    assert not (tmp_path / "runs-again").exists()


# a cache write on a full disk

def full_disk(monkeypatch):
    """Every cache entry's Path.write_text writes half its text and then fails as a full disk does; the run folder's
    deck is written as usual."""
    original = runner.Path.write_text

    def write_half(path, text, *arguments, **options):
        if not path.name.endswith(".tmp"):
            return original(path, text, *arguments, **options)
        original(path, text[:len(text) // 2], *arguments, **options)
        raise OSError(errno.ENOSPC, "No space left on device", str(path))

    monkeypatch.setattr(runner.Path, "write_text", write_half)


def test_failed_cache_write_leaves_no_file(monkeypatch, tmp_path):
    full_disk(monkeypatch)
    with pytest.raises(OSError, match="No space left on device"):
        runner._store(tmp_path / "cache", "ab" + "0" * 62, {"delay": 1e-12})
    assert [path for path in (tmp_path / "cache").rglob("*") if path.is_file()] == []


@pytest.mark.slow
def test_full_disk_fails_the_run_with_the_deck_named(kit, monkeypatch, tmp_path):
    deck = spice_deck("rc-full-disk", RC, [DELAY])
    full_disk(monkeypatch)
    with pytest.raises(RunError, match=r"rc-full-disk: its result could not be stored in the cache .*No space left"):
        run_decks([deck], kit, tmp_path)
    assert [path for path in (tmp_path / "cache").rglob("*") if path.is_file()] == []

import os

import pytest

from emberlib.kit import find_kit
from emberlib.runner import Deck, RunError, _halve_step, simulate, single_threaded


def test_cpu_over_wall_just_inside_and_just_past():
    assert single_threaded(10.99, 10.0)
    assert not single_threaded(11.01, 10.0)


def test_cpu_over_wall_needs_a_positive_wall_time():
    with pytest.raises(RunError):
        single_threaded(1.0, 0.0)


def test_retry_halves_only_the_maximum_step():
    text = "* deck\n.tran 1.9p 23.4n 0 1.9p\n.end\n"
    assert ".tran 1.9p 23.4n 0 0.95p\n" in _halve_step(text)
    assert _halve_step("* deck without a transient\n.end\n") is None



def test_run_that_never_converges_fails_after_one_retry(tmp_path, monkeypatch):
    # a stand-in for ngspice that always reports a time step too small and records each .tran it was given
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\n"
                    "grep '^.tran' deck.sp >> ../tran-lines.txt\n"
                    "echo 'doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 2.5e-24'\n"
                    "exit 0\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:{os.environ['PATH']}")
    deck = Deck("never-converges", "\n".join([
        "* stand-in deck", ".tran 1.9p 1n 0 1.9p", ".control", "set num_threads=1", ".endc",
        ".meas tran late find v(a) at=0.9n", ".end"]))
    outcome = simulate(deck, find_kit(), tmp_path / "runs")
    assert "never-converges: did not converge, also with the step halved" in outcome.error
    assert (tmp_path / "runs" / "tran-lines.txt").read_text().split("\n")[:2] == [".tran 1.9p 1n 0 1.9p",
                                                                                ".tran 1.9p 1n 0 0.95p"]

import pytest

from emberlib.runner import RunError, _halve_step, single_threaded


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

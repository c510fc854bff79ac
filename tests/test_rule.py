import pytest

from gamut import rule
from gamut.rule import Setting


def test_holds_needs_eight_in_a_row():
    assert rule.holds([1] * 8)
    assert rule.holds([0, 0] + [1] * 8)
    assert not rule.holds([1] * 7 + [0])
    assert not rule.holds([1, 1, 1, 1, 0, 1, 1, 1, 1, 1, 1, 1])


@pytest.mark.parametrize("decisions", [[1] * 7, [1] * 7 + [2], [1] * 7 + [0.5], [True] * 7 + [None]])
def test_holds_refuses_short_or_garbled_runs(decisions):
    with pytest.raises(ValueError):
        rule.holds(decisions)


def outcome(held):
    def decide(setting):
        return [1] * 8 if setting in held else [1] * 7 + [0]
    return decide


def test_normal_steps_down_to_half_megahertz():
    picked, tried = rule.search(outcome({Setting(0, 0), Setting(0, 1), Setting(0, 2)}))
    assert picked == Setting(0, 2)
    assert tried == [Setting(0, 0), Setting(0, 1), Setting(0, 2)]


def test_falls_back_to_last_frequency_that_held():
    picked, _ = rule.search(outcome({Setting(0, 0), Setting(0, 1)}))
    assert picked == Setting(0, 1)
    picked, _ = rule.search(outcome({Setting(0, 0), Setting(0, 2)}))
    assert picked == Setting(0, 0)


def test_high_when_normal_fails():
    picked, tried = rule.search(outcome({Setting(1, 0), Setting(1, 1), Setting(1, 2)}))
    assert picked == Setting(1, 2)
    assert tried[0] == Setting(0, 0)
    assert tried[1] == Setting(1, 0)


def test_high_keeps_two_megahertz_when_nothing_holds():
    picked, tried = rule.search(outcome(set()))
    assert picked == Setting(1, 0)
    assert tried == [Setting(0, 0), Setting(1, 0)]


def test_frequency_names():
    assert [Setting(0, step).frequency_mhz for step in range(3)] == [2.0, 1.0, 0.5]
    assert Setting(1, 2).name == "High 0.5 MHz"


def monotonic_outcome(slowest_held):
    """Each mode holds from 2 MHz down to its step in slowest_held (absent: nothing holds); runs are counted."""
    runs = []

    def run(setting):
        runs.append(setting)
        return setting.mode in slowest_held and setting.step <= slowest_held[setting.mode]
    return run, runs


@pytest.mark.parametrize("slowest_held", [{0: 2, 1: 2}, {0: 1, 1: 2}, {0: 0}, {1: 2}, {1: 1}, {1: 0}, {}])
@pytest.mark.parametrize("first", [Setting(0, 2), Setting(1, 2), Setting(0, 0), Setting(1, 1)])
def test_probed_walk_picks_as_the_full_walk(slowest_held, first):
    run, _ = monotonic_outcome(slowest_held)
    walked, _ = rule.walk(run)
    probed, runs = rule.probed_walk(run, first)
    assert probed == walked
    assert runs[0] == first
    assert len(runs) == len(set(runs))


def test_probe_that_holds_settles_a_normal_pick_in_one_run():
    run, runs = monotonic_outcome({0: 2, 1: 2})
    picked, ran = rule.probed_walk(run, Setting(0, 2))
    assert picked == Setting(0, 2)
    assert ran == runs == [Setting(0, 2)]


def test_high_pick_needs_normal_to_fail_at_two_megahertz():
    run, runs = monotonic_outcome({1: 2})
    picked, ran = rule.probed_walk(run, Setting(1, 2))
    assert picked == Setting(1, 2)
    assert ran == [Setting(1, 2), Setting(0, 0)]


def test_answers_imply_the_neighbouring_steps():
    run, runs = monotonic_outcome({0: 1})
    held = rule.Monotonic(run)
    assert held(Setting(0, 1)) is True
    assert held(Setting(0, 0)) is True
    assert held(Setting(0, 2)) is False
    assert runs == [Setting(0, 1), Setting(0, 2)]
    run, runs = monotonic_outcome({0: 0})
    held = rule.Monotonic(run)
    assert held(Setting(0, 1)) is False
    assert held(Setting(0, 2)) is False
    assert runs == [Setting(0, 1)]

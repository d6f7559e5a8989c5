import math

import pytest

from fuage.char.search import SearchError, threshold

PS = 1e-12
BRACKET = 0.1 * PS

# push-out 0.5 at the capture edge of 3 ps, falling to the 10% limit at 3 + 2 ln 5 ps
EDGE = 3 * PS
LEAST = EDGE + 2 * PS * math.log(5)


def pushout(offset):
    if offset < EDGE:
        return None
    return 0.5 * math.exp(-(offset - EDGE) / (2 * PS))


class Counted:
    def __init__(self, function):
        self.function = function
        self.calls = 0

    def __call__(self, offset):
        self.calls += 1
        return self.function(offset)


@pytest.mark.parametrize("guess", [20 * PS, 1 * PS], ids=["above", "below"])
def test_least_passing_offset(guess):
    found, trials = threshold(pushout, guess, 2 * PS)
    assert LEAST <= found <= LEAST + BRACKET
    assert found in [trial.offset for trial in trials if trial.pushout is not None and trial.pushout <= 0.10]

    failing = [trial.offset for trial in trials if trial.pushout is None or trial.pushout > 0.10]
    assert max(failing) < LEAST
    assert found - max(failing) <= BRACKET


def test_floor():
    found, trials = threshold(lambda offset: 0.0, 10 * PS, 2 * PS, floor=1 * PS)
    assert found == 1 * PS
    assert trials[-1].offset == 1 * PS
    assert all(trial.offset >= 1 * PS for trial in trials)


def test_floor_that_fails():
    found, trials = threshold(pushout, 7 * PS, 6 * PS, floor=2 * PS)
    assert LEAST <= found <= LEAST + BRACKET
    assert [trial.offset for trial in trials[:2]] == [7 * PS, 2 * PS]
    assert trials[1].pushout is None


def test_never_passes():
    evaluate = Counted(lambda offset: None)
    with pytest.raises(SearchError, match="after 12 captures"):
        threshold(evaluate, 1 * PS, 2 * PS, most=12)
    assert evaluate.calls == 12


def test_capture_count_limit():
    _, trials = threshold(pushout, 20 * PS, 2 * PS)
    needed = len(trials)

    found, _ = threshold(pushout, 20 * PS, 2 * PS, most=needed)
    assert LEAST <= found <= LEAST + BRACKET

    evaluate = Counted(pushout)
    with pytest.raises(SearchError):
        threshold(evaluate, 20 * PS, 2 * PS, most=needed - 1)
    assert evaluate.calls == needed - 1


def step(offset):
    if offset < 2 * PS:
        return None
    return 0.1 if offset >= 5 * PS else 0.1000001


def test_pushout_limit():
    # a 0.05 ps step closes the bracket after two captures, so only the limit decides
    found, trials = threshold(step, 5 * PS, 0.05 * PS)
    assert found == 5 * PS
    assert [trial.pushout for trial in trials] == [0.1, 0.1000001]


@pytest.mark.parametrize("guess", [20 * PS, 1 * PS], ids=["above", "below"])
def test_pushout_plateau_at_limit(guess):
    # the whole passing side sits exactly on the limit
    found, _ = threshold(step, guess, 2 * PS)
    assert 5 * PS <= found <= 5 * PS + BRACKET


def test_bracket_shrinks_near_zero():
    # signoff disturbs 30% short of the value, so the bracket must stay below a quarter of it
    edge = 0.05e-12

    def pushout(offset):
        return None if offset < edge else 0.0

    value, _ = threshold(pushout, 5e-12, 2e-12)
    assert edge <= value <= edge + 0.25 * edge
    assert value - 0.3 * value < edge

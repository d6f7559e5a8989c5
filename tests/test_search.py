import math

import pytest

from fuage.char.search import SearchError, Trial, bend, crossing, exponential, hyperbola, threshold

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


# steps steered by push-out

POLE = 8.05 * PS
SCALE = 0.207 * PS
ROOT = POLE + SCALE / 0.10


def bent(offset):
    """Push-out that climbs as 1/(x - x0) towards the point where the capture fails."""
    return None if offset <= POLE else SCALE / (offset - POLE)


SLOPE = -SCALE / (ROOT - POLE) ** 2


def test_a_prediction_within_half_a_bracket_closes_in_two_captures():
    for error in (-0.04 * PS, 0.0, 0.04 * PS):
        found, trials = threshold(bent, ROOT + error + BRACKET / 2, 1 * PS, slope=SLOPE)
        assert ROOT <= found <= ROOT + BRACKET
        assert len(trials) == 2


# listed misses (signoff/pending design:search:bend): from 2 ps out a capture of this hyperbola
# reaches half the limit, the exponential steers, and the search takes 6 to 8 captures. 4 ps below
# the threshold it took 6 before the exponential too.
def slow(captures):
    return pytest.mark.xfail(strict=True, reason=f"{captures} captures")


@pytest.mark.parametrize("error", [-1.0, -0.3, 0.3, 1.0, 1.5,
                                   pytest.param(2.0, marks=slow(6)), pytest.param(2.5, marks=slow(7)),
                                   pytest.param(3.0, marks=slow(7)), pytest.param(-4.0, marks=slow(8))])
def test_a_prediction_off_by_some_picoseconds_costs_a_few_captures(error):
    found, trials = threshold(bent, ROOT + error * PS + BRACKET / 2, 1 * PS, slope=SLOPE)
    assert ROOT <= found <= ROOT + BRACKET
    assert len(trials) <= 5


def test_two_passing_captures_on_a_hyperbola_give_its_root():
    first, second = Trial(ROOT + 2 * PS, bent(ROOT + 2 * PS)), Trial(ROOT + 1 * PS, bent(ROOT + 1 * PS))
    assert hyperbola(first, second, 0.10) == pytest.approx(ROOT, rel=1e-9)
    assert hyperbola(second, first, 0.10) == pytest.approx(ROOT, rel=1e-9)
    # a push-out at or below zero has no pole to fit
    assert hyperbola(Trial(2 * PS, 0.0), Trial(1 * PS, 0.05), 0.10) is None


def growing(offset):
    """Push-out that grows by e^0.6 per ps as the data edge moves in, reaching the limit at EXP_ROOT."""
    return 0.3 * math.exp(-0.6 * (offset / PS - 10))


EXP_ROOT = (10 + math.log(3.0) / 0.6) * PS


def test_two_passing_captures_on_an_exponential_give_its_root():
    root = EXP_ROOT
    first, second = Trial(root + 2 * PS, growing(root + 2 * PS)), Trial(root + 1 * PS, growing(root + 1 * PS))
    assert exponential(first, second, 0.10) == pytest.approx(root, rel=1e-9)
    assert exponential(second, first, 0.10) == pytest.approx(root, rel=1e-9)
    # a push-out at or below zero, or one that falls as the edge moves in, has no such root
    assert exponential(Trial(2 * PS, 0.0), Trial(1 * PS, 0.05), 0.10) is None
    assert exponential(Trial(2 * PS, 0.06), Trial(1 * PS, 0.05), 0.10) is None
    assert exponential(Trial(2 * PS, 0.05), Trial(2 * PS, 0.06), 0.10) is None


# listed miss (signoff/pending design:search:bend): 3 ps out both first captures lie below half the
# limit, so the hyperbola steers twice and the search takes 6
EXPONENTIAL_3PS = pytest.mark.xfail(strict=True, reason="6 captures: the hyperbola steers below half the limit")


@pytest.mark.parametrize("error", [-1.0, -0.3, 0.3, 1.0, pytest.param(3.0, marks=EXPONENTIAL_3PS)])
def test_an_exponential_push_out_closes_in_a_few_captures(error):
    found, trials = threshold(growing, EXP_ROOT + error * PS + BRACKET / 2, 1 * PS, slope=-0.06 / PS)
    assert EXP_ROOT <= found <= EXP_ROOT + BRACKET
    assert len(trials) <= 5


def test_the_exponential_takes_over_at_half_the_limit():
    # the nearer capture decides, in either order
    near = (Trial(ROOT + 3.0 * PS, bent(ROOT + 3.0 * PS)), Trial(ROOT + 2.0 * PS, bent(ROOT + 2.0 * PS)))
    far = (Trial(ROOT + 3.0 * PS, bent(ROOT + 3.0 * PS)), Trial(ROOT + 2.2 * PS, bent(ROOT + 2.2 * PS)))
    assert near[1].pushout > 0.05 > far[1].pushout
    assert bend(*near, 0.10) == exponential(*near, 0.10)
    assert bend(*reversed(near), 0.10) == exponential(*reversed(near), 0.10)
    assert bend(*far, 0.10) == hyperbola(*far, 0.10)
    assert bend(*reversed(far), 0.10) == hyperbola(*reversed(far), 0.10)
    assert exponential(*near, 0.10) != hyperbola(*near, 0.10)
    # exactly half the limit counts as near
    edge = (Trial(ROOT + 3.0 * PS, bent(ROOT + 3.0 * PS)), Trial(ROOT + 2.0 * PS, 0.05))
    assert bend(*edge, 0.10) == exponential(*edge, 0.10) != hyperbola(*edge, 0.10)


def test_crossing_lies_inside_the_final_bracket():
    trials = [Trial(12.0 * PS, 0.05), Trial(11.6 * PS, 0.096), Trial(11.5 * PS, 0.104)]
    # straight line in push-out between the failing and the passing end
    assert crossing(trials, 11.6 * PS, 0.10) == pytest.approx(11.55 * PS, rel=1e-12)
    # a failed capture at the failing end leaves only the bracket, whose middle is taken
    cliff = [Trial(30.0 * PS, -0.01), Trial(29.9 * PS, -0.01), Trial(29.82 * PS, None)]
    assert crossing(cliff, 29.9 * PS, 0.10) == pytest.approx(29.86 * PS, rel=1e-12)
    # with no failing capture below it, the passing end stands
    assert crossing([Trial(1.0 * PS, 0.0)], 1.0 * PS, 0.10) == 1.0 * PS
    # the nearest failing capture counts, whatever the order the trials came in
    spread = [Trial(11.0 * PS, 0.2), Trial(11.6 * PS, 0.096), Trial(11.5 * PS, 0.104)]
    assert crossing(spread, 11.6 * PS, 0.10) == pytest.approx(11.55 * PS, rel=1e-12)
    assert crossing(list(reversed(spread)), 11.6 * PS, 0.10) == pytest.approx(11.55 * PS, rel=1e-12)


def test_a_bracket_of_one_tenth_closes_despite_rounding():
    # 20.315 - 20.215 ps is a hair over 0.1 ps in binary
    def edge(offset):
        return 0.098 if offset >= 20.3 * PS else 0.101
    found, trials = threshold(edge, 20.315 * PS, 1 * PS, slope=-0.02 / PS)
    assert found == pytest.approx(20.315 * PS)
    assert len(trials) == 2


def test_a_pulse_that_speeds_up_until_it_fails():
    # push-out stays below zero right up to the width at which the capture fails
    cliff = 88.069 * PS

    def pulse(width):
        return None if width < cliff else -0.09 - 0.1 * (width - cliff) / PS

    found, trials = threshold(pulse, 88.279 * PS, 1 * PS, floor=1 * PS, slope=-1.47 / PS)
    assert cliff <= found <= cliff + BRACKET
    assert len(trials) <= 6


def test_a_rising_secant_far_from_the_threshold_is_not_followed():
    # far out push-out turns upward, so a secant there points the wrong way
    def turning(offset):
        if offset >= 25 * PS:
            return -0.002 + 0.0001 * (offset / PS - 25)
        return bent(offset)

    found, trials = threshold(turning, 30.1 * PS, 1 * PS, slope=SLOPE)
    assert ROOT <= found <= ROOT + BRACKET
    assert all(0 < trial.offset < 40 * PS for trial in trials)


def test_a_first_capture_that_fails_outright_steps_outward():
    found, trials = threshold(bent, POLE - 3 * PS, 1 * PS, slope=SLOPE)
    assert ROOT <= found <= ROOT + BRACKET
    assert [trial.pushout for trial in trials[:2]] == [None, None]
    assert trials[1].offset - trials[0].offset == pytest.approx(1 * PS)
    assert trials[2].offset - trials[1].offset == pytest.approx(2 * PS)

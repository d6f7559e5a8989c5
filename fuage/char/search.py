"""Threshold search on push-out: setup, hold and pulse width."""

from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Callable

# Signoff disturbs a constraint 30% short of its value, so near zero the bracket
# shrinks to a quarter of the value (down to FINEST) to keep that point outside it.
NEAR_ZERO = 0.25
FINEST = 0.01e-12

# from half the limit up, push-out is taken as exponential in the offset; further out as a hyperbola
EXPONENTIAL = 0.5


class SearchError(Exception):
    pass


@dataclass
class Trial:
    offset: float
    pushout: float | None  # None when the capture failed


def passes(trial: Trial, limit: float) -> bool:
    return trial.pushout is not None and trial.pushout <= limit


def tolerance(offset: float, bracket: float) -> float:
    return min(bracket, max(NEAR_ZERO * abs(offset), FINEST))


def threshold(evaluate: Callable[[float], float | None], guess: float, step: float,
              bracket: float = 0.1e-12, limit: float = 0.10, most: int = 30,
              floor: float | None = None, slope: float | None = None) -> tuple[float, list[Trial]]:
    """Least offset whose capture passes, to within `bracket`; the passing end is returned.

    `evaluate` gives the push-out (delay over reference, less 1) or None for a failed capture, and
    must pass for large offsets. The first capture goes at `guess`. `slope` is the push-out per
    second at the threshold, as predicted from solved neighbours (negative), and steers the steps
    until two captures give a secant of their own. Each step aims at the estimated threshold,
    half a bracket to its passing side, or closes the bracket when the estimate lies within one
    bracket of an end. Until there is a bracket no step is longer than `step`, which doubles each
    time a step is cut short, because far from the threshold push-out flattens and can even turn.
    Inside a bracket an estimate outside it, or a failing end without push-out, means bisection.
    """
    trials: list[Trial] = []

    def run(offset: float) -> Trial:
        if len(trials) >= most:
            raise SearchError(f"no bracket of {bracket:.3g} after {most} captures: "
                              + ", ".join(f"{t.offset:.4g}:{t.pushout}" for t in trials))
        if floor is not None:
            offset = max(offset, floor)
        trial = Trial(offset, evaluate(offset))
        trials.append(trial)
        return trial

    run(guess)
    width = step
    weight_good = weight_bad = 1.0
    last_kept = None
    while True:
        good_side = [trial for trial in trials if passes(trial, limit)]
        good = min(good_side, key=lambda trial: trial.offset) if good_side else None
        bad_side = [trial for trial in trials if not passes(trial, limit)
                    and (good is None or trial.offset < good.offset)]
        bad = max(bad_side, key=lambda trial: trial.offset) if bad_side else None

        if good is not None and floor is not None and good.offset <= floor:
            return good.offset, trials
        close = tolerance(good.offset if good else guess, bracket)
        if good is not None and bad is not None and good.offset - bad.offset <= close * (1 + 1e-9):
            return good.offset, trials
        half = close / 2

        estimate, measured = root(trials, good, bad, limit, slope, weight_good, weight_bad)
        # a secant of two captures may reach four steps, a predicted slope one
        reach = 4 * width if measured else width
        if good is None:
            # nothing passes yet: aim past the estimate, at most one reach away
            aim = estimate + half if estimate is not None and estimate > bad.offset else None
            if aim is not None and aim - bad.offset <= reach:
                offset = aim
            else:
                offset = bad.offset + width
                width *= 2
        elif bad is None:
            # nothing fails yet: close on the estimate, or step towards it
            if floor is not None and good.offset - close < floor:
                offset = floor
            elif estimate is not None and good.offset - close <= estimate < good.offset:
                offset = good.offset - close
            elif estimate is not None and estimate < good.offset and good.offset - (estimate + half) <= reach:
                offset = estimate + half
            else:
                offset = good.offset - width
                width *= 2
        else:
            span = good.offset - bad.offset
            margin = min(half / 2, span / 4)
            if estimate is None or not bad.offset < estimate < good.offset:
                offset = bad.offset + span / 2
            elif estimate >= good.offset - close:
                offset = good.offset - close
            elif estimate <= bad.offset + close:
                offset = bad.offset + close
            else:
                offset = estimate + half
            if not bad.offset + margin <= offset <= good.offset - margin:
                offset = bad.offset + span / 2

        trial = run(offset)
        if good is not None and bad is not None:
            # the Illinois weight keeps a secant from creeping on one end
            if passes(trial, limit):
                weight_good = 1.0
                weight_bad = weight_bad / 2 if last_kept == "bad" else 1.0
                last_kept = "bad"
            else:
                weight_bad = 1.0
                weight_good = weight_good / 2 if last_kept == "good" else 1.0
                last_kept = "good"


def root(trials: list[Trial], good: Trial | None, bad: Trial | None, limit: float, slope: float | None,
         weight_good: float, weight_bad: float) -> tuple[float | None, bool]:
    """Where push-out is estimated to reach the limit, and whether two captures gave the slope."""
    if good is not None and bad is not None and good.pushout is not None and bad.pushout is not None:
        # the same bend holds across the bracket, until the Illinois weight says a side has stuck
        if weight_good == weight_bad == 1.0:
            bent = bend(good, bad, limit)
            if bent is not None and bad.offset < bent < good.offset:
                return bent, True
        high = (bad.pushout - limit) * weight_bad
        low = (good.pushout - limit) * weight_good
        if high > low:
            return bad.offset + (good.offset - bad.offset) * high / (high - low), True

    steered = [trial for trial in trials if trial.pushout is not None]
    if not steered:
        return None, False
    steered.sort(key=lambda trial: abs(trial.pushout - limit))
    anchor = steered[0]
    local = None
    if len(steered) > 1:
        other = steered[1]
        if other.offset != anchor.offset:
            local = (other.pushout - anchor.pushout) / (other.offset - anchor.offset)
    # push-out falls as the offset grows; a secant that rises is far from the threshold, where
    # push-out flattens and can turn, and the slope predicted from the neighbours takes over
    measured = local is not None and local < 0
    if measured and anchor.pushout < limit and other.pushout < limit:
        bent = bend(anchor, other, limit)
        if bent is not None:
            return bent, True
        # a pulse can come out faster than its reference right up to the width at which the
        # capture fails, and a secant there says nothing about where that is
        if slope is not None and min(anchor.pushout, other.pushout) <= 0:
            measured = False
    gradient = local if measured else slope
    if gradient is None or not gradient < 0:
        return None, False
    return anchor.offset + (limit - anchor.pushout) / gradient, measured


def bend(first: Trial, second: Trial, limit: float) -> float | None:
    """Root through two captures, of the shape that push-out takes at their distance from the threshold.

    Push-out climbs ever faster as the data edge nears the point where the capture fails, so a
    straight line through two passing captures lands far past the threshold. Close in it grows by
    a near constant factor per picosecond: on the hold_rising fall_constraint table of DFFHQNx1 at
    25 C it grew by e^0.55 to e^0.6 per ps between push-outs of 0.05 and 0.26. Further out it can
    flatten, and an exponential through two flat captures would step far past the threshold, so
    there a hyperbola is taken, which stops short of it.
    """
    if max(first.pushout, second.pushout) >= EXPONENTIAL * limit:
        return exponential(first, second, limit)
    return hyperbola(first, second, limit)


def hyperbola(first: Trial, second: Trial, limit: float) -> float | None:
    """Root of p = c / (x - x0) through two passing captures, or None where that shape does not fit."""
    if not (first.pushout > 0 and second.pushout > 0) or first.pushout == second.pushout:
        return None
    pole = (first.pushout * first.offset - second.pushout * second.offset) / (first.pushout - second.pushout)
    scale = first.pushout * (first.offset - pole)
    if not (pole < min(first.offset, second.offset) and scale > 0):
        return None
    return pole + scale / limit


def exponential(first: Trial, second: Trial, limit: float) -> float | None:
    """Root of p = a exp(-k x) through two captures, or None where that shape does not fit."""
    if not (first.pushout > 0 and second.pushout > 0) or first.offset == second.offset:
        return None
    rate = math.log(first.pushout / second.pushout) / (second.offset - first.offset)
    if not rate > 0:
        return None
    return first.offset + math.log(first.pushout / limit) / rate


def crossing(trials: list[Trial], found: float, limit: float) -> float:
    """Where push-out crosses the limit inside the final bracket, for predicting the neighbours.

    The table keeps the passing end, which lies up to a bracket above the threshold. A failed
    capture at the failing end leaves only the bracket, and its middle is taken.
    """
    failing = [trial for trial in trials if trial.offset < found and not passes(trial, limit)]
    passing = [trial for trial in trials if trial.offset == found and passes(trial, limit)]
    if not failing or not passing:
        return found
    bad = max(failing, key=lambda trial: trial.offset)
    good = passing[0]
    if bad.pushout is None:
        return (bad.offset + good.offset) / 2
    return bad.offset + (good.offset - bad.offset) * (bad.pushout - limit) / (bad.pushout - good.pushout)


def final_slope(trials: list[Trial], found: float, limit: float) -> float | None:
    """Push-out per second across the final bracket, for the neighbours of this point."""
    steered = sorted((trial for trial in trials if trial.pushout is not None),
                     key=lambda trial: abs(trial.offset - found))
    for other in steered[1:]:
        if other.offset != steered[0].offset:
            gradient = (other.pushout - steered[0].pushout) / (other.offset - steered[0].offset)
            return gradient if gradient < 0 else None
    return None

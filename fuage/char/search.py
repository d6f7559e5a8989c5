"""Threshold search on push-out: setup, hold and pulse width."""

from __future__ import annotations

from dataclasses import dataclass
from typing import Callable


# Signoff disturbs a constraint 30% short of its value, so near zero the bracket
# shrinks to a quarter of the value (down to FINEST) to keep that point outside it.
NEAR_ZERO = 0.25
FINEST = 0.01e-12


class SearchError(Exception):
    pass


@dataclass
class Trial:
    offset: float
    pushout: float | None  # None when the capture failed


def passes(trial: Trial, limit: float) -> bool:
    return trial.pushout is not None and trial.pushout <= limit


def threshold(evaluate: Callable[[float], float | None], guess: float, step: float,
              bracket: float = 0.1e-12, limit: float = 0.10, most: int = 30,
              floor: float | None = None) -> tuple[float, list[Trial]]:
    """Least offset whose capture passes, to within `bracket`.

    `evaluate` gives the push-out (delay over reference, less 1) or None for a
    failed capture, and must pass for large offsets. Inside the bracket we use
    the secant on push-out with the Illinois weight, and bisect while the failing
    end has no push-out to work with. The passing end is returned.
    """
    trials: list[Trial] = []

    def run(offset: float) -> Trial:
        if len(trials) >= most:
            raise SearchError(f"no bracket of {bracket:.3g} after {most} captures: "
                              + ", ".join(f"{t.offset:.4g}:{t.pushout}" for t in trials))
        trial = Trial(offset, evaluate(offset))
        trials.append(trial)
        return trial

    # bracket
    first = run(guess)
    width = step
    if passes(first, limit):
        good = first
        while True:
            offset = good.offset - width
            if floor is not None and offset <= floor:
                offset = floor
            trial = run(offset)
            if not passes(trial, limit):
                bad = trial
                break
            good = trial
            if floor is not None and offset == floor:
                return floor, trials
            width *= 2
    else:
        bad = first
        while True:
            trial = run(bad.offset + width)
            if passes(trial, limit):
                good = trial
                break
            bad = trial
            width *= 2

    # refine
    weight_good = weight_bad = 1.0
    last_kept = None
    while good.offset - bad.offset > min(bracket, max(NEAR_ZERO * abs(good.offset), FINEST)):
        span = good.offset - bad.offset
        if bad.pushout is None:
            offset = bad.offset + span / 2
        else:
            high = (bad.pushout - limit) * weight_bad
            low = (good.pushout - limit) * weight_good
            margin = min(bracket / 4, span / 4)
            offset = bad.offset + span * high / (high - low) if high != low else bad.offset + span / 2
            if not bad.offset + margin < offset < good.offset - margin:
                # a secant that lands on an end (a push-out sitting on the limit) creeps; bisect instead
                offset = bad.offset + span / 2
        trial = run(offset)
        if passes(trial, limit):
            good = trial
            weight_good = 1.0
            weight_bad = weight_bad / 2 if last_kept == "bad" else 1.0
            last_kept = "bad"
        else:
            bad = trial
            weight_bad = 1.0
            weight_good = weight_good / 2 if last_kept == "good" else 1.0
            last_kept = "good"
    return good.offset, trials

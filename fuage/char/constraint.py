"""Setup, hold and minimum pulse width by a push-out search at each grid point."""

from __future__ import annotations

import itertools
import math
from concurrent.futures import ThreadPoolExecutor

from fuage.char.bench import RAMP, Bench
from fuage.char.flop import Flop
from fuage.char.grid import Refined, refine
from fuage.char.search import threshold
from fuage.spice.run import Runner

PUSHOUT = 0.10
BRACKET = 0.1e-12
COLD_STEP = 10e-12
WARM_STEP = 1e-12
TRIGGER = 1e-12

SERIAL = itertools.count()

# A capture at the edge of failure can leave a latch ringing under the
# trapezoidal rule, and ngspice then crawls in femtosecond steps. Gear damps it,
# and moved CLK to QN delays by at most 0.08 ps in the step study, which is
# below the search bracket.
OPTIONS = "method=gear"


class Capture:
    """Runs single captures and turns them into push-out against a reference."""

    def __init__(self, bench: Bench, flop: Flop, runner: Runner, label: str):
        self.bench, self.flop, self.runner, self.label = bench, flop, runner, label

    def delay(self, point) -> float | None:
        deck = self.bench.deck("constraint", [point], f"{self.label}_{next(SERIAL):05d}",
                               expect={"final": 1, "delay": 1}, optional={"delay"}, captures=1,
                               options=OPTIONS)
        result = self.runner.run_one(deck)
        return result["delay"][0] if result.get("delay") else None

    def reference(self, point) -> float:
        delay = self.delay(point)
        if delay is None:
            raise RuntimeError(f"{self.label}: the reference capture failed, so no push-out can be taken")
        return delay


def guess(point, known: dict, name: str):
    """Warm start: the mean of two known neighbours that bracket the point, else the nearest."""
    if not known:
        return None
    x, y = point
    for axis in (0, 1):
        below = [other for other in known if other[1 - axis] == point[1 - axis] and other[axis] < point[axis]]
        above = [other for other in known if other[1 - axis] == point[1 - axis] and other[axis] > point[axis]]
        if below and above:
            left = max(below, key=lambda other: other[axis])
            right = min(above, key=lambda other: other[axis])
            return (known[left][name] + known[right][name]) / 2
    best = min(known, key=lambda other: (math.log(other[0] / x)) ** 2 + (math.log(other[1] / y)) ** 2)
    return known[best][name]


def constraint_table(bench: Bench, flop: Flop, runner: Runner, kind: str, edges: list[str],
                     slews: list[float], load: float, jobs: int, label: str) -> Refined:
    """Setup or hold tables of the given data edges over data slew (index_1) by clock slew (index_2).

    The rise and fall tables of one timing group share their index, so they are
    refined together: a point that either table needs goes into both.
    """
    captures = {edge: Capture(bench, flop, runner, f"{label}_{kind}_{edge}") for edge in edges}
    references: dict[tuple[str, float], float] = {}

    def reference(edge: str, clock_slew: float) -> float:
        key = (edge, clock_slew)
        if key not in references:
            far = 200e-12 + (slews[-1] + clock_slew) * RAMP
            point = flop.constraint_point(bench, kind, edge, slews[0], clock_slew, far, load)
            references[key] = captures[edge].reference(point)
        return references[key]

    def solve(edge: str, point, start):
        data_slew, clock_slew = point
        ref = reference(edge, clock_slew)

        def pushout(offset: float) -> float | None:
            built = flop.constraint_point(bench, kind, edge, data_slew, clock_slew, offset, load)
            delay = captures[edge].delay(built)
            return None if delay is None else delay / ref - 1

        step = COLD_STEP if start is None else WARM_STEP
        value, _ = threshold(pushout, 10e-12 if start is None else start, step, BRACKET, PUSHOUT)
        return value

    def measure(points, known):
        rows: dict[tuple[str, float], list] = {}
        for point in points:
            for edge in edges:
                rows.setdefault((edge, point[1]), []).append(point)

        def row(item):
            (edge, _), members = item
            name = f"{edge}_constraint"
            found = {point: values for point, values in known.items() if name in values}
            out = {}
            for point in sorted(members):
                out[point] = solve(edge, point, guess(point, found | {p: {name: v} for p, v in out.items()}, name))
            return name, out

        with ThreadPoolExecutor(max_workers=jobs) as pool:
            list(pool.map(lambda key: reference(*key), rows))
            results = list(pool.map(row, rows.items()))
        merged: dict = {}
        for name, values in results:
            for point, value in values.items():
                merged.setdefault(point, {})[name] = value
        return merged

    return refine(slews, slews, measure, lambda _, guess, value: abs(guess - value) > TRIGGER)


def pulse_width(bench: Bench, flop: Flop, runner: Runner, data_level: int, high: bool,
                slews: list[float], load: float, jobs: int, label: str) -> list[float]:
    """Least clock pulse (50% to 50%) that still captures within the push-out limit."""
    capture = Capture(bench, flop, runner, f"{label}_mpw_{data_level}_{'high' if high else 'low'}")

    def solve(slew: float) -> float:
        wide = 300e-12 + 2 * slew * RAMP
        ref = capture.reference(flop.pulse_point(bench, data_level, high, slew, wide, load))

        def pushout(width: float) -> float | None:
            delay = capture.delay(flop.pulse_point(bench, data_level, high, slew, width, load))
            return None if delay is None else delay / ref - 1

        value, _ = threshold(pushout, 30e-12 + slew, COLD_STEP, BRACKET, PUSHOUT, floor=1e-12)
        return value

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(solve, slews))

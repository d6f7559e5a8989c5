"""Setup, hold and minimum pulse width by a push-out search at each grid point."""

from __future__ import annotations

import itertools
import threading
from concurrent.futures import ThreadPoolExecutor

from fuage.char.bench import CURRENT_TOLERANCE, RAMP, Bench
from fuage.char.flop import Flop
from fuage.char.grid import Refined, midpoint_errors
from fuage.char.predict import COLD, Prediction, Solved, extrapolate, extrapolate_log, solve
from fuage.char.search import crossing, final_slope, threshold
from fuage.spice.run import Runner

PUSHOUT = 0.10
# a held latch output fails once it strays this share of VDD from its level
EXCURSION = 0.10
BRACKET = 0.1e-12
COLD_GUESS = 10e-12
COLD_STEP = 10e-12
WARM_STEP = 1e-12
TRIGGER = 1e-12

# an interval whose estimated midpoint miss is below this on every line is cleared without a search
CLEAR = TRIGGER / 2

SERIAL = itertools.count()

# A capture at the edge of failure can leave a latch ringing under the
# trapezoidal rule, and ngspice then crawls in femtosecond steps. Gear damps it,
# and moved CLK to QN delays by at most 0.08 ps in the step study, which is
# below the search bracket.
OPTIONS = f"method=gear {CURRENT_TOLERANCE}"


class Capture:
    """Runs single captures and turns them into push-out against a reference."""

    def __init__(self, bench: Bench, flop: Flop, runner: Runner, label: str, stage: str):
        self.bench, self.flop, self.runner, self.label, self.stage = bench, flop, runner, label, stage

    def delay(self, point, stage: str | None = None) -> float | None:
        deck = self.bench.deck("constraint", [point], f"{self.label}_{next(SERIAL):05d}",
                               expect={"final": 1, "delay": 1}, optional={"delay"}, captures=1,
                               options=OPTIONS, stage=stage or self.stage)
        result = self.runner.run_one(deck)
        return result["delay"][0] if result.get("delay") else None

    def excursion(self, point) -> float:
        """How far the held output strayed, as push-out: the limit where it reaches EXCURSION of VDD."""
        inside_window(point, self.label)
        deck = self.bench.deck("excursion", [point], f"{self.label}_{next(SERIAL):05d}",
                               expect={"final": 1, "peak": 1}, captures=1, options=OPTIONS, stage=self.stage)
        result = self.runner.run_one(deck)
        return excursion_pushout(result["peak"][0], int(point.values["held"]), self.bench.vdd)

    def reference(self, point) -> float:
        delay = self.delay(point, "references")
        if delay is None:
            raise RuntimeError(f"{self.label}: the reference capture failed, so no push-out can be taken")
        return delay


def inside_window(point, label: str):
    # ngspice gives a peak of 0 V for a window outside the transient rather than an error
    if not 0 < point.times["start"] < point.times["at_end"] < point.stop:
        raise ValueError(f"{label}: the excursion window {point.times['start']:.4g} to "
                         f"{point.times['at_end']:.4g} s lies outside the capture's {point.stop:.4g} s")


def excursion_pushout(peak: float, held: int, vdd: float) -> float:
    """Push-out equivalent of a held output's furthest excursion: PUSHOUT at EXCURSION of VDD."""
    if held not in (0, 1):
        raise ValueError(f"a held output level is 0 or 1, not {held!r}")
    strayed = peak if held == 0 else vdd - peak
    return PUSHOUT * max(strayed, 0.0) / (EXCURSION * vdd)


class References:
    """Delay with the data edge far away, per stimulus, captured level and the slew it depends on.

    A reference must share its capture's history up to the timed clock edge, because where that
    history differs the delay differs too: at tt_0p70v_125c_1e8s, D settled 60 ps before the edge
    (as in a hold capture) gave 54.007 ps and D settled 600 ps before it (as in a setup capture)
    53.862 ps, and on a flat push-out curve that moved a hold value by 0.58 ps. So setup and hold
    keep references of their own. A high clock pulse has the history of a hold capture and takes
    its reference; a low pulse takes a wide low pulse. A latch's setup reference is at the data slew,
    because the data edge is the timed one, and its pulse takes a wide high pulse.
    """

    def __init__(self, bench: Bench, flop: Flop, runner: Runner, slews: list[float], load: float, label: str):
        self.bench, self.flop, self.slews, self.load = bench, flop, slews, load
        self.capture = Capture(bench, flop, runner, f"{label}_reference", "references")
        self.found: dict[tuple[str, int, float], float] = {}
        self.locks: dict[tuple[str, int, float], threading.Lock] = {}
        self.lock = threading.Lock()

    def point(self, kind: str, level: int, slew: float):
        if kind in ("low_pulse", "high_pulse"):
            wide = 300e-12 + 2 * slew * RAMP
            point = self.flop.pulse_point(self.bench, level, kind == "high_pulse", slew, wide, self.load)
        else:
            point = self.flop.reference_point(self.bench, kind, level, slew, self.slews, self.load)
        # A reference writes its own state. Its long quiet wait before the clock edge cost twice the
        # Newton iterations at 25 C when it started from a stored state. A steady point has no
        # transient that reaches its state, so it keeps the stored one.
        point.stored = point.steady
        return point

    def get(self, kind: str, level: int, slew: float) -> float:
        key = (kind, level, slew)
        with self.lock:
            guard = self.locks.setdefault(key, threading.Lock())
        with guard:
            if key not in self.found:
                self.found[key] = self.capture.reference(self.point(kind, level, slew))
            return self.found[key]


def captured_level(kind: str, edge: str) -> int:
    new = 1 if edge == "rise" else 0
    return new if kind == "setup" else 1 - new


def start(prediction: Prediction) -> tuple[float, float, float | None]:
    """First capture, first step and slope of a search with this prediction."""
    if prediction.kind == COLD:
        return COLD_GUESS, COLD_STEP, None
    # half a bracket to the passing side: a prediction within 0.05 ps closes in two captures
    return prediction.offset + BRACKET / 2, WARM_STEP, prediction.slope


def constraint_table(bench: Bench, flop: Flop, runner: Runner, kind: str, edges: list[str],
                     slews: list[float], load: float, jobs: int, label: str,
                     references: References | None = None, stage: str | None = None) -> Refined:
    """Setup or hold tables of the given data edges over data slew (index_1) by clock slew (index_2).

    Each table is solved in waves, every point started from its solved neighbours. Refinement
    then estimates the miss of each cell from the second differences of the grid, searches an
    edge midpoint only where the estimate cannot clear the cell, and inserts the midpoints that
    miss by more than the trigger. The rise and fall tables of one timing group share their
    index, so a point that either needs goes into both.
    """
    references = references or References(bench, flop, runner, slews, load, label)
    stage = stage or f"{kind}_rising"
    captures = {edge: Capture(bench, flop, runner, f"{label}_{kind}_{edge}", stage) for edge in edges}
    def search(edge: str, point, prediction: Prediction) -> Solved:
        data_slew, clock_slew = point
        if flop.criterion(kind, edge) == "excursion":
            def pushout(offset: float) -> float | None:
                built = flop.constraint_point(bench, kind, edge, data_slew, clock_slew, offset, load)
                return captures[edge].excursion(built)
        else:
            reference = references.get(kind, captured_level(kind, edge), flop.reference_slew(data_slew, clock_slew))

            def pushout(offset: float) -> float | None:
                built = flop.constraint_point(bench, kind, edge, data_slew, clock_slew, offset, load)
                delay = captures[edge].delay(built)
                return None if delay is None else delay / reference - 1

        guess, step, slope = start(prediction)
        value, trials = threshold(pushout, guess, step, BRACKET, PUSHOUT, slope=slope)
        return Solved(value, final_slope(trials, value, PUSHOUT), prediction, len(trials),
                      crossing(trials, value, PUSHOUT))

    def solve_all(points, solved, axis1, axis2):
        with ThreadPoolExecutor(max_workers=len(edges)) as pool:
            found = list(pool.map(lambda edge: solve(points, solved[edge], axis1, axis2,
                                                     lambda point, prediction: search(edge, point, prediction),
                                                     jobs), edges))
        return dict(zip(edges, found))

    # grid
    axis1, axis2 = list(slews), list(slews)
    solved = solve_all([(x, y) for x in axis1 for y in axis2], {edge: {} for edge in edges}, axis1, axis2)

    # refinement
    inserts = {1: [], 2: []}
    misses = []
    # per inserted midpoint and table: measured over estimated miss where it was searched
    carried: dict[tuple[int, float], dict[str, float]] = {}
    for axis, along, across in ((1, axis1, axis2), (2, axis2, axis1)):
        for interval in range(len(along) - 1):
            middle = (along[interval] + along[interval + 1]) / 2
            scale = None
            for estimate, line in candidate_lines(solved, edges, axis, along, across, interval):
                # after one line, the others are judged by their estimates scaled as that line's came out
                if scale is not None and estimate * scale < 0.75 * TRIGGER:
                    break
                point = (middle, line) if axis == 1 else (line, middle)
                ends = [(along[interval], line), (along[interval + 1], line)]
                if axis == 2:
                    ends = [(line, value) for value, line in ends]
                worst = 0.0
                ratios = {}
                for edge in edges:
                    table = solved[edge]
                    mean = (table[ends[0]].value + table[ends[1]].value) / 2
                    guess = estimated_miss(table, axis, along, interval, line, crossings=True)
                    table[point] = search(edge, point, between(table, ends, centre_mean(table, ends) - guess))
                    miss = abs(table[point].value - mean)
                    worst = max(worst, miss)
                    ratios[edge] = (centre_mean(table, ends) - table[point].centre) / guess if guess else 1.0
                    if miss > TRIGGER:
                        misses.append((f"{edge}_constraint", point, mean, table[point].value))
                if worst > TRIGGER:
                    inserts[axis].append(middle)
                    carried[axis, middle] = ratios
                    break
                scale = worst / estimate if scale is None else max(scale, worst / estimate)

    new1 = sorted(set(axis1) | set(inserts[1]))
    new2 = sorted(set(axis2) | set(inserts[2]))
    # searched edge midpoints off the new grid are not kept
    for edge in edges:
        solved[edge] = {point: item for point, item in solved[edge].items() if point[0] in new1 and point[1] in new2}

    # an inserted line's misses change little from line to line, so each point starts from its own
    # estimate scaled as the searched one came out
    jobs_of_lines = []
    for (axis, middle), ratios in carried.items():
        along, across = (axis1, axis2) if axis == 1 else (axis2, axis1)
        interval = along.index(max(value for value in along if value < middle))
        for line in across:
            point = (middle, line) if axis == 1 else (line, middle)
            ends = [(along[interval], line), (along[interval + 1], line)]
            if axis == 2:
                ends = [(line, value) for value, line in ends]
            for edge in edges:
                if point not in solved[edge]:
                    table = solved[edge]
                    guess = estimated_miss(table, axis, along, interval, line, crossings=True) * ratios[edge]
                    jobs_of_lines.append((edge, point, between(table, ends, centre_mean(table, ends) - guess)))
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        for (edge, point, _), result in zip(jobs_of_lines, pool.map(lambda job: search(*job), jobs_of_lines)):
            solved[edge][point] = result
    solved = solve_all([(x, y) for x in new1 for y in new2], solved, new1, new2)

    values = {(x, y): {f"{edge}_constraint": solved[edge][(x, y)].value for edge in edges} for x in new1 for y in new2}
    return Refined(new1, new2, values, misses)


def centre_mean(table: dict, ends: list) -> float:
    return (table[ends[0]].centre + table[ends[1]].centre) / 2


def between(table: dict, ends: list, offset: float) -> Prediction:
    slopes = [table[end].slope for end in ends if table[end].slope is not None]
    return Prediction("between", offset, sum(slopes) / len(slopes) if slopes else None)


def line_values(table: dict, axis: int, along: list[float], line: float, crossings: bool = False) -> list[float]:
    points = [table[(value, line) if axis == 1 else (line, value)] for value in along]
    return [point.centre if crossings else point.value for point in points]


def estimated_miss(table: dict, axis: int, along: list[float], interval: int, line: float,
                   crossings: bool = False) -> float:
    """Signed estimate of linear interpolation's miss at the middle of one interval of one line.

    The table's values decide refinement; the crossings predict where a search should start.
    """
    return midpoint_errors(along, line_values(table, axis, along, line, crossings))[interval]


def candidate_lines(solved: dict, edges: list[str], axis: int, along: list[float], across: list[float],
                    interval: int) -> list[tuple[float, float]]:
    """Grid lines on which this interval's midpoint is worth a search, with their estimates, largest first.

    A line qualifies when the estimated miss of either table reaches half the trigger. The
    second-difference estimate ran 1.2 to 2.5 times the measured miss on the DFFHQNx1 tables at
    25 C, so a line below that is cleared with room to spare.
    """
    found = []
    for line in across:
        estimate = max(abs(estimated_miss(solved[edge], axis, along, interval, line)) for edge in edges)
        if estimate >= CLEAR:
            found.append((estimate, line))
    return sorted(found, key=lambda item: (-item[0], item[1]))


class PulseTables:
    """Minimum pulse width of one pulse polarity for both data levels, searched as one grid.

    The two levels' tables share the slew index and bend alike, so they are solved as the two
    columns of one grid: once a slew of one level is known, the parallelogram through it
    predicts the other level far better than extrapolation along slew does.
    """

    def __init__(self, bench: Bench, flop: Flop, runner: Runner, high: bool, slews: list[float], load: float,
                 jobs: int, label: str, references: References | None = None):
        self.bench, self.flop, self.runner, self.high = bench, flop, runner, high
        self.slews, self.load, self.jobs = list(slews), load, jobs
        self.references = references or References(bench, flop, runner, slews, load, label)
        self.captures = {level: Capture(bench, flop, runner, f"{label}_mpw_{level}_{'high' if high else 'low'}",
                                        "min_pulse_width") for level in (0, 1)}
        self.lock = threading.Lock()
        self.found: dict[int, list[float]] | None = None

    def search(self, point, prediction: Prediction) -> Solved:
        slew, level = point[0], int(point[1])
        reference = self.references.get(self.flop.pulse_reference(self.high), level, slew)

        def pushout(width: float) -> float | None:
            built = self.flop.pulse_point(self.bench, level, self.high, slew, width, self.load)
            delay = self.captures[level].delay(built)
            return None if delay is None else delay / reference - 1

        if prediction.kind == COLD:
            guess, step, slope = 30e-12 + slew, COLD_STEP, None
        else:
            guess, step, slope = start(prediction)
        value, trials = threshold(pushout, guess, step, BRACKET, PUSHOUT, floor=1e-12, slope=slope)
        return Solved(value, final_slope(trials, value, PUSHOUT), prediction, len(trials),
                      crossing(trials, value, PUSHOUT))

    def table(self, level: int) -> list[float]:
        with self.lock:
            if self.found is None:
                levels = [0.0, 1.0]
                points = [(slew, position) for slew in self.slews for position in levels]
                solved = solve(points, {}, self.slews, levels, self.search, self.jobs, (extrapolate_log, extrapolate))
                self.found = {int(position): [solved[(slew, position)].value for slew in self.slews]
                              for position in levels}
            return self.found[level]

"""Constraint tables searched point by point, each started from what its solved neighbours predict."""

from __future__ import annotations

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from typing import Callable

Point = tuple[float, float]

# predictors, best first
BETWEEN = "between"            # interpolation between two solved points on its row or column
PARALLELOGRAM = "parallelogram"  # f(a, y) + f(x, b) - f(a, b) from a solved rectangle corner
EXTRAPOLATED = "extrapolated"  # straight line through two solved points on its row or column
NEAREST = "nearest"            # the one solved neighbour on its row or column
COLD = "cold"
KINDS = (BETWEEN, PARALLELOGRAM, EXTRAPOLATED, NEAREST, COLD)


@dataclass(frozen=True)
class Prediction:
    kind: str
    offset: float | None
    slope: float | None


@dataclass(frozen=True)
class Solved:
    value: float
    slope: float | None
    prediction: Prediction
    captures: int
    # the threshold estimated inside the final bracket; the table keeps `value`, its passing end
    crossing: float | None = None

    @property
    def centre(self) -> float:
        return self.value if self.crossing is None else self.crossing


def lines(point: Point, axis1: list[float], axis2: list[float]):
    """The solved-grid positions along each axis through a point: (index of the point, axis)."""
    x, y = point
    return [(axis1.index(x), axis1, lambda value: (value, y)), (axis2.index(y), axis2, lambda value: (x, value))]


def adjacent(axis: list[float], order, at, solved) -> list[float]:
    """Solved positions next to the point along one direction, up to the first unsolved one."""
    out = []
    for k in order:
        if at(axis[k]) not in solved:
            break
        out.append(axis[k])
    return out


def lagrange(xs: list[float], ys: list[float], x: float) -> float:
    total = 0.0
    for k, (xk, yk) in enumerate(zip(xs, ys)):
        weight = 1.0
        for m, xm in enumerate(xs):
            if m != k:
                weight *= (x - xm) / (xk - xm)
        total += weight * yk
    return total


def extrapolate(positions: list[float], values: list[float], x: float) -> float:
    """Past the last of two or three solved points on a line, nearest first.

    With three points the slope is carried on by the ratio of the last two slopes (held between
    0.5 and 2), which follows a constraint that bends with slew far better than a straight line
    or a parabola: on the committed tables of both corners the mean miss was 0.6 ps against 2.9
    and 3.6 ps.
    """
    slope = (values[0] - values[1]) / (positions[0] - positions[1])
    if len(positions) >= 3:
        before = (values[1] - values[2]) / (positions[1] - positions[2])
        if before != 0 and slope / before > 0:
            slope *= min(max(slope / before, 0.5), 2.0)
    return values[0] + slope * (x - positions[0])


def extrapolate_log(positions: list[float], values: list[float], x: float) -> float:
    """Past the last of two or three solved points on a slew line of a pulse table.

    Three points give a parabola in log slew. A pulse width grows by an increment that itself
    grows with each doubling of slew up to about 80 ps and then levels off, and the slope ratio
    of `extrapolate` overshoots that bend by up to 16 ps. Two points give a straight line.
    """
    if len(positions) < 3:
        return extrapolate(positions, values, x)
    return lagrange([math.log(value) for value in positions[:3]], values[:3], math.log(x))


Extrapolator = Callable[[list[float], list[float], float], float]


def predict(point: Point, solved: dict[Point, Solved], axis1: list[float], axis2: list[float],
            extrapolators: tuple[Extrapolator, Extrapolator] = (extrapolate, extrapolate)) -> Prediction:
    """The best prediction the solved neighbours of a grid point allow."""
    found: dict[str, list[tuple[float, list[Point]]]] = {kind: [] for kind in KINDS}

    for (index, axis, at), along in zip(lines(point, axis1, axis2), extrapolators):
        below = adjacent(axis, range(index - 1, -1, -1), at, solved)
        above = adjacent(axis, range(index + 1, len(axis)), at, solved)
        values = lambda positions: [solved[at(value)].centre for value in positions]
        if below and above:
            # quadratic through three solved points, the two around the point and the nearer next one
            near = [below[0], above[0]]
            extra = [position for position in (below[1:2] + above[1:2])]
            if extra:
                third = min(extra, key=lambda value: abs(value - axis[index]))
                near.append(third)
            found[BETWEEN].append((lagrange(near, values(near), axis[index]), [at(value) for value in near]))
        for side in (below, above):
            if len(side) >= 2:
                used = side[:3]
                found[EXTRAPOLATED].append((along(used, values(used), axis[index]),
                                            [at(value) for value in used]))
            elif len(side) == 1:
                found[NEAREST].append((values(side)[0], [at(side[0])]))

    x, y = point
    i, j = axis1.index(x), axis2.index(y)
    for di in (-1, 1):
        for dj in (-1, 1):
            if 0 <= i + di < len(axis1) and 0 <= j + dj < len(axis2):
                a, b = axis1[i + di], axis2[j + dj]
                corners = [(a, y), (x, b), (a, b)]
                if not all(corner in solved for corner in corners):
                    continue
                value = solved[(a, y)].centre + solved[(x, b)].centre - solved[(a, b)].centre
                # the cross term, scaled from the solved cells beyond, as if d2f/dxdy were constant
                mixed = []
                if 0 <= i + 2 * di < len(axis1) and all(
                        corner in solved for corner in ((axis1[i + 2 * di], y), (axis1[i + 2 * di], b))):
                    far = axis1[i + 2 * di]
                    cell = solved[(a, y)].centre - solved[(far, y)].centre - solved[(a, b)].centre + solved[(far, b)].centre
                    mixed.append(cell * (x - a) / (a - far))
                if 0 <= j + 2 * dj < len(axis2) and all(
                        corner in solved for corner in ((x, axis2[j + 2 * dj]), (a, axis2[j + 2 * dj]))):
                    far = axis2[j + 2 * dj]
                    cell = solved[(x, b)].centre - solved[(x, far)].centre - solved[(a, b)].centre + solved[(a, far)].centre
                    mixed.append(cell * (y - b) / (b - far))
                if mixed:
                    value += sum(mixed) / len(mixed)
                found[PARALLELOGRAM].append((value, corners))

    for kind in KINDS[:-1]:
        if found[kind]:
            offset = sum(value for value, _ in found[kind]) / len(found[kind])
            used = {corner for _, corners in found[kind] for corner in corners}
            slopes = [solved[corner].slope for corner in used if solved[corner].slope is not None]
            return Prediction(kind, offset, sum(slopes) / len(slopes) if slopes else None)
    return Prediction(COLD, None, None)


def solve(points: list[Point], solved: dict[Point, Solved], axis1: list[float], axis2: list[float],
          search: Callable[[Point, Prediction], Solved], jobs: int,
          extrapolators: tuple[Extrapolator, Extrapolator] = (extrapolate, extrapolate)) -> dict[Point, Solved]:
    """Search every point, in waves: each wave takes every point that a solved neighbour can predict.

    A wave is fixed before any of its points runs, so the captures, and with them the cache, do
    not depend on which search finishes first.
    """
    solved = dict(solved)
    left = sorted(set(points) - set(solved))
    slopes = [item.slope for item in solved.values() if item.slope is not None]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        while left:
            predictions = {point: predict(point, solved, axis1, axis2, extrapolators) for point in left}
            ready = [point for point in left if predictions[point].kind != COLD] or left[:1]
            table_slope = sum(slopes) / len(slopes) if slopes else None
            jobs_of_wave = []
            for point in ready:
                prediction = predictions[point]
                if prediction.slope is None and prediction.kind != COLD and table_slope is not None:
                    prediction = Prediction(prediction.kind, prediction.offset, table_slope)
                jobs_of_wave.append((point, prediction))
            for point, result in zip(ready, pool.map(lambda job: search(*job), jobs_of_wave)):
                solved[point] = result
                if result.slope is not None:
                    slopes.append(result.slope)
            left = [point for point in left if point not in solved]
    return solved

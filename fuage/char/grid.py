"""Table grids refined where interpolation between points misses a measured midpoint."""

from __future__ import annotations

import math
from dataclasses import dataclass, field
from typing import Callable

import numpy as np

Point = tuple[float, float]
Values = dict[str, float]
Measure = Callable[[list[Point], dict[Point, Values]], dict[Point, Values]]


class GridError(Exception):
    pass


def midpoints(axis: list[float]) -> list[float]:
    return [(left + right) / 2 for left, right in zip(axis, axis[1:])]


def midpoint_errors(axis: list[float], values: list[float]) -> list[float]:
    """Estimated miss of linear interpolation at the middle of each interval, from second differences.

    For f'' constant over an interval of width h the miss is f'' h^2 / 8. f'' comes from the three
    points on either side of the interval's middle, and the larger estimate is kept.
    """
    errors = []
    for k in range(len(axis) - 1):
        width = axis[k + 1] - axis[k]
        estimates = []
        for start in (k - 1, k):
            if start < 0 or start + 2 >= len(axis):
                continue
            x0, x1, x2 = axis[start:start + 3]
            y0, y1, y2 = values[start:start + 3]
            second = 2 * ((y2 - y1) / (x2 - x1) - (y1 - y0) / (x1 - x0)) / (x2 - x0)
            estimates.append(second * width ** 2 / 8)
        errors.append(max(estimates, key=abs) if estimates else math.inf)
    return errors


def bilinear(axis1: list[float], axis2: list[float], table: np.ndarray, x: float, y: float) -> float:
    """Liberty-style interpolation inside the table; a query outside it fails."""
    axis1, axis2 = np.asarray(axis1, float), np.asarray(axis2, float)
    table = np.asarray(table, float)
    if table.shape != (len(axis1), len(axis2)):
        raise GridError(f"table is {table.shape}, axes are {len(axis1)} by {len(axis2)}")
    if not (axis1[0] <= x <= axis1[-1] and axis2[0] <= y <= axis2[-1]):
        raise GridError(f"({x}, {y}) lies outside the table")
    i = min(max(int(np.searchsorted(axis1, x, side="right")) - 1, 0), len(axis1) - 2)
    j = min(max(int(np.searchsorted(axis2, y, side="right")) - 1, 0), len(axis2) - 2)
    u = (x - axis1[i]) / (axis1[i + 1] - axis1[i])
    v = (y - axis2[j]) / (axis2[j + 1] - axis2[j])
    return float((1 - u) * (1 - v) * table[i, j] + u * (1 - v) * table[i + 1, j]
                 + (1 - u) * v * table[i, j + 1] + u * v * table[i + 1, j + 1])


@dataclass
class Refined:
    axis1: list[float]
    axis2: list[float]
    values: dict[Point, Values]
    misses: list[tuple[str, Point, float, float]] = field(default_factory=list)

    def table(self, name: str) -> list[list[float]]:
        return [[self.values[(x, y)][name] for y in self.axis2] for x in self.axis1]


def checked(measured: dict[Point, Values], asked: list[Point]) -> dict[Point, Values]:
    lost = [point for point in asked if point not in measured]
    if lost:
        raise GridError(f"{len(lost)} points were asked for and not measured, {lost[0]} first")
    return measured


def centre_estimate(values: dict[Point, Values], name: str, axis1: list[float], axis2: list[float],
                    i: int, j: int) -> float:
    """Estimated miss of bilinear interpolation at the centre of cell (i, j), from second differences.

    The centre's miss is about the mean of its four edges' misses; each edge's comes from the
    second difference along its grid line, and the larger of the two lines is taken per axis.
    """
    along1 = [abs(midpoint_errors(axis1, [values[(x, y)][name] for x in axis1])[i]) for y in (axis2[j], axis2[j + 1])]
    along2 = [abs(midpoint_errors(axis2, [values[(x, y)][name] for y in axis2])[j]) for x in (axis1[i], axis1[i + 1])]
    return max(along1) + max(along2)


def refine(axis1: list[float], axis2: list[float], measure: Measure,
           missed: Callable[[str, float, float], bool]) -> Refined:
    """Measure the grid, estimate each cell's centre miss, and insert points where a centre misses.

    Bilinear interpolation at a centre is the mean of the four corners, so curvature along
    either axis and the cross term all show there. A centre is measured only where the
    second-difference estimate reaches half the trigger in some table (`missed` is asked with
    the estimate doubled); the others are cleared. For a cell whose centre misses, the
    midpoints of its two lower edges tell which axis bends; the midpoint goes into each axis
    whose edge misses, and into both when neither does.
    """
    values: dict[Point, Values] = {}
    grid = [(x, y) for x in axis1 for y in axis2]
    values.update(checked(measure(grid, values), grid))

    names = sorted(next(iter(values.values())))
    cells = []
    for i in range(len(axis1) - 1):
        for j in range(len(axis2) - 1):
            for name in names:
                corners = [values[(x, y)][name] for x in axis1[i:i + 2] for y in axis2[j:j + 2]]
                mean = sum(corners) / 4
                if missed(name, mean, mean - 2 * centre_estimate(values, name, axis1, axis2, i, j)):
                    cells.append((i, j))
                    break
    middle1, middle2 = midpoints(axis1), midpoints(axis2)
    centres = [(middle1[i], middle2[j]) for i, j in cells]
    if centres:
        values.update(checked(measure(centres, values), centres))

    misses = []
    flagged = []
    for i, j in cells:
        corners = [(axis1[i], axis2[j]), (axis1[i + 1], axis2[j]), (axis1[i], axis2[j + 1]),
                   (axis1[i + 1], axis2[j + 1])]
        centre = (middle1[i], middle2[j])
        for name, measured in values[centre].items():
            guess = sum(values[corner][name] for corner in corners) / 4
            if missed(name, guess, measured):
                misses.append((name, centre, guess, measured))
                if (i, j) not in flagged:
                    flagged.append((i, j))

    edges = sorted({(middle1[i], axis2[j]) for i, j in flagged} | {(axis1[i], middle2[j]) for i, j in flagged})
    edges = [point for point in edges if point not in values]
    if edges:
        values.update(checked(measure(edges, values), edges))

    insert1, insert2 = set(), set()
    for i, j in flagged:
        along1 = any(missed(name, (values[(axis1[i], axis2[j])][name] + values[(axis1[i + 1], axis2[j])][name]) / 2,
                            measured) for name, measured in values[(middle1[i], axis2[j])].items())
        along2 = any(missed(name, (values[(axis1[i], axis2[j])][name] + values[(axis1[i], axis2[j + 1])][name]) / 2,
                            measured) for name, measured in values[(axis1[i], middle2[j])].items())
        if along1 or not along2:
            insert1.add(middle1[i])
        if along2 or not along1:
            insert2.add(middle2[j])

    new1 = sorted(set(axis1) | insert1)
    new2 = sorted(set(axis2) | insert2)
    missing = [(x, y) for x in new1 for y in new2 if (x, y) not in values]
    if missing:
        values.update(checked(measure(missing, values), missing))
    return Refined(new1, new2, {(x, y): values[(x, y)] for x in new1 for y in new2}, misses)

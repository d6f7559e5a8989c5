"""Table grids refined where interpolation between points misses a measured midpoint."""

from __future__ import annotations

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


def refine(axis1: list[float], axis2: list[float], measure: Measure,
           missed: Callable[[str, float, float], bool]) -> Refined:
    """Measure the grid and every interval's midpoint, then insert the midpoints that miss.

    A midpoint along one axis lies on a grid line of the other, so bilinear
    interpolation there is linear between its two neighbours.
    """
    values: dict[Point, Values] = {}
    grid = [(x, y) for x in axis1 for y in axis2]
    values.update(checked(measure(grid, values), grid))

    along1 = [(m, y) for m in midpoints(axis1) for y in axis2]
    along2 = [(x, n) for x in axis1 for n in midpoints(axis2)]
    values.update(checked(measure(along1 + along2, values), along1 + along2))

    misses = []
    insert1, insert2 = set(), set()
    for (left, right), middle in zip(zip(axis1, axis1[1:]), midpoints(axis1)):
        for y in axis2:
            for name, measured in values[(middle, y)].items():
                guess = (values[(left, y)][name] + values[(right, y)][name]) / 2
                if missed(name, guess, measured):
                    insert1.add(middle)
                    misses.append((name, (middle, y), guess, measured))
    for (left, right), middle in zip(zip(axis2, axis2[1:]), midpoints(axis2)):
        for x in axis1:
            for name, measured in values[(x, middle)].items():
                guess = (values[(x, left)][name] + values[(x, right)][name]) / 2
                if missed(name, guess, measured):
                    insert2.add(middle)
                    misses.append((name, (x, middle), guess, measured))

    new1 = sorted(set(axis1) | insert1)
    new2 = sorted(set(axis2) | insert2)
    missing = [(x, y) for x in new1 for y in new2 if (x, y) not in values]
    if missing:
        values.update(checked(measure(missing, values), missing))
    return Refined(new1, new2, {(x, y): values[(x, y)] for x in new1 for y in new2}, misses)

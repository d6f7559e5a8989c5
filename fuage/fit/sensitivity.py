"""Per-device sensitivities of the delay and slew tables, fitted at a sub-grid and carried to the full grid.

Each table entry is modelled as y = y0 (1 + sum alpha_i dVt_i + sum beta_i dVt_i^2) over the devices that
screening keeps. The coefficients are fitted at the corners and the middle of the shipped index and
interpolated over log slew and log load, so an aged table is the fresh base table times that factor.
"""

from __future__ import annotations

import hashlib
import json
import math
import random
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from fuage.char import delay
from fuage.char.bench import States
from fuage.char.cell import bench_for
from fuage.char.flop import Flop
from fuage.kit import CellRecord, Corner
from fuage.netlist import write_cell
from fuage.spice.run import Runner

TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# a device that moves no table by more than this at the largest shift is dropped
SCREEN = 1e-3
COMBINED = 4
FIT_SEED = 1


class FitError(Exception):
    pass


Point = tuple[float, float]


@dataclass(frozen=True)
class Design:
    """The sub-grid of a fit: the shipped index's four corners and its middle."""

    slews: list[float]
    loads: list[float]

    @property
    def points(self) -> list[Point]:
        first, middle, last = 0, len(self.slews) // 2, len(self.slews) - 1
        low, centre, high = 0, len(self.loads) // 2, len(self.loads) - 1
        return [(self.slews[first], self.loads[low]), (self.slews[last], self.loads[low]),
                (self.slews[first], self.loads[high]), (self.slews[last], self.loads[high]),
                (self.slews[middle], self.loads[centre])]

    @property
    def middle(self) -> Point:
        return self.points[-1]


def digest(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


# runs

def measure(record: CellRecord, corner: Corner, vectors: list[dict[str, float]], points: list[Point],
            runner: Runner, folder: Path, label: str, stage: str) -> list[dict[Point, dict[str, float]]]:
    """Delay and slew at the points for each shift vector, on a netlist written for that vector."""
    flop = Flop.from_cell(record.cell)
    states = States(runner)
    out = []
    for index, shifts in enumerate(vectors):
        name = hashlib.sha256(json.dumps(sorted(shifts.items())).encode()).hexdigest()[:16]
        netlist = write_cell(record.files.netlist, record.name, shifts, folder / f"{name}.sp")
        bench = bench_for(record, corner, netlist, states)
        values = delay.measure(bench, flop, runner, f"{label}_{name}", points, stage=stage)
        out.append({point: {table: values[point][table] for table in TIMING} for point in points})
    return out


# screening and design

def screen(record: CellRecord, corner: Corner, base: dict[Point, dict[str, float]], point: Point, largest: float,
           runner: Runner, folder: Path, label: str) -> dict[str, float]:
    """Largest relative move of any table at `point` with one device shifted by `largest`, per device."""
    devices = [device.name for device in record.transistors]
    found = measure(record, corner, [{device: largest} for device in devices], [point], runner, folder, label,
                    "fit")
    return {device: max(abs(values[point][table] / base[point][table] - 1) for table in TIMING)
            for device, values in zip(devices, found)}


def design(kept: list[str], largest: float, seed: int = FIT_SEED) -> list[dict[str, float]]:
    """One device at a time at half and all of the largest shift, then combined shifts by a fixed seed."""
    vectors = [{device: size * largest} for device in kept for size in (0.5, 1.0)]
    draw = random.Random(seed)
    vectors += [{device: draw.uniform(0.0, largest) for device in kept} for _ in range(COMBINED)]
    return vectors


def solve(kept: list[str], vectors: list[dict[str, float]], responses: list[float], base: float) -> tuple[list, list]:
    """Least-squares a and b of y - y0 = sum a_i d_i + sum b_i d_i^2 over the vectors."""
    rows = [[vector.get(device, 0.0) for device in kept] + [vector.get(device, 0.0) ** 2 for device in kept]
            for vector in vectors]
    matrix, target = np.array(rows), np.array(responses) - base
    if np.linalg.matrix_rank(matrix) < 2 * len(kept):
        raise FitError(f"the shift design does not determine {2 * len(kept)} coefficients")
    solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    return list(solution[:len(kept)]), list(solution[len(kept):])


# the model

@dataclass
class Fit:
    cell: str
    largest: float
    screened: dict[str, float]
    kept: list[str]
    design: Design
    # table -> sub-grid point -> (alpha per kept device, beta per kept device), relative to y0
    coefficients: dict[str, dict[Point, tuple[list[float], list[float]]]]
    base: dict[Point, dict[str, float]]
    inputs: dict[str, str]

    def at(self, table: str, slew: float, load: float) -> tuple[np.ndarray, np.ndarray]:
        """Relative coefficients interpolated to a slew and load inside the shipped index."""
        points = self.design.points
        corners = [np.array(self.coefficients[table][point]) for point in points[:4]]
        middle = np.array(self.coefficients[table][points[4]])
        u = position(slew, self.design.slews)
        v = position(load, self.design.loads)
        at_middle = (position(points[4][0], self.design.slews), position(points[4][1], self.design.loads))
        found = bilinear(corners, u, v) + (middle - bilinear(corners, *at_middle)) * bump(u, v, *at_middle)
        return found[0], found[1]

    def factor(self, table: str, slew: float, load: float, shifts: dict[str, float]) -> float:
        alpha, beta = self.at(table, slew, load)
        shift = np.array([shifts.get(device, 0.0) for device in self.kept])
        return 1.0 + float(alpha @ shift + beta @ shift ** 2)

    def aged(self, tables: dict[str, list[list[float]]], axis1: list[float], axis2: list[float],
             shifts: dict[str, float]) -> dict[str, list[list[float]]]:
        """The fresh tables of the base grid times the fitted factor at each entry."""
        return {table: [[tables[table][i][j] * self.factor(table, x, y, shifts) for j, y in enumerate(axis2)]
                        for i, x in enumerate(axis1)] for table in TIMING}

    def to_json(self) -> dict:
        return {"cell": self.cell, "largest_shift_v": self.largest, "screened": self.screened, "kept": self.kept,
                "slews": self.design.slews, "loads": self.design.loads,
                "coefficients": {table: [[point[0], point[1], alpha, beta]
                                         for point, (alpha, beta) in per_point.items()]
                                 for table, per_point in self.coefficients.items()},
                "base": [[point[0], point[1], values] for point, values in self.base.items()],
                "inputs": self.inputs}

    @staticmethod
    def from_json(data: dict) -> "Fit":
        try:
            coefficients = {table: {(row[0], row[1]): (list(row[2]), list(row[3])) for row in rows}
                            for table, rows in data["coefficients"].items()}
            fit = Fit(data["cell"], float(data["largest_shift_v"]), dict(data["screened"]), list(data["kept"]),
                      Design(list(data["slews"]), list(data["loads"])), coefficients,
                      {(row[0], row[1]): dict(row[2]) for row in data["base"]}, dict(data["inputs"]))
        except (KeyError, TypeError, IndexError, ValueError) as error:
            raise FitError(f"not a fit file: {error!r}") from None
        for table in TIMING:
            if set(fit.coefficients.get(table, {})) != set(fit.design.points):
                raise FitError(f"the fit file holds no {table} coefficients at every sub-grid point")
            for alpha, beta in fit.coefficients[table].values():
                if len(alpha) != len(fit.kept) or len(beta) != len(fit.kept):
                    raise FitError(f"{table} coefficients do not match the {len(fit.kept)} kept devices")
        return fit


def position(value: float, axis: list[float]) -> float:
    """Where a value lies between the index's ends, linear in its logarithm."""
    if not axis[0] <= value <= axis[-1]:
        raise FitError(f"{value:.4g} lies outside the fitted index {axis[0]:.4g} to {axis[-1]:.4g}")
    return math.log(value / axis[0]) / math.log(axis[-1] / axis[0])


def bilinear(corners: list[np.ndarray], u: float, v: float) -> np.ndarray:
    low_low, high_low, low_high, high_high = corners
    return ((1 - u) * (1 - v) * low_low + u * (1 - v) * high_low + (1 - u) * v * low_high + u * v * high_high)


def bump(u: float, v: float, middle_u: float, middle_v: float) -> float:
    """1 at the middle point and 0 along the index's edges, falling linearly in each axis."""
    def along(t: float, m: float) -> float:
        return t / m if t <= m else (1 - t) / (1 - m)
    return along(u, middle_u) * along(v, middle_v)


# the stage

def fit_cell(record: CellRecord, corner: Corner, base: dict[Point, dict[str, float]], slews: list[float],
             loads: list[float], largest: float, runner: Runner, folder: Path, inputs: dict[str, str]) -> Fit:
    """Screen, design, run and fit one cell at its fresh base corner."""
    grid = Design(slews, loads)
    missing = [point for point in grid.points if point not in base]
    if missing:
        raise FitError(f"the base tables hold no value at {missing[0]}")
    label = f"{record.name}_{corner.name}_fit"
    screened = screen(record, corner, base, grid.middle, largest, runner, folder, label)
    kept = [device for device, effect in screened.items() if effect > SCREEN]
    if not kept:
        raise FitError(f"no device of {record.name} moves a table by more than {SCREEN:.1%}")
    vectors = design(kept, largest)
    found = measure(record, corner, vectors, grid.points, runner, folder, label, "fit")

    coefficients = {}
    for table in TIMING:
        coefficients[table] = {}
        for point in grid.points:
            y0 = base[point][table]
            a, b = solve(kept, vectors, [values[point][table] for values in found], y0)
            coefficients[table][point] = ([value / y0 for value in a], [value / y0 for value in b])
    return Fit(record.name, largest, screened, kept, grid, coefficients,
               {point: {table: base[point][table] for table in TIMING} for point in grid.points}, inputs)


def write(path: Path, fit: Fit) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(fit.to_json(), indent=1))
    return path


def read(path: Path, inputs: dict[str, str]) -> Fit:
    """A fit file, refused when it was made from inputs other than the ones given."""
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise FitError(f"no fit file {path}") from None
    except ValueError as error:
        raise FitError(f"{path} is not JSON: {error}") from None
    fit = Fit.from_json(data)
    for key, value in inputs.items():
        if fit.inputs.get(key) != value:
            raise FitError(f"{path} was made from another {key}; run the fit stage again")
    return fit

"""Fitted aged delay and slew against direct aged runs at shift vectors and points the fit never saw."""

from __future__ import annotations

import csv
import random
from dataclasses import dataclass
from pathlib import Path

from fuage.char.grid import bilinear
from fuage.fit.sensitivity import TIMING, Fit, Point, measure
from fuage.kit import CellRecord, Corner
from fuage.spice.run import Runner

SEED = 2
VECTORS = 10
PS, FF = 1e-12, 1e-15

# off the shipped and refined delay index and the fit's sub-grid; 280 ps and 35 fF lie in the last
# interval of each axis
POINTS: list[Point] = [(13 * PS, 1.3 * FF), (55 * PS, 8.0 * FF), (280 * PS, 3.1 * FF), (27 * PS, 35.0 * FF)]

HEADER = ["corner", "cell", "table", "vector", "slew_ps", "load_ff", "fitted_ps", "direct_ps", "error_ps",
          "error_pct"]


@dataclass(frozen=True)
class Comparison:
    corner: str
    cell: str
    table: str
    vector: str
    point: Point
    fitted: float
    direct: float

    @property
    def error(self) -> float:
        return self.fitted - self.direct

    @property
    def error_pct(self) -> float:
        return 100 * self.error / self.direct


def vectors(devices: list[str], largest: float, seed: int = SEED, count: int = VECTORS) -> list[dict[str, float]]:
    """Every device shifted at once, each uniform from 0 to the largest shift, by a fixed seed."""
    draw = random.Random(seed)
    return [{device: draw.uniform(0.0, largest) for device in devices} for _ in range(count)]


def allowed(direct: float, max_pct: float, max_ps: float) -> float:
    """The bound at one value: the larger of a share of it and an absolute time."""
    return max(max_pct / 100 * abs(direct), max_ps * PS)


def misses(found: list[Comparison], max_pct: float, max_ps: float) -> list[Comparison]:
    return [item for item in found if abs(item.error) > allowed(item.direct, max_pct, max_ps)]


def worst(found: list[Comparison], table: str, max_pct: float, max_ps: float) -> Comparison:
    """The comparison of a table that uses most of its bound."""
    mine = [item for item in found if item.table == table]
    if not mine:
        raise ValueError(f"no held-out comparison of {table}")
    return max(mine, key=lambda item: abs(item.error) / allowed(item.direct, max_pct, max_ps))


def compare(fit: Fit, tables: dict[str, list[list[float]]], axis1: list[float], axis2: list[float],
            named: list[tuple[str, dict[str, float]]], direct: list[dict[Point, dict[str, float]]],
            corner: str) -> list[Comparison]:
    """The Liberty's view of each vector (fitted table on the base grid, then bilinear) against ngspice."""
    found = []
    for (name, shifts), measured in zip(named, direct):
        aged = fit.aged(tables, axis1, axis2, shifts)
        for point in POINTS:
            for table in TIMING:
                fitted = bilinear(axis1, axis2, aged[table], *point)
                found.append(Comparison(corner, fit.cell, table, name, point, fitted, measured[point][table]))
    return found


def run(record: CellRecord, corner: Corner, fit: Fit, tables: dict[str, list[list[float]]], axis1: list[float],
        axis2: list[float], scenario_vectors: dict[str, dict[str, float]], runner: Runner, folder: Path,
        seed: int = SEED, stage: str = "heldout") -> list[Comparison]:
    """Direct runs of the held-out vectors and of each aged corner's own vector, compared with the fit."""
    devices = [device.name for device in record.transistors]
    named = [(str(index), shifts) for index, shifts in enumerate(vectors(devices, fit.largest, seed))]
    named += [("scenario", shifts) for shifts in scenario_vectors.values()]
    direct = measure(record, corner, [shifts for _, shifts in named], POINTS, runner, folder,
                     f"{record.name}_{corner.name}_{stage}", stage)
    found = []
    for aged_corner, shifts in scenario_vectors.items():
        mine = [(name, vector) for name, vector in named if name != "scenario" or vector is shifts]
        mine_direct = [measured for (name, vector), measured in zip(named, direct)
                       if name != "scenario" or vector is shifts]
        found += compare(fit, tables, axis1, axis2, mine, mine_direct, aged_corner)
    return found


def write_csv(path: Path, found: list[Comparison]) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(HEADER)
        for item in found:
            writer.writerow([item.corner, item.cell, item.table, item.vector, f"{item.point[0] / PS:.6g}",
                             f"{item.point[1] / FF:.6g}", f"{item.fitted / PS:.6f}", f"{item.direct / PS:.6f}",
                             f"{item.error / PS:.6f}", f"{item.error_pct:.6f}"])
    return path

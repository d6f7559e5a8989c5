"""Held-out check: fitted aged delay and slew against direct aged runs the fit never saw."""

from __future__ import annotations

import json
import math
import random
import sys
from dataclasses import dataclass
from pathlib import Path

from fuage import flow
from fuage.check.limits import LIMITS, could_not_run, limit
from fuage.fit.sensitivity import TIMING, measure, read
from fuage.kit import load_cell
from fuage.scenario import load
from fuage.spice.run import Runner

SCENARIO = Path("scenarios/ci.toml")
BUILD = Path("build/check/heldout")
PS, FF = 1e-12, 1e-15

# a seed of our own, so these vectors are not the flow's
SEED = 3
VECTORS = 10

# off the shipped and refined delay index, the fit's sub-grid and the flow's held-out points;
# 300 ps and 40 fF lie in the last interval of each axis
POINTS = [(8 * PS, 2.5 * FF), (100 * PS, 16.0 * FF), (300 * PS, 1.0 * FF), (17 * PS, 40.0 * FF)]

# the finite difference of one device against its fitted coefficients: a factor of 2 or a wrong sign
# must fail, so the linear term must agree within 25% and the quadratic one within a factor of 1.5
LINEAR_SHARE = 0.25
QUADRATIC_FACTOR = 1.5
# a term is compared where it moves the table by at least this share of its value at the largest shift
LINEAR_SIGNIFICANT = 1e-2
QUADRATIC_SIGNIFICANT = 2e-3


class HeldoutError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    corner: str
    cell: str
    table: str
    vector: str
    point: tuple[float, float]
    fitted: float
    direct: float

    @property
    def error(self) -> float:
        return self.fitted - self.direct


def bound(direct: float, max_pct: float, max_ps: float) -> float:
    return max(max_pct / 100 * abs(direct), max_ps * PS)


def missed(row: Row, max_pct: float, max_ps: float) -> bool:
    return abs(row.error) > bound(row.direct, max_pct, max_ps)


def worst(rows: list[Row], max_pct: float, max_ps: float) -> Row:
    return max(rows, key=lambda row: abs(row.error) / bound(row.direct, max_pct, max_ps))


# our own reading of the fitted model

def where(value: float, axis: list[float]) -> float:
    if not axis[0] <= value <= axis[-1]:
        raise HeldoutError(f"{value:.4g} lies outside {axis[0]:.4g} to {axis[-1]:.4g}")
    return math.log(value / axis[0]) / math.log(axis[-1] / axis[0])


def coefficients(data: dict, table: str, slew: float, load: float) -> list[float]:
    """Alpha then beta of every kept device at a slew and load, from the corners and the middle."""
    slews, loads = data["slews"], data["loads"]
    found = {(row[0], row[1]): row[2] + row[3] for row in data["coefficients"][table]}
    low, high, middle = (slews[0], loads[0]), (slews[-1], loads[-1]), (slews[len(slews) // 2],
                                                                        loads[len(loads) // 2])
    u, v = where(slew, slews), where(load, loads)
    mu, mv = where(middle[0], slews), where(middle[1], loads)

    def plane(a: float, b: float, index: int) -> float:
        return ((1 - a) * (1 - b) * found[(low[0], low[1])][index] + a * (1 - b) * found[(high[0], low[1])][index]
                + (1 - a) * b * found[(low[0], high[1])][index] + a * b * found[(high[0], high[1])][index])

    tent = (u / mu if u <= mu else (1 - u) / (1 - mu)) * (v / mv if v <= mv else (1 - v) / (1 - mv))
    return [plane(u, v, index) + (found[middle][index] - plane(mu, mv, index)) * tent
            for index in range(2 * len(data["kept"]))]


def interpolate(axis1: list[float], axis2: list[float], table: list[list[float]], x: float, y: float) -> float:
    i = next(index for index in range(len(axis1) - 1) if x <= axis1[index + 1])
    j = next(index for index in range(len(axis2) - 1) if y <= axis2[index + 1])
    u = (x - axis1[i]) / (axis1[i + 1] - axis1[i])
    v = (y - axis2[j]) / (axis2[j + 1] - axis2[j])
    return ((1 - u) * (1 - v) * table[i][j] + u * (1 - v) * table[i + 1][j] + (1 - u) * v * table[i][j + 1]
            + u * v * table[i + 1][j + 1])


def fitted(data: dict, fresh: dict, table: str, shifts: dict[str, float], slew: float, load: float) -> float:
    """The aged table on the fresh grid, as the Liberty holds it, read bilinearly at a point."""
    axis1, axis2 = fresh["index_1"], fresh["index_2"]
    if not (axis1[0] <= slew <= axis1[-1] and axis2[0] <= load <= axis2[-1]):
        raise HeldoutError(f"({slew:.4g}, {load:.4g}) lies outside the {table} table")
    kept = data["kept"]
    aged = []
    for i, x in enumerate(axis1):
        row = []
        for j, y in enumerate(axis2):
            values = coefficients(data, table, x, y)
            factor = 1.0 + sum(values[k] * shifts.get(device, 0.0) + values[len(kept) + k] * shifts.get(device, 0.0) ** 2
                               for k, device in enumerate(kept))
            row.append(fresh["tables"][table][i][j] * factor)
        aged.append(row)
    return interpolate(axis1, axis2, aged, slew, load)


# finite difference of one device

def difference_faults(data: dict, values: list[dict], largest: float, point: tuple[float, float],
                      device: str) -> list[str]:
    """The fitted a and b of `device` at `point` against a finite difference of runs at 0, s/3 and 2s/3."""
    step = largest / 3
    faults, compared = [], []
    index = data["kept"].index(device)
    for table in TIMING:
        base, first, second = (entry[point][table] for entry in values)
        linear = (-3 * base + 4 * first - second) / (2 * step)
        quadratic = (base - 2 * first + second) / (2 * step ** 2)
        alpha_beta = coefficients(data, table, *point)
        a, b = alpha_beta[index] * base, alpha_beta[len(data["kept"]) + index] * base
        # a term that moves the table by a few hundredths of a ps is ngspice's noise, not a figure
        if abs(linear) * largest >= LINEAR_SIGNIFICANT * abs(base):
            compared.append(f"{table} a")
            if linear * a <= 0 or abs(a / linear - 1) > LINEAR_SHARE:
                faults.append(f"{table} of {device}: fitted a {a:.4g} against {linear:.4g} by finite difference")
        if abs(quadratic) * largest ** 2 >= QUADRATIC_SIGNIFICANT * abs(base):
            compared.append(f"{table} b")
            if quadratic * b <= 0 or not 1 / QUADRATIC_FACTOR <= b / quadratic <= QUADRATIC_FACTOR:
                faults.append(f"{table} of {device}: fitted b {b:.4g} against {quadratic:.4g} by finite difference")
    if not any(item.endswith(" a") for item in compared) or not any(item.endswith(" b") for item in compared):
        raise HeldoutError(f"{device} moves no table enough at {point} to compare both of its coefficients "
                           f"(compared: {', '.join(compared) or 'none'})")
    return faults, compared


# the run

def run(scenario_path: Path = SCENARIO, build: Path = BUILD, limits: Path = LIMITS):
    max_pct, max_ps = limit("heldout", "max_error_pct", limits), limit("heldout", "max_error_ps", limits)
    scenario = load(scenario_path)
    runner = Runner(build)
    rows, faults, notes = [], [], []
    for entry in flow.aged(scenario):
        if not entry.fitted:
            continue
        base = scenario.base(entry)
        for cell in entry.fitted:
            record = load_cell(cell, base.corner.process)
            path = flow.fit_path(scenario, cell)
            read(path, flow.fit_inputs(scenario, base, cell))
            data = json.loads(path.read_text())
            fresh = flow.delay_arc(json.loads(flow.char_path(scenario, base.corner.name, cell).read_text()))
            largest = float(data["largest_shift_v"])
            draw = random.Random(SEED)
            devices = [device.name for device in record.transistors]
            named = [(str(index), {device: draw.uniform(0.0, largest) for device in devices})
                     for index in range(VECTORS)]
            named.append(("scenario", flow.corner_shifts(scenario, entry, cell)))
            direct = measure(record, base.corner, [shifts for _, shifts in named], POINTS, runner,
                             build / "netlists" / cell, f"{cell}_{entry.corner.name}_check", "heldout")
            for (name, shifts), values in zip(named, direct):
                for point in POINTS:
                    for table in TIMING:
                        rows.append(Row(entry.corner.name, cell, table, name, point,
                                        fitted(data, fresh, table, shifts, *point), values[point][table]))

            device = max(data["kept"], key=lambda name: data["screened"][name])
            middle = (data["slews"][len(data["slews"]) // 2], data["loads"][len(data["loads"]) // 2])
            steps = [{}, {device: largest / 3}, {device: 2 * largest / 3}]
            values = measure(record, base.corner, steps, [middle], runner, build / "netlists" / cell,
                             f"{cell}_{entry.corner.name}_difference", "heldout")
            found, compared = difference_faults(data, values, largest, middle, device)
            faults += found
            notes.append(f"{cell}: {device} at {middle[0] / PS:g} ps and {middle[1] / FF:g} fF against a finite "
                         f"difference of runs at 0, s/3 and 2s/3 ({', '.join(compared)})")
    return rows, faults, notes, max_pct, max_ps, runner


def main(scenario_path: Path = SCENARIO) -> int:
    try:
        rows, faults, notes, max_pct, max_ps, runner = run(scenario_path)
        if not rows:
            raise HeldoutError(f"{scenario_path} has no cell fitted at an aged corner to compare")
    except Exception as error:
        return could_not_run("heldout", error)
    missing = [row for row in rows if missed(row, max_pct, max_ps)]
    tables = sorted({(row.corner, row.cell, row.table) for row in rows})
    verdict = "FAIL" if missing or faults else "PASS"
    print(f"heldout: {verdict}, {len(rows) - len(missing)} of {len(rows)} fitted values within {max_pct:g}% or "
          f"{max_ps:g} ps of direct aged runs at {len(POINTS)} points off every grid ({runner.summary()}):")
    for corner, cell, table in tables:
        mine = [row for row in rows if (row.corner, row.cell, row.table) == (corner, cell, table)]
        top = worst(mine, max_pct, max_ps)
        errors = sorted(abs(row.error) for row in mine)
        state = "FAIL" if any(missed(row, max_pct, max_ps) for row in mine) else "ok"
        print(f"  {corner} {cell} {table}: worst {top.error / PS:+.3f} ps ({100 * top.error / top.direct:+.2f}%) "
              f"at vector {top.vector}, {top.point[0] / PS:g} ps and {top.point[1] / FF:g} fF; median "
              f"{errors[len(errors) // 2] / PS:.3f} ps; {state}")
    for note in notes:
        print(f"  finite difference: {note}")
    for fault in faults:
        print(f"  FAIL, {fault}")
    return 1 if verdict == "FAIL" else 0


if __name__ == "__main__":
    sys.exit(main())

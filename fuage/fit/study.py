"""How the fitted coefficients are carried to the full grid: relative to y0 or in seconds per volt.

Both ways take the same fitted coefficients at the sub-grid and the same direct held-out runs (the
flow's build/ci/fit/heldout.csv), so they differ only in what is interpolated between sub-grid points.
"""

from __future__ import annotations

import csv
import json
import statistics
import sys
from pathlib import Path

import numpy as np

from fuage import flow
from fuage.char.grid import bilinear
from fuage.fit import heldout
from fuage.fit.sensitivity import TIMING, Fit
from fuage.scenario import load

PS, FF = 1e-12, 1e-15


def absolute_factor(fit: Fit, table: str, slew: float, load: float, y0: float, shifts: dict[str, float]) -> float:
    """The coefficients interpolated in seconds per volt, so the change does not scale with y0."""
    scaled = {point: (np.array(alpha) * fit.base[point][table], np.array(beta) * fit.base[point][table])
              for point, (alpha, beta) in fit.coefficients[table].items()}
    original = fit.coefficients[table]
    fit.coefficients[table] = {point: (list(a), list(b)) for point, (a, b) in scaled.items()}
    try:
        a, b = fit.at(table, slew, load)
    finally:
        fit.coefficients[table] = original
    shift = np.array([shifts.get(device, 0.0) for device in fit.kept])
    return 1.0 + float(a @ shift + b @ shift ** 2) / y0


def main(scenario_path: str = "scenarios/ci.toml", cell: str = "DFFHQNx1_ASAP7_75t_R") -> int:
    scenario = load(scenario_path)
    entry = flow.aged(scenario)[0]
    base = scenario.base(entry)
    fit = Fit.from_json(json.loads(flow.fit_path(scenario, cell).read_text()))
    arc = flow.delay_arc(json.loads(flow.char_path(scenario, base.corner.name, cell).read_text()))
    axis1, axis2, tables = arc["index_1"], arc["index_2"], arc["tables"]
    with flow.heldout_path(scenario).open() as handle:
        rows = [row for row in csv.DictReader(handle) if row["cell"] == cell]
    devices = list(fit.screened)
    named = {str(index): shifts for index, shifts in enumerate(heldout.vectors(devices, fit.largest))}
    named["scenario"] = flow.corner_shifts(scenario, entry, cell)

    errors = {way: {table: [] for table in TIMING} for way in ("relative", "absolute")}
    for row in rows:
        shifts, table = named[row["vector"]], row["table"]
        point = (float(row["slew_ps"]) * PS, float(row["load_ff"]) * FF)
        direct = float(row["direct_ps"]) * PS
        for way in errors:
            aged = [[tables[table][i][j] * (fit.factor(table, x, y, shifts) if way == "relative" else
                                            absolute_factor(fit, table, x, y, tables[table][i][j], shifts))
                     for j, y in enumerate(axis2)] for i, x in enumerate(axis1)]
            errors[way][table].append(bilinear(axis1, axis2, aged, *point) - direct)

    print("| carried | table | worst (ps) | median of abs (ps) |")
    print("|---|---|---|---|")
    for way, per_table in errors.items():
        for table, found in per_table.items():
            worst = max(found, key=abs)
            print(f"| {way} | {table} | {worst / PS:+.3f} | {statistics.median(abs(value) for value in found) / PS:.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))

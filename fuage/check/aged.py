"""Aged check: every device of DFFHQNx1 shifted by 50 mV must slow CLK to QN by more than 10%."""

from __future__ import annotations

import sys
from pathlib import Path

from fuage.char.bench import States
from fuage.char.cell import bench_for
from fuage.char.flop import Flop
from fuage.check.limits import could_not_run, limit
from fuage.check.zero import CELL, CORNER, measure
from fuage.kit import load_cell
from fuage.netlist import write_cell
from fuage.spice.run import Runner

EDGES = ("cell_rise", "cell_fall")


def slowdowns(fresh: dict[str, list[float]], aged: dict[str, list[float]]) -> list[tuple[str, int, float]]:
    """Aged over fresh delay, less 1, for each edge and point."""
    out = []
    for name in EDGES:
        if name not in fresh or name not in aged or len(fresh[name]) != len(aged[name]) or not fresh[name]:
            raise ValueError(f"the runs do not both hold {name} at the same points")
        for index, (before, after) in enumerate(zip(fresh[name], aged[name])):
            if before <= 0:
                raise ValueError(f"{name}[{index}]: fresh delay {before} is not positive")
            out.append((name, index, after / before - 1))
    return out


def short_of(found: list[tuple[str, int, float]], least: float) -> list[tuple[str, int, float]]:
    """Delays that slowed by `least` or less; the limit asks for more than it."""
    return [(name, index, value) for name, index, value in found if not value > least]


def run(build: Path = Path("build/check/aged")) -> tuple[list[tuple[str, int, float]], float]:
    shift = limit("aged", "shift_mv") * 1e-3
    least = limit("aged", "min_slowdown_pct") / 100
    record = load_cell(CELL, CORNER.process)
    flop = Flop.from_cell(record.cell)
    runner = Runner(build)
    fresh = write_cell(record.files.netlist, CELL, {}, build / "fresh" / f"{CELL}.sp")
    aged = write_cell(record.files.netlist, CELL, {device.name: shift for device in record.transistors},
                      build / "aged" / f"{CELL}.sp")
    results = [measure(bench_for(record, CORNER, path, States(runner)), flop, runner, f"aged_{tag}")
               for tag, path in (("fresh", fresh), ("aged", aged))]
    return slowdowns(*results), least


def main() -> int:
    try:
        found, least = run()
    except Exception as error:
        return could_not_run("aged", error)
    short = short_of(found, least)
    for name, index, value in found:
        print(f"  {name}[{index}]: {100 * value:+.1f}%")
    if short:
        print(f"aged: FAIL, {len(short)} of {len(found)} delays slowed by {100 * least:g}% or less")
        return 1
    print(f"aged: PASS, every CLK to QN delay of {CELL} slowed by more than {100 * least:g}%")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Step study: CLK to QN of DFFHQNx1 at 25 C under two steps and two integration methods."""

from __future__ import annotations

import dataclasses
import sys
from pathlib import Path

from fuage.char import delay
from fuage.char.bench import States
from fuage.char.cell import bench_for
from fuage.char.flop import Flop
from fuage.kit import Corner, load_cell
from fuage.netlist import write_cell
from fuage.spice.run import Runner

CELL = "DFFHQNx1_ASAP7_75t_R"
CORNER = Corner("tt_0p70v_25c", "tt", 0.7, 25.0)
POINTS = [(5e-12, 0.72e-15), (20e-12, 2.88e-15), (80e-12, 11.52e-15), (320e-12, 46.08e-15)]
SETTINGS = {"trap 1 ps": (1e-12, ""), "trap 0.5 ps": (0.5e-12, ""),
            "gear 1 ps": (1e-12, "method=gear"), "gear 0.5 ps": (0.5e-12, "method=gear")}


def main(build: Path = Path("build/study")) -> int:
    record = load_cell(CELL, CORNER.process)
    netlist = write_cell(record.files.netlist, CELL, {}, build / f"{CELL}.sp")
    flop = Flop.from_cell(record.cell)
    runner = Runner(build)
    base = bench_for(record, CORNER, netlist, States(runner))
    measured = {}
    for name, (step, options) in SETTINGS.items():
        bench = dataclasses.replace(base, step=step, options=options)
        measured[name] = delay.measure(bench, flop, runner, "study", POINTS)

    def worst(first: str, second: str) -> float:
        return max(abs(measured[first][point][name] - measured[second][point][name])
                   for point in POINTS for name in delay.TIMING)

    print("| compared | largest difference of delay or slew (ps) |")
    print("|---|---|")
    for first, second in (("trap 1 ps", "trap 0.5 ps"), ("gear 1 ps", "gear 0.5 ps"),
                          ("gear 1 ps", "trap 0.5 ps")):
        print(f"| {first} against {second} | {worst(first, second) * 1e12:.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())

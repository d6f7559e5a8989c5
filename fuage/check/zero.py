"""Zero check: the written netlist with no shift simulates exactly as the kit's own lines."""

from __future__ import annotations

import re
import sys
from pathlib import Path

from fuage.char import delay
from fuage.char.bench import Bench, States
from fuage.char.cell import bench_for
from fuage.char.flop import Flop
from fuage.check.limits import could_not_run, limit
from fuage.kit import Corner, load_cell
from fuage.netlist import write_cell
from fuage.spice.run import Runner

CELL = "DFFHQNx1_ASAP7_75t_R"
CORNER = Corner("tt_0p70v_25c", "tt", 0.7, 25.0)
POINTS = [(5e-12, 0.72e-15), (40e-12, 5.76e-15), (320e-12, 46.08e-15)]


class ZeroError(Exception):
    pass


def reference(kit_netlist: Path, cell: str, out: Path) -> Path:
    """The kit's lines for the cell, with only M renamed to NM and W= removed."""
    lines = Path(kit_netlist).read_text().splitlines()
    starts = [index for index, line in enumerate(lines)
              if line.startswith(f".subckt PM_{cell}%") or line.startswith(f".subckt {cell} ")]
    if not starts or not any(lines[index].startswith(f".subckt {cell} ") for index in starts):
        raise ZeroError(f"no .subckt {cell} in {kit_netlist}")
    last = max(starts)
    end = next(index for index in range(last, len(lines)) if lines[index].startswith(".ends"))
    kept = []
    for line in lines[min(starts):end + 1]:
        if re.match(r"M\d+ ", line):
            line = "N" + re.sub(r"\s[Ww]=\S+", "", line)
        kept.append(line)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(kept) + "\n")
    return out


def measure(bench: Bench, flop: Flop, runner: Runner, label: str) -> dict[str, list[float]]:
    """Every figure of both output edges at each point, in the order of POINTS, with the leakage in."""
    values = delay.measure(bench, flop, runner, label, POINTS, stage="zero")
    names = sorted(values[POINTS[0]])
    return {name: [values[point][name] for point in POINTS] for name in names}


def compare(written: dict[str, list[float]], kit: dict[str, list[float]], allowed: float) -> list[str]:
    """Every measured value, in both runs, must agree within `allowed`."""
    if set(written) != set(kit):
        raise ZeroError(f"the runs measured different names: {sorted(set(written) ^ set(kit))}")
    faults = []
    for name in sorted(written):
        if len(written[name]) != len(kit[name]):
            raise ZeroError(f"{name}: {len(written[name])} values against {len(kit[name])}")
        for index, (ours, theirs) in enumerate(zip(written[name], kit[name])):
            if abs(ours - theirs) > allowed:
                faults.append(f"{name}[{index}]: written {ours:.9g}, kit {theirs:.9g}")
    return faults


def run(build: Path = Path("build/check/zero"), cell: str = CELL, written: Path | None = None) -> list[str]:
    allowed = limit("zero", "max_difference")
    record = load_cell(cell, CORNER.process)
    ours = written or write_cell(record.files.netlist, cell, {}, build / f"{cell}.sp")
    kit = reference(record.files.netlist, cell, build / "reference" / f"{cell}.sp")
    flop = Flop.from_cell(record.cell)
    runner = Runner(build)
    results = [measure(bench_for(record, CORNER, path, States(runner)), flop, runner, f"zero_{tag}")
               for tag, path in (("written", ours), ("kit", kit))]
    return compare(results[0], results[1], allowed)


def main() -> int:
    try:
        faults = run()
    except Exception as error:
        return could_not_run("zero", error)
    if faults:
        print("zero: FAIL, the written netlist differs from the kit lines:")
        for fault in faults:
            print(f"  {fault}")
        return 1
    print(f"zero: PASS, every value of {len(POINTS)} CLK to QN points is equal on {CELL}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

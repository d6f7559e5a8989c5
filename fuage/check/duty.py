"""Duty check: named devices against duties summed by hand from each cell's state table."""

from __future__ import annotations

import sys
import tomllib
from pathlib import Path

from fuage import duty
from fuage.check.limits import could_not_run, limit
from fuage.kit import Corner, load_cell
from fuage.netlist import write_cell
from fuage.spice.run import Runner

EXPECTED = Path("tests/cases/duty_expected.toml")
CORNER = Corner("tt_0p70v_25c", "tt", 0.7, 25.0)


class DutyCheckError(Exception):
    pass


def read_expected(path: Path) -> list[dict]:
    try:
        data = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise DutyCheckError(f"no expected duty file {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise DutyCheckError(f"{path}: {error}") from None
    cases = data.get("case")
    if not isinstance(cases, list) or not cases:
        raise DutyCheckError(f"{path} holds no [[case]]")
    for position, case in enumerate(cases):
        if set(case) != {"cell", "signal_probability", "clock_duty", "duty"} or not case["duty"]:
            raise DutyCheckError(f"{path} case {position + 1} must give cell, signal_probability, clock_duty and duty")
    return cases


def misses(expected: dict[str, float], found: dict[str, float], allowed: float) -> list[str]:
    out = []
    for device, value in expected.items():
        if device not in found:
            raise DutyCheckError(f"the engine reported no device {device}")
        if not abs(found[device] - value) <= allowed:
            out.append(f"{device}: engine {found[device]:.12g}, by hand {value:.12g}")
    return out


def engine_duties(cell: str, signal_probability: float, clock_duty: float, build: Path, runner: Runner) -> dict[str, float]:
    record = load_cell(cell, CORNER.process)
    netlist = write_cell(record.files.netlist, cell, {}, build / f"{cell}.sp")
    _, _, devices = duty.cell_duties(record, CORNER, netlist, runner, signal_probability, clock_duty,
                                     f"check_{cell}")
    return {device.name: device.duty for device in devices}


def run(expected_path: Path = EXPECTED, build: Path = Path("build/check/duty")) -> list[str]:
    allowed = limit("duty", "max_difference")
    runner = Runner(build)
    faults = []
    for case in read_expected(expected_path):
        found = engine_duties(case["cell"], case["signal_probability"], case["clock_duty"], build, runner)
        faults += [f"{case['cell']} Sp {case['signal_probability']:g} clock duty {case['clock_duty']:g} {miss}"
                   for miss in misses(case["duty"], found, allowed)]
    return faults


def main() -> int:
    try:
        cells = sorted({case["cell"] for case in read_expected(EXPECTED)})
        faults = run()
    except Exception as error:
        return could_not_run("duty", error)
    if faults:
        print("duty: FAIL, the engine differs from the hand sums:")
        for fault in faults:
            print(f"  {fault}")
        return 1
    print(f"duty: PASS, every named device matches its hand sum within {limit('duty', 'max_difference'):g} "
          f"({', '.join(cells)})")
    return 0


if __name__ == "__main__":
    sys.exit(main())

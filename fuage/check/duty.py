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
CASE_KEYS = {"cell", "signal_probability", "clock_duty", "scan_enable_probability", "scan_data_probability", "duty"}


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
        if set(case) != CASE_KEYS or not isinstance(case["duty"], dict) or not case["duty"]:
            raise DutyCheckError(f"{path} case {position + 1} must give {', '.join(sorted(CASE_KEYS))}, and "
                                 "nothing else")
        for key in sorted(CASE_KEYS - {"cell", "duty"}):
            value = case[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 <= value <= 1:
                raise DutyCheckError(f"{path} case {position + 1}: {key} must be a number from 0 to 1")
    return cases


def misses(expected: dict[str, float], found: dict[str, float], allowed: float) -> list[str]:
    out = []
    for device, value in expected.items():
        if device not in found:
            raise DutyCheckError(f"the engine reported no device {device}")
        if not abs(found[device] - value) <= allowed:
            out.append(f"{device}: engine {found[device]:.12g}, by hand {value:.12g}")
    return out


def probabilities(case: dict) -> duty.Probabilities:
    return duty.Probabilities(case["signal_probability"], case["clock_duty"], case["scan_enable_probability"],
                              case["scan_data_probability"])


def describe(case: dict) -> str:
    return (f"{case['cell']} Sp {case['signal_probability']:g} clock duty {case['clock_duty']:g} "
            f"SE {case['scan_enable_probability']:g} SI {case['scan_data_probability']:g}")


def engine_duties(cell: str, probabilities: duty.Probabilities, build: Path, runner: Runner) -> dict[str, float]:
    record = load_cell(cell, CORNER.process)
    netlist = write_cell(record.files.netlist, cell, {}, build / f"{cell}.sp")
    _, _, devices = duty.cell_duties(record, CORNER, netlist, runner, probabilities, f"check_{cell}")
    return {device.name: device.duty for device in devices}


def run(expected_path: Path = EXPECTED, build: Path = Path("build/check/duty")) -> list[str]:
    allowed = limit("duty", "max_difference")
    runner = Runner(build)
    faults = []
    for case in read_expected(expected_path):
        found = engine_duties(case["cell"], probabilities(case), build, runner)
        faults += [f"{describe(case)} {miss}" for miss in misses(case["duty"], found, allowed)]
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

"""Extrapolation study: how far each extrapolator misses along the lines of built constraint tables."""

from __future__ import annotations

import json
import statistics
import sys
from pathlib import Path

from fuage.char.predict import extrapolate, extrapolate_log

EXTRAPOLATORS = {"slope ratio": extrapolate, "parabola in log slew": extrapolate_log}


def lines(record: dict) -> dict[str, list[tuple[list[float], list[float]]]]:
    """Every index line of every constraint table, as (positions, values), by table kind."""
    found: dict[str, list] = {"pulse": [], "setup and hold": []}
    for arc in record["arcs"]:
        kind = arc.get("timing_type")
        if kind == "min_pulse_width":
            for values in arc["tables"].values():
                found["pulse"].append((arc["index_1"], values))
        elif kind in ("setup_rising", "hold_rising"):
            first, second = arc["index_1"], arc["index_2"]
            for table in arc["tables"].values():
                for row in table:
                    found["setup and hold"].append((second, row))
                for column in range(len(second)):
                    found["setup and hold"].append((first, [row[column] for row in table]))
    return found


def misses(line: tuple[list[float], list[float]], extrapolator) -> list[float]:
    """Miss of each point from the two or three points before it, walking the line both ways."""
    positions, values = line
    if len(positions) != len(values):
        raise ValueError(f"a line of {len(values)} values has an index of {len(positions)}")
    out = []
    for order in (range(len(positions)), range(len(positions) - 1, -1, -1)):
        order = list(order)
        for step in range(2, len(order)):
            used = [order[step - back] for back in (1, 2, 3) if step - back >= 0]
            guess = extrapolator([positions[k] for k in used], [values[k] for k in used], positions[order[step]])
            out.append(abs(values[order[step]] - guess))
    return out


def summary(paths: list[Path]) -> list[tuple[str, str, int, float, float, float]]:
    gathered: dict[str, list] = {}
    for path in paths:
        for kind, found in lines(json.loads(Path(path).read_text())).items():
            gathered.setdefault(kind, []).extend(found)
    rows = []
    for kind, found in gathered.items():
        if not found:
            raise ValueError(f"no {kind} tables in {', '.join(str(path) for path in paths)}")
        for name, extrapolator in EXTRAPOLATORS.items():
            all_misses = [miss for line in found for miss in misses(line, extrapolator)]
            rows.append((kind, name, len(all_misses), statistics.mean(all_misses), statistics.median(all_misses),
                         max(all_misses)))
    return rows


def main(argv: list[str]) -> int:
    if not argv:
        print("usage: python -m fuage.char.extrapolation build/SCENARIO/char/CORNER/CELL.json ...", file=sys.stderr)
        return 2
    print("| tables | extrapolator | points | mean miss (ps) | median (ps) | largest (ps) |")
    print("|---|---|---|---|---|---|")
    for kind, name, count, mean, median, largest in summary([Path(arg) for arg in argv]):
        print(f"| {kind} | {name} | {count} | {mean * 1e12:.2f} | {median * 1e12:.2f} | {largest * 1e12:.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

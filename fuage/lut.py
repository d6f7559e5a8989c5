"""Id tables of one device, kept as CSV and read back by interpolation."""

from __future__ import annotations

import bisect
import math
from dataclasses import dataclass
from pathlib import Path

GATE_COLUMN = "vgs_v"

# room for rounding in a query at the very edge of the table
EDGE = 1e-9


class TableError(Exception):
    pass


@dataclass(frozen=True)
class DeviceTable:
    header: str
    gates: list[float]
    drains: list[float]
    currents: list[list[float]]
    source: str = "table"

    def __post_init__(self):
        for name, axis in (("|Vgs|", self.gates), ("|Vds|", self.drains)):
            if len(axis) < 2:
                raise TableError(f"{self.source}: the {name} axis needs at least two points")
            if any(later <= earlier for earlier, later in zip(axis, axis[1:])):
                raise TableError(f"{self.source}: the {name} axis does not rise strictly")
        if len(self.currents) != len(self.gates) or any(len(row) != len(self.drains) for row in self.currents):
            raise TableError(f"{self.source}: the currents do not form a {len(self.gates)} by "
                             f"{len(self.drains)} grid")
        for row in self.currents:
            for value in row:
                if not math.isfinite(value) or value < 0:
                    raise TableError(f"{self.source}: |Id| {value!r} is not a finite magnitude")

    def current(self, vgs: float, vds: float) -> float:
        """|Id| in A at |Vgs| and |Vds| in V, log|Id| interpolated in Vgs and Id linearly in Vds."""
        row, across = interval(self.gates, vgs, "|Vgs|", self.source)
        column, along = interval(self.drains, vds, "|Vds|", self.source)
        near = gate_interpolation(self.currents[row][column], self.currents[row + 1][column], across)
        far = gate_interpolation(self.currents[row][column + 1], self.currents[row + 1][column + 1], across)
        return near + (far - near) * along


def interval(axis: list[float], value: float, name: str, source: str) -> tuple[int, float]:
    """Index of the interval that holds `value`, and where in it the value sits (0 to 1)."""
    if not math.isfinite(value) or value < axis[0] - EDGE or value > axis[-1] + EDGE:
        raise TableError(f"{source}: {name} = {value!r} V is outside the table "
                         f"({axis[0]:g} to {axis[-1]:g} V)")
    index = min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)
    fraction = (value - axis[index]) / (axis[index + 1] - axis[index])
    return index, min(max(fraction, 0.0), 1.0)


def gate_interpolation(low: float, high: float, fraction: float) -> float:
    # a table holds an exact zero at Vgs = Vds = 0, where a logarithm has nothing to work on
    if low > 0 and high > 0:
        return math.exp(math.log(low) + (math.log(high) - math.log(low)) * fraction)
    return low + (high - low) * fraction


# CSV

def write_table(path: Path, table: DeviceTable) -> Path:
    if "\n" in table.header:
        raise TableError(f"{path}: the header must be one line")
    lines = [f"# {table.header}",
             ",".join([GATE_COLUMN, *(f"{drain:.6g}" for drain in table.drains)])]
    for gate, row in zip(table.gates, table.currents):
        lines.append(",".join([f"{gate:.6g}", *(f"{value:.7g}" for value in row)]))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def numbers(fields: list[str], path: Path, line: int) -> list[float]:
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise TableError(f"{path}, line {line}: not a row of numbers: {','.join(fields)}") from None
    if not all(math.isfinite(value) for value in values):
        raise TableError(f"{path}, line {line}: a value is not finite")
    return values


def read_table(path: Path) -> DeviceTable:
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise TableError(f"cannot read the device table {path}: {error.strerror}") from None
    if len(lines) < 4 or not lines[0].startswith("# "):
        raise TableError(f"{path}: a device table starts with a '# ' header line, a column line "
                         "and at least two rows")

    columns = lines[1].split(",")
    if columns[0] != GATE_COLUMN:
        raise TableError(f"{path}, line 2: the first column must be {GATE_COLUMN}, not {columns[0]!r}")
    drains = numbers(columns[1:], path, 2)

    gates: list[float] = []
    currents: list[list[float]] = []
    for number, text in enumerate(lines[2:], 3):
        fields = text.split(",")
        if len(fields) != len(columns):
            raise TableError(f"{path}, line {number}: {len(fields)} fields, the column line has {len(columns)}")
        values = numbers(fields, path, number)
        gates.append(values[0])
        currents.append(values[1:])
    return DeviceTable(lines[0][2:], gates, drains, currents, str(path))

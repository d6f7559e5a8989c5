"""OpenSTA cell-delay derates of an aged library against its fresh base, and the points that speed up."""

from __future__ import annotations

import argparse
import csv
import hashlib
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from fuage.liberty.reader import Group, LibertyError, read_library, unquote

DELAY_TABLES = ("cell_rise", "cell_fall")
EDGES = ("rise", "fall")
OPPOSITE = {"rise": "fall", "fall": "rise"}
SLEW = "input_net_transition"
LOAD = "total_output_net_capacitance"

FASTER_COLUMNS = ["cell", "pin", "related_pin", "timing_type", "timing_sense", "when", "table", "slew_ps", "load_ff",
                  "fresh_ps", "aged_ps", "ratio"]

# The drift line of an aged library header, as fuage.flow writes it
DRIFT_NOTE = re.compile(r"Drift parameters .*?assumed, uncalibrated\.")
LIBRARY_GROUP = re.compile(r"^\s*library\s*\(", re.MULTILINE)


class DerateError(Exception):
    pass


def digest(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


@dataclass(frozen=True)
class Arc:
    cell: str
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str
    when: str

    def __str__(self) -> str:
        when = f" when {self.when}" if self.when else ""
        return f"{self.cell} {self.related_pin} to {self.pin} ({self.timing_type}{when})"


@dataclass(frozen=True)
class Table:
    slews: tuple[float, ...]
    loads: tuple[float, ...]
    values: tuple[tuple[float, ...], ...]

    def at(self, slew: float, load: float) -> float:
        """Bilinear between the four neighbours; exact on a grid point, refused outside the grid."""
        i = interval(self.slews, slew, "slew")
        j = interval(self.loads, load, "load")
        u = (slew - self.slews[i]) / (self.slews[i + 1] - self.slews[i])
        v = (load - self.loads[j]) / (self.loads[j + 1] - self.loads[j])
        if u == 0 and v == 0:
            return self.values[i][j]
        return ((1 - u) * (1 - v) * self.values[i][j] + (1 - u) * v * self.values[i][j + 1]
                + u * (1 - v) * self.values[i + 1][j] + u * v * self.values[i + 1][j + 1])


def interval(axis: tuple[float, ...], value: float, name: str) -> int:
    if not axis[0] <= value <= axis[-1]:
        raise DerateError(f"{name} {value:g} lies outside the fresh index {axis[0]:g} to {axis[-1]:g}")
    for k in range(len(axis) - 1):
        if value <= axis[k + 1]:
            return k
    return len(axis) - 2


@dataclass(frozen=True)
class Point:
    arc: Arc
    table: str
    edges: tuple[str, ...]
    slew: float
    load: float
    fresh: float
    aged: float

    @property
    def ratio(self) -> float:
        return self.aged / self.fresh

    def where(self) -> str:
        return f"{self.arc} {self.table} at {self.slew:g} ps, {self.load:g} fF"


def input_edges(timing_type: str, timing_sense: str, table: str) -> tuple[str, ...]:
    """Input edges of the arcs that take their delay from this table.

    OpenSTA looks up a cell-delay derate by the edge at the arc's input, so this is the key the
    factor is filed under.
    """
    output = "rise" if table == "cell_rise" else "fall"
    if timing_type == "rising_edge":
        return ("rise",)
    if timing_type == "falling_edge":
        return ("fall",)
    if timing_sense == "positive_unate":
        return (output,)
    if timing_sense == "negative_unate":
        return (OPPOSITE[output],)
    if timing_sense == "non_unate":
        return EDGES
    raise DerateError(f"{timing_type} arc without a timing_sense; its input edge is not known")


# Liberty tables

def numbers(text: str, where: str) -> tuple[float, ...]:
    try:
        return tuple(float(item) for item in unquote(text).split(","))
    except ValueError:
        raise DerateError(f"{where}: {text!r} is not a list of numbers") from None


def index(group: Group, name: str, where: str) -> tuple[float, ...] | None:
    found = group.complexes(name)
    if not found:
        return None
    return numbers(",".join(unquote(arg) for arg in found[0].args), where)


def read_table(group: Group, templates: dict[str, Group], where: str) -> Table:
    template = templates.get(group.name or "")
    if template is None:
        raise DerateError(f"{where}: no lu_table_template ({group.name})")
    variables = [unquote(template.attr(f"variable_{k}") or "") for k in (1, 2)]
    if sorted(variables) != sorted([SLEW, LOAD]):
        raise DerateError(f"{where}: template {group.name} is not over {SLEW} and {LOAD}")
    axes = []
    for k in (1, 2):
        axis = index(group, f"index_{k}", where) or index(template, f"index_{k}", where)
        if not axis or len(axis) < 2 or list(axis) != sorted(set(axis)):
            raise DerateError(f"{where}: index_{k} is missing, shorter than two points or not rising")
        axes.append(axis)
    rows = group.complexes("values")
    if len(rows) != 1:
        raise DerateError(f"{where}: expected one values attribute")
    grid = tuple(numbers(row, where) for row in rows[0].args)
    if len(grid) != len(axes[0]) or any(len(row) != len(axes[1]) for row in grid):
        raise DerateError(f"{where}: values are not {len(axes[0])} by {len(axes[1])}")
    if variables[0] == LOAD:
        grid = tuple(zip(*grid))
        axes.reverse()
    return Table(axes[0], axes[1], grid)


def delay_tables(path: Path) -> tuple[str, dict[tuple[Arc, str], Table]]:
    """Library name and every cell_rise and cell_fall table, keyed by arc and table name."""
    try:
        library = read_library(path)
    except LibertyError as error:
        raise DerateError(str(error)) from None
    time_unit = library.unquoted("time_unit")
    load_unit = [unquote(arg).lower() for item in library.complexes("capacitive_load_unit") for arg in item.args]
    if time_unit != "1ps" or load_unit != ["1", "ff"]:
        raise DerateError(f"{path}: units must be 1ps and (1, ff), not {time_unit} and {load_unit}")
    templates = {group.name: group for group in library.groups("lu_table_template")}

    tables = {}
    for cell in library.groups("cell"):
        for pin in cell.groups("pin"):
            for timing in pin.groups("timing"):
                arc = Arc(cell.name, pin.name, timing.unquoted("related_pin") or "",
                          timing.unquoted("timing_type") or "combinational", timing.unquoted("timing_sense") or "",
                          timing.unquoted("when") or "")
                for name in DELAY_TABLES:
                    for group in timing.groups(name):
                        where = f"{path}:{group.line}"
                        if (arc, name) in tables:
                            raise DerateError(f"{where}: {arc} has a second {name} table")
                        tables[arc, name] = read_table(group, templates, where)
    if not tables:
        raise DerateError(f"{path}: no cell_rise or cell_fall table")
    return library.name, tables


def drift_note(path: Path) -> str:
    """The aged library's statement of its drift parameters, which the derate file repeats."""
    head = LIBRARY_GROUP.split(Path(path).read_text(encoding="latin-1"), 1)[0]
    found = DRIFT_NOTE.search(" ".join(line.strip(" */") for line in head.splitlines()))
    if found is None:
        raise DerateError(f"{path} does not state its drift parameters as assumed, uncalibrated")
    return found.group()


# Ratios and factors

def compare(fresh_path: Path, aged_path: Path) -> tuple[str, list[Point], list[Arc], list[str]]:
    """Every aged delay point against the fresh table there, the fresh arcs the aged library lacks, and
    the aged cells that the fresh library does not hold at all."""
    library, fresh = delay_tables(fresh_path)
    _, aged = delay_tables(aged_path)
    fresh_cells = {arc.cell for arc, _ in fresh}
    found, unmatched = [], []
    for (arc, name), table in aged.items():
        if arc.cell not in fresh_cells:
            if arc.cell not in unmatched:
                unmatched.append(arc.cell)
            continue
        if (arc, name) not in fresh:
            raise DerateError(f"{aged_path}: {arc} {name} has no table in {fresh_path}")
        edges = input_edges(arc.timing_type, arc.timing_sense, name)
        for i, slew in enumerate(table.slews):
            for j, load in enumerate(table.loads):
                try:
                    before = fresh[arc, name].at(slew, load)
                except DerateError as error:
                    raise DerateError(f"{arc} {name}: {error}") from None
                after = table.values[i][j]
                if not (math.isfinite(before) and before > 0):
                    raise DerateError(f"{fresh_path}: {arc} {name} is {before:g} ps at {slew:g} ps, {load:g} fF")
                if not (math.isfinite(after) and after > 0):
                    raise DerateError(f"{aged_path}: {arc} {name} is {after:g} ps at {slew:g} ps, {load:g} fF")
                found.append(Point(arc, name, edges, slew, load, before, after))
    missing = sorted({arc for arc, name in fresh if (arc, name) not in aged}, key=str)
    return library, found, missing, unmatched


def factors(points: list[Point]) -> dict[str, dict[tuple[str, str], Point]]:
    """Per cell, the point that sets each factor: (edge, "late") the largest ratio, (edge, "early") the smallest."""
    chosen: dict[str, dict[tuple[str, str], Point]] = {}
    for point in points:
        cell = chosen.setdefault(point.arc.cell, {})
        for edge in point.edges:
            late, early = cell.get((edge, "late")), cell.get((edge, "early"))
            if late is None or point.ratio > late.ratio:
                cell[edge, "late"] = point
            if early is None or point.ratio < early.ratio:
                cell[edge, "early"] = point
    return chosen


def output_spread(points: list[Point], cell: str) -> list[str]:
    lines = []
    for pin in sorted({point.arc.pin for point in points if point.arc.cell == cell}):
        for name in DELAY_TABLES:
            ratios = [point.ratio for point in points if point.arc.cell == cell and point.arc.pin == pin
                      and point.table == name]
            if ratios:
                lines.append(f"{pin} {name.removeprefix('cell_')} {min(ratios):.6f} to {max(ratios):.6f}")
    return lines


# Files

def faster_path(derate: Path) -> Path:
    return Path(str(derate).removesuffix(".derate.tcl") + ".faster.csv")


def left_out_reasons(unmatched: list[str], reasons: dict[str, str] | None, fresh_path: Path,
                     aged_path: Path) -> dict[str, str]:
    """The reason of every aged cell that has no fresh partner; the caller's reasons must name exactly those."""
    if reasons is None:
        return {cell: f"not in the fresh library {fresh_path}" for cell in unmatched}
    unnamed = [cell for cell in unmatched if cell not in reasons]
    if unnamed:
        raise DerateError(f"{aged_path}: {', '.join(unnamed)} is not in {fresh_path}, and no reason is given "
                          "for leaving it out")
    paired = [cell for cell in reasons if cell not in unmatched]
    if paired:
        raise DerateError(f"{', '.join(paired)} is to be left out, but {aged_path} does not hold it without "
                          f"a partner in {fresh_path}")
    empty = [cell for cell, reason in reasons.items() if not reason.strip()]
    if empty:
        raise DerateError(f"{', '.join(empty)} is left out with an empty reason")
    return {cell: reasons[cell] for cell in unmatched}


def write_derate(path: Path, fresh_path: Path, aged_path: Path, made_by: str,
                 reasons: dict[str, str] | None = None) -> tuple[Path, Path, dict[str, str]]:
    """Write the derate Tcl and, beside it, the CSV of the points that ageing makes faster.

    A cell of the aged library that the fresh one lacks gets no factors. It is named in the file with
    its reason, from `reasons` when the caller gives them, and is returned with it.
    """
    library, points, missing, unmatched = compare(fresh_path, aged_path)
    left_out = left_out_reasons(unmatched, reasons, fresh_path, aged_path)
    note = drift_note(aged_path)
    sources = [f"fresh {fresh_path} sha256 {digest(fresh_path)}", f"aged {aged_path} sha256 {digest(aged_path)}"]

    lines = [f"# OpenSTA cell-delay derates, made by {made_by} (fuage.sta.derate); do not edit.",
             *(f"# {source}" for source in sources),
             f"# {note}",
             "# Each factor is the largest (late) or smallest (early) aged-over-fresh delay ratio over the",
             "# cell's arcs and table points that start on that input edge, because OpenSTA applies -rise and",
             "# -fall of a cell delay by the arc's input edge. A clock-to-output arc therefore takes the",
             "# clock edge's factors for both output edges. Factors below 1 are kept as they are.",
             f"# Scoped to the cells of {library}, the fresh library that a design is timed with."]
    for arc in missing:
        lines.append(f"# {arc} is not in the aged library, so no factor covers it")
    for cell, reason in left_out.items():
        lines.append(f"# no factors for {cell} ({reason})")
    for cell, chosen in factors(points).items():
        lines += ["", f"# {cell}, ratios by output: " + "; ".join(output_spread(points, cell))]
        for edge in EDGES:
            for sense in ("late", "early"):
                point = chosen.get((edge, sense))
                if point is None:
                    continue
                lines += [f"# {sense} {edge}: {point.where()}, fresh {point.fresh:.6g} ps, aged {point.aged:.6g} ps",
                          f"set_timing_derate -cell_delay -{sense} -{edge} {point.ratio:.9f} "
                          f"[get_lib_cells {library}/{cell}]"]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")

    faster = faster_path(path)
    with faster.open("w", newline="") as stream:
        stream.writelines(f"# {source}\n" for source in sources)
        writer = csv.writer(stream)
        writer.writerow(FASTER_COLUMNS)
        for point in points:
            if point.aged < point.fresh:
                arc = point.arc
                writer.writerow([arc.cell, arc.pin, arc.related_pin, arc.timing_type, arc.timing_sense, arc.when,
                                 point.table, repr(point.slew), repr(point.load), f"{point.fresh:.6g}",
                                 f"{point.aged:.6g}", f"{point.ratio:.6f}"])
    return path, faster, left_out


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m fuage.sta.derate",
                                     description="derates of any aged library against a fresh one")
    parser.add_argument("fresh")
    parser.add_argument("aged")
    parser.add_argument("out", help="the derate file, ending in .derate.tcl")
    arguments = parser.parse_args(argv)
    if not arguments.out.endswith(".derate.tcl"):
        parser.error("the derate file must end in .derate.tcl")
    command = "`python3 -m fuage.sta.derate " + " ".join(sys.argv[1:] if argv is None else argv) + "`"
    try:
        path, faster, left_out = write_derate(Path(arguments.out), Path(arguments.fresh), Path(arguments.aged),
                                              command)
    except (DerateError, OSError) as error:
        print(f"derate: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path} and {faster}")
    for cell, reason in left_out.items():
        print(f"no factors for {cell} ({reason})")
    return 0


if __name__ == "__main__":
    sys.exit(main())

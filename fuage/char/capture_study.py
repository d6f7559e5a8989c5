"""Capture study: two Liberty sets compared table by table, against the bars for a change to the capture start."""

from __future__ import annotations

import argparse
import itertools
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from fuage.check.limits import could_not_run
from fuage.liberty.reader import Group, LibertyError, read_library, unquote
from fuage.liberty.writer import WriterError, unit

NAME = "capture study"

# bars in ps
BARS = {"delay": 0.05, "slew": 0.05, "setup": 0.1, "hold": 0.1, "pulse": 0.1}

# Values are read from decimal text. A move of exactly the bar can come out a few ulps above it in
# binary, so we allow this much (ps) on top of every bar.
SLACK = 1e-9

# relative match of index values
INDEX_MATCH = 1e-9

TIMING_KINDS = {"cell_rise": "delay", "cell_fall": "delay",
                "rise_transition": "slew", "fall_transition": "slew"}
CONSTRAINT_KINDS = {"setup_rising": "setup", "setup_falling": "setup",
                    "hold_rising": "hold", "hold_falling": "hold", "min_pulse_width": "pulse"}
CONSTRAINTS = ("rise_constraint", "fall_constraint")
CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance")
TEMPLATES = ("lu_table_template", "power_lut_template")


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Key:
    cell: str
    pin: str
    related_pin: str
    group: str
    when: str
    table: str
    serial: int = 1

    @property
    def arc(self) -> str:
        parts = [part for part in (self.related_pin, self.group) if part]
        if self.when:
            parts.append(f"when {self.when}")
        if self.serial > 1:
            parts.append(f"(group {self.serial})")
        return " ".join(parts)


@dataclass
class Table:
    kind: str
    axes: list[list[float]]
    values: list[float]

    def value(self, position: tuple[int, ...]) -> float:
        flat = 0
        for axis, index in zip(self.axes, position):
            flat = flat * len(axis) + index
        return self.values[flat]


@dataclass
class Library:
    path: Path
    time_unit: str
    load_unit: str
    tables: dict[Key, Table]


# reading

def numbers(text: str, what: str, group: Group) -> list[float]:
    try:
        found = [float(item) for item in unquote(text.strip()).split(",")]
    except ValueError:
        raise StudyError(f"{group.source}:{group.line}: {what} {text} does not read as numbers") from None
    if not all(math.isfinite(value) for value in found):
        raise StudyError(f"{group.source}:{group.line}: {what} {text} holds a value that is not finite")
    return found


def time_scale(library: Group) -> float:
    """Picoseconds in one time_unit."""
    text = library.attr("time_unit")
    if text is None:
        raise StudyError(f"{library.source}: the library has no time_unit")
    try:
        return unit(text, "s") / 1e-12
    except WriterError as error:
        raise StudyError(f"{library.source}: {error}") from None


def lookup(group: Group, templates: dict[str, Group], kind: str, scale: float) -> Table:
    """One table with its index from the table itself or else from its template."""
    name = unquote(group.args[0]) if group.args else "scalar"
    template = templates.get(name)
    axes = []
    for number in (1, 2, 3):
        found = group.complexes(f"index_{number}") or (template.complexes(f"index_{number}") if template else [])
        if not found:
            break
        axes.append(numbers(", ".join(found[0].args), f"index_{number}", group))
    if name != "scalar" and template is None and not axes:
        raise StudyError(f"{group.source}:{group.line}: {group.kind} sits on template {name}, "
                         "which the library does not declare")

    rows = [numbers(row, "values row", group) for item in group.complexes("values") for row in item.args]
    if not rows:
        raise StudyError(f"{group.source}:{group.line}: {group.kind} has no values")
    size = math.prod(len(axis) for axis in axes)
    width = len(axes[-1]) if axes else 1
    if any(len(row) != width for row in rows) or len(rows) * width != size:
        shape = " by ".join(str(len(axis)) for axis in axes) or "1"
        raise StudyError(f"{group.source}:{group.line}: the values of {group.kind} do not fill its {shape} index")
    return Table(kind, axes, [value * scale for row in rows for value in row])


def single(value: str | None, kind: str, group: Group) -> Table:
    return Table(kind, [], numbers(value or "", kind, group))


def pins(cell: Group) -> list[Group]:
    holders = [cell] + cell.groups("bus") + cell.groups("bundle")
    return [pin for holder in holders for pin in holder.groups("pin")]


def timing_kind(timing_type: str, table: str) -> str:
    if table in TIMING_KINDS:
        return TIMING_KINDS[table]
    if table in CONSTRAINTS and timing_type in CONSTRAINT_KINDS:
        return CONSTRAINT_KINDS[timing_type]
    return "other timing"


def read(path: Path) -> Library:
    try:
        library = read_library(path)
    except LibertyError as error:
        raise StudyError(str(error)) from None
    cells = library.groups("cell")
    if not cells:
        raise StudyError(f"{path}: the library holds no cell")
    scale = time_scale(library)
    loads = library.complexes("capacitive_load_unit")
    load_unit = ", ".join(loads[0].args) if loads else ""
    templates = {group.name: group for kind in TEMPLATES for group in library.groups(kind)}

    tables: dict[Key, Table] = {}

    def add(key: Key, table: Table) -> None:
        # Two groups that share every field of the key are told apart by their order.
        while key in tables:
            key = Key(key.cell, key.pin, key.related_pin, key.group, key.when, key.table, key.serial + 1)
        tables[key] = table

    for cell in cells:
        name = cell.name or ""

        # cell leakage
        value = cell.attr("cell_leakage_power")
        if value is not None:
            add(Key(name, "", "", "cell_leakage_power", "", "value"), single(value, "leakage_power", cell))
        for group in cell.groups("leakage_power"):
            add(Key(name, "", "", "leakage_power", group.unquoted("when") or "", "value"),
                single(group.attr("value"), "leakage_power", group))

        for pin in pins(cell):
            pin_name = ", ".join(unquote(arg) for arg in pin.args)
            for attribute in CAPACITANCES:
                value = pin.attr(attribute)
                if value is not None:
                    add(Key(name, pin_name, "", "", "", attribute), single(value, "capacitance", pin))

            # timing and power tables
            for group in pin.items:
                if not isinstance(group, Group) or group.kind not in ("timing", "internal_power"):
                    continue
                related = group.unquoted("related_pin") or ""
                when = group.unquoted("when") or ""
                if group.kind == "timing":
                    arc = group.unquoted("timing_type") or "combinational"
                else:
                    arc = "internal_power"
                for table in group.items:
                    if not isinstance(table, Group) or not table.complexes("values"):
                        continue
                    kind = "internal_power" if group.kind == "internal_power" else timing_kind(arc, table.kind)
                    add(Key(name, pin_name, related, arc, when, table.kind),
                        lookup(table, templates, kind, scale if kind in BARS else 1.0))

    return Library(path, unquote(library.attr("time_unit") or ""), load_unit, tables)


# comparison

@dataclass(frozen=True)
class Move:
    change: float
    before: float
    after: float
    file: str
    key: Key
    index: tuple[float, ...]

    @property
    def size(self) -> float:
        return abs(self.change)

    @property
    def relative(self) -> float:
        # against the larger of the two values, so a value that leaves zero reads 100 %
        largest = max(abs(self.before), abs(self.after))
        return 0.0 if largest == 0 else abs(self.change) / largest

    @property
    def where(self) -> str:
        parts = [self.file, self.key.cell, f"pin {self.key.pin}" if self.key.pin else "", self.key.arc,
                 self.key.table, f"at ({', '.join(f'{value:g}' for value in self.index)})" if self.index else ""]
        return " ".join(part for part in parts if part)


@dataclass
class Outcome:
    file: str
    key: Key
    kind: str
    compared: int
    alone: int
    side: str | None = None
    changed: int = 0
    worst: Move | None = None
    worst_relative: Move | None = None


def common(first: list[float], second: list[float]) -> list[tuple[int, int]]:
    """Positions of the index values that the two axes share."""
    shared = []
    for position, value in enumerate(first):
        for other, candidate in enumerate(second):
            if abs(value - candidate) <= INDEX_MATCH * max(abs(value), abs(candidate)):
                shared.append((position, other))
                break
    return shared


def compare_tables(file: str, key: Key, before: Table, after: Table) -> Outcome:
    points = []
    if len(before.axes) == len(after.axes):
        axes = [common(first, second) for first, second in zip(before.axes, after.axes)]
        points = list(itertools.product(*axes))
    outcome = Outcome(file, key, before.kind, len(points),
                      len(before.values) + len(after.values) - 2 * len(points))
    for point in points:
        old = before.value(tuple(pair[0] for pair in point))
        new = after.value(tuple(pair[1] for pair in point))
        if new == old:
            continue
        index = tuple(before.axes[axis][pair[0]] for axis, pair in enumerate(point))
        move = Move(new - old, old, new, file, key, index)
        outcome.changed += 1
        if outcome.worst is None or move.size > outcome.worst.size:
            outcome.worst = move
        if outcome.worst_relative is None or move.relative > outcome.worst_relative.relative:
            outcome.worst_relative = move
    return outcome


def compare_libraries(file: str, before: Library, after: Library) -> list[Outcome]:
    # Indices are matched as written, so both sides must use the same units.
    for what, first, second in (("time_unit", before.time_unit, after.time_unit),
                                ("capacitive_load_unit", before.load_unit, after.load_unit)):
        if first != second:
            raise StudyError(f"{before.path} and {after.path} do not match: {what} {first} against {second}")

    outcomes = []
    keys = list(before.tables) + [key for key in after.tables if key not in before.tables]
    for key in keys:
        if key not in after.tables:
            table = before.tables[key]
            outcomes.append(Outcome(file, key, table.kind, 0, len(table.values), side="before"))
        elif key not in before.tables:
            table = after.tables[key]
            outcomes.append(Outcome(file, key, table.kind, 0, len(table.values), side="after"))
        else:
            outcomes.append(compare_tables(file, key, before.tables[key], after.tables[key]))
    return outcomes


def pairs(before: Path, after: Path) -> list[tuple[str, Path, Path]]:
    for path in (before, after):
        if not path.exists():
            raise StudyError(f"{path}: no such file or folder")
    if before.is_file() and after.is_file():
        label = before.name if before.name == after.name else f"{before.name} against {after.name}"
        return [(label, before, after)]
    if not (before.is_dir() and after.is_dir()):
        raise StudyError(f"{before} and {after}: give two Liberty files or two folders")

    first = {path.name: path for path in before.glob("*.lib") if path.is_file()}
    second = {path.name: path for path in after.glob("*.lib") if path.is_file()}
    for folder, found in ((before, first), (after, second)):
        if not found:
            raise StudyError(f"{folder}: the folder holds no *.lib file")
    alone = [f"{before / name} has no partner in {after}" for name in sorted(first.keys() - second.keys())]
    alone += [f"{after / name} has no partner in {before}" for name in sorted(second.keys() - first.keys())]
    if alone:
        raise StudyError("; ".join(alone))
    return [(name, first[name], second[name]) for name in sorted(first)]


# summary

@dataclass
class Summary:
    kind: str
    compared: int = 0
    alone: int = 0
    changed: int = 0
    lone_tables: int = 0
    disjoint_tables: int = 0
    worst: Move | None = None
    worst_relative: Move | None = None

    @property
    def bar(self) -> float | None:
        return BARS.get(self.kind)

    def add(self, outcome: Outcome) -> None:
        self.compared += outcome.compared
        self.alone += outcome.alone
        self.changed += outcome.changed
        if outcome.side is not None:
            self.lone_tables += 1
        elif outcome.compared == 0:
            self.disjoint_tables += 1
        if outcome.worst and (self.worst is None or outcome.worst.size > self.worst.size):
            self.worst = outcome.worst
        if outcome.worst_relative and (self.worst_relative is None
                                       or outcome.worst_relative.relative > self.worst_relative.relative):
            self.worst_relative = outcome.worst_relative

    def faults(self) -> list[str]:
        """Why a barred kind misses its bar, empty when it passes."""
        faults = []
        if self.compared == 0:
            faults.append("nothing compared")
        if self.worst is not None and self.worst.size > self.bar + SLACK:
            faults.append(f"{self.worst.size:.4f} ps over {self.bar:g} ps")
        if self.lone_tables:
            faults.append(f"{self.lone_tables} table(s) on one side only")
        if self.disjoint_tables:
            faults.append(f"{self.disjoint_tables} table(s) with no index point in common")
        return faults


@dataclass
class Study:
    files: list[str]
    outcomes: list[Outcome] = field(default_factory=list)

    def summaries(self) -> dict[str, Summary]:
        found = {kind: Summary(kind) for kind in BARS}
        for outcome in self.outcomes:
            found.setdefault(outcome.kind, Summary(outcome.kind)).add(outcome)
        return found

    def failed(self) -> list[str]:
        return [kind for kind, summary in self.summaries().items() if summary.bar is not None and summary.faults()]


def run(before: Path, after: Path) -> Study:
    matched = pairs(Path(before), Path(after))
    study = Study([label for label, _, _ in matched])
    for label, first, second in matched:
        study.outcomes += compare_libraries(label, read(first), read(second))
    return study


def report(study: Study) -> list[str]:
    summaries = study.summaries()
    lines = [f"## Capture study over {', '.join(study.files)}", "",
             "| kind | points compared | points on one side only | largest after - before (ps) | where | bar (ps) "
             "| result |",
             "|---|---|---|---|---|---|---|"]
    for kind in BARS:
        summary = summaries[kind]
        change = f"{summary.worst.change:+.4f}" if summary.worst else "0"
        where = summary.worst.where if summary.worst else "-"
        faults = summary.faults()
        result = f"FAIL, {', '.join(faults)}" if faults else "pass"
        lines.append(f"| {kind} | {summary.compared} | {summary.alone} | {change} | {where} | {summary.bar:g} "
                     f"| {result} |")

    uneven = [outcome for outcome in study.outcomes if outcome.alone]
    if uneven:
        lines += ["", "Tables that are not on the same grid on both sides:", "",
                  "| file | cell | pin | arc | table | points compared | points on one side only |",
                  "|---|---|---|---|---|---|---|"]
        for outcome in uneven:
            key = outcome.key
            compared = f"none, {outcome.side} only" if outcome.side else str(outcome.compared)
            lines.append(f"| {outcome.file} | {key.cell} | {key.pin or '-'} | {key.arc or '-'} | {key.table} "
                         f"| {compared} | {outcome.alone} |")

    lines.append("")
    for kind, summary in summaries.items():
        if summary.bar is not None:
            continue
        text = f"{kind} (no bar): {summary.compared} values compared, {summary.changed} changed"
        if summary.worst_relative:
            text += (f", largest relative change {summary.worst_relative.relative:.3%} "
                     f"at {summary.worst_relative.where}")
        if summary.alone:
            text += f", {summary.alone} on one side only"
        lines.append(text + ".")

    failed = study.failed()
    lines.append(f"{NAME}: FAIL ({', '.join(failed)})" if failed else f"{NAME}: PASS")
    return lines


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m fuage.char.capture_study",
                                     description="Compare the tables of two Liberty files or folders.")
    parser.add_argument("before", type=Path, help="Liberty file or folder of *.lib built before the change")
    parser.add_argument("after", type=Path, help="the same built after the change")
    arguments = parser.parse_args(argv)
    try:
        study = run(arguments.before, arguments.after)
    except StudyError as error:
        return could_not_run(NAME, error)
    print("\n".join(report(study)))
    return 1 if study.failed() else 0


if __name__ == "__main__":
    sys.exit(main())

"""Constraint check: setup, hold and pulse-width tables of the built Liberty against our own search off the grid."""

from __future__ import annotations

import itertools
import math
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from fuage.char.bench import States
from fuage.char.bench import RAMP
from fuage.char.constraint import OPTIONS, excursion_pushout, inside_window
from fuage.char.cell import bench_for, storage
from fuage.char.flop import Flop
from fuage.char.gate import PULSES, ClockGate, GateInput, pulse_point
from fuage.char.gate_tables import is_clock_gate
from fuage.char.latch import Latch
from fuage.char.states import parse_when
from fuage.check.limits import LIMITS, could_not_run, limit
from fuage.flow import library_path, netlist_path
from fuage.kit import Arc, load_cell, timing_arcs
from fuage.liberty.reader import Group, LibertyError, read_library, unquote
from fuage.scenario import load
from fuage.spice.run import Runner, cpu_seconds

SCENARIO = Path("scenarios/ci.toml")
BUILD = Path("build/check/constraint")

PS = 1e-12
LOAD = 0.72e-15
PUSHOUT = 0.10

# points in ps, none on a grid line of the shipped index or of its refinements
PAIRS = ((27.0, 57.0), (280.0, 280.0))
SLEWS = (27.0, 280.0)

# brackets in ps
REPORTED = 1.0
FINEST = 0.1

# The search starts half a reported bracket above the Liberty value and steps out from there, so a
# value that holds is settled by two captures. The verdict rests on the bracket alone.
STEP = REPORTED
NARROWEST_PULSE = 1.0
MOST = 16

# A low pulse of 900 ps or more at 240 or 280 ps clock slew with D high never finishes in
# ngspice-45, even with Gear, so no probe goes further out than this.
FARTHEST = 400.0

# reference capture in ps
REFERENCE_OFFSET = 300.0
REFERENCE_DATA_SLEW = 20.0

KINDS = {"setup_rising": "setup", "hold_rising": "hold", "setup_falling": "setup", "hold_falling": "hold",
         "min_pulse_width": "pulse"}
NAMES = ("rise_constraint", "fall_constraint")
DATA = "constrained_pin_transition"
CLOCK = "related_pin_transition"
TIME_UNITS = {"1ps": 1.0, "1ns": 1000.0}


class SearchError(Exception):
    pass


class OutsideTable(Exception):
    pass


class TableFault(Exception):
    pass


# interpolation

def interval(axis: list[float], value: float) -> tuple[int, float]:
    """Lower grid line and the fraction of the way to the next one."""
    if not axis[0] <= value <= axis[-1]:
        raise OutsideTable(f"{value:g} ps lies outside the index {axis[0]:g} to {axis[-1]:g} ps")
    lower = next(index for index in range(len(axis) - 1) if value <= axis[index + 1])
    return lower, (value - axis[lower]) / (axis[lower + 1] - axis[lower])


def linear(axis: list[float], values: list[float], x: float) -> float:
    lower, part = interval(axis, x)
    return values[lower] + part * (values[lower + 1] - values[lower])


def bilinear(axis1: list[float], axis2: list[float], values: list[list[float]], x: float, y: float) -> float:
    lower, part = interval(axis1, x)
    below = linear(axis2, values[lower], y)
    above = linear(axis2, values[lower + 1], y)
    return below + part * (above - below)


@dataclass(frozen=True)
class Lookup:
    variables: list[str]
    axes: list[list[float]]
    values: list[list[float]]

    def at(self, slews: dict[str, float]) -> float:
        if len(self.axes) == 1:
            return linear(self.axes[0], self.values[0], slews[self.variables[0]])
        return bilinear(self.axes[0], self.axes[1], self.values,
                        slews[self.variables[0]], slews[self.variables[1]])


# Liberty tables

@dataclass(frozen=True)
class Table:
    pin: str
    related_pin: str
    timing_type: str
    when: str | None
    name: str

    @property
    def kind(self) -> str:
        return KINDS[self.timing_type]

    @property
    def title(self) -> str:
        when = f" when {self.when}" if self.when else ""
        return f"{self.timing_type}{when} {self.name}"


def shipped_tables(arcs: list[Arc]) -> list[Table]:
    return [Table(arc.pin, arc.related_pin, arc.timing_type, arc.when, name)
            for arc in arcs if arc.timing_type in KINDS for name in arc.tables if name in NAMES]


def numbers(args: list[str], what: str) -> list[float]:
    items = [item.strip() for arg in args for item in unquote(arg.strip()).split(",")]
    try:
        found = [float(item) for item in items]
    except ValueError:
        raise TableFault(f"{what} {', '.join(args)} does not parse as numbers") from None
    if not all(math.isfinite(value) for value in found):
        raise TableFault(f"{what} {', '.join(args)} holds a value that is not finite")
    return found


def time_scale(library: Group) -> float:
    unit = library.unquoted("time_unit")
    if unit not in TIME_UNITS:
        raise LibertyError(f"time_unit {unit!r} is not one of {', '.join(TIME_UNITS)}", library.source)
    return TIME_UNITS[unit]


def lookup(library: Group, table: Group) -> Lookup:
    """Index and values of one table in ps, the index from the table itself or else from its template."""
    scale = time_scale(library)
    name = unquote(table.args[0]) if table.args else None
    template = next((group for group in library.groups("lu_table_template") if group.name == name), None)
    if template is None:
        raise TableFault(f"template {name} is not in the library")

    variables, axes = [], []
    for number in (1, 2):
        variable = template.unquoted(f"variable_{number}")
        found = table.complexes(f"index_{number}") or template.complexes(f"index_{number}")
        if variable is None and not found:
            break
        if variable not in (DATA, CLOCK) or variable in variables:
            raise TableFault(f"variable_{number} {variable} is not one of {DATA} and {CLOCK}")
        if not found:
            raise TableFault(f"no index_{number}")
        axis = [value * scale for value in numbers(found[0].args, f"index_{number}")]
        if len(axis) < 2 or any(later <= earlier for earlier, later in zip(axis, axis[1:])):
            raise TableFault(f"index_{number} does not rise strictly over two or more values")
        variables.append(variable)
        axes.append(axis)
    if not axes:
        raise TableFault(f"template {name} has no variable_1")

    rows = [[value * scale for value in numbers([row], "value")]
            for item in table.complexes("values") for row in item.args]
    if len(axes) == 1:
        if len(rows) != 1 or len(rows[0]) != len(axes[0]):
            raise TableFault(f"the values do not form a row of {len(axes[0])}")
    elif len(rows) != len(axes[0]) or any(len(row) != len(axes[1]) for row in rows):
        raise TableFault(f"the values do not form a {len(axes[0])} by {len(axes[1])} table")
    return Lookup(variables, axes, rows)


def built_table(library: Group, cell: str, table: Table) -> Lookup:
    cells = [group for group in library.groups("cell") if group.name == cell]
    if len(cells) != 1:
        raise TableFault(f"the Liberty holds cell {cell} {len(cells)} times")
    pins = [group for group in cells[0].groups("pin") if table.pin in map(unquote, group.args)]
    timings = [timing for pin in pins for timing in pin.groups("timing")
               if timing.unquoted("related_pin") == table.related_pin
               and timing.unquoted("timing_type") == table.timing_type
               and timing.unquoted("when") == table.when]
    if len(timings) != 1:
        raise TableFault(f"pin {table.pin} has {len(timings)} timing groups of this kind, not 1")
    groups = timings[0].groups(table.name)
    if len(groups) != 1:
        raise TableFault("the table is missing" if not groups else f"the table appears {len(groups)} times")
    return lookup(library, groups[0])


# search

@dataclass(frozen=True)
class Trial:
    offset: float
    pushout: float | None

    def passes(self) -> bool:
        return self.pushout is not None and self.pushout <= PUSHOUT


@dataclass
class Bracket:
    failing: float
    passing: float
    trials: list[Trial] = field(default_factory=list)


def crossing(near: Trial, far: Trial) -> float | None:
    """Offset where the line through two trials in log push-out meets the limit.

    Close to the failure the push-out grows about exponentially as the offset shrinks, so log
    push-out is nearly straight there. A push-out at or below zero gives no line.
    """
    if near.pushout is None or far.pushout is None or near.pushout <= 0 or far.pushout <= 0:
        return None
    if near.pushout == far.pushout:
        return None
    slope = (math.log(far.pushout) - math.log(near.pushout)) / (far.offset - near.offset)
    return near.offset + (math.log(PUSHOUT) - math.log(near.pushout)) / slope


def next_offset(failing: Trial, passing: Trial, second: Trial | None, last: Trial, spans: list[float]) -> float:
    span = passing.offset - failing.offset
    middle = failing.offset + span / 2

    # bisect when two steps have not halved the bracket
    if len(spans) >= 3 and spans[-1] > spans[-3] / 2:
        return middle

    if failing.pushout is not None:
        guess = crossing(failing, passing)
    elif second is not None:
        guess = crossing(passing, second)
        # far from the failure the push-out is flat, and a long reach from there lands anywhere
        if guess is not None and passing.offset - guess > second.offset - passing.offset:
            guess = None
    else:
        guess = None
    if guess is None:
        return middle

    # A secant on a curved push-out keeps landing on the side of the last trial, so we aim a
    # quarter of the reported bracket past it to close the bracket from the other side.
    guess += REPORTED / 4 if last is failing else -REPORTED / 4
    margin = span / 16
    return min(max(guess, failing.offset + margin), passing.offset - margin)


def search(evaluate: Callable[[float], float | None], start: float, step: float,
           settled: Callable[[float, float], bool], narrowest: float | None = None) -> Bracket:
    """Bracket the least passing offset from `start`, and narrow it until `settled` accepts it."""
    trials: list[Trial] = []

    def run(offset: float) -> Trial:
        if len(trials) >= MOST:
            raise SearchError(f"no settled bracket after {MOST} captures: "
                              + ", ".join(f"{trial.offset:.2f} ps {trial.pushout}" for trial in trials))
        trial = Trial(offset, evaluate(offset))
        trials.append(trial)
        return trial

    # bracket
    first = run(start)
    failing, passing = (None, first) if first.passes() else (first, None)
    reach = step
    while failing is None or passing is None:
        if passing is None:
            offset = failing.offset + reach
        else:
            offset = passing.offset - reach
            if narrowest is not None and offset < narrowest:
                if passing.offset <= narrowest:
                    raise SearchError(f"the capture still passes at {narrowest:g} ps")
                offset = narrowest
        if abs(offset) > FARTHEST:
            raise SearchError(f"no bracket within {FARTHEST:g} ps: "
                              + ", ".join(f"{trial.offset:.2f} ps {trial.pushout}" for trial in trials))
        trial = run(offset)
        if trial.passes():
            passing = trial
        else:
            failing = trial
        reach *= 2

    # narrow
    spans = [passing.offset - failing.offset]
    while not settled(failing.offset, passing.offset):
        above = [trial for trial in trials if trial.passes() and trial.offset > passing.offset]
        second = min(above, key=lambda trial: trial.offset) if above else None
        trial = run(next_offset(failing, passing, second, trials[-1], spans))
        if trial.passes():
            passing = trial
        else:
            failing = trial
        spans.append(passing.offset - failing.offset)
    return Bracket(failing.offset, passing.offset, trials)


# comparison

def bracket_error(low: float, high: float, liberty: float) -> float:
    """Largest distance from the Liberty value to any value the bracket allows."""
    return max(abs(low - liberty), abs(high - liberty))


def decided(low: float, high: float, liberty: float, allowed: float) -> bool:
    return bracket_error(low, high, liberty) <= allowed or low >= liberty + allowed or high < liberty - allowed


def stop_rule(liberty: float, allowed: float) -> Callable[[float, float], bool]:
    """A bracket of 1 ps will do once it settles the comparison, else we go on down to 0.1 ps."""
    def settled(low: float, high: float) -> bool:
        width = high - low
        return width <= FINEST or (width <= REPORTED and decided(low, high, liberty, allowed))
    return settled


@dataclass
class Row:
    cell: str
    corner: str
    table: Table
    point: tuple[float, ...] = ()
    liberty: float | None = None
    bracket: Bracket | None = None
    fault: str | None = None
    # a clock gate's unconditioned group is judged by the search of its `when` group's point
    twin: "Row | None" = None

    @property
    def where(self) -> str:
        if len(self.point) == 2:
            place = f" at data {self.point[0]:g} ps, clock {self.point[1]:g} ps"
        elif self.point:
            place = f" at clock {self.point[0]:g} ps"
        else:
            place = ""
        return f"{self.cell} {self.corner} {self.table.title}{place}"

    @property
    def error(self) -> float:
        if self.fault or self.bracket is None or self.liberty is None:
            return math.inf
        return bracket_error(self.bracket.failing, self.bracket.passing, self.liberty)

    def values(self) -> str:
        if self.fault:
            return self.fault
        return (f"search {self.bracket.failing:.2f} to {self.bracket.passing:.2f} ps, "
                f"Liberty {self.liberty:.2f} ps, error {self.error:.2f} ps")


def misses(rows: list[Row], allowed: float) -> list[Row]:
    return [row for row in rows if not row.error <= allowed]


def worst(rows: list[Row]) -> Row:
    return max(rows, key=lambda row: row.error)


# captures

SERIAL = itertools.count()


class Captures:
    """Our own captures of one cell at one corner, sharing a reference per history, captured level and slew."""

    def __init__(self, bench, flop: Flop | Latch, runner: Runner, label: str):
        self.bench, self.flop, self.runner, self.label = bench, flop, runner, label
        self.references: dict[tuple[str, int, float], float] = {}
        self.lock = threading.Lock()
        self.count = 0

    def run(self, template: str, point, expect: dict[str, int], optional: set[str]) -> dict:
        deck = self.bench.deck(template, [point], f"{self.label}_{next(SERIAL):05d}", expect=expect,
                               optional=optional, captures=1, options=OPTIONS)
        with self.lock:
            self.count += 1
        return self.runner.run_one(deck)

    def delay(self, point) -> float | None:
        result = self.run("constraint", point, {"final": 1, "delay": 1}, {"delay"})
        return result["delay"][0] if result.get("delay") else None

    def excursion(self, point) -> float:
        inside_window(point, self.label)
        result = self.run("excursion", point, {"final": 1, "peak": 1}, set())
        return excursion_pushout(result["peak"][0], int(point.values["held"]), self.bench.vdd)

    def reference_point(self, history: str, level: int, slew: float):
        """The capture of `level` with the data edge far from the clock, for one history.

        A flip-flop's hold capture changes D 60 ps ahead of the clock edge and its setup capture long
        before it, and the delay remembers that (0.27% at tt_0p70v_125c_1e8s), so each kind has its
        own, at the clock slew. A high pulse has a hold capture's history; a low pulse takes the setup
        one, because a wide low pulse can hang ngspice (FARTHEST). A latch's setup times D through
        the open latch, so its reference is at the data slew, and its pulse takes a wide pulse.
        """
        flop, bench = self.flop, self.bench
        if isinstance(flop, ClockGate):
            if history != "open_take":
                raise SearchError(f"a clock gate has no {history} reference")
            return pulse_point(flop, bench, history, slew * PS, (REFERENCE_OFFSET + 2 * slew * RAMP) * PS, LOAD)
        if history == "high_pulse":
            return flop.pulse_point(bench, level, True, slew * PS, (REFERENCE_OFFSET + 2 * slew * RAMP) * PS, LOAD)
        new = level if history == "setup" else 1 - level
        edge = "rise" if new else "fall"
        if isinstance(flop, Latch):
            return flop.constraint_point(bench, history, edge, slew * PS, REFERENCE_DATA_SLEW * PS,
                                         REFERENCE_OFFSET * PS, LOAD)
        return flop.constraint_point(bench, history, edge, REFERENCE_DATA_SLEW * PS, slew * PS,
                                     REFERENCE_OFFSET * PS, LOAD)

    def reference(self, history: str, level: int, slew: float) -> float:
        key = (history, level, slew)
        if key not in self.references:
            delay = self.delay(self.reference_point(history, level, slew))
            if delay is None:
                raise SearchError(f"{self.label}: the {history} reference capture of {level} at a {slew:g} ps "
                                  "slew failed")
            with self.lock:
                self.references[key] = delay
        return self.references[key]


@dataclass(frozen=True)
class Probe:
    """One table point: the capture at an offset or width in ps, and where its search starts.

    A probe that watches a held level has no reference (`history` None).
    """

    level: int
    slew: float
    history: str | None
    build: Callable[[float], object]
    narrowest: float | None


def gate_pulses(captures: Captures, table: Table, slew: float) -> tuple[Probe, ...]:
    """A clock gate's pulse table is the largest of the pulse kinds that its group and edge take."""
    gate, bench = captures.flop, captures.bench
    kinds = {(True, "rise"): ("open_high",), (True, "fall"): ("open_low", "open_take"),
             (False, "fall"): ("closed_take",)}.get((gate.opened_by(table.when or ""), table.name.split("_")[0]))
    if kinds is None:
        raise SearchError(f"{table.title} is not built for a clock gate")

    def build(kind):
        return lambda width: pulse_point(gate, bench, kind, slew * PS, width * PS, LOAD)

    return tuple(Probe(1, slew, kind if PULSES[kind][0] == "delay" else None, build(kind), NARROWEST_PULSE)
                 for kind in kinds)


def probe(captures: Captures, table: Table, point: tuple[float, ...]) -> Probe | tuple[Probe, ...]:
    flop, bench = captures.flop, captures.bench
    edge = table.name.split("_")[0]
    if table.kind == "pulse" and isinstance(flop, ClockGate):
        return gate_pulses(captures, table, point[0])
    if table.kind == "pulse":
        slew = point[0]
        level = parse_when(table.when).get(flop.data) if table.when else None
        if level is None:
            raise SearchError(f"{table.title} sets no level on {flop.data}")
        high = edge == "rise"
        if isinstance(flop, Latch):
            history = "high_pulse" if high else None
            if history is None:
                raise SearchError(f"{table.title}: a latch's low pulse is not built")
        else:
            history = "hold" if high else "setup"
        return Probe(level, slew, history,
                     lambda width: flop.pulse_point(bench, level, high, slew * PS, width * PS, LOAD),
                     NARROWEST_PULSE)

    data, clock = point
    new = 1 if edge == "rise" else 0
    level = new if table.kind == "setup" else 1 - new
    if flop.criterion(table.kind, edge) == "excursion":
        history, slew = None, clock
    else:
        history, slew = table.kind, flop.reference_slew(data, clock)
    return Probe(level, slew, history,
                 lambda offset: flop.constraint_point(bench, table.kind, edge, data * PS, clock * PS, offset * PS,
                                                      LOAD),
                 None)


def measure(captures: Captures, target: Probe | tuple[Probe, ...], liberty: float, allowed: float) -> Bracket:
    if isinstance(target, tuple) and len(target) == 1:
        target = target[0]
    if isinstance(target, tuple):
        return largest(captures, target, liberty)
    return search(pushout_of(captures, target), start_of(liberty, target.narrowest), STEP, stop_rule(liberty, allowed),
                  target.narrowest)


def largest(captures: Captures, targets: tuple[Probe, ...], liberty: float) -> Bracket:
    """The bracket of the largest of several limits, each searched down to a reported bracket.

    A limit that does not bind may lie far below the Liberty value, so no search stops on the
    comparison; the largest limit lies between the largest failing and the largest passing ends.
    """
    found = [search(pushout_of(captures, target), start_of(liberty, target.narrowest), STEP,
                    lambda low, high: high - low <= REPORTED, target.narrowest)
             for target in targets]
    return Bracket(max(item.failing for item in found), max(item.passing for item in found),
                   [trial for item in found for trial in item.trials])


def pushout_of(captures: Captures, target: Probe) -> Callable[[float], float | None]:
    if target.history is None:
        return lambda offset: captures.excursion(target.build(offset))
    reference = captures.reference(target.history, target.level, target.slew)

    def pushout(offset: float) -> float | None:
        delay = captures.delay(target.build(offset))
        return None if delay is None else delay / reference - 1
    return pushout


def start_of(liberty: float, narrowest: float | None) -> float:
    """First offset or width of a search: half a reported bracket on the passing side of the Liberty value."""
    start = liberty + REPORTED / 2
    return start if narrowest is None else max(start, narrowest)


# run

@dataclass
class CornerRun:
    name: str
    rows: list[Row]
    captures: int
    references: int
    cpu: float


def points_of(table: Table) -> list[tuple[float, ...]]:
    return [(slew,) for slew in SLEWS] if table.kind == "pulse" else list(PAIRS)


def slews_of(point: tuple[float, ...]) -> dict[str, float]:
    # a pulse table indexes the clock by its own transition, under either name
    if len(point) == 1:
        return {DATA: point[0], CLOCK: point[0]}
    return {DATA: point[0], CLOCK: point[1]}


def check_cell(cell: str, entry, scenario, runner: Runner, allowed: float) -> tuple[list[Row], list[Captures]]:
    corner = entry.corner
    record = load_cell(cell, corner.process)
    netlist = netlist_path(scenario, corner.name, cell)
    if not netlist.is_file():
        raise FileNotFoundError(f"no netlist {netlist}")
    library = read_library(library_path(scenario, corner.name), cells={cell})

    tables = [table for table in shipped_tables(timing_arcs(record.cell))
              if entry.writes_pin(cell, table.pin, table.timing_type)]
    if not tables:
        raise SearchError(f"{corner.name} writes no setup, hold or pulse-width table of {cell}")
    bench = bench_for(record, corner, netlist, States(runner))

    # a clock gate is searched from each side input with the other one low
    if is_clock_gate(record.cell):
        gate = ClockGate.from_cell(record.cell)
        views = {pin: GateInput(gate, pin) for pin in (gate.enable, gate.test)}
        captures_of = {pin: Captures(bench, view, runner, f"check_{corner.name}_{pin}") for pin, view in views.items()}
        captures_of[gate.clock] = Captures(bench, gate, runner, f"check_{corner.name}_{gate.clock}")
    else:
        captures_of = {None: Captures(bench, storage(record.cell), runner, f"check_{corner.name}")}

    def captures_for(table: Table) -> Captures:
        key = table.pin if None not in captures_of else None
        if key not in captures_of:
            raise SearchError(f"{cell} {table.title} is on pin {table.pin}, which is not built yet")
        return captures_of[key]

    rows, work, searched = [], [], {}
    for table in sorted(tables, key=lambda table: table.when is None):
        try:
            found = built_table(library, cell, table)
        except TableFault as fault:
            rows.append(Row(cell, corner.name, table, fault=str(fault)))
            continue
        for point in points_of(table):
            row = Row(cell, corner.name, table, point)
            rows.append(row)
            key = (table.pin, table.related_pin, table.timing_type, table.name, point)
            shared = None not in captures_of and table.when is None
            if shared:
                if key not in searched:
                    row.fault = "no conditioned group was read to share its search"
                    continue
                row.twin = searched[key]
            else:
                searched[key] = row
            try:
                row.liberty = found.at(slews_of(point))
            except OutsideTable as fault:
                row.fault = str(fault)
                continue
            if not shared:
                work.append((row, probe(captures_for(table), table, point)))

    def solve(item):
        row, target = item
        row.bracket = measure(captures_for(row.table), target, row.liberty, allowed)

    with ThreadPoolExecutor(max_workers=runner.jobs) as pool:
        keys = sorted({(row.table.pin if None not in captures_of else None, item.history, item.level, item.slew)
                       for row, target in work for item in (target if isinstance(target, tuple) else (target,))
                       if item.history is not None}, key=str)
        list(pool.map(lambda key: captures_of[key[0]].reference(*key[1:]), keys))
        list(pool.map(solve, work))
    for row in rows:
        if row.twin is not None:
            row.bracket = row.twin.bracket
    return rows, list(captures_of.values())


def run(scenario_path: Path = SCENARIO, build: Path = BUILD, limits: Path = LIMITS) -> tuple[list[CornerRun], str]:
    allowed = limit("constraint", "max_error_ps", limits)
    scenario = load(scenario_path)
    runner = Runner(build)
    corners = []
    # a corner whose scenario leaves every constraint kind out has no table to check
    checked = [entry for entry in scenario.corners
               if any(entry.writes(timing_type) for timing_type in KINDS)]
    if not checked:
        raise SearchError(f"no corner of {scenario_path} writes setup, hold or pulse-width tables")
    for entry in checked:
        for cell in entry.cells:
            started = cpu_seconds()
            rows, captures = check_cell(cell, entry, scenario, runner, allowed)
            # ended sessions count among this process's children, so the CPU below holds them
            runner.close()
            corners.append(CornerRun(entry.corner.name, rows, sum(item.count for item in captures),
                                     sum(len(item.references) for item in captures), cpu_seconds() - started))
    unchecked = [entry.corner.name for entry in scenario.corners if entry not in checked]
    if unchecked:
        return corners, f"{runner.summary()}; no table at {', '.join(unchecked)}, whose scenario leaves the constraint kinds out"
    return corners, runner.summary()


def describe(row: Row, allowed: float) -> str:
    verdict = "ok" if row.error <= allowed else "FAIL"
    if row.twin is not None:
        count = f", the search of {row.twin.table.title}"
    else:
        count = f", {len(row.bracket.trials)} captures" if row.bracket else ""
    return f"  {row.where}: {row.values()}{count}, {verdict}"


def main(scenario_path: Path = SCENARIO) -> int:
    try:
        allowed = limit("constraint", "max_error_ps")
        corners, summary = run(scenario_path)
    except Exception as error:
        return could_not_run("constraint", error)

    rows = [row for corner in corners for row in corner.rows]
    missed = misses(rows, allowed)
    cost = ", ".join(f"{corner.name} {corner.captures} captures with {corner.references} references "
                     f"in {corner.cpu:.0f} s CPU" for corner in corners)
    setting = f"{cost}; {summary}"
    if missed:
        first = worst(missed)
        more = f", and {len(missed) - 1} more" if len(missed) > 1 else ""
        detail = first.values() if first.fault else f"{first.values()}, more than {allowed:g} ps"
        print(f"constraint: FAIL, {first.where}: {detail}{more} ({setting}):")
    else:
        top = worst(rows)
        print(f"constraint: PASS, {len(rows)} points within {allowed:g} ps of our own search, worst "
              f"{top.error:.2f} ps at {top.where} ({setting}):")
    for row in rows:
        print(describe(row, allowed))
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())

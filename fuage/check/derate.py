"""derate check: each factor against our own reading of both libraries, and OpenSTA applying the file."""

from __future__ import annotations

import bisect
import csv
import hashlib
import math
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from fuage import flow
from fuage.check.limits import LIMITS, could_not_run, limit
from fuage.scenario import load
from fuage.sta.derate import faster_path

SCENARIO = Path("scenarios/ci.toml")
NETLIST = Path("tests/cases/derate_path.v")
TOP = "derate_path"
SCRIPT = Path(__file__).parents[1] / "sta" / "derate_path.tcl"
DIGITS = 4
PICOSECOND = 1e-12


class DerateCheckError(Exception):
    pass


# Liberty, read again

@dataclass
class Node:
    kind: str
    args: list[str]
    simple: dict[str, str] = field(default_factory=dict)
    complex: dict[str, list[str]] = field(default_factory=dict)
    children: list["Node"] = field(default_factory=list)
    line: int = 0

    def each(self, kind: str) -> list["Node"]:
        return [child for child in self.children if child.kind == kind]


LEXEME = re.compile(r'(?P<skip>\s+|/\*.*?\*/|\\\r?\n)|(?P<string>"[^"]*")|(?P<mark>[{}();:,])'
                    r'|(?P<word>[^\s{}();:,"\\]+)', re.DOTALL)


def lexemes(text: str, source: str) -> list[tuple[str, int]]:
    found, position, line = [], 0, 1
    while position < len(text):
        match = LEXEME.match(text, position)
        if match is None:
            raise DerateCheckError(f"{source}:{line}: cannot read {text[position:position + 20]!r}")
        if match.lastgroup != "skip":
            found.append((match.group().replace("\\\n", ""), line))
        line += match.group().count("\n")
        position = match.end()
    return found


class Reader:
    def __init__(self, text: str, source: str):
        self.items = lexemes(text, source)
        self.source = source
        self.at = 0

    def take(self, wanted: str | None = None) -> str:
        if self.at >= len(self.items):
            raise DerateCheckError(f"{self.source}: the file ends inside a group")
        text, line = self.items[self.at]
        if wanted is not None and text != wanted:
            raise DerateCheckError(f"{self.source}:{line}: expected {wanted!r}, found {text!r}")
        self.at += 1
        return text

    def peek(self) -> str:
        return self.items[self.at][0] if self.at < len(self.items) else ""

    def statement(self, parent: Node) -> None:
        line = self.items[self.at][1] if self.at < len(self.items) else 0
        name = self.take()
        if self.peek() == ":":
            self.take(":")
            parts = []
            while self.peek() not in (";", "}", ""):
                parts.append(self.take())
            self.take(";")
            parent.simple[name] = " ".join(part.strip('"') for part in parts)
            return
        self.take("(")
        args = []
        while self.peek() != ")":
            token = self.take()
            if token != ",":
                args.append(token.strip('"'))
        self.take(")")
        if self.peek() == "{":
            self.take("{")
            group = Node(name, args, line=line)
            while self.peek() != "}":
                self.statement(group)
            self.take("}")
            parent.children.append(group)
        else:
            self.take(";")
            parent.complex[name] = args

    def library(self) -> Node:
        top = Node("file", [])
        self.statement(top)
        if self.at != len(self.items) or len(top.each("library")) != 1:
            raise DerateCheckError(f"{self.source}: expected one library group and nothing after it")
        return top.each("library")[0]


def read_liberty(path: Path) -> Node:
    try:
        text = Path(path).read_text(encoding="latin-1")
    except OSError as error:
        raise DerateCheckError(f"cannot read {path}: {error.strerror}") from None
    return Reader(text, str(path)).library()


@dataclass(frozen=True)
class Grid:
    slews: list[float]
    loads: list[float]
    rows: list[list[float]]

    def value(self, slew: float, load: float) -> float:
        """Along the load in the two slew rows around the point, then along the slew."""
        def between(axis: list[float], x: float) -> tuple[int, float]:
            if x < axis[0] or x > axis[-1]:
                raise DerateCheckError(f"{x:g} is off the fresh index {axis}")
            k = min(max(bisect.bisect_right(axis, x) - 1, 0), len(axis) - 2)
            return k, (x - axis[k]) / (axis[k + 1] - axis[k])

        i, s = between(self.slews, slew)
        j, t = between(self.loads, load)
        low = self.rows[i][j] + t * (self.rows[i][j + 1] - self.rows[i][j])
        high = self.rows[i + 1][j] + t * (self.rows[i + 1][j + 1] - self.rows[i + 1][j])
        return low + s * (high - low)


def floats(texts: list[str], where: str) -> list[float]:
    try:
        return [float(item) for text in texts for item in text.split(",")]
    except ValueError:
        raise DerateCheckError(f"{where}: {texts} holds something that is not a number") from None


def tables(path: Path) -> tuple[str, dict[tuple[str, str, str, str, str, str, str], Grid]]:
    """(cell, pin, related pin, timing type, sense, when, table) to its delay grid, slew first."""
    library = read_liberty(path)
    if library.simple.get("time_unit") != "1ps":
        raise DerateCheckError(f"{path}: time_unit is {library.simple.get('time_unit')}, not 1ps")
    templates = {node.args[0]: node for node in library.each("lu_table_template") if node.args}
    found = {}
    for cell in library.each("cell"):
        for pin in cell.each("pin"):
            for timing in pin.each("timing"):
                for table in timing.children:
                    if table.kind not in ("cell_rise", "cell_fall"):
                        continue
                    where = f"{path}:{table.line}"
                    template = templates.get(table.args[0] if table.args else "")
                    if template is None:
                        raise DerateCheckError(f"{where}: unknown template {table.args}")
                    first = floats(table.complex.get("index_1") or template.complex.get("index_1", []), where)
                    second = floats(table.complex.get("index_2") or template.complex.get("index_2", []), where)
                    rows = [floats([row], where) for row in table.complex.get("values", [])]
                    widths = {len(row) for row in rows}
                    if not first or not second or len(rows) != len(first) or widths != {len(second)}:
                        raise DerateCheckError(f"{where}: the values do not fit the index")
                    order = (template.simple.get("variable_1"), template.simple.get("variable_2"))
                    if order == ("total_output_net_capacitance", "input_net_transition"):
                        first, second, rows = second, first, [list(column) for column in zip(*rows)]
                    elif order != ("input_net_transition", "total_output_net_capacitance"):
                        raise DerateCheckError(f"{where}: template {table.args[0]} has variables {order}")
                    key = (cell.args[0], pin.args[0], timing.simple.get("related_pin", ""),
                           timing.simple.get("timing_type", "combinational"), timing.simple.get("timing_sense", ""),
                           timing.simple.get("when", ""), table.kind)
                    found[key] = Grid(first, second, rows)
    if not library.args or not found:
        raise DerateCheckError(f"{path}: no library name or no cell_rise and cell_fall tables")
    return library.args[0], found


def starting_edges(timing_type: str, sense: str, table: str) -> list[str]:
    """Which input edge OpenSTA files this table's delays under."""
    edge_type = {"rising_edge": ["rise"], "falling_edge": ["fall"]}
    if timing_type in edge_type:
        return edge_type[timing_type]
    same = "rise" if table == "cell_rise" else "fall"
    other = "fall" if same == "rise" else "rise"
    by_sense = {"positive_unate": [same], "negative_unate": [other], "non_unate": ["rise", "fall"]}
    if sense not in by_sense:
        raise DerateCheckError(f"a {timing_type} arc has timing_sense {sense!r}")
    return by_sense[sense]


def unpartnered(fresh: Path, aged: Path) -> list[str]:
    """Cells with delay tables in the aged library and none in the fresh one."""
    fresh_cells = {key[0] for key in tables(fresh)[1]}
    return sorted({key[0] for key in tables(aged)[1]} - fresh_cells)


def own_points(fresh: Path, aged: Path) -> list[tuple[tuple, float, float, float, float]]:
    """(table key, slew, load, fresh, aged) at every point of every aged delay table of a cell both hold."""
    _, before = tables(fresh)
    _, after = tables(aged)
    fresh_cells = {key[0] for key in before}
    found = []
    for key, grid in after.items():
        if key[0] not in fresh_cells:
            continue
        if key not in before:
            raise DerateCheckError(f"{aged}: {key[0]} {key[2]} to {key[1]} {key[6]} has no fresh table")
        for i, slew in enumerate(grid.slews):
            for j, load in enumerate(grid.loads):
                fresh_value, aged_value = before[key].value(slew, load), grid.rows[i][j]
                # a value that is not a positive number would make a ratio that no max or min rejects
                if not all(math.isfinite(value) and value > 0 for value in (fresh_value, aged_value)):
                    raise DerateCheckError(f"{key[0]} {key[2]} to {key[1]} {key[6]} at {slew:g} ps, {load:g} fF is "
                                           f"{fresh_value:g} ps fresh and {aged_value:g} ps aged")
                found.append((key, slew, load, fresh_value, aged_value))
    return found


def expected_factors(fresh: Path, aged: Path) -> dict[str, dict[tuple[str, str], float]]:
    """Per cell and input edge, the largest (late) and smallest (early) aged-over-fresh ratio."""
    ratios: dict[tuple[str, str], list[float]] = {}
    for key, _, _, before, after in own_points(fresh, aged):
        for edge in starting_edges(key[3], key[4], key[6]):
            ratios.setdefault((key[0], edge), []).append(after / before)
    out: dict[str, dict[tuple[str, str], float]] = {}
    for (cell, edge), values in ratios.items():
        out.setdefault(cell, {})[edge, "late"] = max(values)
        out.setdefault(cell, {})[edge, "early"] = min(values)
    return out


def faster_misses(path: Path, fresh: Path, aged: Path) -> list[str]:
    """The list of faster points must hold exactly the aged points below their fresh value."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if not line.startswith("#")]
    except OSError as error:
        raise DerateCheckError(f"cannot read {path}: {error.strerror}") from None
    rows = list(csv.DictReader(lines))
    try:
        listed = {(row["cell"], row["pin"], row["related_pin"], row["timing_type"], row["timing_sense"], row["when"],
                   row["table"], float(row["slew_ps"]), float(row["load_ff"])) for row in rows}
    except (KeyError, TypeError, ValueError):
        raise DerateCheckError(f"{path} is not a list of table points") from None
    faster = {(*key, slew, load) for key, slew, load, before, after in own_points(fresh, aged) if after < before}
    misses = [f"{path.name} leaves out {point[0]} {point[2]} to {point[1]} {point[6]} at {point[7]:g} ps, "
              f"{point[8]:g} fF, which is faster aged" for point in sorted(faster - listed)]
    misses += [f"{path.name} lists {point[0]} {point[2]} to {point[1]} {point[6]} at {point[7]:g} ps, {point[8]:g} fF, "
               "which is not faster aged" for point in sorted(listed - faster)]
    return misses


# The derate file

FACTOR = re.compile(r"set_timing_derate -cell_delay -(late|early) -(rise|fall) (\S+) \[get_lib_cells ([^/\s]+)/(\S+)\]")
SOURCE = re.compile(r"# (fresh|aged) (\S+) sha256 ([0-9a-f]{64})")
LEFT_OUT = re.compile(r"# no factors for (\S+) \((.*)\)")


@dataclass
class Written:
    sources: dict[str, tuple[str, str]]
    drift_stated: bool
    factors: dict[str, dict[tuple[str, str], float]]
    libraries: set[str]
    twice: list[str]
    left_out: dict[str, str]


def read_derate(path: Path) -> Written:
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DerateCheckError(f"cannot read {path}: {error.strerror}") from None
    written = Written({}, False, {}, set(), [], {})
    for number, line in enumerate(lines, 1):
        text = line.strip()
        source = SOURCE.fullmatch(text)
        if source:
            written.sources[source.group(1)] = (source.group(2), source.group(3))
        left_out = LEFT_OUT.fullmatch(text)
        if left_out:
            written.left_out[left_out.group(1)] = left_out.group(2).strip()
        if text.startswith("#"):
            written.drift_stated |= "Drift parameters" in text and "assumed, uncalibrated" in text
            continue
        if not text:
            continue
        match = FACTOR.fullmatch(text)
        if match is None:
            raise DerateCheckError(f"{path}:{number}: cannot read {text!r}")
        sense, edge, value, library, cell = match.groups()
        try:
            factor = float(value)
        except ValueError:
            raise DerateCheckError(f"{path}:{number}: factor {value!r} is not a number") from None
        cell_factors = written.factors.setdefault(cell, {})
        if (edge, sense) in cell_factors:
            written.twice.append(f"{cell} -{sense} -{edge}")
        cell_factors[edge, sense] = factor
        written.libraries.add(library)
    return written


def digest(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def factor_misses(written: Written, expected: dict[str, dict[tuple[str, str], float]], fresh: Path, aged: Path,
                  fresh_name: str, allowed: float) -> list[str]:
    misses = []
    for role, path in (("fresh", fresh), ("aged", aged)):
        recorded = written.sources.get(role)
        if recorded is None or Path(recorded[0]).resolve() != Path(path).resolve() or recorded[1] != digest(path):
            misses.append(f"the file does not name the {role} library {path} with its present sha256")
    if not written.drift_stated:
        misses.append("the file does not say that the drift parameters are assumed, uncalibrated")
    if written.libraries - {fresh_name}:
        misses.append(f"factors are scoped to {', '.join(sorted(written.libraries - {fresh_name}))}, not {fresh_name}")
    misses += [f"{name} is set twice" for name in written.twice]
    for cell in sorted(set(expected) | set(written.factors)):
        if cell not in expected:
            misses.append(f"{cell} has factors, but the libraries give it no ratio")
            continue
        wanted, found = expected[cell], written.factors.get(cell, {})
        for edge, sense in sorted(set(wanted) | set(found)):
            name = f"{cell} -{sense} -{edge}"
            if (edge, sense) not in found:
                misses.append(f"{name} is missing; the libraries give {wanted[edge, sense]:.9f}")
            elif (edge, sense) not in wanted:
                misses.append(f"{name} is {found[edge, sense]:.9f}, but no arc of {cell} starts on a {edge}")
            elif not abs(found[edge, sense] - wanted[edge, sense]) <= allowed:
                misses.append(f"{name} is {found[edge, sense]:.9f}; the libraries give {wanted[edge, sense]:.9f}")
    return misses


def left_out_misses(written: Written, unpartnered_cells: list[str], fresh: Path, aged: Path) -> list[str]:
    """Every aged cell without a fresh partner must be named as left out with a reason, and only those."""
    misses = []
    for cell in unpartnered_cells:
        if cell not in written.left_out:
            misses.append(f"{cell} is in {aged} but not in {fresh}, and the file does not name it as left out")
        elif not written.left_out[cell]:
            misses.append(f"the file leaves out {cell} without a reason")
    for cell in sorted(set(written.left_out) - set(unpartnered_cells)):
        misses.append(f"the file names {cell} as left out, but it is not a cell of {aged} without a partner "
                      f"in {fresh}")
    return misses


# OpenSTA

PIN_LINE = re.compile(r"\s*(?P<numbers>(?:-?\d+\.\d+\s+){3,4})(?P<edge>[\^v])\s+(?P<pin>\S+/\S+)"
                      r"\s+\((?P<cell>[^)]+)\)\s*")
EDGE = {"^": "rise", "v": "fall"}


@dataclass(frozen=True)
class Reported:
    path_delay: str
    instance: str
    cell: str
    from_pin: str
    from_edge: str
    to_pin: str
    to_edge: str
    slew: str
    load: str
    delay: str

    def __str__(self) -> str:
        return (f"{self.instance} ({self.cell}) {self.from_pin} {self.from_edge} to {self.to_pin} {self.to_edge}, "
                f"{self.path_delay}")


def reported_arcs(text: str) -> list[Reported]:
    found = []
    for block in text.split("Startpoint:")[1:]:
        kind = re.search(r"Path Type: (max|min)", block)
        if kind is None or "data arrival time" not in block:
            raise DerateCheckError(f"OpenSTA printed a path without its type or arrival: {block[:200]!r}")
        previous = None
        for line in block.split("data arrival time")[0].splitlines():
            match = PIN_LINE.fullmatch(line)
            if match is None:
                continue
            numbers = match.group("numbers").split()
            instance, pin = match.group("pin").rsplit("/", 1)
            if len(numbers) == 4 and previous and previous[0] == instance:
                found.append(Reported(kind.group(1), instance, match.group("cell"), previous[1], previous[2], pin,
                                      EDGE[match.group("edge")], previous[3], numbers[0], numbers[2]))
            previous = (instance, pin, EDGE[match.group("edge")], numbers[0]) if len(numbers) == 3 else None
    return found


def printed(value: float) -> str:
    return f"{value:.{DIGITS}f}"


def scaled(delay: float, factor: float) -> str:
    # OpenSTA keeps times in seconds as single-precision floats and converts them back to ps in
    # single precision too. Every step below is rounded as it does, because a product taken in
    # double precision misses the last printed digit now and then (52.6047 ps x 1.162878061 gives
    # 61.1728, where OpenSTA prints 61.1729).
    single = numpy.float32
    seconds = single(delay) * single(PICOSECOND)
    return printed(float(seconds * single(factor) / single(PICOSECOND)))


def run_opensta(fresh: Path, derate: Path, netlist: Path, top: str, slew: float, load: float,
                folder: Path) -> tuple[str, list[str]]:
    """OpenSTA's output, and its warnings and errors before and after it sources the derate file."""
    if shutil.which("sta") is None:
        raise DerateCheckError("OpenSTA (sta) is not on the PATH")
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "run.tcl"
    values = {"fresh_library": Path(fresh).resolve(), "netlist": Path(netlist).resolve(), "top": top,
              "derate_file": Path(derate).resolve(), "slew": f"{slew:g}", "load": f"{load:g}", "digits": DIGITS}
    script.write_text("".join(f"set {name} {{{value}}}\n" for name, value in values.items())
                      + f"source {{{SCRIPT.resolve()}}}\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / "sta.log").write_text(text)
    before, started, rest = text.partition(f"fuage: sourcing {values['derate_file']}")
    during, finished, after = rest.partition(f"fuage: sourced {values['derate_file']}")
    complaints = [[line for line in part.splitlines() if line.startswith(("Warning", "Error"))]
                  for part in (before, during, after)]
    # only what OpenSTA says while it reads the derate file is held against the file
    if complaints[0] or not started:
        raise DerateCheckError(f"OpenSTA did not reach the derate file: {(complaints[0] or [text.strip()[-300:]])[0]}")
    if complaints[2]:
        raise DerateCheckError(f"OpenSTA complained after the derate file: {complaints[2][0]}")
    # an error in the file stops the script, and is then the file's fault
    if not complaints[1] and (not finished or done.returncode != 0):
        raise DerateCheckError(f"OpenSTA exited with {done.returncode}: {text.strip()[-300:]}")
    return text, complaints[1]


def grid_point(grid: Grid, slew: str, load: str) -> tuple[float, float] | None:
    slews = [value for value in grid.slews if printed(value) == slew]
    loads = [value for value in grid.loads if printed(value) == load]
    return (slews[0], loads[0]) if slews and loads else None


def common_point(fresh_tables: dict) -> tuple[float, float]:
    """A slew and a load on the grid of every delay table, the second of each axis where there is one."""
    slews = set.intersection(*(set(grid.slews) for grid in fresh_tables.values()))
    loads = set.intersection(*(set(grid.loads) for grid in fresh_tables.values()))
    if not slews or not loads:
        raise DerateCheckError("the delay tables of the fresh library share no grid point")
    slews, loads = sorted(slews), sorted(loads)
    return slews[min(1, len(slews) - 1)], loads[min(1, len(loads) - 1)]


def liberty_delay(arc: Reported, fresh_tables: dict) -> float:
    """The fresh table value of a reported arc; its slew and load must sit on the grid."""
    table = "cell_rise" if arc.to_edge == "rise" else "cell_fall"
    candidates = []
    for key, grid in fresh_tables.items():
        if (key[0], key[1], key[2], key[6]) == (arc.cell, arc.to_pin, arc.from_pin, table) \
                and arc.from_edge in starting_edges(key[3], key[4], table):
            point = grid_point(grid, arc.slew, arc.load)
            if point is None:
                raise DerateCheckError(f"{arc}: slew {arc.slew} ps and load {arc.load} fF are not a grid point")
            candidates.append(grid.value(*point))
    if not candidates:
        raise DerateCheckError(f"{arc}: the fresh library has no such table")
    return max(candidates) if arc.path_delay == "max" else min(candidates)


def judge_arc(arc: Reported, liberty: float, given: float, right: float, others: set[float],
              allowed: float) -> tuple[str | None, str]:
    """OpenSTA's delay must be Liberty times the file's factor, and that factor the one from the libraries."""
    sense = "late" if arc.path_delay == "max" else "early"
    hand = scaled(liberty, right)
    # a wrong factor that prints like the right one would let a swapped edge or sense through
    alike = sorted(value for value in others | {1.0} if value != right and scaled(liberty, value) == hand)
    if alike:
        raise DerateCheckError(f"{arc}: factors {right} and {alike[0]} print the same delay, so a swap cannot be seen")
    line = f"  {arc}: Liberty {printed(liberty)} ps x {right:.9f} = {hand} ps, OpenSTA {arc.delay} ps"
    if arc.delay != scaled(liberty, given):
        return (f"{arc}: OpenSTA {arc.delay} ps is not Liberty {printed(liberty)} ps x the file's {sense} "
                f"{arc.from_edge} factor {given:.9f} ({scaled(liberty, given)} ps)"), line + " FAIL"
    if not abs(given - right) <= allowed:
        return (f"{arc}: OpenSTA {arc.delay} ps, where Liberty {printed(liberty)} ps x the {sense} {arc.from_edge} "
                f"factor from the libraries {right:.9f} is {hand} ps"), line + " FAIL"
    return None, line + " ok"


def path_misses(arcs: list[Reported], fresh_tables: dict, written: dict[str, dict[tuple[str, str], float]],
                expected: dict[str, dict[tuple[str, str], float]], ports: int,
                allowed: float) -> tuple[list[str], list[str]]:
    """Every reported cell delay against its hand-scaled value, and the lines to print."""
    if len(arcs) != 4 * ports:
        raise DerateCheckError(f"OpenSTA reported {len(arcs)} cell arcs, not one on each of {4 * ports} paths")
    misses, lines = [], []
    for arc in arcs:
        key = (arc.from_edge, "late" if arc.path_delay == "max" else "early")
        wanted = expected.get(arc.cell, {})
        if key not in wanted:
            raise DerateCheckError(f"{arc}: the libraries give no ratio for this arc")
        # OpenSTA leaves a delay unscaled when the file sets no factor for its edge
        given = written.get(arc.cell, {}).get(key, 1.0)
        others = {value for other, value in wanted.items() if other != key}
        miss, line = judge_arc(arc, liberty_delay(arc, fresh_tables), given, wanted[key], others, allowed)
        lines.append(line)
        if miss:
            misses.append(miss)
    return misses, lines


# The check

@dataclass
class Result:
    corner: str
    misses: list[str]
    lines: list[str]


def check_corner(fresh: Path, aged: Path, derate: Path, netlist: Path, top: str, allowed: float,
                 folder: Path) -> tuple[list[str], list[str]]:
    for path in (fresh, aged, derate, netlist):
        if not Path(path).exists():
            raise DerateCheckError(f"no file {path}")
    fresh_name, fresh_tables = tables(fresh)
    expected = expected_factors(fresh, aged)
    written = read_derate(derate)
    unpartnered_cells = unpartnered(fresh, aged)
    misses = factor_misses(written, expected, fresh, aged, fresh_name, allowed)
    misses += left_out_misses(written, unpartnered_cells, fresh, aged)
    misses += faster_misses(faster_path(derate), fresh, aged)
    lines = [f"  {cell} -{sense} -{edge}: file {value:.9f}, libraries {expected[cell][edge, sense]:.9f}"
             for cell, values in sorted(written.factors.items()) for (edge, sense), value in sorted(values.items())
             if (edge, sense) in expected.get(cell, {})]
    lines += [f"  {cell}: no factors, named in the file ({written.left_out[cell]})"
              for cell in unpartnered_cells if written.left_out.get(cell)]

    slew, load = common_point(fresh_tables)
    text, complaints = run_opensta(fresh, derate, netlist, top, slew, load, folder)
    if complaints:
        return misses + [f"OpenSTA, reading {derate}: {line}" for line in complaints], lines
    outputs = sum(len(names.split(",")) for names in re.findall(r"^\s*output\s+([^;]*);", Path(netlist).read_text(),
                                                                re.MULTILINE))
    if not outputs:
        raise DerateCheckError(f"{netlist} declares no output")
    found, path_lines = path_misses(reported_arcs(text), fresh_tables, written.factors, expected, outputs, allowed)
    return misses + found, lines + path_lines


def run(scenario_path: Path = SCENARIO, limits_path: Path = LIMITS, netlist: Path = NETLIST,
        top: str = TOP) -> list[Result]:
    allowed = limit("derate", "max_factor_difference", limits_path)
    scenario = load(scenario_path)
    corners = flow.aged(scenario)
    if not corners:
        raise DerateCheckError(f"{scenario_path} has no aged corner")
    results = []
    for entry in corners:
        base = scenario.base(entry)
        fresh = flow.library_path(scenario, base.corner.name)
        aged = flow.library_path(scenario, entry.corner.name)
        derate = flow.derate_path(scenario, entry.corner.name)
        misses, lines = check_corner(fresh, aged, derate, netlist, top, allowed,
                                     Path("build/check/derate") / entry.corner.name)
        results.append(Result(entry.corner.name, misses, lines))
    return results


def main(scenario_path: Path = SCENARIO, limits_path: Path = LIMITS) -> int:
    try:
        allowed = limit("derate", "max_factor_difference", limits_path)
        results = run(scenario_path, limits_path)
    except Exception as error:
        return could_not_run("derate", error)
    misses = [f"{result.corner}: {miss}" for result in results for miss in result.misses]
    corners = ", ".join(result.corner for result in results)
    if misses:
        print(f"derate: FAIL, {misses[0]} ({len(misses)} misses at {corners})")
    else:
        print(f"derate: PASS, every factor at {corners} within {allowed:g} of the ratios read from both libraries, "
              f"and OpenSTA's cell delays equal Liberty times the factor to {DIGITS} decimals")
    for result in results:
        print(f"  {result.corner}:")
        print("\n".join(result.lines))
        for miss in result.misses:
            print(f"  FAIL {miss}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())

"""Scenario files: every input of a run, with no defaults."""

from __future__ import annotations

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from fuage.kit import PROCESSES, Corner

TOP_KEYS = {"cells", "duty_cells", "signal_probability", "clock_duty", "scan_enable_probability",
            "scan_data_probability", "params", "signoff", "corner"}
CORNER_KEYS = {"name", "model_card", "vdd", "temp", "stress_time_s", "tables", "cells"}
# pins whose setup and hold tables this corner leaves to the main job, per cell
OPTIONAL_CORNER_KEYS = {"main_job_pins"}
MODEL_CARDS = {f"7nm_{process.upper()}": process for process in PROCESSES}

# Every corner writes the first five kinds, because the fit, the derates and the energies stand on
# them. The constraint kinds can be left to the main job, and the cell is still whole without them.
TABLE_KINDS = ("delay", "slew", "capacitance", "leakage", "energy", "setup", "hold", "min_pulse_width")
REQUIRED_KINDS = TABLE_KINDS[:5]
CONSTRAINT_KINDS = {"setup_rising": "setup", "setup_falling": "setup", "hold_rising": "hold",
                    "hold_falling": "hold", "min_pulse_width": "min_pulse_width"}


# A direct cell takes every table from ngspice runs on the corner's own netlist. A fitted cell takes
# its delay and slew from the sensitivities fitted on the base corner, and the rest from the aged netlist.
METHODS = ("direct", "fit")


class ScenarioError(Exception):
    pass


@dataclass(frozen=True)
class ScenarioCorner:
    corner: Corner
    model_card: str
    stress_time: float
    tables: tuple[str, ...]
    cells: dict[str, str] = field(default_factory=dict, hash=False)
    main_job_pins: dict[str, tuple[str, ...]] = field(default_factory=dict, hash=False)

    def method(self, cell: str) -> str:
        if cell not in self.cells:
            raise ScenarioError(f"corner {self.corner.name} does not build {cell}")
        return self.cells[cell]

    @property
    def fitted(self) -> list[str]:
        return [cell for cell, method in self.cells.items() if method == "fit"]

    @property
    def direct(self) -> list[str]:
        return [cell for cell, method in self.cells.items() if method == "direct"]

    def writes(self, timing_type: str) -> bool:
        """Whether this corner writes the tables of a timing group of this type."""
        kind = CONSTRAINT_KINDS.get(timing_type)
        return kind is None or kind in self.tables

    def writes_pin(self, cell: str, pin: str, timing_type: str) -> bool:
        """Whether this corner writes a timing group of this type on this pin of the cell."""
        if not self.writes(timing_type):
            return False
        return not (CONSTRAINT_KINDS.get(timing_type) in ("setup", "hold") and pin in self.main_job_pins.get(cell, ()))

    @property
    def left_out(self) -> list[str]:
        return [kind for kind in TABLE_KINDS if kind not in self.tables]


@dataclass(frozen=True)
class Scenario:
    name: str
    path: Path
    cells: list[str]
    duty_cells: list[str]
    signal_probability: float
    clock_duty: float
    scan_enable_probability: float
    scan_data_probability: float
    params: Path
    signoff: list[Path]
    corners: list[ScenarioCorner]

    @property
    def build(self) -> Path:
        return Path("build") / self.name

    def corner(self, name: str) -> ScenarioCorner:
        for entry in self.corners:
            if entry.corner.name == name:
                return entry
        raise ScenarioError(f"{self.path}: no corner {name}")

    def base(self, aged: ScenarioCorner) -> ScenarioCorner:
        """The fresh corner with the aged corner's model card, supply and temperature."""
        found = bases(self.corners, aged)
        if len(found) != 1:
            raise ScenarioError(f"{self.path}: {no_single_base(found, aged)}; its derate needs exactly one such base")
        return found[0]

    @property
    def fitted(self) -> list[str]:
        """Cells that some aged corner takes from the fit, in the order of `cells`."""
        return [cell for cell in self.cells if self.fitting(cell)]

    def fitting(self, cell: str) -> list[ScenarioCorner]:
        return [entry for entry in self.corners if entry.cells.get(cell) == "fit"]


def bases(corners: list[ScenarioCorner], aged: ScenarioCorner) -> list[ScenarioCorner]:
    return [entry for entry in corners if entry.stress_time == 0
            and (entry.model_card, entry.corner.vdd, entry.corner.temp)
            == (aged.model_card, aged.corner.vdd, aged.corner.temp)]


def no_single_base(found: list[ScenarioCorner], aged: ScenarioCorner) -> str:
    state = "no fresh corner" if not found else f"{len(found)} fresh corners"
    return (f"{state} at {aged.model_card}, {aged.corner.vdd:g} V, {aged.corner.temp:g} C "
            f"for the aged corner {aged.corner.name}")


def keys(table: dict, allowed: set[str], where: str, optional: set[str] = frozenset()):
    unknown = sorted(set(table) - allowed - optional)
    if unknown:
        raise ScenarioError(f"{where}: unknown key {', '.join(unknown)}")
    missing = sorted(allowed - set(table))
    if missing:
        raise ScenarioError(f"{where}: missing key {', '.join(missing)}")


def probability(table: dict, key: str, where: str) -> float:
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0.0 <= value <= 1.0:
        raise ScenarioError(f"{where}: {key} must be a number from 0 to 1, not {value!r}")
    return float(value)


def number(table: dict, key: str, where: str) -> float:
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ScenarioError(f"{where}: {key} must be a number, not {value!r}")
    return float(value)


def table_kinds(table: dict, where: str) -> tuple[str, ...]:
    value = table["tables"]
    if not isinstance(value, list) or not all(isinstance(kind, str) for kind in value):
        raise ScenarioError(f"{where}: tables must be a list of table kinds")
    unknown = [kind for kind in value if kind not in TABLE_KINDS]
    if unknown:
        raise ScenarioError(f"{where}: unknown table kind {', '.join(unknown)}; the kinds are {', '.join(TABLE_KINDS)}")
    if len(set(value)) != len(value):
        raise ScenarioError(f"{where}: tables names a kind twice")
    missing = [kind for kind in REQUIRED_KINDS if kind not in value]
    if missing:
        raise ScenarioError(f"{where}: tables must hold {', '.join(REQUIRED_KINDS)}; {', '.join(missing)} is missing")
    return tuple(kind for kind in TABLE_KINDS if kind in value)


def corner_cells(table: dict, cells: list[str], where: str) -> dict[str, str]:
    value = table["cells"]
    if not isinstance(value, dict) or not value:
        raise ScenarioError(f"{where}: cells must be a table from cell name to method ({' or '.join(METHODS)}) "
                            "that names at least one cell")
    for cell, method in value.items():
        if not isinstance(method, str):
            raise ScenarioError(f"{where}: {cell} must map to a method ({' or '.join(METHODS)}), not {method!r}")
        if cell not in cells:
            raise ScenarioError(f"{where}: {cell} is an unknown cell, because the top-level cells do not hold it")
        if method not in METHODS:
            raise ScenarioError(f"{where}: {cell} has the unknown method {method!r}; the methods are "
                                f"{' and '.join(METHODS)}")
    return {cell: value[cell] for cell in cells if cell in value}


def main_job_pins(table: dict, built: dict[str, str], kinds: tuple[str, ...], where: str) -> dict[str, tuple[str, ...]]:
    value = table.get("main_job_pins", {})
    if not isinstance(value, dict):
        raise ScenarioError(f"{where}: main_job_pins must be a table from cell name to a list of pins")
    found = {}
    for cell, pins in value.items():
        if cell not in built:
            raise ScenarioError(f"{where}: main_job_pins names {cell}, which this corner does not build")
        if not isinstance(pins, list) or not pins or not all(isinstance(pin, str) and pin for pin in pins):
            raise ScenarioError(f"{where}: main_job_pins of {cell} must be a list of pin names")
        if len(set(pins)) != len(pins):
            raise ScenarioError(f"{where}: main_job_pins of {cell} names a pin twice")
        if "setup" not in kinds and "hold" not in kinds:
            raise ScenarioError(f"{where}: main_job_pins leaves setup and hold tables out, but this corner "
                                "writes none")
        found[cell] = tuple(pins)
    return found


def check_methods(path: Path, cells: list[str], corners: list[ScenarioCorner]):
    for entry in corners:
        where = f"{path} corner {entry.corner.name}"
        for cell in entry.fitted:
            if entry.stress_time == 0:
                raise ScenarioError(f"{where}: {cell} is fitted at a fresh corner, where there is no shift to fit")
            found = bases(corners, entry)
            if len(found) != 1:
                raise ScenarioError(f"{where}: {cell} is fitted, but the scenario has {no_single_base(found, entry)} "
                                    "to fit it on")
            base = found[0]
            if cell not in base.cells:
                raise ScenarioError(f"{where}: {cell} is fitted on the base corner {base.corner.name}, "
                                    "which does not build it")
    for cell in cells:
        if not any(cell in entry.cells for entry in corners):
            raise ScenarioError(f"{path}: {cell} is in cells, but no corner builds it")


def load(path: str | Path) -> Scenario:
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ScenarioError(f"no scenario file {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise ScenarioError(f"{path}: {error}") from None
    keys(data, TOP_KEYS, str(path))

    cells, duty_cells = data["cells"], data["duty_cells"]
    for key, value in (("cells", cells), ("duty_cells", duty_cells)):
        if not isinstance(value, list) or not value or not all(isinstance(cell, str) for cell in value):
            raise ScenarioError(f"{path}: {key} must be a list of cell names")
        if len(set(value)) != len(value):
            raise ScenarioError(f"{path}: {key} names a cell twice")
    # a characterised cell takes its shifts from its own duty file
    missing = [cell for cell in cells if cell not in duty_cells]
    if missing:
        raise ScenarioError(f"{path}: duty_cells must hold every cell of cells; {', '.join(missing)} is missing")
    if not isinstance(data["corner"], list) or not all(isinstance(table, dict) for table in data["corner"]):
        raise ScenarioError(f"{path}: corners must be [[corner]] tables")
    corners = []
    for position, table in enumerate(data["corner"]):
        where = f"{path} corner {position + 1}"
        keys(table, CORNER_KEYS, where, OPTIONAL_CORNER_KEYS)
        card = table["model_card"]
        if card not in MODEL_CARDS:
            raise ScenarioError(f"{where}: model_card {card!r} is not one of {', '.join(MODEL_CARDS)}")
        stress = number(table, "stress_time_s", where)
        if stress < 0:
            raise ScenarioError(f"{where}: stress_time_s must not be negative")
        corner = Corner(str(table["name"]), MODEL_CARDS[card], number(table, "vdd", where),
                        number(table, "temp", where))
        built = corner_cells(table, cells, f"{path} corner {corner.name}")
        kinds = table_kinds(table, where)
        pins = main_job_pins(table, built, kinds, f"{path} corner {corner.name}")
        corners.append(ScenarioCorner(corner, card, stress, kinds, built, pins))
    names = [entry.corner.name for entry in corners]
    if len(set(names)) != len(names) or not names:
        raise ScenarioError(f"{path}: corner names must be given and differ")
    check_methods(path, cells, corners)
    where = str(path)
    if not isinstance(data["params"], str) or not data["params"]:
        raise ScenarioError(f"{path}: params must name the drift parameter file")
    configurations = data["signoff"] if isinstance(data["signoff"], list) else [data["signoff"]]
    if (not configurations or len(set(map(str, configurations))) != len(configurations)
            or not all(isinstance(item, str) and item.endswith(".toml") for item in configurations)):
        raise ScenarioError(f"{path}: signoff must name the signoff configurations (.toml files, each once)")
    return Scenario(path.stem, path, cells, duty_cells, probability(data, "signal_probability", where),
                    probability(data, "clock_duty", where), probability(data, "scan_enable_probability", where),
                    probability(data, "scan_data_probability", where), Path(data["params"]),
                    [Path(item) for item in configurations], corners)

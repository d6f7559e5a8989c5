"""Threshold drift under the stated BTI model (NBTI Induced Performance Degradation in Logic and
Memory Circuits, section II.A, equation 1): dVt = f_AC(duty) x K_DC(T) x t^n."""

from __future__ import annotations

import hashlib
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from scipy.interpolate import PchipInterpolator

BOLTZMANN_EV = 8.617333262e-5
KELVIN = 273.15

FLAVOURS = ("lvt", "rvt", "slvt", "sram")
MECHANISMS = {"pmos": "nbti", "nmos": "pbti"}
ROOT_KEYS = {"status", "reference_temperature_c", *FLAVOURS}
MECHANISM_KEYS = {"k_dc", "activation_energy_ev", "n", "f_ac"}

HEADER = re.compile(r"\s*\[([^\[\]]+)\]\s*$")
KEY = re.compile(r"\s*([A-Za-z0-9_\-.\"' ]+?)\s*=(.*)$")
STRING = re.compile(r"\"(?:[^\"\\]|\\.)*\"|'[^']*'")


class DriftError(Exception):
    pass


@dataclass(frozen=True)
class Mechanism:
    k_dc: float
    activation_energy_ev: float
    n: float
    f_ac: PchipInterpolator
    line: int


@dataclass(frozen=True)
class Params:
    path: Path
    status: str
    reference_temperature_c: float
    mechanisms: dict[tuple[str, str], Mechanism]


# where each key is written

def split_key(text: str) -> tuple[str, ...]:
    return tuple(part.strip().strip("\"'") for part in text.split("."))


class Lines:
    """Line numbers of tables, keys and array entries, found in the text because tomllib gives none."""

    def __init__(self, text: str):
        self.keys: dict[tuple[str, ...], int] = {}
        self.entries: dict[tuple[str, ...], list[int]] = {}
        table: tuple[str, ...] = ()
        key: tuple[str, ...] = ()
        depth = 0
        for number, line in enumerate(text.splitlines(), 1):
            blanked = STRING.sub(lambda string: '"' + " " * (len(string.group()) - 2) + '"', line)
            end = blanked.find("#") if "#" in blanked else len(line)
            body = blanked[:end]
            if depth == 0:
                header = HEADER.match(line[:end])
                if header:
                    table = split_key(header.group(1))
                    self.define(table, number)
                    continue
                match = KEY.match(line[:end])
                if not match:
                    continue
                key = table + split_key(match.group(1))
                self.define(key, number)
                body = body[match.start(2):]
            for char in body:
                if char == "[":
                    depth += 1
                    if depth == 2:
                        self.entries.setdefault(key, []).append(number)
                elif char == "]":
                    depth -= 1

    def define(self, key: tuple[str, ...], number: int) -> None:
        for end in range(1, len(key) + 1):
            self.keys.setdefault(key[:end], number)

    def of(self, key: tuple[str, ...]) -> int:
        while key and key not in self.keys:
            key = key[:-1]
        return self.keys.get(key, 1)

    def entry(self, key: tuple[str, ...], index: int) -> int:
        entries = self.entries.get(key, [])
        return entries[index] if index < len(entries) else self.of(key)


# reading

def refuse(path: Path, line: int, message: str) -> DriftError:
    return DriftError(f"{path}, line {line}: {message}")


def number(path: Path, line: int, name: str, value: object) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise refuse(path, line, f"{name} must be a finite number, not {value!r}")
    return float(value)


def check_keys(path: Path, lines: Lines, key: tuple[str, ...], table: object, wanted: set[str]) -> dict:
    name = f"[{'.'.join(key)}]" if key else "the top level"
    if not isinstance(table, dict):
        raise refuse(path, lines.of(key), f"{name} must be a table")
    unknown = sorted(set(table) - wanted, key=lambda item: lines.of(key + (item,)))
    if unknown:
        raise refuse(path, lines.of(key + (unknown[0],)), f"unknown key {unknown[0]} in {name}")
    missing = sorted(wanted - set(table))
    if missing:
        raise refuse(path, lines.of(key), f"{name} has no {', '.join(missing)}")
    return table


def read_table(path: Path, lines: Lines, key: tuple[str, ...], table: object) -> PchipInterpolator:
    if not isinstance(table, list) or len(table) < 2:
        raise refuse(path, lines.of(key), f"{'.'.join(key)} must be a list of at least two [duty, f_AC] pairs")
    duties: list[float] = []
    values: list[float] = []
    for index, pair in enumerate(table):
        line = lines.entry(key, index)
        if not isinstance(pair, list) or len(pair) != 2:
            raise refuse(path, line, f"entry {index + 1} of {'.'.join(key)} is not a [duty, f_AC] pair")
        duty, value = (number(path, line, name, item) for name, item in zip(("duty", "f_AC"), pair))
        if not 0.0 <= duty <= 1.0:
            raise refuse(path, line, f"duty {duty:g} is outside [0, 1]")
        if duties and duty <= duties[-1]:
            raise refuse(path, line, f"duty {duty:g} does not rise above {duties[-1]:g}, so the table is not monotone")
        if values and value < values[-1]:
            raise refuse(path, line, f"f_AC {value:g} falls below {values[-1]:g}, so the table is not monotone")
        duties.append(duty)
        values.append(value)

    if duties[0] != 0.0 or values[0] != 0.0:
        raise refuse(path, lines.entry(key, 0),
                     f"the table must start at f_AC(0) = 0, not [{duties[0]:g}, {values[0]:g}]")
    if duties[-1] != 1.0 or values[-1] != 1.0:
        raise refuse(path, lines.entry(key, len(table) - 1),
                     f"the table must end at f_AC(1) = 1, not [{duties[-1]:g}, {values[-1]:g}]")
    return PchipInterpolator(duties, values, extrapolate=False)


def read_mechanism(path: Path, lines: Lines, key: tuple[str, ...], table: object) -> Mechanism:
    table = check_keys(path, lines, key, table, MECHANISM_KEYS)
    k_dc, energy, n = (number(path, lines.of(key + (name,)), name, table[name])
                       for name in ("k_dc", "activation_energy_ev", "n"))
    if k_dc < 0:
        raise refuse(path, lines.of(key + ("k_dc",)), f"k_dc {k_dc:g} is negative")
    if energy < 0:
        raise refuse(path, lines.of(key + ("activation_energy_ev",)), f"activation_energy_ev {energy:g} is negative")
    if not 0 < n < 1:
        raise refuse(path, lines.of(key + ("n",)), f"n {n:g} is outside (0, 1)")
    f_ac = read_table(path, lines, key + ("f_ac",), table["f_ac"])
    return Mechanism(k_dc, energy, n, f_ac, lines.of(key))


def load_params(path: Path) -> Params:
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DriftError(f"cannot read the BTI parameters {path}: {error.strerror}") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        where = re.search(r"\(at line (\d+), column \d+\)", str(error))
        line = int(where.group(1)) if where else len(text.splitlines())
        raise refuse(path, line, f"not TOML: {error}") from None
    lines = Lines(text)

    check_keys(path, lines, (), data, ROOT_KEYS)
    if not isinstance(data["status"], str):
        raise refuse(path, lines.of(("status",)), "status must be a string")
    reference = number(path, lines.of(("reference_temperature_c",)), "reference_temperature_c",
                       data["reference_temperature_c"])
    if reference <= -KELVIN:
        raise refuse(path, lines.of(("reference_temperature_c",)), f"{reference:g} C is below absolute zero")

    mechanisms = {}
    for flavour in FLAVOURS:
        table = check_keys(path, lines, (flavour,), data[flavour], set(MECHANISMS.values()))
        for mechanism, values in table.items():
            mechanisms[flavour, mechanism] = read_mechanism(path, lines, (flavour, mechanism), values)
    return Params(path, data["status"], reference, mechanisms)


def params_digest(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


# shift

def shift(params: Params, flavour: str, polarity: str, duty: float, temperature_c: float, time_s: float) -> float:
    """Threshold shift in V of one device, positive when |Vt| grows."""
    if polarity not in MECHANISMS:
        raise DriftError(f"polarity {polarity!r} is not one of {', '.join(MECHANISMS)}")
    if flavour not in FLAVOURS:
        raise DriftError(f"flavour {flavour!r} is not one of {', '.join(FLAVOURS)}")
    mechanism = params.mechanisms[flavour, MECHANISMS[polarity]]
    where = f"[{flavour}.{MECHANISMS[polarity]}] ({params.path}, line {mechanism.line})"
    if not 0.0 <= duty <= 1.0:
        raise DriftError(f"duty {duty:g} is outside [0, 1], the range of the f_ac table of {where}")
    if not time_s >= 0.0:
        raise DriftError(f"stress time {time_s:g} s is negative, so {where} cannot give t^n")
    if not temperature_c > -KELVIN:
        raise DriftError(f"temperature {temperature_c:g} C is below absolute zero")

    temperature = temperature_c + KELVIN
    reference = params.reference_temperature_c + KELVIN
    k_dc = mechanism.k_dc * math.exp(-mechanism.activation_energy_ev / BOLTZMANN_EV
                                     * (1 / temperature - 1 / reference))
    f_ac = float(mechanism.f_ac(duty))
    return f_ac * k_dc * time_s ** mechanism.n

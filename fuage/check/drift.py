"""Drift check: one device's shift, from fuage.drift and from the flow's files, against our own reading of the law."""

from __future__ import annotations

import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from fuage import flow
from fuage.check.limits import LIMITS, could_not_run, limit
from fuage.drift import load_params, shift
from fuage.duty import read_csv
from fuage.scenario import load

SCENARIO = Path("scenarios/ci.toml")

CELL = "DFFHQNx1_ASAP7_75t_R"
DEVICE = "M13"
FLAVOUR = "rvt"
POLARITY = "pmos"
MECHANISM = "nbti"

# away from the reference temperature, where the Arrhenius factor is 1 on both sides
SECOND_TEMPERATURE_C = 25.0

BOLTZMANN_EV = 8.617333262e-5


class DriftCheckError(Exception):
    pass


# monotone cubic

def sign(value: float) -> int:
    return (value > 0) - (value < 0)


def endpoint_slope(h0: float, h1: float, m0: float, m1: float) -> float:
    slope = ((2 * h0 + h1) * m0 - h0 * m1) / (h0 + h1)
    if sign(slope) != sign(m0):
        return 0.0
    if sign(m0) != sign(m1) and abs(slope) > abs(3 * m0):
        return 3 * m0
    return slope


def monotone_cubic(xs: list[float], ys: list[float], x: float) -> float:
    """Fritsch and Butland slopes with one-sided three-point ends, as PCHIP defines them."""
    widths = [b - a for a, b in zip(xs, xs[1:])]
    secants = [(b - a) / width for a, b, width in zip(ys, ys[1:], widths)]
    if len(xs) == 2:
        slopes = [secants[0], secants[0]]
    else:
        slopes = [endpoint_slope(widths[0], widths[1], secants[0], secants[1])]
        for k in range(1, len(xs) - 1):
            before, after = secants[k - 1], secants[k]
            if sign(before) != sign(after) or before == 0 or after == 0:
                slopes.append(0.0)
                continue
            w1 = 2 * widths[k] + widths[k - 1]
            w2 = widths[k] + 2 * widths[k - 1]
            slopes.append((w1 + w2) / (w1 / before + w2 / after))
        slopes.append(endpoint_slope(widths[-1], widths[-2], secants[-1], secants[-2]))

    k = max(index for index in range(len(xs) - 1) if xs[index] <= x)
    width = widths[k]
    s = (x - xs[k]) / width
    return ((2 * s**3 - 3 * s**2 + 1) * ys[k] + (s**3 - 2 * s**2 + s) * width * slopes[k]
            + (-2 * s**3 + 3 * s**2) * ys[k + 1] + (s**3 - s**2) * width * slopes[k + 1])


# independent value

def independent_shift(params_path: Path, duty: float, temperature_c: float, time_s: float) -> float:
    try:
        data = tomllib.loads(Path(params_path).read_text())
        reference = data["reference_temperature_c"]
        table = data[FLAVOUR][MECHANISM]
        k_dc, energy, n, pairs = (table[key] for key in ("k_dc", "activation_energy_ev", "n", "f_ac"))
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise DriftCheckError(f"cannot read [{FLAVOUR}.{MECHANISM}] of {params_path}: {error!r}") from None

    duties = [float(point) for point, _ in pairs]
    values = [float(value) for _, value in pairs]
    f_ac = monotone_cubic(duties, values, duty)
    arrhenius = math.exp(-energy / BOLTZMANN_EV * (1 / (temperature_c + 273.15) - 1 / (reference + 273.15)))
    return f_ac * k_dc * arrhenius * time_s**n


# what the flow wrote

def recorded(scenario, corner: str) -> tuple[float, float, float]:
    """M13's duty and shift from the duty file, and its shift as written into the aged netlist."""
    path = flow.duty_path(scenario, CELL)
    if not path.exists():
        raise DriftCheckError(f"no duty file {path}; run `fuage run {scenario.path}` first")
    table = read_csv(path)
    if table.comments[0] != flow.stamp(flow.provenance(scenario)):
        raise DriftCheckError(f"{path} was made from another scenario or params file")
    rows = [row for row in table.rows if row["device"] == DEVICE]
    column = f"shift_v@{corner}"
    if len(rows) != 1 or column not in rows[0]:
        raise DriftCheckError(f"{path} has no single {DEVICE} row with {column}")
    try:
        duty, filed = float(rows[0]["duty"]), float(rows[0][column])
    except ValueError:
        raise DriftCheckError(f"{path}: the {DEVICE} row does not hold numbers") from None

    netlist = flow.netlist_path(scenario, corner, CELL)
    if not netlist.exists():
        raise DriftCheckError(f"no aged netlist {netlist}; run `fuage run {scenario.path}` first")
    lines = [line for line in netlist.read_text().splitlines() if line.split()[:1] == [f"N{DEVICE}"]]
    values = [token.split("=", 1)[1] for line in lines for token in line.split()
              if token.upper().startswith("DELVTRAND=")]
    if len(lines) != 1 or len(values) != 1:
        raise DriftCheckError(f"{netlist}: expected one N{DEVICE} line with one DELVTRAND")
    try:
        written = -float(values[0])
    except ValueError:
        raise DriftCheckError(f"{netlist}: DELVTRAND={values[0]} of N{DEVICE} is not a number") from None
    return duty, filed, written


# comparison

def error_pct(ours: float, independent: float) -> float:
    """Our value's error against the independent one, in percent of the independent one."""
    if ours == independent:
        return 0.0
    if independent == 0:
        return math.inf
    return abs(ours / independent - 1) * 100


def compare(ours: float, independent: float, allowed_pct: float) -> bool:
    """True when our value is within allowed_pct of the independent one."""
    # Round off the last bits of the division so that an error of exactly the limit always fails
    # (1.01 x independent at 1%) instead of passing or failing by rounding.
    return round(error_pct(ours, independent), 9) < allowed_pct


@dataclass(frozen=True)
class Comparison:
    source: str
    temperature_c: float
    ours: float
    independent: float
    error_pct: float
    passed: bool


def run(scenario_path: Path = SCENARIO, limits_path: Path = LIMITS) -> tuple[float, list[Comparison]]:
    """M13's shift from the product code and from the flow's files, against our own reading of the law."""
    allowed = limit("drift", "max_error_pct", limits_path)
    if not allowed > 0:
        raise DriftCheckError(f"{limits_path}: [drift] max_error_pct must be positive, not {allowed:g}")
    scenario = load(scenario_path)
    corners = [entry for entry in scenario.corners if entry.stress_time > 0 and CELL in entry.cells]
    if not corners:
        raise DriftCheckError(f"{scenario_path} builds {CELL} at no aged corner")
    params = load_params(scenario.params)

    found = []
    for entry in corners:
        name, hot, time_s = entry.corner.name, entry.corner.temp, entry.stress_time
        duty, filed, written = recorded(scenario, name)
        for source, temperature, ours in (
                ("fuage.drift", hot, shift(params, FLAVOUR, POLARITY, duty, hot, time_s)),
                (f"duty file at {name}", hot, filed),
                (f"aged netlist at {name}", hot, written),
                ("fuage.drift", SECOND_TEMPERATURE_C,
                 shift(params, FLAVOUR, POLARITY, duty, SECOND_TEMPERATURE_C, time_s))):
            independent = independent_shift(scenario.params, duty, temperature, time_s)
            found.append(Comparison(source, temperature, ours, independent, error_pct(ours, independent),
                                    compare(ours, independent, allowed)))
    return duty, found


def main(scenario_path: Path = SCENARIO, limits_path: Path = LIMITS) -> int:
    try:
        duty, found = run(scenario_path, limits_path)
        allowed = limit("drift", "max_error_pct", limits_path)
        time_s = max(entry.stress_time for entry in load(scenario_path).corners)
    except Exception as error:
        return could_not_run("drift", error)
    where = f"{DEVICE} of {CELL} ({POLARITY}_{FLAVOUR}) at duty {duty:.6g} (from the duty file) and {time_s:g} s"
    misses = [item for item in found if not item.passed]
    verdict = f"drift: FAIL, {where}" if misses else f"drift: PASS, {where}"
    print(f"{verdict}, {len(found) - len(misses)} of {len(found)} shifts within {allowed:g}% of the law "
          "read from the params text:")
    for item in found:
        print(f"  {item.source:<34} {item.temperature_c:5g} C  ours {item.ours * 1e3:9.4f} mV  "
              f"independent {item.independent * 1e3:9.4f} mV  error {item.error_pct:.3g}%  "
              f"{'ok' if item.passed else 'FAIL'}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())

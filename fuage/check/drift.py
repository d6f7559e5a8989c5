"""Drift check: fuage.drift against our own reading of the BTI parameters for one device."""

from __future__ import annotations

import math
import sys
import tomllib
from pathlib import Path

from fuage.check.limits import LIMITS, could_not_run, limit
from fuage.drift import load_params, shift

PARAMS = Path("params/bti_assumed.toml")

CELL = "DFFHQNx1_ASAP7_75t_R"
DEVICE = "M13"
FLAVOUR = "rvt"
POLARITY = "pmos"
MECHANISM = "nbti"
DUTY = 0.99
TEMPERATURE_C = 125.0
TIME_S = 1e8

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

def independent_shift(params_path: Path) -> float:
    try:
        data = tomllib.loads(Path(params_path).read_text())
        reference = data["reference_temperature_c"]
        table = data[FLAVOUR][MECHANISM]
        k_dc, energy, n, pairs = (table[key] for key in ("k_dc", "activation_energy_ev", "n", "f_ac"))
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise DriftCheckError(f"cannot read [{FLAVOUR}.{MECHANISM}] of {params_path}: {error!r}") from None

    duties = [float(duty) for duty, _ in pairs]
    values = [float(value) for _, value in pairs]
    f_ac = monotone_cubic(duties, values, DUTY)
    arrhenius = math.exp(-energy / BOLTZMANN_EV * (1 / (TEMPERATURE_C + 273.15) - 1 / (reference + 273.15)))
    return f_ac * k_dc * arrhenius * TIME_S**n


# comparison

def error_pct(ours: float, independent: float) -> float:
    if ours == independent:
        return 0.0
    if ours == 0:
        return math.inf
    return abs(independent / ours - 1) * 100


def compare(ours: float, independent: float, allowed_pct: float) -> bool:
    """True when the independent value is within allowed_pct of ours."""
    # Round off the last bits of the division so that an error of exactly the limit always fails
    # (1.01 x ours at 1%) instead of passing or failing by rounding.
    return round(error_pct(ours, independent), 9) < allowed_pct


def run(params_path: Path = PARAMS, limits_path: Path = LIMITS) -> tuple[float, float, float]:
    allowed = limit("drift", "max_error_pct", limits_path)
    if not allowed > 0:
        raise DriftCheckError(f"{limits_path}: [drift] max_error_pct must be positive, not {allowed:g}")
    ours = shift(load_params(params_path), FLAVOUR, POLARITY, DUTY, TEMPERATURE_C, TIME_S)
    independent = independent_shift(params_path)
    return ours, independent, error_pct(ours, independent)


def main(params_path: Path = PARAMS, limits_path: Path = LIMITS) -> int:
    try:
        ours, independent, percent = run(params_path, limits_path)
        allowed = limit("drift", "max_error_pct", limits_path)
    except Exception as error:
        return could_not_run("drift", error)
    where = (f"{DEVICE} of {CELL} ({POLARITY}_{FLAVOUR}) at duty {DUTY:g}, {TEMPERATURE_C:g} C and {TIME_S:g} s"
             f" (a stated duty; the check does not read the duty file yet)")
    values = f"ours {ours * 1e3:.4f} mV, independent {independent * 1e3:.4f} mV, error {percent:.3g}%"
    if not compare(ours, independent, allowed):
        print(f"drift: FAIL, {where}: {values}, limit {allowed:g}%")
        return 1
    print(f"drift: PASS, {where}: {values}, within {allowed:g}%")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""K_DC and n of the drift law, recovered by lmfit from threshold shifts we simulate ourselves."""

from __future__ import annotations

import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from lmfit.models import PowerLawModel

from fuage.device import LINEAR_VDS, read_threshold, sweep_deck
from fuage.drift import MECHANISMS, Params, shift
from fuage.kit import KitFiles
from fuage.netlist import write_cell
from fuage.spice.run import Runner

# 1e2 to 1e8 s, two points a decade
TIMES = tuple(10 ** (half / 2) for half in range(4, 17))


class FitError(Exception):
    pass


@dataclass(frozen=True)
class Fit:
    k_dc: float
    n: float
    k_dc_error: float | None
    n_error: float | None
    converged: bool
    message: str
    points: int


@dataclass(frozen=True)
class Stressed:
    """One device of a kit cell, aged under DC stress at the reference temperature."""
    files: KitFiles
    cell: str
    device: str
    flavour: str
    polarity: str
    vdd: float


def with_exponent(params: Params, flavour: str, polarity: str, n: float) -> Params:
    key = (flavour, MECHANISMS[polarity])
    mechanisms = dict(params.mechanisms)
    mechanisms[key] = replace(mechanisms[key], n=n)
    return replace(params, mechanisms=mechanisms)


def law_shifts(params: Params, device: Stressed, n: float, times: tuple[float, ...] = TIMES) -> list[float]:
    """dVt(t) in V from fuage.drift at duty 1 and the reference temperature, with n in place of the file's."""
    changed = with_exponent(params, device.flavour, device.polarity, n)
    return [shift(changed, device.flavour, device.polarity, 1.0, params.reference_temperature_c, time)
            for time in times]


def written_line(path: Path, device: str) -> str:
    lines = [line for line in Path(path).read_text().splitlines() if line.split()[:1] == ["N" + device]]
    if len(lines) != 1:
        raise FitError(f"{path}: expected one line for N{device}, found {len(lines)}")
    return lines[0]


def extracted_shifts(runner: Runner, device: Stressed, shifts: list[float], temperature_c: float,
                     build: Path, tag: str) -> list[float]:
    """Vt shift at |Vds| = 0.05 V of the device written with each requested shift, against fresh."""
    lines = []
    for index, value in enumerate([0.0, *shifts]):
        out = Path(build) / "netlists" / f"{device.cell}_{device.device}_{tag}_{index}.sp"
        written = write_cell(device.files.netlist, device.cell, {device.device: value} if value else {}, out)
        lines.append(written_line(written, device.device))

    decks = [sweep_deck(device.files.model_card, device.files.osdi, line, temperature_c, LINEAR_VDS, device.vdd,
                        f"kdc_{device.cell}_{device.device}_{tag}_{index}")
             for index, line in enumerate(lines)]
    found = [read_threshold(values, line, LINEAR_VDS, device.vdd)
             for values, line in zip(runner.run(decks), lines)]
    return [aged - found[0] for aged in found[1:]]


def fit_power_law(times: list[float], shifts: list[float], max_evaluations: int = 2000) -> Fit:
    """dVt = K_DC x t^n by least squares on the relative residual, so every decade weighs the same."""
    if len(times) != len(shifts):
        raise FitError(f"{len(times)} stress times but {len(shifts)} shifts")
    x = np.asarray(times, dtype=float)
    y = np.asarray(shifts, dtype=float)
    if len(x) < 2 or not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise FitError("the fit needs at least two finite points")
    if np.any(x <= 0) or np.any(y <= 0):
        raise FitError("every stress time and shift must be positive for a power law")

    model = PowerLawModel()
    result = model.fit(y, model.guess(y, x=x), x=x, weights=1 / y, max_nfev=max_evaluations)
    amplitude, exponent = result.params["amplitude"], result.params["exponent"]
    free = int(result.nfree)
    return Fit(float(amplitude.value), float(exponent.value), uncertainty(amplitude.stderr, free),
               uncertainty(exponent.stderr, free), bool(result.success and not result.aborted),
               str(result.message), len(x))


def uncertainty(value, free: int) -> float | None:
    # with no degree of freedom left lmfit still prints a standard error, of 0 or of rounding size
    if free < 1:
        return None
    return float(value) if value is not None and math.isfinite(value) and value > 0 else None

"""kdc check: K_DC and n recovered by lmfit from shifts we write through the netlist writer and read back."""

from __future__ import annotations

import sys
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

from fuage.check.limits import LIMITS, could_not_run, limit
from fuage.drift import MECHANISMS, load_params
from fuage.fit.kdc import TIMES, Fit, Stressed, extracted_shifts, fit_power_law, law_shifts
from fuage.kit import kit_files, read_subckt
from fuage.spice.run import Runner, cpu_seconds

PARAMS = Path("params/bti_assumed.toml")
PROCESS = "tt"
CELL = "INVx1_ASAP7_75t_R"
FLAVOUR = "rvt"
POLARITY = "pmos"
VDD = 0.7
EXPONENTS = (Fraction(1, 6), Fraction(1, 4))


class KdcError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    exponent: Fraction
    k_dc: float
    fit: Fit | None
    faults: list[str]


@dataclass(frozen=True)
class Result:
    rows: list[Row]
    device: Stressed
    temperature_c: float
    summary: str


def error_pct(found: float, used: float) -> float:
    return (found - used) / used * 100


def sign_faults(times: tuple[float, ...], shifts: list[float]) -> list[str]:
    """A power law cannot be fitted to shifts that lowered |Vt|, and they are a result, not a crash."""
    wrong = [(time, value) for time, value in zip(times, shifts) if not value > 0]
    if not wrong:
        return []
    time, value = wrong[0]
    return [f"{len(wrong)} of {len(shifts)} extracted shifts moved |Vt| the wrong way for ageing, "
            f"the first at {time:g} s by {value * 1e3:+.3f} mV"]


def fit_faults(fit: Fit, k_dc: float, n: float, allowed_pct: float) -> list[str]:
    faults = []
    if not fit.converged:
        faults.append(f"the fit did not converge ({fit.message})")
    if fit.k_dc_error is None or fit.n_error is None:
        faults.append("the fit reports no uncertainty")
    for name, found, used in (("K_DC", fit.k_dc, k_dc), ("n", fit.n, n)):
        if not abs(error_pct(found, used)) <= allowed_pct:
            faults.append(f"{name} off by {error_pct(found, used):+.3f}%, more than {allowed_pct:g}%")
    return faults


def stressed_device() -> Stressed:
    files = kit_files(CELL, PROCESS)
    model = f"{POLARITY}_{FLAVOUR}"
    device = next((item.name for item in read_subckt(files.netlist, CELL)[1] if item.model == model), None)
    if device is None:
        raise KdcError(f"{CELL} has no {model} device")
    return Stressed(files, CELL, device, FLAVOUR, POLARITY, VDD)


def run(build: Path = Path("build/check/kdc"), limits: Path = LIMITS, params_path: Path = PARAMS) -> Result:
    allowed = limit("kdc", "max_error_pct", limits)
    params = load_params(params_path)
    device = stressed_device()
    k_dc = params.mechanisms[FLAVOUR, MECHANISMS[POLARITY]].k_dc
    runner = Runner(build)

    rows = []
    for exponent in EXPONENTS:
        requested = law_shifts(params, device, float(exponent))
        found = extracted_shifts(runner, device, requested, params.reference_temperature_c, build,
                                 f"n{exponent.numerator}_{exponent.denominator}")
        wrong = sign_faults(TIMES, found)
        if wrong:
            rows.append(Row(exponent, k_dc, None, wrong))
            continue
        fit = fit_power_law(list(TIMES), found)
        rows.append(Row(exponent, k_dc, fit, fit_faults(fit, k_dc, float(exponent), allowed)))
    runner.close()
    return Result(rows, device, params.reference_temperature_c, runner.summary())


def plus_minus(error: float | None) -> str:
    return f"+/- {error:.2g}" if error is not None else "with no uncertainty"


def describe(row: Row) -> str:
    fit, n = row.fit, float(row.exponent)
    verdict = "FAIL, " + ", ".join(row.faults) if row.faults else "ok"
    if fit is None:
        return f"  n = {row.exponent}: K_DC {row.k_dc:.4e} V/s^n, not fitted, {verdict}"
    return (f"  n = {row.exponent}: K_DC {row.k_dc:.4e} fitted {fit.k_dc:.4e} {plus_minus(fit.k_dc_error)} V/s^n "
            f"({error_pct(fit.k_dc, row.k_dc):+.3f}%), n {n:.5f} fitted {fit.n:.5f} {plus_minus(fit.n_error)} "
            f"({error_pct(fit.n, n):+.3f}%), {verdict}")


def main() -> int:
    try:
        allowed = limit("kdc", "max_error_pct")
        result = run()
    except Exception as error:
        return could_not_run("kdc", error)

    rows, device = result.rows, result.device
    setting = (f"{device.polarity}_{device.flavour} {device.device} of {device.cell} through the netlist writer, "
               f"{len(TIMES)} stress times from {TIMES[0]:g} to {TIMES[-1]:g} s at duty 1, {PARAMS}, "
               f"{PROCESS.upper()} card, {result.temperature_c:g} C, {result.summary}, {cpu_seconds():.1f} s CPU")
    exponents = " and ".join(f"n = {row.exponent}" for row in rows)
    if any(row.faults for row in rows):
        print(f"kdc: FAIL, K_DC or n does not come back within {allowed:g}% at {exponents} ({setting}):")
    else:
        print(f"kdc: PASS, K_DC and n come back within {allowed:g}% at {exponents} ({setting}):")
    for row in rows:
        print(describe(row))
    return 1 if any(row.faults for row in rows) else 0


if __name__ == "__main__":
    sys.exit(main())

"""Device check: Id tables played back against direct ngspice runs at points off their grid."""

from __future__ import annotations

import sys
from dataclasses import dataclass
from pathlib import Path

from fuage.check.limits import LIMITS, could_not_run, limit
from fuage.device import FLAVOURS, POLARITIES, DeviceCorner, device_tables, point_deck
from fuage.kit import device_models
from fuage.lut import DeviceTable
from fuage.netlist import bare_device
from fuage.spice.run import Runner, cpu_seconds

PROCESS = "tt"
CARD = "7nm_TT"
TEMPERATURE_C = 25.0
VDD = 0.7
NFIN = 2

# (|Vgs|, |Vds|) in V, each halfway between grid lines of both axes, the last one in the last
# interval of both. The subthreshold gate sits 40 to 90 mV below each flavour's Vt, where every
# device carries a few nA. Far lower currents are left out because ngspice solves them only to
# its 1 pA abstol.
SUBTHRESHOLD = {"slvt": 0.0525, "lvt": 0.1125, "rvt": 0.1725, "sram": 0.2525}
SUBTHRESHOLD_VDS = 0.0135
POINTS = ((0.3125, 0.045), (0.4875, 0.185), (0.6975, 0.675))


class DeviceCheckError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    model: str
    vgs: float
    vds: float
    table: float
    direct: float
    fault: str | None

    @property
    def error_pct(self) -> float:
        return abs(self.table - self.direct) / self.direct * 100 if self.direct > 0 else float("inf")


@dataclass(frozen=True)
class Result:
    rows: list[Row]
    summary: str


def playback_fault(table: float, direct: float, allowed_pct: float) -> str | None:
    if not direct > 0:
        return f"the direct run gave |Id| = {direct!r} A"
    error_pct = abs(table - direct) / direct * 100
    if error_pct > allowed_pct:
        return f"off by {error_pct:.3f}%, more than {allowed_pct:g}%"
    return None


def points(flavour: str) -> list[tuple[float, float]]:
    return [(SUBTHRESHOLD[flavour], SUBTHRESHOLD_VDS), *POINTS]


def require_off_grid(table: DeviceTable, points: list[tuple[float, float]]) -> None:
    """Refuse points that sit on a grid line, and a set without one in the last interval of both axes."""
    for vgs, vds in points:
        for name, value, axis in (("|Vgs|", vgs, table.gates), ("|Vds|", vds, table.drains)):
            if not axis[0] < value < axis[-1]:
                raise DeviceCheckError(f"{name} = {value:g} V is not inside the table ({table.source})")
            if min(abs(value - line) for line in axis) < 1e-6:
                raise DeviceCheckError(f"{name} = {value:g} V sits on a grid line of {table.source}")
    if not any(vgs > table.gates[-2] and vds > table.drains[-2] for vgs, vds in points):
        raise DeviceCheckError(f"no point lies in the last interval of both axes of {table.source}")


def worst(rows: list[Row]) -> Row:
    return max(rows, key=lambda row: row.error_pct)


def run(build: Path = Path("build/check/device"), limits: Path = LIMITS) -> Result:
    allowed = limit("device", "max_error_pct", limits)
    model_card, osdi = device_models(PROCESS)
    corner = DeviceCorner(f"{PROCESS}_{TEMPERATURE_C:g}c", CARD, model_card, osdi, TEMPERATURE_C, VDD)
    runner = Runner(build)

    devices = [(f"{polarity}_{flavour}", NFIN) for flavour in FLAVOURS for polarity in POLARITIES]
    tables = device_tables(runner, corner, devices)
    chosen = {model: points(model.split("_", 1)[1]) for model, _ in devices}
    for model, nfin in devices:
        require_off_grid(tables[model, nfin], chosen[model])

    decks = [point_deck(corner, bare_device(model, nfin, 0.0), chosen[model], f"points_{model}_nfin{nfin}")
             for model, nfin in devices]
    rows = []
    for (model, nfin), values in zip(devices, runner.run(decks)):
        for (vgs, vds), direct in zip(chosen[model], values["id"]):
            value = tables[model, nfin].current(vgs, vds)
            rows.append(Row(model, vgs, vds, value, direct, playback_fault(value, direct, allowed)))
    runner.close()
    return Result(rows, runner.summary())


def describe(row: Row) -> str:
    verdict = f"FAIL, {row.fault}" if row.fault else "ok"
    return (f"  {row.model:<9}  |Vgs| {row.vgs:.4f} V  |Vds| {row.vds:.4f} V  "
            f"table {row.table:.5e} A  direct {row.direct:.5e} A  {row.error_pct:6.3f}%  {verdict}")


def main() -> int:
    try:
        allowed = limit("device", "max_error_pct")
        result = run()
    except Exception as error:
        return could_not_run("device", error)

    faults = [row for row in result.rows if row.fault]
    top = worst(result.rows)
    worst_case = f"worst {top.error_pct:.3f}% for {top.model} at |Vgs| {top.vgs:g} V and |Vds| {top.vds:g} V"
    setting = (f"{CARD}, {TEMPERATURE_C:g} C, VDD {VDD:g} V, nfin {NFIN}, {result.summary}, {cpu_seconds():.1f} s CPU")
    if faults:
        print(f"device: FAIL, {len(faults)} of {len(result.rows)} table values miss direct ngspice runs by more "
              f"than {allowed:g}%, {worst_case} ({setting}):")
    else:
        print(f"device: PASS, {len(result.rows)} table values within {allowed:g}% of direct ngspice runs, "
              f"{worst_case} ({setting}):")
    for row in result.rows:
        print(describe(row))
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())

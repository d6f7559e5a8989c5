"""Vt check: a shift written by the netlist writer must come back from the device's own Vt."""

from __future__ import annotations

import sys
import time
from dataclasses import dataclass
from pathlib import Path

from fuage.check.limits import LIMITS, LimitError, could_not_run, entry, limit
from fuage.device import LINEAR_VDS, threshold_voltages
from fuage.kit import FLAVOURS, NAME_SUFFIX, KitFiles, kit_files, read_subckt
from fuage.netlist import write_cell
from fuage.spice.run import Runner

PROCESS = "tt"
TEMPERATURE_C = 25.0
VDD = 0.7
POLARITIES = ("nmos", "pmos")
SRAM_NOTE = ("sram: not checked, because no cell in the kit netlists uses nmos_sram or pmos_sram, "
             "so the netlist writer never writes those models")


class VtError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    flavour: str
    polarity: str
    device: str
    requested_mv: float
    fresh: float
    aged: float
    fault: str | None

    @property
    def extracted_mv(self) -> float:
        return (self.aged - self.fresh) * 1e3


def shifts_mv(path: Path = LIMITS) -> list[float]:
    shifts = entry("vt", "shifts_mv", path)
    if (not isinstance(shifts, list) or not shifts
            or any(isinstance(shift, bool) or not isinstance(shift, (int, float)) or shift <= 0
                   for shift in shifts)):
        raise LimitError(f"{path}: [vt] shifts_mv is missing or not a list of positive numbers")
    return [float(shift) for shift in shifts]


def shift_fault(requested_mv: float, extracted_mv: float, max_error_pct: float) -> str | None:
    """Why an extracted shift does not match the request, or None when it does."""
    if extracted_mv <= 0:
        return f"|Vt| moved by {extracted_mv:+.3f} mV, the wrong way for an ageing shift"
    error_pct = abs(extracted_mv - requested_mv) / requested_mv * 100
    if error_pct > max_error_pct:
        return f"off by {error_pct:.2f}%, more than {max_error_pct:g}%"
    return None


def device_line(written: Path, device: str) -> str:
    name = "N" + device
    lines = [line for line in Path(written).read_text().splitlines() if line.split()[:1] == [name]]
    if len(lines) != 1:
        raise VtError(f"{written}: expected one line for {name}, found {len(lines)}")
    return lines[0]


def extract(runner: Runner, files: KitFiles, cell: str, device: str, shift_mv: float, build: Path) -> float:
    """|Vt| of one device at |Vds| = 0.05 V, with the cell written around a shift on it."""
    tag = f"{cell}_{device}_{shift_mv:g}mV"
    shifts = {device: shift_mv * 1e-3} if shift_mv else {}
    written = write_cell(files.netlist, cell, shifts, build / "netlists" / f"{tag}.sp")
    found = threshold_voltages(runner, files.model_card, files.osdi, device_line(written, device),
                               TEMPERATURE_C, VDD, [LINEAR_VDS], label=f"vt_{tag}")
    return found[LINEAR_VDS]


def run(build: Path = Path("build/check/vt"), limits: Path = LIMITS) -> list[Row]:
    shifts = shifts_mv(limits)
    allowed = limit("vt", "max_error_pct", limits)
    runner = Runner(build)

    rows = []
    for suffix, (flavour, _) in FLAVOURS.items():
        cell = f"INVx1{NAME_SUFFIX}{suffix}"
        files = kit_files(cell, PROCESS)
        _, transistors = read_subckt(files.netlist, cell)

        for polarity in POLARITIES:
            model = f"{polarity}_{flavour}"
            device = next((item for item in transistors if item.model == model), None)
            if device is None:
                raise VtError(f"{cell} has no {model} device")

            fresh = extract(runner, files, cell, device.name, 0.0, build)
            for shift in shifts:
                aged = extract(runner, files, cell, device.name, shift, build)
                fault = shift_fault(shift, (aged - fresh) * 1e3, allowed)
                rows.append(Row(flavour, polarity, device.name, shift, fresh, aged, fault))
    return rows


def describe(row: Row) -> str:
    verdict = f"FAIL, {row.fault}" if row.fault else "ok"
    return (f"  {row.flavour:<4} {row.polarity} {row.device}  request {row.requested_mv:4g} mV  "
            f"fresh {row.fresh * 1e3:8.3f} mV  aged {row.aged * 1e3:8.3f} mV  "
            f"shift {row.extracted_mv:+8.3f} mV  {verdict}")


def main() -> int:
    start = time.monotonic()
    try:
        rows = run()
    except Exception as error:
        return could_not_run("vt", error)
    seconds = time.monotonic() - start

    faults = [row for row in rows if row.fault]
    setting = (f"|Vds| {LINEAR_VDS:g} V, {PROCESS.upper()} card, {TEMPERATURE_C:g} C, VDD {VDD:g} V, "
               f"{seconds:.1f} s")
    if faults:
        print(f"vt: FAIL, {len(faults)} of {len(rows)} extracted shifts miss the request ({setting}):")
    else:
        print(f"vt: PASS, {len(rows)} extracted shifts match the request ({setting}):")
    for row in rows:
        print(describe(row))
    print(f"  {SRAM_NOTE}")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())

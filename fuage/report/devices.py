"""Device report: Vt of every flavour and polarity, and Id against Vgs of one device fresh and aged."""

from __future__ import annotations

import datetime
import sys
from pathlib import Path

from matplotlib.figure import Figure

from fuage.device import (CURRENT_PER_FIN, FLAVOURS, LINEAR_VDS, POLARITIES, DeviceCorner, device_tables,
                          device_thresholds)
from fuage.drift import load_params, params_digest, shift
from fuage.kit import device_models
from fuage.scenario import load
from fuage.spice.run import Runner, cpu_seconds, default_jobs

COMMAND = "python3 -m fuage.report.devices"
SCENARIO = Path("scenarios/ci.toml")
REPORT = Path("reports/devices.md")
FIGURE = Path("reports/devices_id_vgs.png")

# the supply of the main scenario's corner on each card
CARDS = {"tt": 0.70, "ff": 0.77, "ss": 0.63}
FINS = (1, 2, 3, 4)

AGED_FLAVOUR = "rvt"
AGED_POLARITY = "pmos"
AGED_TIME_S = 1e8


def corner(process: str, temperature_c: float) -> DeviceCorner:
    model_card, osdi = device_models(process)
    card = f"7nm_{process.upper()}"
    return DeviceCorner(f"{process}_{temperature_c:g}c", card, model_card, osdi, temperature_c, CARDS[process])


def vt_section(runner: Runner, temperatures: list[float]) -> list[str]:
    devices = [(f"{polarity}_{flavour}", nfin) for flavour in FLAVOURS for polarity in POLARITIES for nfin in FINS]
    corners = [corner(process, temperature) for process in CARDS for temperature in temperatures]
    found = {item.name: device_thresholds(runner, item, devices) for item in corners}

    spread = max(abs(values[vds] - found[item.name][model, 1][vds])
                 for item in corners for (model, _), values in found[item.name].items()
                 for vds in (LINEAR_VDS, item.vdd))

    lines = ["## Threshold voltage", "",
             f"The constant-current Vt is the |Vgs| at which |Id| reaches {CURRENT_PER_FIN * 1e9:g} nA per fin, "
             f"read by `meas dc ... when` on a 1 mV gate sweep. Each cell gives Vt in mV at |Vds| = "
             f"{LINEAR_VDS:g} V, then at |Vds| = VDD. The values are for one fin. With 2, 3 and 4 fins Vt "
             f"differed from one fin by {spread * 1e6:.1f} µV at most, because the model's current scales "
             "with nfin.", ""]
    header = "| device | " + " | ".join(f"{item.card}, {item.vdd:g} V, {item.temperature_c:g} C" for item in corners)
    lines += [header + " |", "|---" * (len(corners) + 1) + "|"]
    for flavour in FLAVOURS:
        for polarity in POLARITIES:
            model = f"{polarity}_{flavour}"
            cells = [f"{found[item.name][model, 1][LINEAR_VDS] * 1e3:.1f} / "
                     f"{found[item.name][model, 1][item.vdd] * 1e3:.1f}" for item in corners]
            lines.append(f"| {model} | " + " | ".join(cells) + " |")
    return lines + [""]


def aged_section(runner: Runner, params_path: Path) -> list[str]:
    params = load_params(params_path)
    temperature = params.reference_temperature_c
    dvt = shift(params, AGED_FLAVOUR, AGED_POLARITY, 1.0, temperature, AGED_TIME_S)
    device = (f"{AGED_POLARITY}_{AGED_FLAVOUR}", 1)
    where = corner("tt", temperature)

    fresh = device_tables(runner, where, [device])[device]
    aged = device_tables(runner, where, [device], dvt)[device]
    fresh_vt = device_thresholds(runner, where, [device])[device]
    aged_vt = device_thresholds(runner, where, [device], dvt)[device]

    figure = Figure(figsize=(6.0, 4.0), dpi=100)
    axes = figure.subplots()
    for vds, colour in ((LINEAR_VDS, "tab:blue"), (where.vdd, "tab:red")):
        for table, style, label in ((fresh, "-", "fresh"), (aged, "--", f"aged {dvt * 1e3:.1f} mV")):
            axes.semilogy(table.gates, [table.current(gate, vds) for gate in table.gates], style, color=colour,
                          label=f"|Vds| = {vds:g} V, {label}")
    axes.axhline(CURRENT_PER_FIN, color="grey", linewidth=0.8)
    axes.set_xlabel("|Vgs| (V)")
    axes.set_ylabel("|Id| (A)")
    axes.set_title(f"{device[0]}, 1 fin, {where.card}, {temperature:g} C", fontsize=10)
    axes.grid(True, which="major", linewidth=0.4)
    axes.legend(fontsize=8)
    figure.tight_layout()
    FIGURE.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(FIGURE)

    rows = [f"| {label} | {values[LINEAR_VDS] * 1e3:.2f} | {values[where.vdd] * 1e3:.2f} |"
            for label, values in (("fresh", fresh_vt), ("aged", aged_vt))]
    moved = [(aged_vt[vds] - fresh_vt[vds]) * 1e3 for vds in (LINEAR_VDS, where.vdd)]
    return ["## Fresh and aged Id", "",
            f"The figure shows |Id| against |Vgs| of one {device[0]} fin at {where.card} and {temperature:g} C, "
            f"fresh and with the shift that {params_path} gives under DC stress (duty 1) after {AGED_TIME_S:g} s "
            f"at {temperature:g} C, {dvt * 1e3:.1f} mV. The curves are the {len(fresh.gates)} gate points of tables "
            f"made by the same code as `fuage devices` (with `--shift-mv` for the aged one). The grey line is "
            f"{CURRENT_PER_FIN * 1e9:g} nA, the Vt criterion for one fin.", "",
            f"![Id against Vgs, fresh and aged]({FIGURE.name})", "",
            f"| {device[0]} | Vt at {LINEAR_VDS:g} V (mV) | Vt at {where.vdd:g} V (mV) |", "|---|---|---|", *rows, "",
            f"The aged device's Vt moved by {moved[0]:.2f} mV at {LINEAR_VDS:g} V and {moved[1]:.2f} mV at "
            f"{where.vdd:g} V, against {dvt * 1e3:.2f} mV asked for. The shift in {params_path} "
            f"(sha256 {params_digest(params_path)[:12]}) is assumed, uncalibrated.", ""]


def main() -> int:
    started = cpu_seconds()
    jobs = default_jobs()
    runner = Runner(Path("build/report/devices"), jobs)
    scenario = load(SCENARIO)
    temperatures = sorted({entry.corner.temp for entry in scenario.corners})

    body = vt_section(runner, temperatures) + aged_section(runner, scenario.params)
    used = cpu_seconds() - started
    today = datetime.date.today().isoformat()
    head = ["# Device tables: Vt and Id of single ASAP7 devices", "",
            f"Generated by `{COMMAND}` on {today} ({runner.summary()}, {used:.0f} s of CPU with {jobs} "
            f"ngspice jobs). Every device is a bare BSIM-CMG instance with L = 20 nm, as the kit draws them, "
            f"swept at the temperatures of {SCENARIO} on all three model cards.", ""]
    REPORT.write_text("\n".join(head + body))
    print(f"wrote {REPORT} and {FIGURE} ({FIGURE.stat().st_size / 1024:.0f} kB), {runner.summary()}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""The stages of a scenario run, each reading the files that the one before it wrote."""

from __future__ import annotations

import hashlib
import json
import time
from pathlib import Path

from fuage import duty, netlist
from fuage.char import cell as cell_char
from fuage.check.limits import limit
from fuage.device import DeviceCorner, write_corner
from fuage.drift import load_params, params_digest, shift
from fuage.fit import heldout, sensitivity
from fuage.kit import device_models, load_cell, templates
from fuage.liberty.writer import write_library
from fuage.plan import CAP, Plan, plan
from fuage.scenario import Scenario, ScenarioCorner
from fuage.spice.run import Runner, cpu_seconds, default_jobs, seconds
from fuage.sta import derate


class FlowError(Exception):
    pass


def digest(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def jobs() -> int:
    return default_jobs()


def netlist_path(scenario: Scenario, corner: str, cell: str) -> Path:
    return scenario.build / "netlists" / corner / f"{cell}.sp"


def char_path(scenario: Scenario, corner: str, cell: str) -> Path:
    return scenario.build / "char" / corner / f"{cell}.json"


def library_path(scenario: Scenario, corner: str) -> Path:
    return scenario.build / "lib" / corner / f"fuage_{corner}.lib"


def duty_path(scenario: Scenario, cell: str) -> Path:
    return scenario.build / "duty" / f"{cell}.csv"


def fit_path(scenario: Scenario, cell: str) -> Path:
    return scenario.build / "fit" / f"{cell}.json"


def heldout_path(scenario: Scenario) -> Path:
    return scenario.build / "fit" / "heldout.csv"


def derate_path(scenario: Scenario, corner: str) -> Path:
    return scenario.build / "sta" / f"{corner}.derate.tcl"


def aged(scenario: Scenario) -> list[ScenarioCorner]:
    return [entry for entry in scenario.corners if entry.stress_time > 0]


def provenance(scenario: Scenario) -> dict[str, str]:
    return {"scenario": digest(scenario.path), "params": params_digest(scenario.params)}


def stamp(values: dict[str, str]) -> str:
    return "inputs " + " ".join(f"{key}={value}" for key, value in sorted(values.items()))


def probabilities(scenario: Scenario) -> duty.Probabilities:
    return duty.Probabilities(scenario.signal_probability, scenario.clock_duty, scenario.scan_enable_probability,
                              scenario.scan_data_probability)


def write_duty(scenario: Scenario, runner: Runner) -> list[Path]:
    """Duty of every device of every cell, with its shift at each aged corner."""
    params = load_params(scenario.params)
    corners = aged(scenario) or scenario.corners[:1]
    bias = corners[0]
    if any((entry.corner.vdd, entry.corner.process) != (bias.corner.vdd, bias.corner.process) for entry in corners):
        raise FlowError("aged corners at different supplies or cards are not built yet")
    written = []
    started = runner.captures_run + runner.captures_cached
    for cell in scenario.duty_cells:
        record = load_cell(cell, bias.corner.process)
        fresh = netlist.write_cell(record.files.netlist, cell, {}, scenario.build / "duty" / "netlists" / f"{cell}.sp")
        _, states, devices = duty.cell_duties(record, bias.corner, fresh, runner, probabilities(scenario),
                                              f"{cell}_{scenario.name}")
        shifts = {}
        for entry in aged(scenario):
            shifts[entry.corner.name] = [shift(params, record.device_vt, duty.polarity_of(device.model),
                                               device.duty, entry.corner.temp, entry.stress_time)
                                         for device in devices]
        comments = [stamp(provenance(scenario)),
                    f"cell {cell}, states reached at {bias.corner.name} ({bias.corner.vdd:g} V, {bias.corner.temp:g} C)",
                    f"Sp {scenario.signal_probability:g}, clock duty {scenario.clock_duty:g}, "
                    f"SE {scenario.scan_enable_probability:g}, SI {scenario.scan_data_probability:g}",
                    f"shifts from {scenario.params}: assumed, uncalibrated"]
        written.append(duty.write_csv(duty_path(scenario, cell), states, devices, comments, shifts))
    print(f"duty: {len(written)} cells, {runner.captures_run + runner.captures_cached - started} captures", flush=True)
    return written


def shifts_for(scenario: Scenario, entry: ScenarioCorner, cell: str) -> tuple[dict[str, float], str]:
    """Shift per device for a corner, from the duty file, refusing one made from other inputs."""
    if entry.stress_time <= 0:
        return {}, ""
    path = duty_path(scenario, cell)
    if not path.exists():
        raise FlowError(f"no duty file {path}; run `fuage duty {scenario.path}` first")
    table = duty.read_csv(path)
    if table.comments[0] != stamp(provenance(scenario)):
        raise FlowError(f"{path} was made from another scenario or params file; run the duty stage again")
    column = f"shift_v@{entry.corner.name}"
    if column not in table.columns:
        raise FlowError(f"{path} has no shifts for corner {entry.corner.name}")
    return {row["device"]: float(row[column]) for row in table.rows}, f"duty {digest(path)}"


def write_netlists(scenario: Scenario) -> list[Path]:
    written = []
    for entry in scenario.corners:
        for cell in entry.cells:
            record = load_cell(cell, entry.corner.process)
            shifts, source = shifts_for(scenario, entry, cell)
            written.append(netlist.write_cell(record.files.netlist, cell, shifts,
                                              netlist_path(scenario, entry.corner.name, cell),
                                              note=f"scenario {scenario.name}, corner {entry.corner.name} {source}".strip()))
    return written


def characterise(scenario: Scenario, runner: Runner) -> list[Path]:
    written = []
    for entry in scenario.corners:
        for cell, method in entry.cells.items():
            record = load_cell(cell, entry.corner.process)
            path = netlist_path(scenario, entry.corner.name, cell)
            if not path.exists():
                raise FlowError(f"no netlist {path}; run `fuage netlist {scenario.path}` first")
            started = runner.captures_run + runner.captures_cached
            before, cpu_before = dict(runner.stages), dict(runner.stage_cpu)
            # a fitted cell's delay and slew come from the fit, so its delay grid here only carries energy
            result = cell_char.characterise(record, entry.corner, path, runner, jobs(),
                                            refine_delay=(method == "direct"), tables=entry.tables,
                                            main_job_pins=entry.main_job_pins.get(cell, ()))
            result["inputs"] = {"netlist": digest(path), "model_card": digest(record.files.model_card),
                                "scenario": digest(scenario.path)}
            result["captures"] = runner.captures_run + runner.captures_cached - started
            result["captures_by_stage"] = {stage: count - before.get(stage, 0) for stage, count in runner.stages.items()
                                           if count != before.get(stage, 0)}
            cpu_by_stage = {stage: runner.stage_cpu[stage] - cpu_before.get(stage, 0.0)
                            for stage in result["captures_by_stage"]}
            out = char_path(scenario, entry.corner.name, cell)
            out.parent.mkdir(parents=True, exist_ok=True)
            out.write_text(json.dumps(result, indent=1))
            written.append(out)
            parts = ", ".join(f"{stage} {count} in {seconds(cpu_by_stage[stage])}"
                              for stage, count in sorted(result["captures_by_stage"].items()))
            print(f"characterised {cell} at {entry.corner.name}: {result['captures']} captures ({parts})", flush=True)
            for row in result.get("settle", []):
                print(f"  settle proof of {row['arc']} at {row['load_ff']:g} fF, {row['variant']} doubled: {row['timing_ps']:+.4f} ps "
                      f"({row['timing_at']}), {row['energy_pct']:+.3f}% ({row['energy_at']})", flush=True)
    return written


def gate_notes(cell: str, result: dict) -> list[str]:
    """A clock gate's side states and the groups written from another group's search."""
    notes = []
    for row in result.get("sides", []):
        enable, test = row["side"]
        how = ("was measured on the whole grid and the worst state is written" if row["measured_in_full"] else
               "stood on the proof")
        notes.append(f"{cell}: the gated clock is measured with the gate opened by ENA=1 SE=0; the open side state "
                     f"ENA={enable} SE={test} moved by at most {abs(row['timing_ps']):.4f} ps and "
                     f"{abs(row['energy_pct']):.3f}% at the grid's corners and centre and {how}.")
    if "sides" not in result:
        return notes
    plain = sorted({arc["pin"] for arc in result["arcs"] if arc["timing_type"] in ("setup_rising", "hold_rising")
                    and not arc.get("when")})
    if plain:
        notes.append(f"{cell}: the setup_rising and hold_rising groups of {' and '.join(plain)} without a when are "
                     "written from the searches of their when groups, because with the other side input high the "
                     "gate is open whatever the pin does.")
    return notes


def delay_arc(result: dict) -> dict:
    arcs = [arc for arc in result["arcs"] if arc["timing_type"] == "rising_edge"]
    if len(arcs) != 1:
        raise FlowError(f"{result['cell']} at {result['corner']} has {len(arcs)} rising_edge arcs; one is built")
    return arcs[0]


def fit_inputs(scenario: Scenario, base: ScenarioCorner, cell: str) -> dict[str, str]:
    """What a fit is made from, by hash: its base tables, the duty file and the scenario."""
    return {"base": digest(char_path(scenario, base.corner.name, cell)), "duty": digest(duty_path(scenario, cell)),
            "scenario": digest(scenario.path), "params": params_digest(scenario.params)}


def corner_shifts(scenario: Scenario, entry: ScenarioCorner, cell: str) -> dict[str, float]:
    return shifts_for(scenario, entry, cell)[0]


def fits(scenario: Scenario) -> dict[str, dict[str, list[ScenarioCorner]]]:
    """Per base corner, each cell that an aged corner on that base fits, with the aged corners that fit it."""
    found: dict[str, dict[str, list[ScenarioCorner]]] = {}
    for cell in scenario.cells:
        for entry in scenario.fitting(cell):
            found.setdefault(scenario.base(entry).corner.name, {}).setdefault(cell, []).append(entry)
        # build/SCENARIO/fit/CELL.json holds one fit a cell
        names = [name for name, cells in found.items() if cell in cells]
        if len(names) > 1:
            raise FlowError(f"{cell} is fitted on {' and '.join(names)}, but a cell's fit file holds one base")
    return found


def write_fit(scenario: Scenario, runner: Runner) -> list[Path]:
    """Sensitivities of every fitted cell at its base corner, and the held-out comparison."""
    written, found = [], []
    max_pct, max_ps = limit("heldout", "max_error_pct"), limit("heldout", "max_error_ps")
    for base_name, cells in fits(scenario).items():
        base = scenario.corner(base_name)
        for cell, entries in cells.items():
            record = load_cell(cell, base.corner.process)
            path = char_path(scenario, base_name, cell)
            if not path.exists():
                raise FlowError(f"no characterisation {path}; run `fuage characterise {scenario.path}` first")
            arc = delay_arc(json.loads(path.read_text()))
            axis1, axis2, tables = arc["index_1"], arc["index_2"], arc["tables"]
            values = {(x, y): {table: tables[table][i][j] for table in sensitivity.TIMING}
                      for i, x in enumerate(axis1) for j, y in enumerate(axis2)}
            shipped = templates(record.header)["delay_template_7x7"].indices
            slews, loads = [value * 1e-12 for value in shipped[0]], [value * 1e-15 for value in shipped[1]]
            vectors = {entry.corner.name: corner_shifts(scenario, entry, cell) for entry in entries}
            largest = max(max(shifts.values()) for shifts in vectors.values())
            folder = scenario.build / "fit" / "netlists" / cell
            started = runner.captures_run + runner.captures_cached
            fit = sensitivity.fit_cell(record, base.corner, values, slews, loads, largest, runner, folder,
                                       fit_inputs(scenario, base, cell))
            compared = heldout.run(record, base.corner, fit, tables, axis1, axis2, vectors, runner, folder)
            data = fit.to_json()
            data["heldout"] = {}
            for table in sensitivity.TIMING:
                worst = heldout.worst(compared, table, max_pct, max_ps)
                data["heldout"][table] = {"error_ps": worst.error * 1e12, "error_pct": worst.error_pct,
                                          "passed": not heldout.misses([item for item in compared
                                                                        if item.table == table], max_pct, max_ps)}
            out = fit_path(scenario, cell)
            out.parent.mkdir(parents=True, exist_ok=True)
            out.write_text(json.dumps(data, indent=1))
            written.append(out)
            found += compared
            kept = ", ".join(fit.kept)
            print(f"fit {cell} at {base_name}: {len(fit.kept)} of {len(fit.screened)} devices kept ({kept}), "
                  f"{runner.captures_run + runner.captures_cached - started} captures with the held-out runs",
                  flush=True)
    heldout.write_csv(heldout_path(scenario), found)
    return written


def fitted_arc(scenario: Scenario, entry: ScenarioCorner, cell: str, arc: dict) -> tuple[dict, list[str]]:
    """The aged corner's delay arc with its delay and slew from the fit, and the tables left out."""
    base = scenario.base(entry)
    fit = sensitivity.read(fit_path(scenario, cell), fit_inputs(scenario, base, cell))
    data = json.loads(fit_path(scenario, cell).read_text())
    if set(data.get("heldout", {})) != set(sensitivity.TIMING):
        raise FlowError(f"{fit_path(scenario, cell)} holds no held-out result of every table")
    fresh = delay_arc(json.loads(char_path(scenario, base.corner.name, cell).read_text()))
    aged_tables = fit.aged(fresh["tables"], fresh["index_1"], fresh["index_2"], corner_shifts(scenario, entry, cell))
    left_out = [table for table in sensitivity.TIMING if not data["heldout"][table]["passed"]]
    out = dict(arc, index_1=fresh["index_1"], index_2=fresh["index_2"],
               tables={table: values for table, values in aged_tables.items() if table not in left_out})
    return out, left_out


def write_liberty(scenario: Scenario, command: str) -> list[Path]:
    written = []
    for entry in scenario.corners:
        results = []
        header = None
        notes, left_out_notes = [], []
        for cell, method in entry.cells.items():
            record = load_cell(cell, entry.corner.process)
            path = char_path(scenario, entry.corner.name, cell)
            if not path.exists():
                raise FlowError(f"no characterisation {path}; run `fuage characterise {scenario.path}` first")
            result = json.loads(path.read_text())
            netlist_file = netlist_path(scenario, entry.corner.name, cell)
            if result["inputs"]["netlist"] != digest(netlist_file):
                raise FlowError(f"{path} was made from another {netlist_file}; characterise again")
            if entry.stress_time > 0 and method == "direct":
                notes.append(f"{cell}: characterised directly on the aged netlist of this corner; every table is "
                             "measured there, and none comes from the fit.")
            elif entry.stress_time > 0:
                arc = delay_arc(result)
                fitted, left_out = fitted_arc(scenario, entry, cell, arc)
                result["arcs"] = [fitted if item is arc else item for item in result["arcs"]]
                notes.append(f"{cell}: CLK to {arc['pin']} cell_rise, cell_fall, rise_transition and fall_transition "
                             f"are the fitted sensitivities ({fit_path(scenario, cell)}) at this corner's shifts on "
                             f"the {scenario.base(entry).corner.name} grid; every other table is measured on the "
                             "aged netlist.")
                if left_out:
                    notes.append(f"{cell}: {', '.join(left_out)} missed the held-out bound and are left out.")
            notes += gate_notes(cell, result)
            if result.get("left_out"):
                left_out_notes.append(f"{cell}: {', '.join(result['left_out'])} are not written at this corner, "
                                      "whose scenario leaves them to the main job.")
            results.append((record.cell, result))
            header = header or record.header
        comments = [f"Generated by `{command}` (fuage.liberty.writer); do not edit.",
                    f"Scenario {scenario.name}, corner {entry.corner.name}: {entry.model_card}, "
                    f"{entry.corner.vdd:g} V, {entry.corner.temp:g} C, stress {entry.stress_time:g} s.",
                    "Every table comes from ngspice runs on the kit netlists; no shipped table value is used."]
        if entry.stress_time > 0:
            comments += [f"Threshold shifts at Sp {scenario.signal_probability:g}, clock duty {scenario.clock_duty:g}, "
                         f"SE {scenario.scan_enable_probability:g}, SI {scenario.scan_data_probability:g}, "
                         f"stress {entry.stress_time:g} s at {entry.corner.temp:g} C.",
                         f"Drift parameters {scenario.params} (sha256 {params_digest(scenario.params)}): "
                         "assumed, uncalibrated."] + notes
        comments += left_out_notes
        written.append(write_library(library_path(scenario, entry.corner.name), header, entry.corner, results,
                                     comments))
    return written


def without_base(scenario: Scenario, entry: ScenarioCorner) -> dict[str, str]:
    """Cells of an aged corner that its base does not build, so that no derate factor can be made for them."""
    base = scenario.base(entry)
    return {cell: f"no base corner in this scenario: characterised directly at {entry.corner.name}"
            for cell in entry.cells if cell not in base.cells}


def write_derates(scenario: Scenario, command: str) -> list[Path]:
    """Derate file of every aged corner against its fresh base, with the points that speed up beside it."""
    written = []
    for entry in aged(scenario):
        base = scenario.base(entry)
        fresh, aged_library = library_path(scenario, base.corner.name), library_path(scenario, entry.corner.name)
        for path in (fresh, aged_library):
            if not path.exists():
                raise FlowError(f"no library {path}; run `fuage liberty {scenario.path}` first")
        note = derate.drift_note(aged_library)
        if f"{scenario.params} (sha256 {params_digest(scenario.params)})" not in note:
            raise FlowError(f"{aged_library} was made from other drift parameters ({note}); run the flow again")
        path, faster, left_out = derate.write_derate(derate_path(scenario, entry.corner.name), fresh, aged_library,
                                                     f"`{command}`", without_base(scenario, entry))
        print(f"derate: {path} and {faster} ({entry.corner.name} against {base.corner.name})", flush=True)
        for cell, reason in left_out.items():
            print(f"derate: no factors for {cell} at {entry.corner.name} ({reason})", flush=True)
        written.append(path)
    return written


def planned(scenario: Scenario, runner: Runner, only: set[str] | None = None,
            exclude: frozenset[str] | set[str] = frozenset()) -> Plan:
    """The run's plan, printed and handed to the runner for the progress line of the stages run."""
    found = plan(scenario)
    print(found.line(), flush=True)
    for stage, captures in found.stages.items():
        if (only is None or stage in only) and stage not in exclude:
            runner.plan(stage, captures)
    return found


def run(scenario: Scenario, command: str) -> list[Path]:
    started = time.time()
    runner = Runner(Path("build"), jobs())
    found = planned(scenario, runner)
    write_duty(scenario, runner)
    write_netlists(scenario)
    characterise(scenario, runner)
    write_fit(scenario, runner)
    libraries = write_liberty(scenario, command)
    write_derates(scenario, command)
    runner.close()
    print(f"{scenario.name}: {runner.summary()}, {time.time() - started:.0f} s wall, "
          f"{cpu_seconds():.0f} s CPU in fuage and ngspice", flush=True)
    for line in runner.stage_lines():
        print(f"  {line}", flush=True)
    # a budget, not a test: nothing fails on it
    captures = runner.captures_run + runner.captures_cached
    checks = sum(found.checks.values())
    print(f"{scenario.name}: {captures:,} captures in fuage run (planned {found.run:,}) and about {checks:,} planned for "
          f"the checks, {captures + checks:,} of the {CAP:,} cap", flush=True)
    return libraries


def write_devices(scenario: Scenario, runner: Runner, shift: float = 0.0) -> list[Path]:
    written = []
    for entry in scenario.corners:
        model_card, osdi = device_models(entry.corner.process)
        corner = DeviceCorner(entry.corner.name, entry.model_card, model_card, osdi, entry.corner.temp,
                              entry.corner.vdd)
        written += write_corner(runner, corner, scenario.build / "device" / entry.corner.name, shift)
    return written


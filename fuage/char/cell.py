"""Characterise one cell at one corner: every table the shipped cell has, from our own runs."""

from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from fuage.char import constraint, delay, energy, gate_tables, leakage, settle
from fuage.char.bench import Bench, States
from fuage.char.flop import CellKindError, Flop
from fuage.char.latch import Latch
from fuage.char.states import leakage_in, parse_when, slowest
from fuage.kit import CellRecord, Corner, templates, timing_arcs, when_states
from fuage.scenario import CONSTRAINT_KINDS, TABLE_KINDS
from fuage.spice.run import Runner

PS, FF = 1e-12, 1e-15


def bench_for(record: CellRecord, corner: Corner, netlist: Path, states: States | None = None) -> Bench:
    """The cell's testbench; with `states`, captures start from stored states where they can."""
    directions = {pin.args[0]: pin.unquoted("direction") for pin in record.cell.groups("pin")}
    inputs = [port for port in record.ports if directions.get(port) == "input"]
    outputs = [port for port in record.ports if directions.get(port) == "output"]
    return Bench(cell=record.name, ports=record.ports, inputs=inputs, outputs=outputs,
                 netlist=Path(netlist), model_card=record.files.model_card, osdi=record.files.osdi,
                 vdd=corner.vdd, temp=corner.temp, states=states)


def index_of(record: CellRecord, template: str) -> list[list[float]]:
    return templates(record.header)[template].indices


def characterise(record: CellRecord, corner: Corner, netlist: Path, runner: Runner, jobs: int,
                 refine_delay: bool = True, tables: tuple[str, ...] = TABLE_KINDS,
                 main_job_pins: tuple[str, ...] = ()) -> dict:
    """Every table the shipped cell has of the kinds in `tables`. Without `refine_delay` the delay grid
    stays on the shipped index, which is all an aged corner needs, because its delay and slew come
    from the fit."""
    if gate_tables.is_clock_gate(record.cell):
        return gate_tables.characterise(record, corner, netlist, runner, jobs, refine_delay, tables, main_job_pins)
    bench = bench_for(record, corner, netlist, States(runner))
    flop = storage(record.cell)
    label = f"{record.name}_{corner.name}"
    delay_slews, delay_loads, constraint_slews, pulse_slews = axes(record)
    small_load = delay_loads[0]
    result = empty_result(record, corner)

    result["leakage"] = leakage.characterise(bench, flop, runner, when_states(record.cell), small_load, label,
                                             jobs, record.transistors)
    # an edge's energy window ends in the state that the edge leads to, and that state's leakage comes off
    edge_leakage = {edge: leakage_in(result["leakage"], flop.after_edge(edge)) for edge in delay.EDGES}

    def delay_arc(arc, entry):
        # a flip-flop or latch with D and CLK alone has one side state per output edge
        through = arc.timing_type == "combinational"
        name = f"{label}_through" if through else label
        measure = delay.characterise if refine_delay else delay.fixed
        states = [measure(bench, flop, runner, delay_slews, delay_loads, name, edge_leakage, through=through)]
        refined = states[0]
        proof = settle.prove(bench, flop, runner, name, refined.axis1, refined.axis2, refined.values, edge_leakage,
                             through=through)
        result["settle"] += [dict(row, arc=f"{arc.related_pin} to {arc.pin}") for row in settle.summary(proof)]
        entry["index_1"], entry["index_2"] = refined.axis1, refined.axis2
        entry["tables"] = worst_tables(states, delay.TIMING)
        entry["misses"] = len(refined.misses)
        return [{"pin": arc.pin, "related_pin": arc.related_pin, "when": None,
                 "index_1": refined.axis1, "index_2": refined.axis2,
                 "tables": {"rise_power": refined.table("rise_energy"),
                            "fall_power": refined.table("fall_energy")}}]

    references = constraint.References(bench, flop, runner, constraint_slews, small_load, label)

    def constraint_arc(arc, entry):
        kind = arc.timing_type.split("_")[0]
        edges = [name.split("_")[0] for name in arc.tables]
        refined = constraint.constraint_table(bench, flop, runner, kind, edges, constraint_slews,
                                              small_load, jobs, label, references, stage=arc.timing_type)
        entry["index_1"], entry["index_2"] = refined.axis1, refined.axis2
        entry["tables"] = {f"{edge}_constraint": refined.table(f"{edge}_constraint") for edge in edges}
        return []

    pulses = {high: constraint.PulseTables(bench, flop, runner, high, pulse_slews, small_load, jobs, label,
                                           references) for high in (True, False)}

    def pulse_arc(arc, entry):
        level = parse_when(arc.when)[flop.data]
        entry["index_1"] = pulse_slews
        # rise_constraint is the high pulse and fall_constraint the low one; a latch has only its open pulse
        highs = {"rise_constraint": True, "fall_constraint": False}
        names = [name for name in arc.tables if name in highs]
        with ThreadPoolExecutor(max_workers=len(names)) as pool:
            found = pool.map(lambda name: pulses[highs[name]].table(level), names)
            entry["tables"] = dict(zip(names, found))
        entry["sdf_cond"] = arc.when.replace("!", "~")
        return []

    tasks = []
    for arc in left_out_by_pin(record, timing_arcs(record.cell), tables, main_job_pins, result["left_out"]):
        entry = {"pin": arc.pin, "related_pin": arc.related_pin, "timing_type": arc.timing_type,
                 "timing_sense": arc.timing_sense, "when": arc.when, "sdf_cond": None}
        if arc.timing_type == "rising_edge" or (arc.timing_type == "combinational" and isinstance(flop, Latch)):
            tasks.append((delay_arc, arc, entry))
        elif arc.timing_type in constraint_types(flop):
            tasks.append((constraint_arc, arc, entry))
        elif arc.timing_type == "min_pulse_width":
            tasks.append((pulse_arc, arc, entry))
        else:
            raise CellKindError(f"{label}: timing_type {arc.timing_type} is not built yet")
        result["arcs"].append(entry)

    # arcs run side by side; the runner keeps ngspice to its own number of jobs
    with ThreadPoolExecutor(max_workers=len(tasks) + 1) as pool:
        futures = [pool.submit(task, arc, entry) for task, arc, entry in tasks]
        pins = pool.submit(input_power, bench, flop, runner, record, pulse_slews, small_load, label,
                           result["pins"], result["leakage"])
        for future in futures:
            result["power"] += future.result()
        result["power"] += pins.result()
    return result


def axes(record: CellRecord) -> tuple[list[float], list[float], list[float], list[float]]:
    """The shipped delay slews and loads, constraint slews and pulse slews, in s and F."""
    shipped = templates(record.header)
    delay = shipped["delay_template_7x7"].indices
    return ([value * PS for value in delay[0]], [value * FF for value in delay[1]],
            [value * PS for value in shipped["constraint_template_7x7"].indices[0]],
            [value * PS for value in shipped["mpw_constraint_template_7x7"].indices[0]])


def empty_result(record: CellRecord, corner: Corner, **more) -> dict:
    return {"cell": record.name, "corner": corner.name, "area": record.cell.attr("area"), "arcs": [], "power": [],
            "pins": {}, "leakage": {}, "left_out": [], "settle": [], **more}


def left_out_by_pin(record: CellRecord, arcs: list, tables: tuple[str, ...], main_job_pins: tuple[str, ...],
                    left_out: list[str]) -> list:
    """The arcs that this corner writes; the others go into `left_out` by timing type, or by pin
    and timing type for a setup or hold table left to the main job."""
    constrained = {arc.pin for arc in arcs if CONSTRAINT_KINDS.get(arc.timing_type) in ("setup", "hold")}
    unknown = [pin for pin in main_job_pins if pin not in constrained]
    if unknown:
        raise CellKindError(f"{record.name} has no setup or hold table on {', '.join(unknown)} to leave to the main job")
    kept = []
    for arc in arcs:
        kind = CONSTRAINT_KINDS.get(arc.timing_type)
        if kind is not None and kind not in tables:
            name = arc.timing_type
        elif kind in ("setup", "hold") and arc.pin in main_job_pins:
            name = f"{arc.pin} {arc.timing_type}"
        else:
            kept.append(arc)
            continue
        if name not in left_out:
            left_out.append(name)
    return kept


def storage(cell) -> Flop | Latch:
    """The cell's flip-flop or latch."""
    if cell.groups("ff"):
        return Flop.from_cell(cell)
    if cell.groups("latch"):
        return Latch.from_cell(cell)
    raise CellKindError(f"{cell.args[0]} has no ff or latch group")


def constraint_types(flop: Flop | Latch) -> tuple[str, str]:
    """Setup and hold are timed to the rising clock of a flip-flop and to the closing edge of a latch."""
    if isinstance(flop, Latch):
        return ("setup_falling", "hold_falling") if flop.transparent else ("setup_rising", "hold_rising")
    return ("setup_rising", "hold_rising")


def worst_tables(states, names) -> dict[str, list[list[float]]]:
    """Each entry at the slowest side state; every state must be on the same grid."""
    axes = {(tuple(state.axis1), tuple(state.axis2)) for state in states}
    if len(axes) != 1:
        raise CellKindError("side states were refined to different grids")
    first = states[0]
    return {name: [[slowest([{name: state.values[(x, y)][name]} for state in states])[name]
                    for y in first.axis2] for x in first.axis1] for name in names}


def input_power(bench: Bench, flop: Flop, runner: Runner, record: CellRecord, slews: list[float],
                load: float, label: str, pins: dict, leakages: dict[str, float]) -> list[dict]:
    """Energy tables of the input pins, by the shipped when states, and their capacitance."""
    groups = []
    nearest = nearest_slew(slews)
    capacitance = {pin: {"rise": [], "fall": []} for pin in (flop.clock, flop.data)}
    for pin, whens in power_whens(record, list(capacitance)):
        for when in whens:
            levels = parse_when(when)
            tables = {}
            if pin == flop.clock:
                data, output = levels[flop.data], levels[flop.output]
                switching = output != flop.out(data)
                if not switching:
                    # a clock pulse from low leaves the output alone on both edges
                    toggled = energy.measure(bench, flop, runner, label, pin, (0, data, output), slews, load, output,
                                             leakages)
                    tables["rise_power"] = [toggled[slew]["rise_energy"] for slew in slews]
                    tables["fall_power"] = [toggled[slew]["fall_energy"] for slew in slews]
                    capacitance[pin]["rise"].append(toggled[nearest])
                    capacitance[pin]["fall"].append(toggled[nearest])
                else:
                    # this rising edge switches the output, and its energy is in the output's table
                    tables["rise_power"] = 0.0
                    falling = energy.measure(bench, flop, runner, label, pin, (1, data, output), slews, load,
                                             flop.out(data), leakages)
                    tables["fall_power"] = [falling[slew]["fall_energy"] for slew in slews]
                    capacitance[pin]["fall"].append(falling[nearest])
            else:
                clock = levels[flop.clock]
                measured = [energy.measure(bench, flop, runner, label, pin, (clock, 0, output), slews, load, output,
                                            leakages)
                            for output in (0, 1)]
                tables["rise_power"] = greatest_energy(measured, slews, "rise_energy")
                tables["fall_power"] = greatest_energy(measured, slews, "fall_energy")
                for m in measured:
                    capacitance[pin]["rise"].append(m[nearest])
                    capacitance[pin]["fall"].append(m[nearest])
            groups.append({"pin": pin, "related_pin": None, "when": when, "index_1": slews, "tables": tables})

    # The data pin of an open latch drives the storage node and the output stage through the pass
    # gate, which is the largest load its driver sees, although the output then switches.
    if isinstance(flop, Latch):
        opened = energy.measure(bench, flop, runner, f"{label}_open", flop.data, (flop.transparent, 0, flop.out(0)),
                                [nearest], load, flop.out(0), leakages)
        capacitance[flop.data]["rise"].append(opened[nearest])
        capacitance[flop.data]["fall"].append(opened[nearest])

    for pin, edges in capacitance.items():
        pins[pin] = pin_capacitance(edges)
    return groups


def power_whens(record: CellRecord, pins: list[str]) -> list[tuple[str, list[str]]]:
    """The distinct internal_power `when`s of each of the named input pins, in file order."""
    found = []
    for pin_group in record.cell.groups("pin"):
        if pin_group.args[0] not in pins:
            continue
        whens = []
        for power in pin_group.groups("internal_power"):
            when = power.unquoted("when")
            if when not in whens:
                whens.append(when)
        found.append((pin_group.args[0], whens))
    return found


def nearest_slew(slews: list[float]) -> float:
    """The index slew closest to the one at which pin capacitance is taken."""
    return min(slews, key=lambda slew: abs(slew - energy.CAPACITANCE_SLEW))


def greatest_energy(measured: list[dict], slews: list[float], name: str) -> list[float]:
    """Per slew, the largest energy over the output states that a pin's when leaves open."""
    return [max(entry[slew][name] for entry in measured) for slew in slews]


def pin_capacitance(edges: dict[str, list[dict]]) -> dict[str, float]:
    """Per edge, the largest capacitance over the states measured for it."""
    return {f"{edge}_capacitance": max(entry[f"{edge}_capacitance"] for entry in entries)
            for edge, entries in edges.items()}

"""Characterise an integrated clock gate at one corner: every table the shipped cell has, from our own runs."""

from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from fuage.char import constraint, delay, energy, leakage, settle
from fuage.char.bench import RAMP, States
from fuage.char.flop import CellKindError
from fuage.char.gate import PULSES, WIDE_PULSE, ClockGate, GateInput, pulse_point
from fuage.char.grid import Refined
from fuage.char.predict import COLD, Solved, extrapolate, extrapolate_log, solve
from fuage.char.search import crossing, final_slope, threshold
from fuage.char.states import leakage_in, parse_when, states_of
from fuage.kit import CellRecord, Corner, timing_arcs, when_states
from fuage.scenario import CONSTRAINT_KINDS, TABLE_KINDS
from fuage.spice.run import Runner


# The gate is open in three side states, and with the clock high its latch is closed, so the side
# inputs reach GCLK only through coupling into the latch's input stage. We refine the grid in the
# functional state and measure the two others at the grid's corners and centre. A side whose delay or
# slew moves by more than the settle proof's 0.05 ps there, or an energy by more than 0.5%, is
# measured on the whole grid and the worst of the sides is written.
FIRST_SIDE = (1, 0)


def is_clock_gate(cell) -> bool:
    return cell.unquoted("clock_gating_integrated_cell") is not None


def proof_points(axis1: list[float], axis2: list[float]) -> list[tuple[float, float]]:
    """The four corners of a grid and its centre point."""
    corners = [(x, y) for x in (axis1[0], axis1[-1]) for y in (axis2[0], axis2[-1])]
    return corners + [(axis1[len(axis1) // 2], axis2[len(axis2) // 2])]


def side_rows(side: tuple[int, int], found: list[settle.Move], full: bool) -> dict:
    timing = settle.worst([move for move in found if move.table not in settle.ENERGY])
    power = settle.worst([move for move in found if move.table in settle.ENERGY])
    return {"side": side, "timing_ps": timing.size * 1e12,
            "timing_at": f"{timing.table} at {timing.slew * 1e12:g} ps, {timing.load * 1e15:g} fF",
            "energy_pct": 100 * power.size / abs(power.nominal),
            "energy_at": f"{power.table} at {power.slew * 1e12:g} ps, {power.load * 1e15:g} fF",
            "passed": all(move.passed for move in found), "measured_in_full": full}


def greater(first: list[list[float]], second: list[list[float]]) -> list[list[float]]:
    """Each entry the larger of two tables on one grid."""
    if [len(row) for row in first] != [len(row) for row in second]:
        raise CellKindError("the open and closed falling edges were measured on different grids")
    return [[max(one, other) for one, other in zip(row, second_row)] for row, second_row in zip(first, second)]


def characterise(record: CellRecord, corner: Corner, netlist: Path, runner: Runner, jobs: int,
                 refine_delay: bool = True, tables: tuple[str, ...] = TABLE_KINDS,
                 main_job_pins: tuple[str, ...] = ()) -> dict:
    from fuage.char.cell import axes, bench_for, empty_result, left_out_by_pin

    bench = bench_for(record, corner, netlist, States(runner))
    gate = ClockGate.from_cell(record.cell)
    label = f"{record.name}_{corner.name}"
    delay_slews, delay_loads, constraint_slews, pulse_slews = axes(record)
    small_load = delay_loads[0]
    result = empty_result(record, corner, sides=[])
    # every group is sorted out before anything runs, so one that is not built stops the cell at once
    views = {pin: GateInput(gate, pin) for pin in (gate.enable, gate.test)}
    references = {pin: constraint.References(bench, view, runner, constraint_slews, small_load, f"{label}_{pin}")
                  for pin, view in views.items()}

    def side_search(pin: str, kind: str) -> Refined:
        return constraint.constraint_table(bench, views[pin], runner, kind, ["rise", "fall"], constraint_slews,
                                           small_load, jobs, f"{label}_{pin}", references[pin],
                                           stage=f"{pin}_{kind}")

    searches, constraint_entries, delay_entries, power_entries, pulse_entries = {}, [], [], [], []
    arcs = left_out_by_pin(record, timing_arcs(record.cell), tables, main_job_pins, result["left_out"])
    for arc in arcs:
        kind = CONSTRAINT_KINDS.get(arc.timing_type)
        entry = {"pin": arc.pin, "related_pin": arc.related_pin, "timing_type": arc.timing_type,
                 "timing_sense": arc.timing_sense, "when": arc.when, "sdf_cond": None}
        if arc.pin == gate.output and arc.related_pin == gate.clock and kind is None:
            if arc.when is not None:
                gate.opened_by(arc.when)
            delay_entries.append((arc, entry))
        elif arc.timing_type in ("setup_rising", "hold_rising") and arc.pin in views:
            other = gate.test if arc.pin == gate.enable else gate.enable
            if arc.when is not None and parse_when(arc.when) != {other: 0}:
                raise CellKindError(f"{label}: {arc.pin} {arc.timing_type} when {arc.when} is not built yet")
            # the unconditioned group takes the search with the other side input low, because with
            # it high the gate is open whatever this pin does
            searches.setdefault((arc.pin, kind), None)
            constraint_entries.append((arc, entry, (arc.pin, kind)))
        elif arc.timing_type == "min_pulse_width" and arc.pin == gate.clock:
            opened = gate.opened_by(arc.when)
            built = ("rise_constraint", "fall_constraint") if opened else ("fall_constraint",)
            missing = [name for name in arc.tables if name not in built]
            if missing:
                raise CellKindError(f"{label}: min_pulse_width when {arc.when} has {', '.join(missing)}, "
                                    "which is not built")
            pulse_entries.append((arc, entry, opened))
        else:
            raise CellKindError(f"{label}: {arc.pin} timing_type {arc.timing_type} is not built yet")
        result["arcs"].append(entry)

    result["leakage"] = leakage.characterise(bench, gate, runner, when_states(record.cell), small_load, label,
                                             jobs, record.transistors)

    def after(edge: str, side: tuple[int, int]) -> float:
        level = 1 if edge == "rise" else 0
        return leakage_in(result["leakage"], {gate.clock: level, gate.enable: side[0], gate.test: side[1],
                                              gate.output: level})

    def opened(side):
        return lambda bench, slew, load, edge: gate.gated_point(bench, slew, load, edge, side)

    side = FIRST_SIDE if FIRST_SIDE in gate.open_sides else gate.open_sides[0]

    def gated_clock():
        leak = {edge: after(edge, side) for edge in delay.EDGES}
        measure = delay.characterise if refine_delay else delay.fixed
        refined = measure(bench, gate, runner, delay_slews, delay_loads, f"{label}_open", leak, make=opened(side))
        proof = settle.prove(bench, gate, runner, f"{label}_open", refined.axis1, refined.axis2, refined.values,
                             leak, through=True, make=opened(side))
        result["settle"] += [dict(row, arc=f"{gate.clock} to {gate.output}, gate open")
                             for row in settle.summary(proof)]

        # the other open side states
        states = [refined]
        points = proof_points(refined.axis1, refined.axis2)
        for other in [state for state in gate.open_sides if state != side]:
            name = f"{gate.enable}={other[0]} {gate.test}={other[1]}"
            other_leak = {edge: after(edge, other) for edge in delay.EDGES}
            measured = delay.measure(bench, gate, runner, f"{label}_side{other[0]}{other[1]}", points, other_leak,
                                     stage="sides", make=opened(other))
            found = settle.moves(refined.values, {name: measured})
            full = not all(move.passed for move in found)
            if full:
                states.append(delay.fixed(bench, gate, runner, refined.axis1, refined.axis2,
                                          f"{label}_side{other[0]}{other[1]}", other_leak, make=opened(other)))
            result["sides"].append(side_rows(other, found, full))
        return refined, states

    def closed_fall(refined: Refined) -> Refined:
        # the enable dropped in the high phase: GCLK falls with CLK while the latch takes the low enable
        dropped = lambda bench, slew, load, edge: gate.gated_point(bench, slew, load, edge, side, drop=True)
        leak = {"fall": leakage_in(result["leakage"], {gate.clock: 0, gate.enable: 0, gate.test: 0,
                                                        gate.output: 0}), "rise": 0.0}
        measured = delay.fixed(bench, gate, runner, refined.axis1, refined.axis2, f"{label}_dropped", leak,
                               make=dropped, edges=("fall",))
        proof = settle.prove(bench, gate, runner, f"{label}_dropped", refined.axis1, refined.axis2, measured.values,
                             leak, make=dropped, edges=("fall",))
        result["settle"] += [dict(row, arc=f"{gate.clock} to {gate.output}, enable dropped")
                             for row in settle.summary(proof)]
        return measured

    with ThreadPoolExecutor(max_workers=len(searches) + 3) as pool:
        futures = {key: pool.submit(side_search, *key) for key in searches}
        pulses = pool.submit(pulse_tables, bench, gate, runner, pulse_slews, small_load, jobs, label) \
            if pulse_entries else None
        pins = pool.submit(input_power, bench, gate, runner, record, pulse_slews, small_load, label,
                           result["pins"], result["leakage"])
        refined, states = gated_clock()
        closed = closed_fall(refined)
        for key, future in futures.items():
            searches[key] = future.result()
        result["power"] += pins.result()

    # gated clock arcs and their energy
    open_tables = {name: [[max(state.values[(x, y)][name] for state in states) for y in refined.axis2]
                          for x in refined.axis1] for name in delay.TIMING + settle.ENERGY}
    either = {name: greater(open_tables[name], closed.table(name)) for name in ("cell_fall", "fall_transition")}
    written = set()
    for arc, entry in delay_entries:
        entry["index_1"], entry["index_2"] = refined.axis1, refined.axis2
        if arc.when is None:
            # any state may hold at a falling edge, the closed one among them
            entry["tables"] = {name: either.get(name, open_tables[name]) for name in arc.tables}
            continue
        if gate.opened_by(arc.when):
            entry["tables"] = {name: open_tables[name] for name in arc.tables}
            power = {"rise_power": open_tables["rise_energy"], "fall_power": open_tables["fall_energy"]}
        else:
            entry["tables"] = {name: closed.table(name) for name in arc.tables}
            # a rising clock leaves the closed gate's output low, and the pin's own table holds it
            power = {"rise_power": 0.0, "fall_power": closed.table("fall_energy")}
        if arc.when not in written:
            written.add(arc.when)
            power_entries.append({"pin": gate.output, "related_pin": gate.clock, "when": arc.when,
                                  "index_1": refined.axis1, "index_2": refined.axis2, "tables": power})

    for arc, entry, is_open in pulse_entries:
        found = pulses.result()
        # rise_constraint is the high pulse and fall_constraint the low one
        widths = ({"rise_constraint": found["open_high"],
                   "fall_constraint": [max(one, other) for one, other in zip(found["open_low"], found["open_take"])]}
                  if is_open else {"fall_constraint": found["closed_take"]})
        entry["index_1"] = pulse_slews
        entry["tables"] = {name: widths[name] for name in arc.tables}

    for arc, entry, key in constraint_entries:
        found = searches[key]
        entry["index_1"], entry["index_2"] = found.axis1, found.axis2
        entry["tables"] = {name: found.table(name) for name in arc.tables}
    result["power"] += power_entries
    return result


def pulse_tables(bench, gate: ClockGate, runner: Runner, slews: list[float], load: float, jobs: int,
                 label: str) -> dict[str, list[float]]:
    """The narrowest clock pulse of each kind in PULSES at every slew, each kind searched along slew."""
    captures = {kind: constraint.Capture(bench, gate, runner, f"{label}_mpw_{kind}", "min_pulse_width")
                for kind in PULSES}
    references = {}

    def reference(slew: float) -> float:
        if slew not in references:
            wide = WIDE_PULSE + 2 * slew * RAMP
            references[slew] = captures["open_take"].reference(pulse_point(gate, bench, "open_take", slew, wide, load))
        return references[slew]

    def search(kind: str, point, prediction) -> Solved:
        slew = point[0]
        if PULSES[kind][0] == "delay":
            base = reference(slew)

            def pushout(width: float) -> float | None:
                delay = captures[kind].delay(pulse_point(gate, bench, kind, slew, width, load))
                return None if delay is None else delay / base - 1
        else:
            def pushout(width: float) -> float:
                return captures[kind].excursion(pulse_point(gate, bench, kind, slew, width, load))

        if prediction.kind == COLD:
            guess, step, slope = 30e-12 + slew, constraint.COLD_STEP, None
        else:
            guess, step, slope = constraint.start(prediction)
        value, trials = threshold(pushout, guess, step, constraint.BRACKET, constraint.PUSHOUT, floor=1e-12,
                                  slope=slope)
        return Solved(value, final_slope(trials, value, constraint.PUSHOUT), prediction, len(trials),
                      crossing(trials, value, constraint.PUSHOUT))

    def one(kind: str) -> list[float]:
        points = [(slew, 0.0) for slew in slews]
        found = solve(points, {}, slews, [0.0], lambda point, prediction: search(kind, point, prediction),
                      max(1, jobs // len(PULSES)), (extrapolate_log, extrapolate))
        return [found[(slew, 0.0)].value for slew in slews]

    with ThreadPoolExecutor(max_workers=len(PULSES)) as pool:
        return dict(zip(PULSES, pool.map(one, PULSES)))


def stored_after(gate: ClockGate, levels: dict[str, int], stored: int) -> int:
    """The latch node once the inputs hold `levels`: written while the clock is low, held while high."""
    return stored if levels[gate.clock] else gate.table[levels[gate.enable], levels[gate.test]]


def pin_states(gate: ClockGate, pin: str, when: str) -> list[dict[str, int]]:
    """The reachable states that an input pin's `when` allows, the pin itself low."""
    found = []
    others = [name for name in (gate.clock, gate.enable, gate.test, gate.output) if name != pin]
    for state in states_of(when, others):
        levels = dict(state, **{pin: 0})
        if not levels[gate.clock] and levels[gate.output]:
            continue
        if levels not in found:
            found.append(levels)
    if not found:
        raise CellKindError(f"{gate.output}: no state holds {pin}'s when {when}")
    return found


def toggle_leakage(gate: ClockGate, pin: str, levels: dict[str, int], leakages: dict[str, float]) -> tuple[dict, int]:
    """Per edge of a toggle away from the pin's level and back, the leakage of the state its window
    ends in, and the output at the end."""
    stored = levels[gate.output] if levels[gate.clock] else gate.table[levels[gate.enable], levels[gate.test]]
    found = {}
    current = dict(levels)
    order = (("rise", 1), ("fall", 0)) if levels[pin] == 0 else (("fall", 0), ("rise", 1))
    for edge, level in order:
        current[pin] = level
        stored = stored_after(gate, current, stored)
        current[gate.output] = current[gate.clock] & stored
        found[edge] = leakage_in(leakages, current)
    return found, current[gate.output]


def input_power(bench, gate: ClockGate, runner: Runner, record: CellRecord, slews: list[float], load: float,
                label: str, pins: dict, leakages: dict[str, float]) -> list[dict]:
    """Energy tables of the input pins by the shipped when states, and their capacitance.

    Every state that a when leaves open is measured and the largest energy a slew is kept. A clock
    edge that moves GCLK has its energy in GCLK's own tables. In the clock pin's group of the open
    gate that is the rising edge, so its rise_power is zero, and its fall_power is the falling edge
    that opens the latch on an enable that rose in the high phase, which leaves GCLK low. Capacitance
    is taken only from edges that leave GCLK alone.
    """
    from fuage.char.cell import nearest_slew, pin_capacitance, power_whens

    nearest = nearest_slew(slews)
    jobs, groups = [], []
    for pin, whens in power_whens(record, [gate.clock, gate.enable, gate.test]):
        for when in whens:
            states = pin_states(gate, pin, when)
            switching = pin == gate.clock and any(gate.table[state[gate.enable], state[gate.test]] for state in states)
            if switching and not all(gate.table[state[gate.enable], state[gate.test]] for state in states):
                raise CellKindError(f"{label}: {pin} when {when} holds the gate both open and closed")
            if switching:
                # the latch still holds 0 from a closed cycle while the enable is already up
                states = [dict(state, **{gate.clock: 1}) for state in states]
            groups.append((pin, when, switching, len(jobs), len(states)))
            for levels in states:
                leak, final = toggle_leakage(gate, pin, levels, leakages)
                name = "".join(str(levels[item]) for item in (gate.clock, gate.enable, gate.test, gate.output))
                jobs.append((pin, levels, slews, final, leak, f"{label}_{pin}_{name}"))

    def one(job):
        pin, levels, chosen, final, leak, name = job
        return energy.measure_from(bench, gate, runner, name, pin, levels, chosen, load, final, leak)

    with ThreadPoolExecutor(max_workers=max(1, len(jobs))) as pool:
        measured = list(pool.map(one, jobs))

    capacitance = {pin: {"rise": [], "fall": []} for pin in (gate.clock, gate.enable, gate.test)}
    entries = []
    for pin, when, switching, first, count in groups:
        mine = measured[first:first + count]
        for entry in mine:
            if not switching:
                capacitance[pin]["rise"].append(entry[nearest])
            capacitance[pin]["fall"].append(entry[nearest])
        if switching:
            tables = {"rise_power": 0.0,
                      "fall_power": [max(entry[slew]["fall_energy"] for entry in mine) for slew in slews]}
        else:
            tables = {f"{edge}_power": [max(entry[slew][f"{edge}_energy"] for entry in mine) for slew in slews]
                      for edge in ("rise", "fall")}
        entries.append({"pin": pin, "related_pin": None, "when": when, "index_1": slews, "tables": tables})

    for pin, edges in capacitance.items():
        pins[pin] = pin_capacitance(edges)
    return entries

"""Captures a scenario run will take, per stage, from the captures a point that each search took before."""

from __future__ import annotations

from dataclasses import dataclass

from fuage.char.gate_tables import is_clock_gate
from fuage.char.latch import Latch
from fuage.duty import Probabilities, cell_states, sequential
from fuage.kit import CellRecord, load_cell, templates, timing_arcs, when_states
from fuage.scenario import CONSTRAINT_KINDS, Scenario

# captures all in for a clean .ci/run: 60 minutes on 2 cores at 0.63 s a capture
CAP = 5700

# Captures a point, read off ci_issue23 (reports/budget.md). A refined delay grid measured 226 and
# 198 captures for the 98 of the shipped index, a searched setup or hold point 3.4 to 3.7 captures
# with its refinement, a pulse point 6.4 to 6.7. A refined grid had 9 and 10 loads for the
# shipped 7.
DELAY_REFINED = 2.15
LOADS_REFINED = 9.5 / 7
SETUP_POINT = 3.6
HOLD_POINT = 3.6
PULSE_POINT = 6.6
# a flip-flop's setup and hold references, and the low pulses' two levels a pulse slew
REFERENCES = 40
SETTLE_LOAD = 8

# A latch's D to Q arc is proven with the settle variant alone, because there is no clock edge to keep
# quiet before. Its setup references are one capture a data slew and edge, with the data slews that
# refinement inserts, its hold takes none, and its pulse takes one a clock slew and level. DHLx1
# measured 489 and 506 setup, 360 and 365 hold and 71 and 77 pulse captures at tt_0p70v_125c_1e8s
# (ci17_probe) and tt_0p70v_25c (dhl_25c), for 98 and 14 points, and 32 references in both.
LATCH_SETUP_POINT = 5.1
LATCH_HOLD_POINT = 3.7
LATCH_PULSE_POINT = 5.3
LATCH_SETUP_SLEWS = 9 / 7
# A clock gate's side inputs are searched once per pin and kind, and the unconditioned groups take
# the same tables. ICGx1 measured 450 and 456 setup and 402 and 409 hold captures for ENA's and SE's
# tables at tt_0p70v_125c_1e8s (ci18_probe2 and icg_aged), with 18 references a pin. Its closed
# falling edge is measured on the open gate's refined grid, and two open side states at five points.
GATE_SETUP_POINT = 4.6
GATE_HOLD_POINT = 4.1
GATE_REFERENCES = 18
# the clock's four pulse kinds each searched along slew: 152 captures and 7 references for 28 points
# in icg_aged
GATE_PULSE_POINT = 5.4
SIDE_PROOF_POINTS = 5

DELAY_TYPES = ("rising_edge", "falling_edge", "combinational")
SETTLE_SHARE = {"rising_edge": 1.0, "falling_edge": 1.0, "combinational": 0.5}

# the fit screens every device, keeps about half and shifts each kept one at two sizes, then four
# combined vectors, each at five points; the held-out runs take ten vectors and each aged corner's
# own at four points
FIT_KEPT = 0.5
FIT_COMBINED = 4
FIT_POINTS = 5
HELDOUT_VECTORS = 10
HELDOUT_POINTS = 4

# the checks' own captures, as ci_issue23 counted them; the constraint check per point searched, with
# its references (85 for 24 points in ci18_probe, each search started at the Liberty value), the
# held-out check per fitted cell
CHECKS = {"zero": 12, "aged": 12, "vt": 24, "kdc": 23, "device": 40}
CONSTRAINT_CHECK_POINT = 3.5
HELDOUT_CHECK = 94


@dataclass
class Plan:
    stages: dict[str, int]
    checks: dict[str, int]

    @property
    def run(self) -> int:
        return sum(self.stages.values())

    @property
    def total(self) -> int:
        return self.run + sum(self.checks.values())

    def line(self) -> str:
        return (f"planned: {self.run:,} captures in fuage run and about {sum(self.checks.values()):,} in the checks, "
                f"{self.total:,} of the {CAP:,} cap")


def add(stages: dict[str, int], stage: str, captures: float):
    stages[stage] = stages.get(stage, 0) + round(captures)


def pin_toggles(record: CellRecord, clock: str) -> int:
    """Toggles of the pin stage: one per clock `when`, one per output level for each other input's."""
    count = 0
    for pin in record.cell.groups("pin"):
        if pin.unquoted("direction") != "input":
            continue
        whens = {power.unquoted("when") for power in pin.groups("internal_power")}
        count += len(whens) * (1 if pin.args[0] == clock else 2)
    return count


def index_sizes(record: CellRecord) -> tuple[int, int, int, int]:
    """Entries of the shipped delay index (slews, loads), constraint index and pulse index."""
    shipped = templates(record.header)
    slews, loads = (len(index) for index in shipped["delay_template_7x7"].indices)
    return (slews, loads, len(shipped["constraint_template_7x7"].indices[0]),
            len(shipped["mpw_constraint_template_7x7"].indices[0]))


def gate_stages(record: CellRecord, refined: bool, writes) -> dict[str, int]:
    """A clock gate at one corner, as gate_tables measures it."""
    from fuage.char.gate import PULSES
    from fuage.char.gate_tables import pin_states

    slews, loads, constraint, pulse = index_sizes(record)
    gate = sequential(record.cell)
    stages: dict[str, int] = {}
    add(stages, "leakage", len(when_states(record.cell)))

    # pins: every state a when leaves open, at every slew
    toggles = 0
    for pin in record.cell.groups("pin"):
        if pin.unquoted("direction") == "input":
            for when in {power.unquoted("when") for power in pin.groups("internal_power")}:
                toggles += 2 * pulse * len(pin_states(gate, pin.args[0], when))
    add(stages, "pins", toggles)

    scale = DELAY_REFINED if refined else 1
    add(stages, "delay", 2 * slews * loads * scale + slews * loads * scale)
    add(stages, "settle", 2 * SETTLE_SHARE["combinational"] * SETTLE_LOAD * loads * (LOADS_REFINED if refined else 1))
    add(stages, "sides", 2 * SIDE_PROOF_POINTS * (len(gate.open_sides) - 1))

    searched = set()
    for arc in timing_arcs(record.cell):
        kind = CONSTRAINT_KINDS.get(arc.timing_type)
        if kind in ("setup", "hold") and writes(arc.timing_type, arc.pin) and (arc.pin, kind) not in searched:
            searched.add((arc.pin, kind))
            point = GATE_SETUP_POINT if kind == "setup" else GATE_HOLD_POINT
            add(stages, f"{arc.pin}_{kind}", 2 * constraint * constraint * point)
    references = GATE_REFERENCES * len({pin for pin, _ in searched})
    if any(arc.timing_type == "min_pulse_width" and writes(arc.timing_type, arc.pin) for arc in timing_arcs(record.cell)):
        add(stages, "min_pulse_width", len(PULSES) * pulse * GATE_PULSE_POINT)
        references += pulse
    add(stages, "references", references)
    return stages


def corner_stages(record: CellRecord, refined: bool, writes) -> dict[str, int]:
    """One cell at one corner: its delay arcs, on a refined grid when `refined`, and every constraint
    kind that the corner writes."""
    if is_clock_gate(record.cell):
        return gate_stages(record, refined, writes)
    slews, loads, constraint, pulse = index_sizes(record)
    kind = sequential(record.cell)
    stages: dict[str, int] = {}
    add(stages, "leakage", len(when_states(record.cell)))
    # a latch's data pin is also toggled once open, at one slew, for its capacitance
    add(stages, "pins", 2 * pulse * pin_toggles(record, kind.clock) + (2 if isinstance(kind, Latch) else 0))

    # Liberty leaves out the timing_type of a combinational arc. A flip-flop or clock gate is planned
    # with one clock-to-output arc, as DFFHQNx1 was counted, and a latch with each of its delay arcs.
    arcs = timing_arcs(record.cell)
    delay_types = ([arc.timing_type or "combinational" for arc in arcs
                    if (arc.timing_type or "combinational") in DELAY_TYPES]
                   if isinstance(kind, Latch) else ["rising_edge"])
    for timing_type in delay_types:
        add(stages, "delay", 2 * slews * loads * (DELAY_REFINED if refined else 1))
        add(stages, "settle", SETTLE_SHARE[timing_type] * SETTLE_LOAD * loads * (LOADS_REFINED if refined else 1))

    latch = isinstance(kind, Latch)
    setup, hold, pulse_point = ((LATCH_SETUP_POINT, LATCH_HOLD_POINT, LATCH_PULSE_POINT) if latch
                                else (SETUP_POINT, HOLD_POINT, PULSE_POINT))
    searched, setup_edges, pulse_tables = False, 0, 0
    for arc in arcs:
        searched_kind = CONSTRAINT_KINDS.get(arc.timing_type)
        if searched_kind is None or not writes(arc.timing_type, arc.pin):
            continue
        searched = True
        tables = len([name for name in arc.tables if name.endswith("_constraint")])
        if searched_kind == "setup":
            setup_edges += tables
            add(stages, arc.timing_type, tables * constraint * constraint * setup)
        elif searched_kind == "hold":
            add(stages, arc.timing_type, tables * constraint * constraint * hold)
        else:
            pulse_tables += tables
            add(stages, "min_pulse_width", tables * pulse * pulse_point)

    if latch:
        if setup_edges or pulse_tables:
            add(stages, "references", constraint * setup_edges * LATCH_SETUP_SLEWS + pulse * pulse_tables)
    elif searched:
        add(stages, "references", REFERENCES + (2 * pulse if pulse_tables else 0))
    return stages


def check_points(record: CellRecord, writes) -> int:
    """Searches of the constraint check: two points a written table, a clock gate's plain groups
    judged by the search of their `when` twin."""
    gate = is_clock_gate(record.cell)
    count = 0
    for arc in timing_arcs(record.cell):
        if CONSTRAINT_KINDS.get(arc.timing_type) is None or not writes(arc.timing_type, arc.pin):
            continue
        if gate and arc.when is None:
            continue
        count += 2 * len([name for name in arc.tables if name.endswith("_constraint")])
    return count


def plan(scenario: Scenario) -> Plan:
    stages: dict[str, int] = {}
    probabilities = Probabilities(scenario.signal_probability, scenario.clock_duty,
                                  scenario.scan_enable_probability, scenario.scan_data_probability)
    duty_corner = next((entry for entry in scenario.corners if entry.stress_time > 0), scenario.corners[0])
    for cell in scenario.duty_cells:
        record = load_cell(cell, duty_corner.corner.process)
        add(stages, "duty", len(cell_states(sequential(record.cell), probabilities)))

    checks = dict(CHECKS)
    checks["duty"] = stages["duty"]
    for entry in scenario.corners:
        for cell, method in entry.cells.items():
            record = load_cell(cell, entry.corner.process)
            def writes(timing_type, pin, entry=entry, cell=cell):
                return entry.writes_pin(cell, pin, timing_type)

            for stage, count in corner_stages(record, method == "direct", writes).items():
                add(stages, stage, count)
            points = check_points(record, writes)
            if points:
                checks["constraint"] = checks.get("constraint", 0) + round(points * CONSTRAINT_CHECK_POINT)

    for cell in scenario.fitted:
        corners = scenario.fitting(cell)
        devices = len(load_cell(cell, corners[0].corner.process).transistors)
        kept = round(devices * FIT_KEPT)
        add(stages, "fit", 2 * (devices + (2 * kept + FIT_COMBINED) * FIT_POINTS))
        add(stages, "heldout", 2 * HELDOUT_POINTS * (HELDOUT_VECTORS + len(corners)))
        checks["heldout"] = checks.get("heldout", 0) + HELDOUT_CHECK
    return Plan(stages, checks)

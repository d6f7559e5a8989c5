"""Stimulus for an integrated clock gate: writing its latch and holding it."""

from __future__ import annotations

import itertools
from dataclasses import dataclass, field

from fuage.char.bench import FAST, LEAD, RAMP, Bench, Point, Wave, number
from fuage.char.flop import GAP, STATE_ORIGIN, CellKindError, FarReference
from fuage.char.states import states_of
from fuage.liberty.function import FunctionError, evaluate

BUILT = "latch_posedge_precontrol"
LEVELS = {"L": 0, "H": 1}


def pin_with(cell, attribute: str) -> str:
    found = [pin.args[0] for pin in cell.groups("pin") if pin.unquoted(attribute) == "true"]
    if len(found) != 1:
        raise CellKindError(f"{cell.args[0]} has {len(found)} pins with {attribute}; one is built")
    return found[0]


def read_statetable(cell) -> tuple[list[str], str, list[tuple[list[str], str]]]:
    tables = cell.groups("statetable")
    if len(tables) != 1 or len(tables[0].args) != 2:
        raise CellKindError(f"{cell.args[0]} has no single statetable")
    table = tables[0]
    inputs = table.args[0].strip('"').split()
    internal = table.args[1].strip('"').split()
    if len(internal) != 1:
        raise CellKindError(f"{cell.args[0]} statetable keeps {len(internal)} internal nodes; one is built")
    rows = []
    for text in table.unquoted("table").replace("\\", " ").split(","):
        parts = [part.split() for part in text.split(":")]
        if len(parts) != 3 or len(parts[0]) != len(inputs) or len(parts[1]) != 1 or len(parts[2]) != 1:
            raise CellKindError(f"{cell.args[0]} statetable row {text.strip()!r} cannot be read")
        rows.append((parts[0], parts[2][0]))
    return inputs, internal[0], rows


@dataclass
class ClockGate:
    """A latch on `enable` OR `test` that is open while `clock` is low, gating `clock` onto `output`."""

    clock: str
    enable: str
    test: str
    output: str
    node: str
    # latch node written by each (enable, test) while the latch is open
    table: dict[tuple[int, int], int] = field(default_factory=dict)

    transparent = 0

    @staticmethod
    def from_cell(cell) -> "ClockGate":
        name = cell.args[0]
        style = cell.unquoted("clock_gating_integrated_cell")
        if style != BUILT:
            raise CellKindError(f"{name} clock_gating_integrated_cell {style} is not built yet")
        clock, enable, test = (pin_with(cell, f"clock_gate_{role}_pin") for role in ("clock", "enable", "test"))
        output = pin_with(cell, "clock_gate_out_pin")

        inputs, node, rows = read_statetable(cell)
        if sorted(inputs) != sorted([clock, enable, test]):
            raise CellKindError(f"{name} statetable inputs {inputs} are not {clock}, {enable} and {test}")

        # every open state must write a level, and every closed one must hold
        table = {}
        for levels in itertools.product((0, 1), repeat=3):
            named = dict(zip((clock, enable, test), levels))
            matches = [next_state for condition, next_state in rows
                       if all(value == "-" or LEVELS.get(value) == named[pin]
                              for pin, value in zip(inputs, condition))]
            if len(set(matches)) != 1:
                raise CellKindError(f"{name} statetable gives {matches or 'no row'} for {named}")
            if named[clock] == 0 and matches[0] in LEVELS:
                table[named[enable], named[test]] = LEVELS[matches[0]]
            elif not (named[clock] == 1 and matches[0] == "N"):
                raise CellKindError(f"{name} statetable row {matches[0]} for {named} is not a latch open "
                                    f"while {clock} is low")

        group = next(pin for pin in cell.groups("pin") if pin.args[0] == output)
        function = group.unquoted("state_function") or group.unquoted("function")
        if function is None:
            raise CellKindError(f"{name} output {output} has no state_function or function")
        try:
            gated = all(evaluate(function, {clock: level, node: stored}) == (level & stored)
                        for level, stored in itertools.product((0, 1), repeat=2))
        except FunctionError as error:
            raise CellKindError(f"{name}: {error}") from None
        if not gated:
            raise CellKindError(f"{name} output function {function} is not {clock} & {node}")
        return ClockGate(clock=clock, enable=enable, test=test, output=output, node=node, table=table)

    # state space for the duty engine

    @property
    def inputs(self) -> list[str]:
        return [self.clock, self.enable, self.test]

    @property
    def roles(self) -> dict[str, str]:
        return {self.clock: "clock", self.enable: "data", self.test: "scan_enable"}

    def written(self, levels: dict[str, int]) -> int:
        return self.table[levels[self.enable], levels[self.test]]

    def state_out(self, clock: int, stored: int) -> int:
        return clock & stored

    def reach_state(self, bench: Bench, levels: dict[str, int], stored: int,
                    load: float) -> tuple[dict[str, Wave], float]:
        """Write `stored` through the open latch, close it if the clock is high, then set the inputs."""
        # write through the enable in functional mode where the table allows it
        first = next(inputs for inputs, value in sorted(self.table.items(), key=lambda item: item[0][::-1])
                     if value == stored)
        waves = {self.clock: Wave(0, bench.vdd), self.enable: Wave(first[0], bench.vdd),
                 self.test: Wave(first[1], bench.vdd)}
        time = bench.power_up + bench.settle(load) + GAP
        if levels[self.clock]:
            clock = waves[self.clock]
            clock.ramp(time + FAST * RAMP / 2, 1)
            time = clock.end + GAP
        for pin in (self.enable, self.test):
            waves[pin].ramp(time + FAST * RAMP / 2, levels[pin])
        return waves, max(wave.end for wave in waves.values()) + bench.settle(load)

    def reach_levels(self, bench: Bench, levels: dict[str, int], load: float) -> tuple[dict[str, Wave], float]:
        """Hold the pin levels of a `when` state: with the clock high the output shows the stored level."""
        if levels[self.clock]:
            stored = levels[self.output]
        else:
            stored = self.table[levels[self.enable], levels[self.test]]
            if levels[self.output]:
                raise CellKindError(f"{self.output} cannot be high while {self.clock} is low")
        return self.reach_state(bench, levels, stored, load)

    # gated clock to output

    def opened_by(self, when: str) -> bool:
        """Whether every side state that a `when` allows opens the gate; a `when` that allows both is refused."""
        sides = {(state[self.enable], state[self.test]) for state in states_of(when, [self.enable, self.test])}
        opened = [self.table[side] for side in sides]
        if any(opened) and not all(opened):
            raise CellKindError(f"when {when} holds the gate both open and closed")
        return all(opened)

    @property
    def open_sides(self) -> list[tuple[int, int]]:
        """The (enable, test) levels that open the gate."""
        return sorted(side for side, stored in self.table.items() if stored == 1)

    def write_gate(self, bench: Bench, side: tuple[int, int], load: float,
                   high: bool = False) -> tuple[dict[str, Wave], float]:
        """Latch (enable, test) = `side` through the latch, open from power-up; with `high` the clock then rises."""
        waves = {self.clock: Wave(0, bench.vdd), self.enable: Wave(side[0], bench.vdd),
                 self.test: Wave(side[1], bench.vdd)}
        free = bench.power_up + GAP + bench.settle(load)
        if high:
            waves[self.clock].ramp(free + FAST * RAMP / 2, 1)
            free = waves[self.clock].end + bench.settle(load)
        return waves, free

    def gated_point(self, bench: Bench, slew: float, load: float, edge: str, side: tuple[int, int],
                    drop: bool = False) -> Point:
        """GCLK's `edge` on a clock edge of the given slew, with the gate opened by `side`.

        With `drop` the enable and test fall in the high phase before a falling edge, which is the
        state that a falling edge of the closed-gate group, when (!ENA * !SE), times.
        """
        if self.table.get(side) != 1:
            raise CellKindError(f"{self.enable}={side[0]} {self.test}={side[1]} does not open the gate")
        if drop and edge != "fall":
            raise ValueError("only a falling edge follows a dropped enable")
        ramp = slew * RAMP
        waves, free = self.write_gate(bench, side, load, high=edge == "fall")
        if drop:
            for pin in (self.enable, self.test):
                waves[pin].ramp(free + GAP, 0)
            start = max(wave.end for wave in waves.values()) + bench.quiet + GAP
        else:
            start = free + STATE_ORIGIN + LEAD
        waves[self.clock].ramp(start + ramp / 2, 1 if edge == "rise" else 0, slew)
        stop = start + ramp + bench.window(load)

        lower, upper = number(0.1 * bench.vdd), number(0.9 * bench.vdd)
        values = {"slew": number(slew), "load": number(load), "clock": self.clock, "pin": self.output,
                  "clock_edge": edge, "edge": edge,
                  "first": lower if edge == "rise" else upper, "second": upper if edge == "rise" else lower}
        # These captures start from the transient write, as a flip-flop's do. Started at the operating
        # point of the open latch, GCLK's small rise_energy showed a tail after the edge that grew by 0.6
        # to 1.1% at every doubling of the window, which the settle proof refuses (icg_aged).
        return Point(waves, {self.output: load}, stop + 1e-12, values, {"start": start, "guard": start, "stop": stop},
                     origin=free + STATE_ORIGIN, held={self.output: 0 if edge == "rise" else 1})


@dataclass
class GateInput(FarReference):
    """The clock gate seen from one of its side inputs, with the other held low.

    A constraint of the side input decides whether the cycle that the next rising clock edge starts
    goes through the gate. A cycle that must pass is judged by GCLK's delay, one that must be
    blocked by how far GCLK strays from 0.
    """

    gate: ClockGate
    pin: str

    @property
    def clock(self) -> str:
        return self.gate.clock

    @property
    def data(self) -> str:
        return self.pin

    @property
    def output(self) -> str:
        return self.gate.output

    def side(self, level: int) -> tuple[int, int]:
        return (level, 0) if self.pin == self.gate.enable else (0, level)

    def opens(self, level: int) -> int:
        return self.gate.table[self.side(level)]

    def criterion(self, kind: str, edge: str) -> str:
        """Setup decides the next cycle by the new level, hold keeps the cycle under way at the old one."""
        new = 1 if edge == "rise" else 0
        passed = self.opens(new if kind == "setup" else 1 - new)
        return "delay" if passed else "excursion"

    def constraint_point(self, bench: Bench, kind: str, data_edge: str, data_slew: float,
                         clock_slew: float, offset: float, load: float) -> Point:
        """The side input's `data_edge` `offset` before (setup) or after (hold) the rising clock edge."""
        new = 1 if data_edge == "rise" else 0
        data_ramp, clock_ramp = data_slew * RAMP, clock_slew * RAMP
        waves, free = self.gate.write_gate(bench, self.side(1 - new), load)
        base = free + STATE_ORIGIN + LEAD
        if kind == "setup":
            middle = base + max(offset + data_ramp / 2, clock_ramp / 2)
            waves[self.pin].ramp(middle - offset, new, data_slew)
        elif kind == "hold":
            middle = base + max(clock_ramp / 2, data_ramp / 2 - offset)
            waves[self.pin].ramp(middle + offset, new, data_slew)
        else:
            raise ValueError(kind)
        waves[self.clock].ramp(middle, 1, clock_slew)
        stop = max(wave.end for wave in waves.values()) + bench.window(load)

        if self.criterion(kind, data_edge) == "delay":
            values = {"label": f"{self.pin} {kind} {data_edge}, cycle passes", "clock": self.clock, "pin": self.output,
                      "clock_edge": "rise", "edge": "rise", "settled": f"> {number(0.9 * bench.vdd)}"}
            times = {"start": middle - clock_ramp / 2, "guard": base, "at_end": stop - 1e-12}
        else:
            values = {"label": f"{self.pin} {kind} {data_edge}, cycle blocked", "pin": self.output, "held": "0",
                      "extreme": "max"}
            times = {"start": base, "guard": base, "at_end": stop - 1e-12}
        # With CLK low the latch is open, and an open latch drifts for longer than any settle
        # (doc/characterisation.md, Latches): started from the transient write, ENA's hold limits at
        # 280 ps slews came out about 1.2 to 1.4 ps later than from the operating point.
        return Point(waves, {self.output: load}, stop, values, times, origin=free + STATE_ORIGIN,
                     held={self.output: 0}, steady=True)


# Minimum pulse width of the clock, one capture kind for each way a pulse can be too narrow:
# the open gate must pass a high pulse whole and dip GCLK through a low one, a low pulse must let
# the latch take a new enable before the next rising edge, and in the closed group a new low enable.
PULSES = {
    "open_high": ("excursion", "max", 1),
    "open_low": ("excursion", "min", 0),
    "open_take": ("delay", None, None),
    "closed_take": ("excursion", "max", 0),
}
WIDE_PULSE = 300e-12


def pulse_point(gate: ClockGate, bench: Bench, kind: str, slew: float, width: float, load: float) -> Point:
    """A clock pulse of `width` between its 50% crossings, judged as `kind` (PULSES)."""
    if kind not in PULSES:
        raise ValueError(f"no pulse capture {kind}")
    ramp = slew * RAMP
    side = next(state for state in gate.open_sides if state[1] == 0)
    clock = gate.clock
    if kind == "open_high":
        waves, free = gate.write_gate(bench, side, load)
        base = free + STATE_ORIGIN + LEAD
    elif kind == "open_low":
        waves, free = gate.write_gate(bench, side, load, high=True)
        base = free + STATE_ORIGIN + LEAD
    else:
        # the new enable arrives in the high phase, so the low pulse is the latch's only chance
        first = (0, 0) if kind == "open_take" else side
        waves, free = gate.write_gate(bench, first, load, high=True)
        new = side if kind == "open_take" else (0, 0)
        for pin, level in zip((gate.enable, gate.test), new):
            waves[pin].ramp(free + GAP, level)
        base = max(wave.end for wave in waves.values()) + bench.quiet + GAP
    middle = base + ramp / 2
    waves[clock].pulse(middle, width, slew)
    # the edge that ends the pulse
    closing = middle + width
    stop = waves[clock].end + bench.window(load)
    held = {gate.output: 0 if kind == "open_high" or kind == "open_take" else 1}

    criterion, extreme, level = PULSES[kind]
    if criterion == "delay":
        values = {"label": f"{kind} pulse, next cycle passes", "clock": clock, "pin": gate.output,
                  "clock_edge": "rise", "edge": "rise", "settled": f"> {number(0.9 * bench.vdd)}"}
        times = {"start": closing - ramp / 2, "guard": base, "at_end": stop - 1e-12}
    else:
        # a low pulse of the closed group is judged from the edge that ends it, when GCLK must stay low
        start = closing - ramp / 2 if kind == "closed_take" else base
        values = {"label": f"{kind} pulse", "pin": gate.output, "held": str(level), "extreme": extreme}
        times = {"start": start, "guard": base, "at_end": stop - 1e-12}
    return Point(waves, {gate.output: load}, stop, values, times, origin=free + STATE_ORIGIN, held=held,
                 steady=kind == "open_high")

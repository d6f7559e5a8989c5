"""Stimulus for a level-sensitive latch: writing its state and holding it."""

from __future__ import annotations

from dataclasses import dataclass

from fuage.char.bench import FAST, LEAD, RAMP, Bench, Point, Wave, number
from fuage.char.flop import GAP, PIN, STATE_ORIGIN, CellKindError, ClockAndData, output_sense


class LatchStateError(Exception):
    pass


@dataclass
class Latch(ClockAndData):
    """A latch that follows `data` while `enable` is at `transparent`, with `output` D or !D."""

    enable: str
    data: str
    output: str
    inverting: bool
    transparent: int

    @property
    def clock(self) -> str:
        return self.enable

    def out(self, data: int) -> int:
        return 1 - data if self.inverting else data

    @staticmethod
    def from_cell(cell) -> "Latch":
        """Read the latch group and the output function of a shipped cell group."""
        latches = cell.groups("latch")
        if len(latches) != 1:
            raise CellKindError(f"{cell.args[0]} is not a single latch")
        latch = latches[0]
        state, state_inverse = latch.args
        enable = (latch.unquoted("enable") or "").replace(" ", "")
        data_in = (latch.unquoted("data_in") or "").replace(" ", "")
        if not PIN.fullmatch(enable.lstrip("!")) or not PIN.fullmatch(data_in.lstrip("!")):
            raise CellKindError(f"{cell.args[0]} latch with enable {enable!r} and data_in {data_in!r} "
                                "is not built yet")
        transparent = 0 if enable.startswith("!") else 1
        inverting = data_in.startswith("!")

        output, inverting = output_sense(cell, state, state_inverse, inverting)
        return Latch(enable=enable.lstrip("!"), data=data_in.lstrip("!"), output=output,
                     inverting=inverting, transparent=transparent)

    # state writing

    def write(self, bench: Bench, value: int, load: float) -> tuple[Wave, Wave, float]:
        """Open the latch on D = `value` after power-up; it is closed again when the waves are free."""
        enable = Wave(1 - self.transparent, bench.vdd)
        data = Wave(value, bench.vdd)
        start = bench.power_up + GAP
        enable.pulse(start + FAST * RAMP / 2, 40e-12, FAST)
        free = enable.end + bench.settle(load)
        return enable, data, free

    def write_open(self, bench: Bench, value: int, load: float) -> tuple[Wave, Wave, float]:
        """Open the latch on D = `value` after power-up and leave it open.

        A capture from this write starts at the operating point of the open latch (a steady point),
        because an open latch drifts for longer than any settle: D to Q rise at 320 ps and 0.72 fF at
        tt_0p70v_25c moved by 0.060 to 0.065 ps at every doubling of the settle after opening from
        1.6 ns to 25 ns.
        """
        enable = Wave(1 - self.transparent, bench.vdd)
        data = Wave(value, bench.vdd)
        enable.ramp(bench.power_up + GAP + FAST * RAMP / 2, self.transparent)
        free = enable.end + bench.settle(load)
        return enable, data, free

    def opened(self, bench: Bench):
        if self.transparent != 1:
            raise CellKindError(f"a latch transparent while {self.enable} is low is not built yet")

    @staticmethod
    def first_edge(free: float) -> float:
        """Where the first timed edge after an open write may begin: LEAD after the state's origin."""
        return free + STATE_ORIGIN + LEAD

    # data to output through the open latch

    def through_point(self, bench: Bench, slew: float, load: float, edge: str) -> Point:
        """The output's `edge` on a data edge of the given slew, with the latch open and settled."""
        self.opened(bench)
        ramp = slew * RAMP
        level = 1 if edge == "rise" else 0
        new = self.out(level)
        enable, data, free = self.write_open(bench, 1 - new, load)

        start = self.first_edge(free)
        data.ramp(start + ramp / 2, new, slew)
        stop = start + ramp + bench.window(load)

        lower, upper = number(0.1 * bench.vdd), number(0.9 * bench.vdd)
        values = {"slew": number(slew), "load": number(load), "clock": self.data, "pin": self.output,
                  "clock_edge": "rise" if new else "fall", "edge": edge,
                  "first": lower if edge == "rise" else upper, "second": upper if edge == "rise" else lower}
        return Point({self.enable: enable, self.data: data}, {self.output: load}, stop + 1e-12, values,
                     {"start": start, "guard": start, "stop": stop}, origin=free + STATE_ORIGIN,
                     held={self.output: 1 - level}, steady=True)

    # setup and hold at the closing edge

    def after_last(self, bench: Bench, load: float) -> float:
        # a data edge let in as the latch closes can take a D to Q delay and more to show at the output
        return bench.window(load)

    def criterion(self, kind: str, edge: str | None = None) -> str:
        """Setup times the data through the open latch; hold watches the stored level."""
        return "excursion" if kind == "hold" else "delay"

    def reference_slew(self, data_slew: float, clock_slew: float) -> float:
        """The slew that a setup reference depends on: the data edge's, because it is timed."""
        return data_slew

    def reference_point(self, bench: Bench, kind: str, level: int, slew: float, slews: list[float],
                        load: float) -> Point:
        if kind != "setup":
            raise ValueError(f"a latch's {kind} search takes no reference")
        far = 200e-12 + (slew + slews[-1]) * RAMP
        return self.constraint_point(bench, "setup", "rise" if level else "fall", slew, slews[0], far, load)

    def pulse_reference(self, high: bool) -> str:
        if not high:
            raise CellKindError("a latch's pulse-width tables are for its open pulse only")
        return "high_pulse"

    def constraint_point(self, bench: Bench, kind: str, data_edge: str, data_slew: float,
                         clock_slew: float, offset: float, load: float) -> Point:
        """One capture with the data edge `offset` before (setup) or after (hold) the closing edge.

        Both start from the open latch holding the old level. Setup times the new level from the
        data edge to the output and needs it to stay; hold needs the old level to stay put.
        """
        self.opened(bench)
        new = 1 if data_edge == "rise" else 0
        data_ramp, clock_ramp = data_slew * RAMP, clock_slew * RAMP
        enable, data, free = self.write_open(bench, 1 - new, load)
        base = self.first_edge(free)
        closing = 1 - self.transparent
        if kind == "setup":
            middle = base + max(offset + data_ramp / 2, clock_ramp / 2)
            data.ramp(middle - offset, new, data_slew)
            enable.ramp(middle, closing, clock_slew)
            start = middle - offset - data_ramp / 2
            point = self.capture(bench, enable, data, start, new, load, free, 1 - new, guard=base)
            point.values.update(clock=self.data, clock_edge=data_edge)
            point.steady = True
            return point
        if kind != "hold":
            raise ValueError(kind)
        middle = base + max(clock_ramp / 2, data_ramp / 2 - offset)
        enable.ramp(middle, closing, clock_slew)
        data.ramp(middle + offset, new, data_slew)
        held = self.out(1 - new)
        stop = max(enable.end, data.end) + self.after_last(bench, load)
        values = {"label": f"hold {self.output} at {held}", "pin": self.output, "held": str(held),
                  "extreme": "max" if held == 0 else "min"}
        return Point({self.enable: enable, self.data: data}, {self.output: load}, stop, values,
                     {"start": base, "guard": base, "at_end": stop - 1e-12},
                     origin=free + STATE_ORIGIN, held={self.output: held}, steady=True)

    # steady states

    def reach(self, bench: Bench, enable_level: int, data_level: int, output_level: int,
              load: float) -> tuple[Wave, Wave, float]:
        """Hold the given input levels with the given output stored; returns when it is steady."""
        written = self.out(output_level)
        if enable_level == self.transparent and written != data_level:
            raise LatchStateError(f"{self.output}={output_level} cannot be held with {self.enable}={enable_level} "
                                  f"{self.data}={data_level}, because the latch is transparent")
        enable, data, free = self.write(bench, written, load)
        time = free + GAP
        if enable_level == self.transparent:
            enable.ramp(time + FAST * RAMP / 2, enable_level)
            time = enable.end + GAP
        data.ramp(time + FAST * RAMP / 2, data_level)
        return enable, data, max(enable.end, data.end) + bench.settle(load)

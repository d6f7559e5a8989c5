"""Stimulus for an edge-triggered flip-flop: writing its state and each kind of capture."""

from __future__ import annotations

from dataclasses import dataclass

import re

from fuage.char.bench import FAST, LEAD, RAMP, Bench, Point, Wave, number

GAP = 20e-12

# A capture from a stored state starts this long after its write has settled. Every capture of one
# write then shares one state, and the earliest timed edge, a fast ramp centred GAP after the write,
# still comes LEAD after the start.
STATE_ORIGIN = GAP - FAST * RAMP / 2 - LEAD

PIN = re.compile(r"\w+")


class CellKindError(Exception):
    pass


def output_sense(cell, state: str, state_inverse: str, inverting: bool) -> tuple[str, bool]:
    """The one output pin, and whether it shows the stored data inverted."""
    outputs = [pin for pin in cell.groups("pin") if pin.unquoted("direction") == "output"]
    if len(outputs) != 1:
        raise CellKindError(f"{cell.args[0]} has {len(outputs)} outputs; one is built")
    function = outputs[0].unquoted("function").replace(" ", "")
    if function in (state_inverse, f"!{state}"):
        inverting = not inverting
    elif function not in (state, f"!{state_inverse}"):
        raise CellKindError(f"{cell.args[0]} output function {function} is not built yet")
    return outputs[0].args[0], inverting


class FarReference:
    """A setup or hold reference timed from the clock edge, with the data edge far ahead of or behind it."""

    def reference_slew(self, data_slew: float, clock_slew: float) -> float:
        """The slew that a reference depends on: the clock's, because the data edge is far away."""
        return clock_slew

    def reference_point(self, bench: Bench, kind: str, level: int, slew: float, slews: list[float],
                        load: float) -> Point:
        far = 200e-12 + (slews[-1] + slew) * RAMP
        new = level if kind == "setup" else 1 - level
        return self.constraint_point(bench, kind, "rise" if new else "fall", slews[0], slew, far, load)


class ClockAndData:
    """The duty engine's view of a cell with one clock and one data input, which writes D."""

    @property
    def inputs(self) -> list[str]:
        return [self.clock, self.data]

    @property
    def roles(self) -> dict[str, str]:
        return {self.clock: "clock", self.data: "data"}

    def written(self, levels: dict[str, int]) -> int:
        return levels[self.data]

    def state_out(self, clock: int, stored: int) -> int:
        return self.out(stored)

    def reach_state(self, bench: Bench, levels: dict[str, int], stored: int,
                    load: float) -> tuple[dict[str, Wave], float]:
        clock, data, ready = self.reach(bench, levels[self.clock], levels[self.data], self.out(stored), load)
        return {self.clock: clock, self.data: data}, ready

    def reach_levels(self, bench: Bench, levels: dict[str, int], load: float) -> tuple[dict[str, Wave], float]:
        """Hold the pin levels of a `when` state, the output's among them."""
        clock, data, ready = self.reach(bench, levels[self.clock], levels[self.data], levels[self.output], load)
        return {self.clock: clock, self.data: data}, ready

    # clock to output

    def delay_point(self, bench: Bench, slew: float, load: float, edge: str) -> Point:
        """The output's `edge` on a clock edge of the given slew, from the state it switches away from."""
        ramp = slew * RAMP
        level = 1 if edge == "rise" else 0
        new = level if not self.inverting else 1 - level
        clock, data, free = self.write(bench, 1 - new, load)

        data.ramp(free + GAP, new)
        start = data.end + bench.quiet + GAP
        clock.ramp(start + ramp / 2, 1, slew)
        stop = start + ramp + bench.window(load)

        lower, upper = number(0.1 * bench.vdd), number(0.9 * bench.vdd)
        values = {"slew": number(slew), "load": number(load), "clock": self.clock, "pin": self.output,
                  "clock_edge": "rise", "edge": edge,
                  "first": lower if edge == "rise" else upper, "second": upper if edge == "rise" else lower}
        return Point({self.clock: clock, self.data: data}, {self.output: load}, stop + 1e-12, values,
                     {"start": start, "guard": start, "stop": stop}, origin=free + STATE_ORIGIN,
                     held={self.output: 1 - level})

    def after_edge(self, edge: str) -> dict[str, int]:
        """Pin levels once a clock-to-output capture of `edge` has settled."""
        level = 1 if edge == "rise" else 0
        return {self.clock: 1, self.data: level if not self.inverting else 1 - level, self.output: level}

    # minimum pulse width

    def pulse_point(self, bench: Bench, data_level: int, high: bool, slew: float, width: float,
                    load: float) -> Point:
        """Capture `data_level` through a clock pulse of the given width.

        A high pulse must let the slave take the new state; a low pulse must let
        the master take it before the next rising edge.
        """
        ramp = slew * RAMP
        written = 1 - data_level
        clock, data, free = self.write(bench, written, load)
        if high:
            data.ramp(free + GAP, data_level)
            middle = data.end + bench.quiet + ramp / 2
            clock.pulse(middle, width, slew)
            start = middle - ramp / 2
        else:
            clock.ramp(free + GAP, 1)
            data.ramp(clock.end + bench.quiet, data_level)
            middle = data.end + bench.quiet + ramp / 2
            clock.pulse(middle, width, slew)
            # the timed edge is the one that ends the low pulse, and the pulse's falling edge already
            # moves the output by a few mV
            start = middle + width / 2
            return self.capture(bench, clock, data, start, data_level, load, free, written, guard=middle - ramp / 2)
        return self.capture(bench, clock, data, start, data_level, load, free, written)

    def after_last(self, bench: Bench, load: float) -> float:
        """Time after the last edge of a setup, hold or pulse capture."""
        return bench.tail(load)

    def capture(self, bench: Bench, clock: Wave, data: Wave, start: float, captured: int,
                load: float, free: float, written: int, edge: str = "rise", guard: float | None = None) -> Point:
        """A capture timed from the clock edge at `start`; the output is held to its settled level at `guard`."""
        level = self.out(captured)
        stop = max(clock.end, data.end) + self.after_last(bench, load)
        settled = f"< {number(0.1 * bench.vdd)}" if level == 0 else f"> {number(0.9 * bench.vdd)}"
        values = {
            "label": f"capture {self.output} to {level}",
            "clock": self.clock, "pin": self.output, "clock_edge": edge,
            "edge": "rise" if level else "fall", "settled": settled,
        }
        return Point({self.clock: clock, self.data: data}, {self.output: load}, stop, values,
                     {"start": start, "guard": start if guard is None else guard, "at_end": stop - 1e-12},
                     origin=free + STATE_ORIGIN, held={self.output: self.out(written)})


@dataclass
class Flop(FarReference, ClockAndData):
    """A flip-flop on the rising edge of `clock` whose `output` is D or !D."""

    clock: str
    data: str
    output: str
    inverting: bool

    def out(self, data: int) -> int:
        return 1 - data if self.inverting else data

    @staticmethod
    def from_cell(cell) -> "Flop":
        """Read the ff group and the output function of a shipped cell group."""
        ffs = cell.groups("ff")
        if len(ffs) != 1:
            raise CellKindError(f"{cell.args[0]} is not a single flip-flop")
        ff = ffs[0]
        state, state_inverse = ff.args
        clocked_on = ff.unquoted("clocked_on")
        next_state = ff.unquoted("next_state").replace(" ", "")
        if clocked_on.startswith("!"):
            raise CellKindError(f"{cell.args[0]} captures on the falling edge, which is not built yet")
        inverting = next_state.startswith("!")
        data = next_state.lstrip("!")
        if not PIN.fullmatch(data):
            raise CellKindError(f"{cell.args[0]} next_state {next_state} is not a single pin")

        output, inverting = output_sense(cell, state, state_inverse, inverting)
        return Flop(clock=clocked_on, data=data, output=output, inverting=inverting)

    transparent = None

    # state writing

    def write(self, bench: Bench, value: int, load: float) -> tuple[Wave, Wave, float]:
        """Capture `value` after power-up; the clock is low again when the waves are free."""
        clock = Wave(0, bench.vdd)
        data = Wave(value, bench.vdd)
        start = bench.power_up + GAP
        clock.pulse(start + FAST * RAMP / 2, 40e-12, FAST)
        free = clock.end + bench.settle(load)
        return clock, data, free

    # setup and hold

    def constraint_point(self, bench: Bench, kind: str, data_edge: str, data_slew: float,
                         clock_slew: float, offset: float, load: float) -> Point:
        """One capture with the data edge `offset` before (setup) or after (hold) the clock.

        Setup captures the new data level; hold must keep the old one, so the
        output edge that is timed differs between the two.
        """
        new = 1 if data_edge == "rise" else 0
        data_ramp, clock_ramp = data_slew * RAMP, clock_slew * RAMP
        if kind == "setup":
            captured, written = new, 1 - new
            clock, data, free = self.write(bench, written, load)
            base = free + GAP
            middle = base + max(offset + data_ramp / 2, clock_ramp / 2)
            data.ramp(middle - offset, new, data_slew)
        elif kind == "hold":
            captured, written = 1 - new, new
            clock, data, free = self.write(bench, written, load)
            data.ramp(free + GAP, captured)
            base = data.end + bench.quiet
            middle = base + max(clock_ramp / 2, data_ramp / 2 - offset)
            data.ramp(middle + offset, new, data_slew)
        else:
            raise ValueError(kind)
        clock.ramp(middle, 1, clock_slew)
        # a data edge close to the clock kicks the output by up to 1 mV, so the output is held to its
        # settled level where the earlier of the two timed edges begins
        return self.capture(bench, clock, data, middle - clock_ramp / 2, captured, load, free, written, guard=base)

    # references of the constraint searches

    def criterion(self, kind: str, edge: str | None = None) -> str:
        return "delay"

    def pulse_reference(self, high: bool) -> str:
        """A high pulse has the history of a hold capture; a low one takes a wide low pulse."""
        return "hold" if high else "low_pulse"

    # steady states

    def reach(self, bench: Bench, clock_level: int, data_level: int, output_level: int,
              load: float) -> tuple[Wave, Wave, float]:
        """Hold the given input levels with the given output stored; returns when it is steady."""
        written = output_level if not self.inverting else 1 - output_level
        clock, data, free = self.write(bench, written, load)
        time = free + GAP
        if clock_level:
            clock.ramp(time + FAST * RAMP / 2, 1)
            time = clock.end + GAP
        data.ramp(time + FAST * RAMP / 2, data_level)
        return clock, data, max(clock.end, data.end) + bench.settle(load)

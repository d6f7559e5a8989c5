"""Stimulus for a mux-scan flip-flop: writing its state and holding it."""

from __future__ import annotations

import itertools
from dataclasses import dataclass

from fuage.char.bench import FAST, RAMP, Bench, Wave
from fuage.char.flop import GAP, PIN, CellKindError, output_sense
from fuage.liberty.function import FunctionError, evaluate, pins

# ASAP7 names its scan pins so; the next_state function must agree with them
SCAN_ENABLE = "SE"
SCAN_DATA = "SI"


@dataclass
class ScanFlop:
    """A flip-flop on the rising edge of `clock` that captures `scan_data` while `scan_enable` is high."""

    clock: str
    data: str
    scan_enable: str
    scan_data: str
    output: str
    inverting: bool

    transparent = None

    def out(self, stored: int) -> int:
        return 1 - stored if self.inverting else stored

    @staticmethod
    def from_cell(cell) -> "ScanFlop":
        ffs = cell.groups("ff")
        if len(ffs) != 1:
            raise CellKindError(f"{cell.args[0]} is not a single flip-flop")
        ff = ffs[0]
        state, state_inverse = ff.args
        clock = ff.unquoted("clocked_on").replace(" ", "")
        if not PIN.fullmatch(clock):
            raise CellKindError(f"{cell.args[0]} clocked_on {clock} is not built yet")
        next_state = ff.unquoted("next_state")
        inputs = pins(next_state)
        data = [pin for pin in inputs if pin not in (SCAN_ENABLE, SCAN_DATA)]
        if len(inputs) != 3 or len(data) != 1:
            raise CellKindError(f"{cell.args[0]} next_state {next_state} is not a mux of D, {SCAN_ENABLE} "
                                f"and {SCAN_DATA}")

        # the ff state must be the selected input, or its inverse, in every input state
        try:
            senses = set()
            for levels in itertools.product((0, 1), repeat=3):
                named = dict(zip((data[0], SCAN_ENABLE, SCAN_DATA), levels))
                selected = named[SCAN_DATA] if named[SCAN_ENABLE] else named[data[0]]
                senses.add(evaluate(next_state, named) ^ selected)
        except FunctionError as error:
            raise CellKindError(f"{cell.args[0]}: {error}") from None
        if len(senses) != 1:
            raise CellKindError(f"{cell.args[0]} next_state {next_state} does not select {data[0]} with "
                                f"{SCAN_ENABLE} low and {SCAN_DATA} with it high")
        inverting = senses == {1}

        output, inverting = output_sense(cell, state, state_inverse, inverting)
        return ScanFlop(clock=clock, data=data[0], scan_enable=SCAN_ENABLE, scan_data=SCAN_DATA,
                        output=output, inverting=inverting)

    # state space for the duty engine

    @property
    def inputs(self) -> list[str]:
        return [self.clock, self.data, self.scan_enable, self.scan_data]

    @property
    def roles(self) -> dict[str, str]:
        return {self.clock: "clock", self.data: "data", self.scan_enable: "scan_enable",
                self.scan_data: "scan_data"}

    def written(self, levels: dict[str, int]) -> int:
        return levels[self.scan_data] if levels[self.scan_enable] else levels[self.data]

    def state_out(self, clock: int, stored: int) -> int:
        return self.out(stored)

    def reach_state(self, bench: Bench, levels: dict[str, int], stored: int,
                    load: float) -> tuple[dict[str, Wave], float]:
        """Capture `stored` through D in functional mode, then hold the given input levels."""
        waves = {self.clock: Wave(0, bench.vdd), self.data: Wave(stored, bench.vdd),
                 self.scan_enable: Wave(0, bench.vdd), self.scan_data: Wave(0, bench.vdd)}
        clock = waves[self.clock]
        clock.pulse(bench.power_up + GAP + FAST * RAMP / 2, 40e-12, FAST)
        time = clock.end + bench.settle(load) + GAP
        if levels[self.clock]:
            clock.ramp(time + FAST * RAMP / 2, 1)
            time = clock.end + GAP
        for pin in (self.data, self.scan_enable, self.scan_data):
            waves[pin].ramp(time + FAST * RAMP / 2, levels[pin])
        return waves, max(wave.end for wave in waves.values()) + bench.settle(load)

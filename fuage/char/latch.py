"""Stimulus for a level-sensitive latch: writing its state and holding it."""

from __future__ import annotations

from dataclasses import dataclass

from fuage.char.bench import FAST, RAMP, Bench, Wave
from fuage.char.flop import GAP, PIN, CellKindError, ClockAndData, output_sense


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

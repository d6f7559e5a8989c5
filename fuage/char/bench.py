"""Testbench decks around one cell: supplies, PWL inputs and output loads."""

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from fuage.spice.deck import Deck, render

# 10-90% slew to full ramp
RAMP = 1.0 / 0.8

# fast edges for writing state, in s
FAST = 10e-12


def number(value: float) -> str:
    return f"{value:.9g}"


@dataclass
class Bench:
    cell: str
    ports: list[str]
    inputs: list[str]
    outputs: list[str]
    netlist: Path
    model_card: Path
    osdi: Path
    vdd: float
    temp: float
    step: float = 1e-12
    power_up: float = 10e-12
    options: str = ""

    @property
    def half(self) -> float:
        return 0.5 * self.vdd

    def settle(self, load: float) -> float:
        """Time for an output to settle into a load (F), generous on purpose."""
        return 60e-12 + 12e-12 * load * 1e15

    def values(self) -> dict[str, str]:
        return {
            "half": number(self.half),
            "lower": number(0.1 * self.vdd),
            "upper": number(0.9 * self.vdd),
            "step": number(self.step),
        }

    def deck(self, template: str, points: list["Point"], label: str,
             expect: dict[str, int] | None = None, optional: set[str] | None = None,
             captures: int = 0, options: str | None = None, stage: str = "") -> Deck:
        body = []
        for point in points:
            # a session keeps its circuit between decks, so every point sets every input and load
            if set(point.waves) != set(self.inputs) or set(point.loads) != set(self.outputs):
                raise ValueError(f"{label}: a point must drive {', '.join(self.inputs)} and load "
                                 f"{', '.join(self.outputs)}, not {', '.join(point.waves)} and "
                                 f"{', '.join(point.loads)}")
            values = self.values() | point.values
            values["alters"] = point.alters()
            values["tstop"] = number(point.stop)
            body.append(render(template, **values))
        text = render(
            "bench",
            title=f"fuage {template} {self.cell}",
            model_card=str(Path(self.model_card).resolve()),
            netlist=str(Path(self.netlist).resolve()),
            temp=number(self.temp),
            ramp=number(self.power_up),
            options=self.options if options is None else options,
            vdd=number(self.vdd),
            sources="\n".join(f"V{pin} {pin} 0 pwl(0 0 1 0)" for pin in self.inputs),
            ports=" ".join(self.ports),
            cell=self.cell,
            loads="\n".join(f"C{pin} {pin} 0 1e-15" for pin in self.outputs),
            body="\n".join(body),
        )
        return Deck(text=text, label=label, includes=[Path(self.netlist), Path(self.model_card), Path(self.osdi)],
                    osdi=Path(self.osdi), expect=expect or {}, optional=optional or set(),
                    captures=captures, stage=stage)


class Wave:
    """A PWL input built from ramps given by their 50% time and 10-90% slew."""

    def __init__(self, level: int, vdd: float):
        self.vdd = vdd
        self.level = level
        self.points: list[tuple[float, float]] = [(0.0, level * vdd)]

    @property
    def end(self) -> float:
        return self.points[-1][0]

    def ramp(self, middle: float, level: int, slew: float = FAST) -> "Wave":
        if level == self.level:
            return self
        width = slew * RAMP
        start = middle - width / 2
        if start <= self.end:
            raise ValueError(f"ramp at {middle:.4g} s starts before the wave's last point at {self.end:.4g} s")
        self.points += [(start, self.level * self.vdd), (start + width, level * self.vdd)]
        self.level = level
        return self

    def pulse(self, middle: float, width: float, slew: float) -> "Wave":
        """A pulse away from the present level, width between its 50% crossings.

        A pulse narrower than its own ramps never reaches the other rail; it is then a
        triangle with the same slopes, so the 50% crossings still lie width apart.
        """
        ramp = slew * RAMP
        low, high = self.level * self.vdd, (1 - self.level) * self.vdd
        start = middle - ramp / 2
        if start <= self.end:
            raise ValueError(f"pulse at {middle:.4g} s starts before the wave's last point at {self.end:.4g} s")
        if width >= ramp:
            self.points += [(start, low), (start + ramp, high),
                            (start + width, high), (start + width + ramp, low)]
        else:
            peak = low + (high - low) * (0.5 + width / (2 * ramp))
            self.points += [(start, low), (start + (ramp + width) / 2, peak), (start + width + ramp, low)]
        return self

    def pwl(self) -> str:
        return " ".join(f"{number(time)} {number(level)}" for time, level in self.points)


@dataclass
class Point:
    waves: dict[str, Wave]
    loads: dict[str, float]
    stop: float
    values: dict[str, str] = field(default_factory=dict)

    def alters(self) -> str:
        lines = [f"alter @v{pin.lower()}[pwl] = [ {wave.pwl()} ]" for pin, wave in self.waves.items()]
        lines += [f"alter c{pin.lower()} {number(load)}" for pin, load in self.loads.items()]
        return "\n".join(lines)

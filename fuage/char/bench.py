"""Testbench decks around one cell: supplies, PWL inputs and output loads."""

from __future__ import annotations

import threading
from dataclasses import dataclass, field
from pathlib import Path

from fuage.netlist import node_names
from fuage.spice.deck import Bound, Deck, render

# 10-90% slew to full ramp
RAMP = 1.0 / 0.8

# fast edges for writing state, in s
FAST = 10e-12

# At the default 1 pA current tolerance the nodes inside stacks of off devices, which move on leakage
# currents alone, took about 12 Newton iterations a time point through a quiet wait at 25 C; 10 pA,
# as in the duty stage, took 1.5 and moved delays and slews by a few fs.
CURRENT_TOLERANCE = "abstol=1e-11"

# A capture from a stored state must start at least this long before its first input edge. Started
# 2 ps before, hold delays moved by up to 0.05 ps against the capture that writes its own state;
# 10 ps before, by 0.0003 ps.
LEAD = 10e-12

# After a write the output settles into its load with a time constant of about 150 ps at 46.08 fF.
# 60 ps plus 12 ps a fF left QN 12 mV short of VDD there and CLK to QN 4.5 ps fast at 125 C, so a
# write settles for about eleven time constants. The window after a timed edge needs less, but an
# internal energy still gathered 9% more between 68 ps and 137 ps after a fast edge into 0.72 fF.
SETTLE = (150e-12, 40e-12)
WINDOW = (200e-12, 24e-12)
QUIET = 60e-12

# A setup, hold or pulse capture only needs to show where the output ends after its last edge.
TAIL = (60e-12, 12e-12)

# a capture must start within this of the level that its stored state settles to
START_BOUND = 0.1e-3

# largest step of a state held with nothing moving
HOLD_STEP = 10e-12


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
    options: str = CURRENT_TOLERANCE
    states: "States | None" = None
    settle_scale: float = 1.0
    quiet_scale: float = 1.0
    settle_rule: tuple[float, float] = SETTLE

    @property
    def half(self) -> float:
        return 0.5 * self.vdd

    def settle(self, load: float) -> float:
        """Time from the end of a write to a settled cell, with `load` (F) on the output."""
        return self.settle_scale * (self.settle_rule[0] + self.settle_rule[1] * load * 1e15)

    def window(self, load: float) -> float:
        """Time after a timed edge over which a capture measures, and then ends."""
        return self.settle_scale * (WINDOW[0] + WINDOW[1] * load * 1e15)

    def tail(self, load: float) -> float:
        """Time after the last edge of a setup, hold or pulse capture."""
        return self.settle_scale * (TAIL[0] + TAIL[1] * load * 1e15)

    @property
    def quiet(self) -> float:
        """Time from a settled data edge to the timed clock edge."""
        return self.quiet_scale * QUIET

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
        """A deck of `template` over the points, each starting from a stored state where it can.

        A deck's points share their circuit, so they start from a stored state only when the bench
        has states and every point has the same write before its timed edges. Every point with an
        origin is held to the level that its stored state settles to where its first timed edge
        begins (its `guard` time).
        """
        options = self.options if options is None else options
        expect = dict(expect or {})
        for point in points:
            # a session keeps its circuit between decks, so every point sets every input and load
            if set(point.waves) != set(self.inputs) or set(point.loads) != set(self.outputs):
                raise ValueError(f"{label}: a point must drive {', '.join(self.inputs)} and load "
                                 f"{', '.join(self.outputs)}, not {', '.join(point.waves)} and "
                                 f"{', '.join(point.loads)}")

        initial, origin, bounds, notes = {}, 0.0, [], []
        if self.states is not None and points and all(point.origin is not None for point in points):
            found = [self.states.state(self, point, options, label) for point in points]
            for index, (point, state) in enumerate(zip(points, found)):
                pin = point.values["pin"]
                level = state.settled[pin.lower()]
                bounds.append(Bound("start_level", index, level, START_BOUND,
                                    f"{pin} of point {index} at the start of its timed edge"))
                notes.append(f"* point {index}: {pin} settles to {level!r} V")
            expect["start_level"] = len(points)
            if all(point.stored for point in points):
                if len({point.prefix() for point in points}) != 1:
                    raise ValueError(f"{label}: the points of a deck must share the write before their timed edges")
                origin = points[0].origin
                initial = found[0].voltages

        body = notes[:]
        for point in points:
            values = self.values() | point.values | {name: number(time - origin) for name, time in point.times.items()}
            values["alters"] = point.alters(origin)
            values["tstop"] = number(point.stop - origin)
            body.append(render(template, **values))
        return Deck(text=self.circuit(template, options, "\n".join(body), initial), label=label,
                    includes=[Path(self.netlist), Path(self.model_card), Path(self.osdi)],
                    osdi=Path(self.osdi), expect=expect, optional=optional or set(),
                    captures=captures, stage=stage, bounds=bounds)

    def circuit(self, template: str, options: str, body: str, initial: dict[str, float], powered: bool = False) -> str:
        # from a stored state the supply is at its level and every node starts where the write left it
        supply = number(self.vdd) if initial or powered else f"pwl(0 0 {number(self.power_up)} {number(self.vdd)})"
        return render(
            "bench",
            title=f"fuage {template} {self.cell}",
            model_card=str(Path(self.model_card).resolve()),
            netlist=str(Path(self.netlist).resolve()),
            temp=number(self.temp),
            supply=supply,
            options=options,
            sources="\n".join(f"V{pin} {pin} 0 pwl(0 0 1 0)" for pin in self.inputs),
            ports=" ".join(self.ports),
            cell=self.cell,
            loads="\n".join(f"C{pin} {pin} 0 1e-15" for pin in self.outputs),
            initial="\n".join(f".ic v({node})={value!r}" for node, value in initial.items()),
            body=body,
        )


class StateError(Exception):
    pass


@dataclass(frozen=True)
class State:
    """Node voltages at a state's origin, and each output's level a further settle later."""

    voltages: dict[str, float]
    settled: dict[str, float]


class States:
    """Node voltages where a point's write leaves the cell, each write simulated once.

    The state deck is the capture's own transient up to the point's origin, so a capture that
    starts from it follows the same trajectory as one that writes its state itself. A hold deck then
    keeps the inputs at their levels for another settle from those voltages, and each output must
    move by no more than the start bound in that time. The runner caches both like any other deck.
    """

    def __init__(self, runner):
        self.runner = runner
        self.found: dict[str, State] = {}
        self.locks: dict[str, threading.Lock] = {}
        self.lock = threading.Lock()
        self.node_lists: dict[tuple, list[str]] = {}

    def nodes(self, bench: Bench) -> list[str]:
        # every capture asks, so the netlist is read once per cell
        key = (str(bench.netlist), bench.cell, tuple(bench.outputs))
        with self.lock:
            if key not in self.node_lists:
                names = node_names(bench.netlist, bench.cell)
                self.node_lists[key] = names["cell"] + names["parasitic"] + [pin.lower() for pin in bench.outputs]
            return self.node_lists[key]

    def deck(self, bench: Bench, point: "Point", options: str, label: str) -> Deck:
        nodes = self.nodes(bench)
        origin = point.prefix()[0]
        if point.steady:
            # the operating point with every input at its level at the origin, as after an endless settle
            lines = [point.levels(origin), "op", "set numdgt=15"]
            pick = ""
        else:
            lines = [point.alters(until=origin), f"tran {number(bench.step)} {number(origin)}",
                     "let last = length(time) - 1", "set numdgt=15"]
            pick = "[last]"
        for index, node in enumerate(nodes):
            lines += [f"let node{index} = \"{node}\"{pick}", f"print node{index}"]
        lines += ["unset numdgt", "destroy all"]
        # a state is no capture of its own; its CPU is counted under its stage
        return Deck(text=bench.circuit("state", options, "\n".join(lines), {}, powered=point.steady),
                    label=f"{label}_state",
                    includes=[Path(bench.netlist), Path(bench.model_card), Path(bench.osdi)],
                    osdi=Path(bench.osdi), expect={f"node{index}": 1 for index in range(len(nodes))},
                    captures=0, stage="states")

    def hold(self, bench: Bench, point: "Point", voltages: dict[str, float], options: str, label: str) -> Deck:
        """The state held for a further settle with every input at its level, from its own node voltages.

        Nothing moves in it, so it takes steps of up to HOLD_STEP and costs a small share of the state.
        """
        origin = point.prefix()[0]
        load = max(point.loads.values())
        lines = [point.levels(origin)]
        lines += [f"tran {number(bench.step)} {number(bench.settle(load))} 0 {number(HOLD_STEP)}",
                  "let last = length(time) - 1", "set numdgt=15"]
        bounds = []
        for pin in bench.outputs:
            name = pin.lower()
            lines += [f"let start_{name} = v({name})[0]", f"print start_{name}",
                      f"let settled_{name} = v({name})[last]", f"print settled_{name}"]
            bounds.append(Bound(f"start_{name}", 0, (f"settled_{name}", 0), START_BOUND,
                                f"{pin} at the origin of the state, a settle before the level it settles to"))
        lines += ["unset numdgt", "destroy all"]
        expect = {f"{kind}_{pin.lower()}": 1 for pin in bench.outputs for kind in ("start", "settled")}
        return Deck(text=bench.circuit("hold", options, "\n".join(lines), voltages), label=f"{label}_hold",
                    includes=[Path(bench.netlist), Path(bench.model_card), Path(bench.osdi)],
                    osdi=Path(bench.osdi), expect=expect, captures=0, stage="states", bounds=bounds)

    def state(self, bench: Bench, point: "Point", options: str, label: str) -> State:
        deck = self.deck(bench, point, options, label)
        with self.lock:
            guard = self.locks.setdefault(deck.text, threading.Lock())
        with guard:
            if deck.text not in self.found:
                values = self.runner.run_one(deck)
                voltages = {node: values[f"node{index}"][0] for index, node in enumerate(self.nodes(bench))}
                held = self.runner.run_one(self.hold(bench, point, voltages, options, label))
                settled = {pin.lower(): held[f"settled_{pin.lower()}"][0] for pin in bench.outputs}
                for pin, level in point.held.items():
                    if abs(settled[pin.lower()] - level * bench.vdd) > 0.1 * bench.vdd:
                        raise StateError(f"{label}: the write left {pin} at {settled[pin.lower()]:.3f} V, "
                                         f"not at {level * bench.vdd:g} V")
                self.found[deck.text] = State(voltages, settled)
            return self.found[deck.text]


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

    def pwl(self, origin: float = 0.0, until: float | None = None) -> str:
        """The wave from `origin` on, shifted to start there, or up to `until`."""
        points = [(time, level) for time, level in self.points if until is None or time <= until]
        if origin > 0:
            before = [level for time, level in points if time <= origin]
            after = [(time - origin, level) for time, level in points if time > origin]
            if after and after[0][1] != before[-1]:
                raise ValueError(f"a ramp of the wave crosses its start at {origin:.4g} s")
            points = [(0.0, before[-1])] + after
        return " ".join(f"{number(time)} {number(level)}" for time, level in points)

    def level_at(self, time: float) -> float:
        """The wave's level at `time`, which must not lie inside a ramp."""
        before = [level for point, level in self.points if point <= time]
        after = [level for point, level in self.points if point > time]
        if after and after[0] != before[-1]:
            raise ValueError(f"a ramp of the wave crosses {time:.4g} s")
        return before[-1]

    def after(self, time: float) -> float | None:
        """The first point of the wave later than `time`."""
        return next((point for point, _ in self.points if point > time), None)


@dataclass
class Point:
    """One capture: its waves and loads, template values, and times that move with its start.

    A capture can start from a stored state at `origin`, a time after its write has settled and
    before its timed edges, with the output levels `held`. A point without an origin always writes
    its own state, and so does one that is not `stored`, which is still held to its state's level.
    A `steady` point's state is the operating point with the inputs at their levels at the origin.
    """

    waves: dict[str, Wave]
    loads: dict[str, float]
    stop: float
    values: dict[str, str] = field(default_factory=dict)
    times: dict[str, float] = field(default_factory=dict)
    origin: float | None = None
    held: dict[str, int] = field(default_factory=dict)
    stored: bool = True
    steady: bool = False

    def prefix(self) -> tuple:
        """What the stored state depends on: the origin, the waves up to it, the loads and the held levels."""
        edges = [edge for edge in (wave.after(self.origin) for wave in self.waves.values()) if edge is not None]
        if edges and min(edges) < self.origin + LEAD - 1e-15:
            raise ValueError(f"an input edge at {min(edges):.4g} s comes less than {LEAD:.3g} s after the origin "
                             f"at {self.origin:.4g} s")
        return (self.origin, tuple(sorted((pin, wave.pwl(until=self.origin)) for pin, wave in self.waves.items())),
                tuple(sorted(self.loads.items())), tuple(sorted(self.held.items())))

    def levels(self, time: float) -> str:
        """Every input held at its level at `time`, and the loads."""
        levels = {pin: number(wave.level_at(time)) for pin, wave in self.waves.items()}
        lines = [f"alter @v{pin.lower()}[pwl] = [ 0 {level} 1 {level} ]" for pin, level in levels.items()]
        lines += [f"alter c{pin.lower()} {number(value)}" for pin, value in self.loads.items()]
        return "\n".join(lines)

    def alters(self, origin: float = 0.0, until: float | None = None) -> str:
        lines = [f"alter @v{pin.lower()}[pwl] = [ {wave.pwl(origin, until)} ]" for pin, wave in self.waves.items()]
        lines += [f"alter c{pin.lower()} {number(load)}" for pin, load in self.loads.items()]
        return "\n".join(lines)

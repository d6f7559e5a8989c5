"""Stress duty of every transistor, summed over the cell's states, and the shift it gives."""

from __future__ import annotations

import csv
import itertools
from dataclasses import dataclass
from pathlib import Path

from fuage.char.bench import Bench, Point, number
from fuage.char.cell import bench_for
from fuage.char.flop import Flop
from fuage.char.latch import Latch
from fuage.kit import CellRecord, Corner
from fuage.spice.run import Runner

WAIT = 200e-12
LOAD = 0.72e-15

# either kind gives clock, data, output, out() and reach()
Sequential = Flop | Latch


class DutyError(Exception):
    pass


@dataclass(frozen=True)
class State:
    clock: int
    data: int
    output: int
    probability: float

    def name(self, kind: Sequential) -> str:
        return f"{kind.clock}={self.clock} {kind.data}={self.data} {kind.output}={self.output}"


@dataclass
class DeviceDuty:
    name: str
    model: str
    gate: str
    source: str
    stressed: list[int]
    duty: float
    storage_loop: bool = False


def flop_states(flop: Flop, signal_probability: float, clock_duty: float) -> list[State]:
    """Every (clock, data, stored) state of a flip-flop with its probability, inputs independent.

    The stored bit is the data level captured at the last clock edge, so it takes the
    data pin's own probability; the output shows it through the flop's sense.
    """
    states = []
    for clock, data, stored in itertools.product((0, 1), repeat=3):
        probability = ((clock_duty if clock else 1 - clock_duty)
                       * (signal_probability if data else 1 - signal_probability)
                       * (signal_probability if stored else 1 - signal_probability))
        states.append(State(clock, data, flop.out(stored), probability))
    return states


def latch_states(latch: Latch, signal_probability: float, clock_duty: float) -> list[State]:
    """Every state of a latch with its probability, inputs independent.

    While transparent the stored bit is D itself, so there is one state per (enable, D).
    While opaque the stored bit is high with the data pin's own probability.
    """
    states = []
    for clock, data in itertools.product((0, 1), repeat=2):
        weight = ((clock_duty if clock else 1 - clock_duty)
                  * (signal_probability if data else 1 - signal_probability))
        if clock == latch.transparent:
            states.append(State(clock, data, latch.out(data), weight))
            continue
        for stored in (0, 1):
            probability = weight * (signal_probability if stored else 1 - signal_probability)
            states.append(State(clock, data, latch.out(stored), probability))
    return states


def sequential(cell) -> Sequential:
    """The cell's kind, from its Liberty ff or latch group."""
    if cell.groups("latch"):
        return Latch.from_cell(cell)
    return Flop.from_cell(cell)


def cell_states(kind: Sequential, signal_probability: float, clock_duty: float) -> list[State]:
    if isinstance(kind, Latch):
        return latch_states(kind, signal_probability, clock_duty)
    return flop_states(kind, signal_probability, clock_duty)


def net(name: str, ports: list[str]) -> str:
    """ngspice's name for a net of the cell inside instance xdut."""
    lowered = name.lower()
    return lowered if lowered in {port.lower() for port in ports} else f"xdut.{lowered}"


def gate_source(polarity: str, gate: float, drain: float, source: float) -> float:
    """Vgs against the channel end that acts as source: the lower one of an NFET, the higher of a PFET.

    The kit often lists a rail as the drain (M0 of DFFHQNx1 has its drain on VSS), so the
    netlist's own order does not say which end is the source.
    """
    if polarity == "nmos":
        return gate - min(drain, source)
    if polarity == "pmos":
        return gate - max(drain, source)
    raise DutyError(f"unknown polarity {polarity}")


def stressed(polarity: str, vgs: float, vdd: float) -> int:
    if polarity == "pmos":
        return int(vgs <= -vdd / 2)
    if polarity == "nmos":
        return int(vgs >= vdd / 2)
    raise DutyError(f"unknown polarity {polarity}")


def measure(bench: Bench, kind: Sequential, record: CellRecord, runner: Runner, states: list[State],
            load: float, label: str) -> dict[str, list[float]]:
    """Gate-source voltage of every device at the end of a transient that reaches each state."""
    nets = sorted({net(name, record.ports) for device in record.transistors
                   for name in (device.gate, device.drain, device.source)})
    points = []
    for state in states:
        clock, data, ready = kind.reach(bench, state.clock, state.data, state.output, load)
        stop = ready + WAIT
        prints = []
        for index, name in enumerate(nets + [kind.output.lower()]):
            prints += [f'let node{index} = "{name}"[last]', f"print node{index}"]
        points.append(Point({kind.clock: clock, kind.data: data}, {kind.output: load}, stop, {
            "state": state.name(kind), "tstart": number(stop - 10e-12), "nodes": "\n".join(prints)}))
    deck = bench.deck("leakage", points, f"{label}_duty",
                      expect={f"node{index}": len(points) for index in range(len(nets) + 1)},
                      captures=len(points))
    result = runner.run_one(deck)

    output_index = len(nets)
    for position, state in enumerate(states):
        level = result[f"node{output_index}"][position]
        if abs(level - state.output * bench.vdd) > 0.1 * bench.vdd:
            raise DutyError(f"{label}: state {state.name(kind)} was not reached ({kind.output} at {level:.3f} V)")
    return {name: [result[f"node{index}"][position] for position in range(len(states))]
            for index, name in enumerate(nets)}


def polarity_of(model: str) -> str:
    kind = model.split("_")[0]
    if kind not in ("nmos", "pmos"):
        raise DutyError(f"cannot tell the polarity of model {model}")
    return kind


def duties(record: CellRecord, states: list[State], voltages: dict[str, list[float]], vdd: float) -> list[DeviceDuty]:
    total = sum(state.probability for state in states)
    if abs(total - 1) > 1e-12:
        raise DutyError(f"state probabilities add up to {total}, not 1")
    out = []
    for device in record.transistors:
        gate, drain, source = (net(name, record.ports) for name in (device.gate, device.drain, device.source))
        polarity = polarity_of(device.model)
        flags = [stressed(polarity, gate_source(polarity, voltages[gate][position], voltages[drain][position],
                                                voltages[source][position]), vdd)
                 for position in range(len(states))]
        duty = sum(state.probability for state, flag in zip(states, flags) if flag)
        out.append(DeviceDuty(device.name, device.model, device.gate, device.source, flags, duty))
    return out


def mark_storage_loop(devices: list[DeviceDuty], states: list[State]):
    """A device is in the storage loop when its stress follows the stored bit with the inputs held."""
    for device in devices:
        for first, second in itertools.combinations(range(len(states)), 2):
            a, b = states[first], states[second]
            if (a.clock, a.data) == (b.clock, b.data) and a.output != b.output:
                if device.stressed[first] != device.stressed[second]:
                    device.storage_loop = True
                    break


def write_csv(path: Path, kind: Sequential, states: list[State], devices: list[DeviceDuty], comments: list[str],
              shifts: dict[str, list[float]]) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        for line in comments:
            handle.write(f"# {line}\n")
        handle.write("# state probabilities: " + ", ".join(
            f"{state.name(kind)}: {state.probability:.9g}" for state in states) + "\n")
        writer = csv.writer(handle)
        writer.writerow(["device", "model", "gate", "source", "duty", "storage_loop"]
                        + [f"shift_v@{corner}" for corner in shifts] + [state.name(kind) for state in states])
        for position, device in enumerate(devices):
            writer.writerow([device.name, device.model, device.gate, device.source, f"{device.duty:.12g}",
                             int(device.storage_loop)] + [f"{values[position]:.9g}" for values in shifts.values()]
                            + device.stressed)
    return path


@dataclass
class DutyTable:
    comments: list[str]
    columns: list[str]
    rows: list[dict[str, str]]


def read_csv(path: Path) -> DutyTable:
    lines = Path(path).read_text().splitlines()
    comments = [line[2:] for line in lines if line.startswith("# ")]
    body = [line for line in lines if not line.startswith("#")]
    reader = csv.DictReader(body)
    rows = list(reader)
    if not comments or not rows or reader.fieldnames is None or "device" not in reader.fieldnames:
        raise DutyError(f"{path} is not a duty table")
    return DutyTable(comments, list(reader.fieldnames), rows)


def cell_duties(record: CellRecord, corner: Corner, netlist: Path, runner: Runner, signal_probability: float,
                clock_duty: float, label: str) -> tuple[Sequential, list[State], list[DeviceDuty]]:
    """Every device's duty on a zero-shift netlist, with its storage-loop mark."""
    kind = sequential(record.cell)
    states = cell_states(kind, signal_probability, clock_duty)
    voltages = measure(bench_for(record, corner, netlist), kind, record, runner, states, LOAD, label)
    devices = duties(record, states, voltages, corner.vdd)
    mark_storage_loop(devices, states)
    return kind, states, devices

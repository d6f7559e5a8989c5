"""Stress duty of every transistor, summed over the cell's states, and the shift it gives."""

from __future__ import annotations

import csv
import itertools
from dataclasses import dataclass
from pathlib import Path

from fuage.char.bench import Bench, Point, number
from fuage.char.cell import bench_for
from fuage.char.flop import Flop
from fuage.char.gate import ClockGate
from fuage.char.latch import Latch
from fuage.char.scan import SCAN_DATA, SCAN_ENABLE, ScanFlop
from fuage.kit import CellRecord, Corner
from fuage.spice.run import Runner

WAIT = 200e-12
LOAD = 0.72e-15

# The duty deck reads logic levels, not currents. At the default 1 pA current tolerance, SDFHx1
# needed 23 Newton iterations a time point once settled and one state took minutes, so we use 10 pA.
OPTIONS = "abstol=1e-11"

# every kind gives inputs, roles, output, transparent, written(), state_out() and reach_state()
Sequential = Flop | Latch | ScanFlop | ClockGate


class DutyError(Exception):
    pass


@dataclass(frozen=True)
class Probabilities:
    """Probability of a 1 on each pin role, inputs taken as independent."""

    signal: float
    clock_duty: float
    scan_enable: float
    scan_data: float

    def of(self, role: str) -> float:
        return {"clock": self.clock_duty, "data": self.signal, "scan_enable": self.scan_enable,
                "scan_data": self.scan_data}[role]


@dataclass(frozen=True)
class State:
    levels: tuple[tuple[str, int], ...]
    stored: int
    output: tuple[str, int]
    probability: float

    def level(self, pin: str) -> int:
        return dict(self.levels)[pin]

    @property
    def inputs(self) -> dict[str, int]:
        return dict(self.levels)

    def name(self) -> str:
        return " ".join(f"{pin}={level}" for pin, level in (*self.levels, self.output))


@dataclass
class DeviceDuty:
    name: str
    model: str
    gate: str
    source: str
    stressed: list[int]
    duty: float
    storage_loop: bool = False


def stored_probability(kind: Sequential, probabilities: Probabilities) -> float:
    """Probability that the stored bit is 1: that of the function writing it, over the non-clock inputs.

    For a plain flip-flop or latch that is Sp; for SDFHx1 it is (1-SE) Sp + SE SI, and for the
    ICGx1 latch 1 - (1-Sp)(1-SE).
    """
    others = kind.inputs[1:]
    total = 0.0
    for combination in itertools.product((0, 1), repeat=len(others)):
        levels = dict(zip(others, combination))
        if kind.written(levels):
            total += weight(kind, levels, probabilities)
    return total


def weight(kind: Sequential, levels: dict[str, int], probabilities: Probabilities) -> float:
    product = 1.0
    for pin, level in levels.items():
        high = probabilities.of(kind.roles[pin])
        product *= high if level else 1 - high
    return product


def cell_states(kind: Sequential, probabilities: Probabilities) -> list[State]:
    """Every state of the cell with its probability.

    A transparent latch stores what its inputs write, so it has one state per input state. Otherwise
    the stored bit is a state variable of its own, high with the probability of its write function.
    """
    stored_high = stored_probability(kind, probabilities)
    states = []
    for combination in itertools.product((0, 1), repeat=len(kind.inputs)):
        levels = dict(zip(kind.inputs, combination))
        chance = weight(kind, levels, probabilities)
        clock = levels[kind.inputs[0]]
        if clock == kind.transparent:
            stored_bits = [(kind.written(levels), 1.0)]
        else:
            stored_bits = [(0, 1 - stored_high), (1, stored_high)]
        for stored, share in stored_bits:
            states.append(State(tuple(levels.items()), stored, (kind.output, kind.state_out(clock, stored)),
                                chance * share))
    names = [state.name() for state in states]
    if len(set(names)) != len(names):
        raise DutyError(f"the states of {kind.output} are not told apart by their pin levels: {names}")
    return states


def sequential(cell) -> Sequential:
    """The cell's kind, from its Liberty groups."""
    if cell.attr("clock_gating_integrated_cell") is not None:
        return ClockGate.from_cell(cell)
    if cell.groups("latch"):
        return Latch.from_cell(cell)
    if any(pin.args[0] in (SCAN_ENABLE, SCAN_DATA) for pin in cell.groups("pin")):
        return ScanFlop.from_cell(cell)
    return Flop.from_cell(cell)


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
        waves, ready = kind.reach_state(bench, state.inputs, state.stored, load)
        stop = ready + WAIT
        prints = []
        for index, name in enumerate(nets + [kind.output.lower()]):
            prints += [f'let node{index} = "{name}"[last]', f"print node{index}"]
        points.append(Point(waves, {kind.output: load}, stop, {
            "state": state.name(), "tstart": number(stop - 10e-12), "nodes": "\n".join(prints)}))
    deck = bench.deck("duty", points, f"{label}_duty",
                      expect={f"node{index}": len(points) for index in range(len(nets) + 1)},
                      captures=len(points), options=OPTIONS, stage="duty")
    result = runner.run_one(deck)

    output_index = len(nets)
    for position, state in enumerate(states):
        level = result[f"node{output_index}"][position]
        if abs(level - state.output[1] * bench.vdd) > 0.1 * bench.vdd:
            raise DutyError(f"{label}: state {state.name()} was not reached ({kind.output} at {level:.3f} V)")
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
            if a.levels == b.levels and a.stored != b.stored:
                if device.stressed[first] != device.stressed[second]:
                    device.storage_loop = True
                    break


def write_csv(path: Path, states: list[State], devices: list[DeviceDuty], comments: list[str],
              shifts: dict[str, list[float]]) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        for line in comments:
            handle.write(f"# {line}\n")
        handle.write("# state probabilities: " + ", ".join(
            f"{state.name()}: {state.probability:.9g}" for state in states) + "\n")
        writer = csv.writer(handle)
        writer.writerow(["device", "model", "gate", "source", "duty", "storage_loop"]
                        + [f"shift_v@{corner}" for corner in shifts] + [state.name() for state in states])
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


def cell_duties(record: CellRecord, corner: Corner, netlist: Path, runner: Runner, probabilities: Probabilities,
                label: str) -> tuple[Sequential, list[State], list[DeviceDuty]]:
    """Every device's duty on a zero-shift netlist, with its storage-loop mark."""
    kind = sequential(record.cell)
    states = cell_states(kind, probabilities)
    voltages = measure(bench_for(record, corner, netlist), kind, record, runner, states, LOAD, label)
    devices = duties(record, states, voltages, corner.vdd)
    mark_storage_loop(devices, states)
    return kind, states, devices

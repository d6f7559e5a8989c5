"""Constant-current threshold voltage and Id tables of single devices, from DC sweeps."""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from fuage.lut import DeviceTable, TableError, write_table
from fuage.netlist import bare_device
from fuage.spice.deck import Deck, render
from fuage.spice.run import Runner

CURRENT_PER_FIN = 100e-9
LINEAR_VDS = 0.05
STEP = 1e-3
NODES = ("drain", "gate", "source", "bulk")
POLARITIES = ("nmos", "pmos")

FLAVOURS = ("lvt", "rvt", "slvt", "sram")
FINS = (1, 2, 3, 4)
GATE_STEP = 5e-3

# Id bends over a few thermal voltages above Vds = 0, so the grid is fine there and coarse
# once the device is in saturation
DRAIN_POINTS = (0.0, 0.001, 0.002, 0.003, 0.004, 0.005, 0.006, 0.008, 0.010, 0.012, 0.015, 0.018,
                0.022, 0.026, 0.030, 0.035, 0.040, 0.050, 0.060, 0.070, 0.080, 0.100, 0.120, 0.140,
                0.170, 0.200, 0.250, 0.300, 0.350, 0.400, 0.450, 0.500, 0.550, 0.600, 0.650, 0.700,
                0.750, 0.800, 0.850, 0.900, 0.950, 1.000)


class ThresholdError(Exception):
    pass


def number(value: float) -> str:
    return f"{value:.9g}"


def device_parts(device_line: str) -> tuple[str, str, int, list[str]]:
    """Name, polarity, fin count and the model and parameters of a written device line."""
    tokens = device_line.split()
    if len(tokens) < 6 or tokens[0][0] not in "Nn":
        raise ThresholdError(f"not a written device line (N<name> d g s b model ...): {device_line!r}")

    name, model, parameters = tokens[0], tokens[5], tokens[5:]
    polarity, underscore = model.lower()[:4], model[4:5]
    if polarity not in POLARITIES or underscore != "_":
        raise ThresholdError(f"{name}: model {model} is neither nmos_ nor pmos_")

    fins = [token.split("=", 1)[1] for token in tokens[6:] if token.lower().startswith("nfin=")]
    if len(fins) != 1:
        raise ThresholdError(f"{name}: expected one nfin= on the line, found {len(fins)}")
    try:
        nfin = int(fins[0])
    except ValueError:
        raise ThresholdError(f"{name}: nfin={fins[0]} is not a whole number") from None
    if nfin < 1:
        raise ThresholdError(f"{name}: nfin={nfin}")
    return name, polarity, nfin, parameters


def sweep_deck(model_card: Path, osdi: Path, device_line: str, temperature_c: float,
               vds: float, end: float, label: str) -> Deck:
    """A gate sweep from 0 to |Vgs| = end in 1 mV steps at a fixed |Vds|."""
    if vds <= 0 or end <= 0:
        raise ThresholdError(f"|Vds| and the sweep end must be positive, got {vds} and {end}")
    name, kind, nfin, parameters = device_parts(device_line)
    sign = 1.0 if kind == "nmos" else -1.0

    text = render(
        "vt",
        title=f"fuage vt {name} {parameters[0]} nfin={nfin} |Vds|={number(vds)}",
        model_card=str(Path(model_card).resolve()),
        temp=number(temperature_c),
        vds=number(sign * vds),
        device=" ".join([name, *NODES, *parameters]),
        end=number(sign * end),
        step=number(sign * STEP),
        target=number(CURRENT_PER_FIN * nfin),
    )
    return Deck(text=text, label=label, includes=[Path(model_card), Path(osdi)], osdi=Path(osdi),
                expect={"first": 1, "last": 1, "vt": 1}, optional={"vt"})


def read_threshold(values: dict[str, list[float]], device_line: str, vds: float, end: float) -> float:
    name, _, nfin, _ = device_parts(device_line)
    if values.get("vt"):
        return values["vt"][0]
    target = CURRENT_PER_FIN * nfin
    raise ThresholdError(
        f"{name}: |Id| does not cross {target * 1e9:.0f} nA ({nfin} fins at {CURRENT_PER_FIN * 1e9:.0f} nA) "
        f"anywhere in the |Vgs| sweep from 0 to {number(end)} V at |Vds| = {number(vds)} V, "
        f"|Id| runs from {values['first'][0]:.3g} A to {values['last'][0]:.3g} A")


def threshold_voltages(runner: Runner, model_card: Path, osdi: Path, device_line: str,
                       temperature_c: float, vdd: float, vds_list: list[float] | None = None,
                       sweep_end: float | None = None, label: str = "vt") -> dict[float, float]:
    """|Vgs| where |Id| reaches 100 nA per fin, for each |Vds| (0.05 V and VDD unless given).

    The device line is taken as the netlist writer wrote it, DELVTRAND
    included, and only its four terminals are moved onto the deck's nodes.
    Every voltage in and out is a magnitude, whatever the polarity.
    """
    drains = [LINEAR_VDS, vdd] if vds_list is None else list(vds_list)
    end = vdd if sweep_end is None else sweep_end
    decks = [sweep_deck(model_card, osdi, device_line, temperature_c, vds, end, f"{label}_{index}")
             for index, vds in enumerate(drains)]
    results = runner.run(decks)
    return {vds: read_threshold(values, device_line, vds, end) for vds, values in zip(drains, results)}


@dataclass(frozen=True)
class DeviceCorner:
    name: str
    card: str
    model_card: Path
    osdi: Path
    temperature_c: float
    vdd: float


# Id tables

def gate_axis(vdd: float) -> list[float]:
    steps = vdd / GATE_STEP
    if vdd <= 0 or abs(steps - round(steps)) > 1e-6:
        raise TableError(f"VDD {number(vdd)} V is not a whole number of {GATE_STEP * 1e3:g} mV steps")
    return [round(index * GATE_STEP, 9) for index in range(round(steps) + 1)]


def drain_axis(vdd: float) -> list[float]:
    if not 0 < vdd <= DRAIN_POINTS[-1]:
        raise TableError(f"VDD {number(vdd)} V is outside the |Vds| grid (up to {DRAIN_POINTS[-1]:g} V)")
    return [point for point in DRAIN_POINTS if point < vdd - 1e-9] + [vdd]


def drain_map(drains: list[float], sign: float) -> str:
    pairs = [f"{index}, {number(sign * drain)}" for index, drain in enumerate(drains)]
    return ",\n+ ".join(", ".join(pairs[start:start + 8]) for start in range(0, len(pairs), 8))


def table_deck(corner: DeviceCorner, device_line: str, label: str) -> Deck:
    """One nested DC sweep of the whole |Vgs| by |Vds| grid; it counts as one capture."""
    name, kind, nfin, parameters = device_parts(device_line)
    sign = 1.0 if kind == "nmos" else -1.0
    gates, drains = gate_axis(corner.vdd), drain_axis(corner.vdd)

    text = render(
        "id_table",
        title=f"fuage id table {parameters[0]} nfin={nfin} {corner.card} {number(corner.temperature_c)} C",
        model_card=str(Path(corner.model_card).resolve()),
        temp=number(corner.temperature_c),
        drain_map=drain_map(drains, sign),
        device=" ".join([name, *NODES, *parameters]),
        end=number(sign * corner.vdd),
        step=number(sign * GATE_STEP),
        last=len(drains) - 1,
        raw_file=Deck.raw_name(label),
    )
    points = len(gates) * len(drains)
    return Deck(text=text, label=label, includes=[Path(corner.model_card), Path(corner.osdi)],
                osdi=Path(corner.osdi), expect={}, raw={"drain_current": points, "drain_voltage": points})


def read_sweep(values: dict[str, list[float]], corner: DeviceCorner, header: str, label: str) -> DeviceTable:
    gates, drains = gate_axis(corner.vdd), drain_axis(corner.vdd)
    voltages, currents = values["drain_voltage"], values["drain_current"]
    if not len(voltages) == len(currents) == len(gates) * len(drains):
        raise TableError(f"{label}: the sweep holds {len(currents)} currents and {len(voltages)} drain voltages, "
                         f"expected {len(gates)} by {len(drains)}")

    # the gate sweeps inside the index, so each column is one |Vds| point
    for column, wanted in enumerate(drains):
        for found in voltages[column * len(gates):(column + 1) * len(gates)]:
            if abs(found - wanted) > 1e-6:
                raise TableError(f"{label}: the drain sat at {found:g} V where the grid asks for {wanted:g} V")
    rows = [[currents[column * len(gates) + row] for column in range(len(drains))] for row in range(len(gates))]
    return DeviceTable(header, gates, drains, rows, label)


def table_header(corner: DeviceCorner, device_line: str, shift: float) -> str:
    parameters = device_parts(device_line)[3]
    drains = drain_axis(corner.vdd)
    return (f"fuage device table, {' '.join(parameters)} "
            f"(threshold shift {shift * 1e3:g} mV), model card {corner.card} ({corner.model_card}), "
            f"{number(corner.temperature_c)} C, corner {corner.name}; rows |Vgs| 0 to {number(corner.vdd)} V "
            f"in {GATE_STEP * 1e3:g} mV steps, columns |Vds| at {len(drains)} points from 0 to "
            f"{number(corner.vdd)} V, values |Id| in A")


def device_tables(runner: Runner, corner: DeviceCorner, devices: list[tuple[str, int]],
                  shift: float = 0.0) -> dict[tuple[str, int], DeviceTable]:
    """Id tables of (model, nfin) devices, each with an ageing shift dVt = `shift` in V."""
    lines = {device: bare_device(device[0], device[1], shift) for device in devices}
    decks = [table_deck(corner, lines[device], f"id_{corner.name}_{device[0]}_nfin{device[1]}")
             for device in devices]
    results = runner.run(decks)
    return {device: read_sweep(values, corner, table_header(corner, lines[device], shift), deck.label)
            for device, values, deck in zip(devices, results, decks)}


def point_deck(corner: DeviceCorner, device_line: str, points: list[tuple[float, float]], label: str) -> Deck:
    """An operating point at each (|Vgs|, |Vds|), solved from scratch rather than along a sweep."""
    name, kind, _, parameters = device_parts(device_line)
    sign = 1.0 if kind == "nmos" else -1.0
    steps = []
    for vgs, vds in points:
        steps += [f"alter VG dc = {number(sign * vgs)}", f"alter VD dc = {number(sign * vds)}", "op",
                  "let id = abs(i(VD))", "print id"]
    text = render(
        "id_point",
        title=f"fuage id points {parameters[0]} {corner.card} {number(corner.temperature_c)} C",
        model_card=str(Path(corner.model_card).resolve()),
        temp=number(corner.temperature_c),
        device=" ".join([name, *NODES, *parameters]),
        operating_points="\n".join(steps),
    )
    return Deck(text=text, label=label, includes=[Path(corner.model_card), Path(corner.osdi)],
                osdi=Path(corner.osdi), expect={"id": len(points)}, captures=len(points))


# Vt tables

def device_thresholds(runner: Runner, corner: DeviceCorner, devices: list[tuple[str, int]],
                      shift: float = 0.0) -> dict[tuple[str, int], dict[float, float]]:
    """|Vt| at |Vds| = 0.05 V and at VDD of (model, nfin) devices."""
    drains = [LINEAR_VDS, corner.vdd]
    lines = {device: bare_device(device[0], device[1], shift) for device in devices}
    decks = [sweep_deck(corner.model_card, corner.osdi, lines[device], corner.temperature_c, vds, corner.vdd,
                        f"vt_{corner.name}_{device[0]}_nfin{device[1]}_{index}")
             for device in devices for index, vds in enumerate(drains)]
    results = iter(runner.run(decks))
    return {device: {vds: read_threshold(next(results), lines[device], vds, corner.vdd) for vds in drains}
            for device in devices}


def write_thresholds(path: Path, corner: DeviceCorner, found: dict[tuple[str, int], dict[float, float]],
                     shift: float = 0.0) -> Path:
    drains = [LINEAR_VDS, corner.vdd]
    lines = [f"# fuage constant-current Vt, |Vgs| in V at |Id| = {CURRENT_PER_FIN * 1e9:g} nA per fin "
             f"(threshold shift {shift * 1e3:g} mV), model card {corner.card} ({corner.model_card}), "
             f"{number(corner.temperature_c)} C, corner {corner.name}; |Vgs| swept from 0 to "
             f"{number(corner.vdd)} V in {STEP * 1e3:g} mV steps at each |Vds|",
             ",".join(["model", "nfin", *(f"vt_v@vds={number(vds)}" for vds in drains)])]
    for (model, nfin), values in found.items():
        lines.append(",".join([model, str(nfin), *(f"{values[vds]:.6f}" for vds in drains)]))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def shift_folder(shift: float) -> str:
    return f"shift_{shift * 1e3:g}mV"


def write_corner(runner: Runner, corner: DeviceCorner, out: Path, shift: float = 0.0) -> list[Path]:
    """Every flavour, polarity and fin count of one corner, as CSV under `out`."""
    devices = [(f"{polarity}_{flavour}", nfin) for flavour in FLAVOURS for polarity in POLARITIES
               for nfin in FINS]
    out = Path(out) / shift_folder(shift) if shift else Path(out)
    tables = device_tables(runner, corner, devices, shift)
    thresholds = device_thresholds(runner, corner, devices, shift)

    written = [write_table(out / f"id_{model}_nfin{nfin}.csv", table) for (model, nfin), table in tables.items()]
    written.append(write_thresholds(out / "vt.csv", corner, thresholds, shift))
    return written

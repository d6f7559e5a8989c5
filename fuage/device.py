"""Constant-current threshold voltage of one device, read from a DC sweep of its gate."""

from __future__ import annotations

from pathlib import Path

from fuage.spice.deck import Deck, render
from fuage.spice.run import Runner

CURRENT_PER_FIN = 100e-9
LINEAR_VDS = 0.05
STEP = 1e-3
NODES = ("drain", "gate", "source", "bulk")
POLARITIES = ("nmos", "pmos")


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
    polarity = model.lower()[:4]
    if polarity not in POLARITIES:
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


def polarity(device_line: str) -> str:
    return device_parts(device_line)[1]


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

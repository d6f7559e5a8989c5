"""Clock to output delay, slew and switching energy on a refined slew by load grid."""

from __future__ import annotations

import itertools

from fuage.char.bench import Bench
from fuage.char.flop import Flop
from fuage.char.grid import Refined, refine
from fuage.spice.run import Runner

TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
MEASURED = ("delay", "transition", "charge", "start_level", "end_level")
EDGES = ("fall", "rise")

# slews per deck: the model card is loaded once for each
CHUNK = 6

SERIAL = itertools.count()


def edge_values(bench: Bench, point, result: dict[str, float], load: float, edge: str,
                leakage: float) -> dict[str, float]:
    """Delay and slew in s and internal energy in J of one output edge.

    `leakage` is the power (W) of the state in which the capture's window ends.
    """
    start, stop = point.times["start"], point.times["stop"]
    supplied = -bench.vdd * result["charge"]
    # the charge that a rising output puts on its load comes from VDD and is not internal;
    # taking it from the levels at the window's ends keeps a slow heavy edge honest
    load_energy = load * bench.vdd * (result["end_level"] - result["start_level"]) if edge == "rise" else 0.0
    return {f"cell_{edge}": result["delay"], f"{edge}_transition": result["transition"],
            f"{edge}_energy": supplied - leakage * (stop - start) - load_energy}


def measure(bench: Bench, flop: Flop, runner: Runner, label: str, points: list[tuple[float, float]],
            leakage: dict[str, float] | None = None, stage: str = "delay",
            through: bool = False, make=None, edges: tuple[str, ...] = EDGES) -> dict[tuple[float, float], dict]:
    """The output `edges` at every (slew, load) point, each a capture from the state it switches away from.

    `leakage` gives per output edge the power of the state that the edge ends in; without it the
    energies keep the leakage in. With `through` the timed edge is the data edge of an open latch.
    """
    make = make or (flop.through_point if through else flop.delay_point)
    leakage = leakage or {edge: 0.0 for edge in EDGES}
    loads = sorted({load for _, load in points})
    jobs, decks = [], []
    for load in loads:
        slews = [slew for slew, other in points if other == load]
        for edge in edges:
            for first in range(0, len(slews), CHUNK):
                chunk = slews[first:first + CHUNK]
                built = [make(bench, slew, load, edge) for slew in chunk]
                decks.append(bench.deck("clk_to_q", built, f"{label}_{edge}_{next(SERIAL):04d}",
                                        expect={name: len(chunk) for name in MEASURED},
                                        captures=len(chunk), stage=stage))
                jobs.append((load, edge, chunk, built))
    results = runner.run(decks)

    values = {point: {} for point in points}
    for (load, edge, chunk, built), result in zip(jobs, results):
        for index, (slew, point) in enumerate(zip(chunk, built)):
            single = {name: result[name][index] for name in MEASURED}
            values[(slew, load)].update(edge_values(bench, point, single, load, edge, leakage[edge]))
    return values


def missed(name: str, guess: float, measured: float) -> bool:
    if name not in TIMING:
        return False
    return abs(guess - measured) > 0.01 * abs(measured)


def characterise(bench: Bench, flop: Flop, runner: Runner, slews: list[float], loads: list[float],
                 label: str, leakage: dict[str, float], through: bool = False, make=None,
                 edges: tuple[str, ...] = EDGES) -> Refined:
    return refine(slews, loads, lambda points, known: measure(bench, flop, runner, label, points, leakage,
                                                              through=through, make=make, edges=edges), missed)


def fixed(bench: Bench, flop: Flop, runner: Runner, slews: list[float], loads: list[float], label: str,
          leakage: dict[str, float], through: bool = False, make=None, edges: tuple[str, ...] = EDGES) -> Refined:
    """The grid as given, with no refinement."""
    points = [(slew, load) for slew in slews for load in loads]
    return Refined(list(slews), list(loads), measure(bench, flop, runner, label, points, leakage, through=through,
                                                     make=make, edges=edges))

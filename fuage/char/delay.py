"""Clock to output delay, slew and switching energy on a refined slew by load grid."""

from __future__ import annotations

import itertools

from fuage.char.bench import Bench
from fuage.char.flop import Flop
from fuage.char.grid import Refined, refine
from fuage.spice.run import Runner

TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
MEASURED = TIMING + ("fall_charge", "rise_charge", "rise_begin", "rise_end")

# points per deck: the model card is loaded once for each
CHUNK = 6

SERIAL = itertools.count()


def point_values(bench: Bench, point, result: dict[str, float], load: float, leakage: float) -> dict[str, float]:
    """Delays and slews in s, internal energies in J; `leakage` is the cell's mean leakage in W."""
    timing = {name: result[name] for name in TIMING}
    for edge in ("rise", "fall"):
        start, stop = point.times[f"{edge}_start"], point.times[f"{edge}_stop"]
        supplied = -bench.vdd * result[f"{edge}_charge"]
        # the charge that a rising output puts on its load comes from VDD and is not internal;
        # taking it from the levels at the window's ends keeps a slow heavy edge honest
        load_energy = load * bench.vdd * (result["rise_end"] - result["rise_begin"]) if edge == "rise" else 0.0
        timing[f"{edge}_energy"] = supplied - leakage * (stop - start) - load_energy
    return timing


def measure(bench: Bench, flop: Flop, runner: Runner, label: str, points: list[tuple[float, float]],
            leakage: float, stage: str = "delay"):
    if stage == "delay":
        runner.plan(stage, 2 * len(points))
    jobs = []
    decks = []
    for start in range(0, len(points), CHUNK):
        chunk = points[start:start + CHUNK]
        built = [flop.delay_point(bench, slew, load) for slew, load in chunk]
        decks.append(bench.deck("clk_to_q", built, f"{label}_{next(SERIAL):04d}",
                                expect={name: len(chunk) for name in MEASURED},
                                captures=2 * len(chunk), stage=stage))
        jobs.append((chunk, built))
    results = runner.run(decks)

    values = {}
    for (chunk, built), result in zip(jobs, results):
        for index, ((slew, load), point) in enumerate(zip(chunk, built)):
            single = {name: result[name][index] for name in MEASURED}
            values[(slew, load)] = point_values(bench, point, single, load, leakage)
    return values


def missed(name: str, guess: float, measured: float) -> bool:
    if name not in TIMING:
        return False
    return abs(guess - measured) > 0.01 * abs(measured)


def characterise(bench: Bench, flop: Flop, runner: Runner, slews: list[float], loads: list[float],
                 label: str, leakage: float) -> Refined:
    return refine(slews, loads, lambda points, known: measure(bench, flop, runner, label, points, leakage),
                  missed)


def fixed(bench: Bench, flop: Flop, runner: Runner, slews: list[float], loads: list[float], label: str,
          leakage: float) -> Refined:
    """The grid as given, with no refinement."""
    points = [(slew, load) for slew in slews for load in loads]
    return Refined(list(slews), list(loads), measure(bench, flop, runner, label, points, leakage))

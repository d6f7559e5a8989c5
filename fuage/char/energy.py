"""Input pin energy and capacitance, from edges that leave the output alone."""

from __future__ import annotations

from fuage.char.bench import RAMP, Bench, Point
from fuage.char.flop import GAP, STATE_ORIGIN, Flop
from fuage.char.states import leakage_in
from fuage.spice.run import Runner

CAPACITANCE_SLEW = 20e-12


def toggle_from(bench: Bench, cell, pin: str, levels: dict[str, int], slew: float, load: float) -> Point:
    """Reach the pin levels of a state, then move `pin` away from its level and back, each with `slew`."""
    waves, ready = cell.reach_levels(bench, levels, load)
    wave = waves[pin]
    ramp = slew * RAMP
    first = ready + bench.quiet
    windows = {}
    start = first
    for level in (1 - wave.level, wave.level):
        wave.ramp(start + ramp / 2, level, slew)
        stop = start + ramp + bench.window(load)
        windows["rise" if level else "fall"] = (start, stop)
        start = stop + GAP
    stop = start
    return Point(waves, {cell.output: load}, stop,
                 {"label": f"{pin} toggle", "input": pin, "pin": cell.output},
                 {"rise_from": windows["rise"][0], "rise_to": windows["rise"][1],
                  "fall_from": windows["fall"][0], "fall_to": windows["fall"][1], "at_end": stop - 1e-12,
                  "guard": first},
                 origin=ready + STATE_ORIGIN, held={cell.output: levels[cell.output]})


def window_leakage(flop: Flop, leakages: dict[str, float], pin: str, state: tuple[int, int, int],
                   final: int) -> dict[str, float]:
    """Per input edge, the leakage of the state its window ends in.

    The second edge of a toggle may switch the output, which then ends at `final`.
    """
    clock, data, output = state
    levels = {flop.clock: clock, flop.data: data}
    found = {}
    for position, edge in enumerate(("fall", "rise") if levels[pin] else ("rise", "fall")):
        after = dict(levels, **{pin: 1 if edge == "rise" else 0, flop.output: output if position == 0 else final})
        # an open latch passes each data edge to its output
        if flop.transparent is not None and after[flop.clock] == flop.transparent:
            after[flop.output] = flop.out(after[flop.data])
        found[edge] = leakage_in(leakages, after)
    return found


def measure(bench: Bench, flop: Flop, runner: Runner, label: str, pin: str, state: tuple[int, int, int],
            slews: list[float], load: float, final: int, leakages: dict[str, float]) -> dict[float, dict[str, float]]:
    """Per slew: internal energy (J) and charge over swing (F) of each edge, and the output level."""
    clock, data, output = state
    levels = {flop.clock: clock, flop.data: data, flop.output: output}
    leakage = window_leakage(flop, leakages, pin, state, final)
    return measure_from(bench, flop, runner, f"{label}_{pin}_{clock}{data}{output}", pin, levels, slews, load,
                        final, leakage)


def measure_from(bench: Bench, cell, runner: Runner, label: str, pin: str, levels: dict[str, int],
                 slews: list[float], load: float, final: int,
                 leakage: dict[str, float]) -> dict[float, dict[str, float]]:
    """Per slew: energy and charge over swing of each edge of `pin` toggled from the state `levels`.

    `leakage` gives per input edge the power of the state that its window ends in.
    """
    points = [toggle_from(bench, cell, pin, levels, slew, load) for slew in slews]
    names = ("rise_charge", "fall_charge", "rise_pin", "fall_pin", "output")
    deck = bench.deck("energy", points, label, expect={name: len(points) for name in names},
                      captures=2 * len(points), stage="pins")
    result = runner.run_one(deck)

    out = {}
    for index, (slew, point) in enumerate(zip(slews, points)):
        output = result["output"][index]
        if abs(output - final * bench.vdd) > 0.1 * bench.vdd:
            named = " ".join(f"{name}={level}" for name, level in levels.items())
            raise RuntimeError(f"{label}: {pin} toggle in state {named} left {cell.output} at {output:.3f} V")
        entry = {}
        for edge in ("rise", "fall"):
            start, stop = point.times[f"{edge}_from"], point.times[f"{edge}_to"]
            supplied = -bench.vdd * result[f"{edge}_charge"][index]
            entry[f"{edge}_energy"] = supplied - leakage[edge] * (stop - start)
            sign = -1 if edge == "rise" else 1
            entry[f"{edge}_capacitance"] = sign * result[f"{edge}_pin"][index] / bench.vdd
        out[slew] = entry
    return out

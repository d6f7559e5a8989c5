"""Leakage power in each state that the shipped cell lists."""

from __future__ import annotations

import dataclasses
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from fuage.char.bench import Bench, Point, number
from fuage.char.flop import Flop
from fuage.char.states import parse_when
from fuage.netlist import node_names
from fuage.spice.deck import Deck, render
from fuage.spice.run import Runner, SpiceError

# A transient average of a few hundred pA drowns in the integrator's charge
# tolerance, and the nodes between stacked off devices take tens of ns to
# settle. We therefore reach each state in a transient, read every node at its
# end, and take the supply current from an operating point started there.
WAIT = 200e-12

# The operating point of these netlists converges or not by small changes of
# its start (at 25 C even the empty start fails), so we try nodesets in this
# order and keep the first that holds the state: every gate net that sat near
# a rail at the end of the transient must stay on that side of VDD/2.
# A state that no variant holds fails the stage.
VARIANTS = [(("cell",), ""), (("cell", "parasitic"), ""), (("cell", "parasitic", "device"), ""),
            (("cell",), "klu"), (("cell", "parasitic"), "klu"), (("cell", "parasitic", "device"), "klu")]
NEAR_RAIL = 0.2

# The states are reached with the first settle rule (60 ps plus 12 ps a fF), whose node voltages
# held every state with the first variant that converged. With the captures' longer settle, no
# variant held CLK * !D * QN at 25 C, so this stage keeps its own timing (design:leakage:operating_point).
REACH_SETTLE = (60e-12, 12e-12)


class LeakageError(Exception):
    pass


def state_points(bench: Bench, flop: Flop, whens: list[str], nodes: list[str], load: float) -> list[Point]:
    points = []
    for when in whens:
        waves, ready = flop.reach_levels(bench, parse_when(when), load)
        stop = ready + WAIT
        prints = []
        for index, node in enumerate(nodes):
            prints += [f"let node{index} = \"{node}\"[last]", f"print node{index}"]
        points.append(Point(waves, {flop.output: load}, stop, {
            "state": when, "tstart": number(stop - 10e-12), "nodes": "\n".join(prints)}))
    return points


def operating_point(bench: Bench, flop: Flop, when: str, start: dict[str, float], checked: list[str],
                    options: str, load: float, label: str) -> Deck:
    levels = parse_when(when)
    sources = [f"V{pin} {pin} 0 {number(levels[pin] * bench.vdd)}" for pin in bench.inputs]
    nodesets = [f".nodeset v({node})={number(voltage)}" for node, voltage in start.items()]
    nodesets.append(f".nodeset v({flop.output})={number(levels[flop.output] * bench.vdd)}")
    prints = []
    for index, node in enumerate(checked):
        prints += [f"let node{index} = v({node})", f"print node{index}"]
    text = render("leakage_op", title=f"fuage leakage {bench.cell} {when}",
                  model_card=str(Path(bench.model_card).resolve()), netlist=str(Path(bench.netlist).resolve()),
                  temp=number(bench.temp), vdd=number(bench.vdd), options=options,
                  sources="\n".join(sources), ports=" ".join(bench.ports), cell=bench.cell,
                  loads="\n".join(f"C{pin} {pin} 0 {number(load)}" for pin in bench.outputs),
                  nodesets="\n".join(nodesets), pin=flop.output, prints="\n".join(prints))
    expect = {"supply": 1, "output": 1} | {f"node{index}": 1 for index in range(len(checked))}
    return Deck(text=text, label=label, includes=[bench.netlist, bench.model_card, bench.osdi],
                osdi=bench.osdi, expect=expect, captures=0, stage="leakage")


def flips(before: float, after: float, vdd: float) -> bool:
    if before < NEAR_RAIL * vdd:
        return after > 0.5 * vdd
    if before > (1 - NEAR_RAIL) * vdd:
        return after < 0.5 * vdd
    return False


def hold(bench: Bench, flop: Flop, runner: Runner, when: str, names: dict[str, list[str]],
         voltages: dict[str, float], load: float, label: str, transistors) -> float:
    """Supply current (A, into VDD) of the first operating point that holds the state."""
    # only gate nets are compared: they are driven, while the nodes inside a stack of off devices
    # float and may settle on either side of VDD/2 (at 125 C several do)
    gates = {f"xdut.{device.gate}".lower() for device in transistors}
    checked = [node for node in names["cell"] if node in gates]
    if not checked:
        raise LeakageError(f"{label}: no gate net to tell the state by")
    tried = []
    for number_of, (groups, options) in enumerate(VARIANTS):
        start = {node: voltages[node] for group in groups for node in names[group]}
        deck = operating_point(bench, flop, when, start, checked, options, load, f"{label}_{number_of}")
        try:
            result = runner.run_one(deck)
        except SpiceError as error:
            tried.append(f"{'+'.join(groups)} {options or 'sparse'}: {error.reason}")
            continue
        flipped = [node for index, node in enumerate(checked) if flips(voltages[node], result[f"node{index}"][0], bench.vdd)]
        if not flipped:
            return result["supply"][0]
        tried.append(f"{'+'.join(groups)} {options or 'sparse'}: {len(flipped)} nodes flipped, {flipped[0]} first")
    raise LeakageError(f"{label}: no operating point holds {when}: " + "; ".join(tried))


def characterise(bench: Bench, flop: Flop, runner: Runner, whens: list[str], load: float,
                 label: str, jobs: int, transistors) -> dict[str, float]:
    """Leakage in W from VDD for each when state."""
    bench = dataclasses.replace(bench, settle_rule=REACH_SETTLE)
    names = node_names(bench.netlist, bench.cell)
    nodes = [node for group in ("cell", "parasitic", "device") for node in names[group]] + [flop.output.lower()]
    points = state_points(bench, flop, whens, nodes, load)
    # the default current tolerance, because these node voltages start the operating points
    deck = bench.deck("leakage", points, f"{label}_states",
                      expect={f"node{index}": len(points) for index in range(len(nodes))}, captures=len(points),
                      options="", stage="leakage")
    states = runner.run_one(deck)

    def one(position: int) -> float:
        when = whens[position]
        voltages = {node: states[f"node{index}"][position] for index, node in enumerate(nodes)}
        expected = parse_when(when)[flop.output] * bench.vdd
        if abs(voltages[flop.output.lower()] - expected) > 0.1 * bench.vdd:
            raise LeakageError(f"{label}: the transient did not reach {when}")
        return -bench.vdd * hold(bench, flop, runner, when, names, voltages, load, f"{label}_leakage_{position}",
                                 transistors)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return dict(zip(whens, pool.map(one, range(len(whens)))))

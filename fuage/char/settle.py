"""The settle proof: doubling the settle after a write, or the quiet time before the clock edge, must not move a capture."""

from __future__ import annotations

import dataclasses
from dataclasses import dataclass

from fuage.char import delay
from fuage.char.bench import Bench
from fuage.char.flop import Flop
from fuage.spice.run import Runner

TIMING_BOUND = 0.05e-12
ENERGY_SHARE = 0.005
ENERGY = ("rise_energy", "fall_energy")
VARIANTS = {"settle": {"settle_scale": 2.0}, "quiet": {"quiet_scale": 2.0}}


class SettleError(Exception):
    pass


@dataclass(frozen=True)
class Move:
    load: float
    slew: float
    variant: str
    table: str
    nominal: float
    doubled: float

    @property
    def size(self) -> float:
        return self.doubled - self.nominal

    @property
    def allowed(self) -> float:
        return ENERGY_SHARE * abs(self.nominal) if self.table in ENERGY else TIMING_BOUND

    @property
    def passed(self) -> bool:
        return abs(self.size) <= self.allowed

    def text(self) -> str:
        if self.table in ENERGY:
            moved = f"{self.nominal * 1e15:.5f} to {self.doubled * 1e15:.5f} fJ ({100 * self.size / abs(self.nominal):+.3f}%)"
        else:
            moved = f"{self.nominal * 1e12:.4f} to {self.doubled * 1e12:.4f} ps ({self.size * 1e12:+.4f} ps)"
        return f"{self.variant} doubled at {self.slew * 1e12:g} ps, {self.load * 1e15:g} fF: {self.table} {moved}"


def tables_of(edges: tuple[str, ...]) -> tuple[str, ...]:
    """The timing and energy tables that captures of the output `edges` give."""
    return tuple(table for table in delay.TIMING + ENERGY if set(table.split("_")) & set(edges))


def moves(nominal: dict, doubled: dict[str, dict], tables: tuple[str, ...] = delay.TIMING + ENERGY) -> list[Move]:
    """Every table of every point, doubled against nominal; a table missing on either side is an error."""
    found = []
    for variant, measured in doubled.items():
        for (slew, load), values in measured.items():
            if (slew, load) not in nominal:
                raise SettleError(f"{variant} doubled at {slew * 1e12:g} ps, {load * 1e15:g} fF has no nominal point")
            for table in tables:
                if table not in values or table not in nominal[(slew, load)]:
                    raise SettleError(f"{table} at {slew * 1e12:g} ps, {load * 1e15:g} fF was not measured both ways")
                found.append(Move(load, slew, variant, table, nominal[(slew, load)][table], values[table]))
    return found


def worst(found: list[Move]) -> Move:
    """The move that uses most of its bound."""
    if not found:
        raise SettleError("no move to judge")
    return max(found, key=lambda move: abs(move.size) / move.allowed)


def prove(bench: Bench, flop: Flop, runner: Runner, label: str, slews: list[float], loads: list[float],
          nominal: dict, leakage: dict[str, float], through: bool = False, make=None,
          edges: tuple[str, ...] = delay.EDGES) -> list[Move]:
    """Every load at the smallest and largest slew, with the settle and the quiet time doubled in turn.

    A data edge through an open latch, or a clock edge through an open clock gate, has no quiet time
    before it, so only its settle is doubled.
    """
    points = [(slew, load) for load in loads for slew in (min(slews), max(slews))]
    variants = {"settle": VARIANTS["settle"]} if through else VARIANTS
    doubled = {variant: delay.measure(dataclasses.replace(bench, **scales), flop, runner,
                                      f"{label}_{'through_' if through else ''}{variant}", points, leakage,
                                      stage="settle", through=through, make=make, edges=edges)
               for variant, scales in variants.items()}
    found = moves(nominal, doubled, tables_of(edges))
    missed = [move for move in found if not move.passed]
    if missed:
        raise SettleError(f"{label}: {len(missed)} of {len(found)} figures moved when doubled:\n"
                          + "\n".join(f"  {move.text()}" for move in missed))
    return found


def summary(found: list[Move]) -> list[dict]:
    """Per load and variant, the worst timing move (ps) and the worst energy move (%)."""
    rows = []
    for load in sorted({move.load for move in found}):
        for variant in VARIANTS:
            mine = [move for move in found if move.load == load and move.variant == variant]
            if not mine:
                continue
            timing = worst([move for move in mine if move.table not in ENERGY])
            energy = worst([move for move in mine if move.table in ENERGY])
            rows.append({"load_ff": load * 1e15, "variant": variant,
                         "timing_ps": timing.size * 1e12, "timing_at": f"{timing.table} at {timing.slew * 1e12:g} ps",
                         "energy_pct": 100 * energy.size / abs(energy.nominal),
                         "energy_at": f"{energy.table} at {energy.slew * 1e12:g} ps"})
    return rows

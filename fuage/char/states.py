"""Cell states named by Liberty `when` terms, and the worst entry over side states."""

from __future__ import annotations

import re

TERM = re.compile(r"^(!?)([A-Za-z_][A-Za-z0-9_]*)$")


class StateError(Exception):
    pass


def parse_when(text: str) -> dict[str, int]:
    """A product term such as "(CLK * D * !QN)" as pin levels; sums are refused."""
    body = text.strip().strip('"').replace("(", " ").replace(")", " ")
    if "+" in body or "|" in body or "^" in body:
        raise StateError(f"when {text!r} is not a single product term")
    levels: dict[str, int] = {}
    for word in re.split(r"[*&\s]+", body.strip()):
        match = TERM.match(word)
        if not match:
            raise StateError(f"when {text!r}: cannot read {word!r}")
        pin = match.group(2)
        if pin in levels:
            raise StateError(f"when {text!r} names {pin} twice")
        levels[pin] = 0 if match.group(1) else 1
    if not levels:
        raise StateError(f"when {text!r} is empty")
    return levels


def parse_terms(text: str) -> list[dict[str, int]]:
    """A sum of product terms such as "(ENA) + (!ENA * SE)", one set of pin levels a term."""
    terms = [term for term in text.strip().strip('"').split("+")]
    if any(not term.strip() for term in terms):
        raise StateError(f"when {text!r} has an empty term")
    return [parse_when(term) for term in terms]


def states_of(text: str, pins: list[str]) -> list[dict[str, int]]:
    """Every full assignment of `pins` that a `when` allows, each once, in a fixed order."""
    found = []
    for term in parse_terms(text):
        unknown = sorted(set(term) - set(pins))
        if unknown:
            raise StateError(f"when {text!r} names {', '.join(unknown)}, which is not one of {', '.join(pins)}")
        free = [pin for pin in pins if pin not in term]
        for index in range(2 ** len(free)):
            levels = dict(term, **{pin: (index >> bit) & 1 for bit, pin in enumerate(free)})
            state = {pin: levels[pin] for pin in pins}
            if state not in found:
                found.append(state)
    return found


def slowest(by_state: list[dict[str, float]]) -> dict[str, float]:
    """Largest value of each measurement over the side states that an arc's when allows."""
    if not by_state:
        raise StateError("no side state was measured")
    names = set(by_state[0])
    for values in by_state[1:]:
        if set(values) != names:
            raise StateError(f"side states measured different tables: {sorted(names)} and {sorted(values)}")
    return {name: max(values[name] for values in by_state) for name in by_state[0]}


def leakage_in(leakages: dict[str, float], levels: dict[str, int]) -> float:
    """Leakage of the one `when` state that the pin levels satisfy."""
    found = [when for when in leakages
             if all(levels.get(pin) == level for pin, level in parse_when(when).items())]
    if len(found) != 1:
        named = " ".join(f"{pin}={level}" for pin, level in sorted(levels.items()))
        raise StateError(f"{len(found)} leakage states hold at {named}, not one")
    return leakages[found[0]]

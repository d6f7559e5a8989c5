"""Limits of our own checks, from spec/limits.toml."""

from __future__ import annotations

import tomllib
from pathlib import Path

LIMITS = Path("spec/limits.toml")


class LimitError(Exception):
    pass


def entry(section: str, key: str, path: Path = LIMITS):
    """One raw value of the limits file; a missing or garbled file fails."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise LimitError(f"no limits file {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise LimitError(f"{path}: {error}") from None
    return data.get(section, {}).get(key)


def limit(section: str, key: str, path: Path = LIMITS) -> float:
    value = entry(section, key, path)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise LimitError(f"{path}: [{section}] {key} is missing or not a number")
    return float(value)

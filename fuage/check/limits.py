"""Limits of our own checks, from spec/limits.toml."""

from __future__ import annotations

import tomllib
from pathlib import Path

LIMITS = Path("spec/limits.toml")


# exit status of a check that could not run, apart from 1 for a value that missed
ERROR = 2


class LimitError(Exception):
    pass


def could_not_run(name: str, error: BaseException) -> int:
    """Report a check that did not get as far as judging a value.

    Its line never starts with `NAME: FAIL`, so a planted fault whose check crashes is not
    counted as caught.
    """
    print(f"{name}: ERROR, the check could not run: {error}")
    return ERROR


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

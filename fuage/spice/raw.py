"""Vectors of an ngspice raw file, read with spicelib."""

from __future__ import annotations

import math
import re
from pathlib import Path

import numpy
from spicelib import RawRead

# ngspice writes a voltage vector as v(name) and a current as i(name)
TYPED = re.compile(r"^[vi]\((.+)\)$", re.IGNORECASE)


class RawError(Exception):
    pass


def bare_name(trace: str) -> str:
    typed = TYPED.match(trace)
    return (typed.group(1) if typed else trace).lower()


def read_vectors(path: Path, wanted: dict[str, int]) -> dict[str, list[float]]:
    """The vectors named in `wanted` from one raw file, each with exactly the length given there."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"ngspice wrote no raw file {path.name}")

    # spicelib reports a damaged file with its own error, a KeyError, a ValueError or an assertion,
    # depending on where the file breaks off
    try:
        raw = RawRead(path, traces_to_read=None, dialect="ngspice", verbose=False)
    except Exception as error:
        raise RawError(f"cannot read the raw file {path.name}: {error}") from None

    # a file cut short in its header comes back without a plot rather than with an error
    if raw.get_nr_plots() == 0:
        raise RawError(f"the raw file {path.name} holds no whole plot ({path.stat().st_size} bytes)")
    if raw.get_nr_plots() > 1:
        raise RawError(f"the raw file {path.name} holds {raw.get_nr_plots()} plots, not one")

    traces = {bare_name(trace): trace for trace in raw.get_trace_names()}
    values = {}
    for name, count in wanted.items():
        if name.lower() not in traces:
            raise RawError(f"the raw file {path.name} holds no vector {name} "
                           f"(it holds {', '.join(raw.get_trace_names())})")
        try:
            wave = raw.get_wave(traces[name.lower()])
        except Exception as error:
            raise RawError(f"cannot read {name} from the raw file {path.name}: {error}") from None

        if numpy.iscomplexobj(wave):
            raise RawError(f"{name} in the raw file {path.name} is complex")
        if len(wave) != count:
            raise RawError(f"{name} has {len(wave)} points in the raw file {path.name}, expected {count}")
        series = [float(value) for value in wave]
        if not all(math.isfinite(value) for value in series):
            raise RawError(f"{name} in the raw file {path.name} holds a value that is not finite")
        values[name] = series
    return values

"""Parallel ngspice runs with a result cache."""

from __future__ import annotations

import hashlib
import json
import os
import queue
import re
import resource
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from fuage.spice.deck import Deck

NGSPICE = "ngspice"
TAIL_LINES = 20

MEASURE_LINE = re.compile(
    r"^[ \t]*([A-Za-z_][A-Za-z0-9_]*)[ \t]*=[ \t]*"
    r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|$)",
    re.MULTILINE,
)
ERROR_LINE = re.compile(r"^\s*error|aborted|failed!|timestep too small", re.IGNORECASE)


class SpiceError(Exception):
    def __init__(self, reason: str, deck_path: Path | None = None, tail: list[str] | None = None):
        self.reason = reason
        self.deck_path = deck_path
        self.tail = tail or []

        message = reason if deck_path is None else f"{reason} ({deck_path})"
        if self.tail:
            message += "\nlast lines of the log:\n" + "\n".join("  " + line for line in self.tail)
        super().__init__(message)


def parse_measures(text: str) -> dict[str, list[float]]:
    """Collect `name = value` lines as printed by `meas` and `print`."""
    values: dict[str, list[float]] = {}
    for match in MEASURE_LINE.finditer(text):
        values.setdefault(match.group(1).lower(), []).append(float(match.group(2)))
    return values


def error_lines(text: str) -> list[str]:
    """Lines of ngspice output that mean the run failed.

    Warnings are never counted. The ASAP7 model cards always produce a
    "Model issue" warning for parameters ngspice does not know (version,
    coremod, capmod, nseg).
    """
    return [line for line in text.splitlines() if ERROR_LINE.search(line)]


def measurement_problems(deck: Deck, values: dict[str, list[float]]) -> list[str]:
    problems = []
    for name, count in deck.expect.items():
        printed = len(values.get(name, []))
        if printed == count or (name in deck.optional and printed < count):
            continue
        problems.append(f"{name} printed {printed} times, expected {count}")
    return problems


def cpu_seconds() -> float:
    """User and system CPU of this process and of every ngspice run it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def file_digest(path: Path) -> str:
    digest = hashlib.sha256()
    with open(path, "rb") as stream:
        for block in iter(lambda: stream.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


class Runner:
    """Runs decks on a fixed pool of worker folders and caches their measurements.

    `run_one` can be called from any number of threads. At most `jobs`
    ngspice processes run at once, each in its own folder under
    `build_dir/runs`.
    """

    def __init__(self, build_dir: Path, jobs: int | None = None):
        if jobs is None:
            jobs = int(os.environ["FUAGE_JOBS"]) if os.environ.get("FUAGE_JOBS") else os.cpu_count() or 1
        if jobs < 1:
            raise ValueError(f"jobs must be at least 1, got {jobs}")

        self.build_dir = Path(build_dir).resolve()
        self.jobs = jobs
        self.cache_dir = self.build_dir / "cache"
        self.cache_dir.mkdir(parents=True, exist_ok=True)

        self.folders: queue.Queue[Path] = queue.Queue()
        for index in range(jobs):
            folder = self.build_dir / "runs" / f"w{index:02d}"
            folder.mkdir(parents=True, exist_ok=True)
            self.folders.put(folder)

        self.lock = threading.Lock()
        self.version_lock = threading.Lock()
        self.version: str | None = None
        self.captures_run = 0
        self.captures_cached = 0
        self.runs = 0
        self.hits = 0

    def ngspice_version(self) -> str:
        with self.version_lock:
            if self.version is None:
                result = subprocess.run([NGSPICE, "--version"], capture_output=True, text=True)
                lines = [line.strip() for line in (result.stdout + result.stderr).splitlines() if "ngspice-" in line]
                if result.returncode != 0 or not lines:
                    raise SpiceError(f"cannot read the ngspice version (exit status {result.returncode})")
                self.version = lines[0]
            return self.version

    def key(self, deck: Deck) -> str:
        digest = hashlib.sha256(deck.text.encode())

        files = sorted({path.resolve() for path in [*deck.includes, deck.osdi]})
        for path in files:
            if not path.is_file():
                raise SpiceError(f"deck {deck.label} includes {path}, which does not exist")
            digest.update(str(path).encode())
            digest.update(file_digest(path).encode())

        digest.update(self.ngspice_version().encode())
        return digest.hexdigest()

    def cached(self, deck: Deck, entry: Path) -> dict[str, list[float]] | None:
        try:
            stored = json.loads(entry.read_text())
            values = {str(name): [float(value) for value in series] for name, series in stored["values"].items()}
        except (OSError, ValueError, TypeError, KeyError, AttributeError):
            return None
        return None if measurement_problems(deck, values) else values

    def run_one(self, deck: Deck) -> dict[str, list[float]]:
        entry = self.cache_dir / f"{self.key(deck)}.json"

        values = self.cached(deck, entry)
        if values is not None:
            with self.lock:
                self.hits += 1
                self.captures_cached += deck.captures
            return values

        folder = self.folders.get()
        try:
            values = self.simulate(deck, folder)
        finally:
            self.folders.put(folder)

        # replace, rather than rewrite, so a reader never sees half an entry
        partial = entry.with_suffix(f".{threading.get_ident()}.tmp")
        partial.write_text(json.dumps({"label": deck.label, "values": values}, indent=1))
        os.replace(partial, entry)
        return values

    def simulate(self, deck: Deck, folder: Path) -> dict[str, list[float]]:
        deck_path = folder / f"{deck.label}.sp"
        log_path = folder / f"{deck.label}.log"

        deck_path.write_text(deck.text if deck.text.endswith("\n") else deck.text + "\n")
        (folder / ".spiceinit").write_text(f"osdi {deck.osdi.resolve()}\nset num_threads=1\n")

        # spicelib's NGspiceSimulator.run cannot set the environment, and
        # ngspice falls back to $HOME/.spiceinit, so we launch it directly
        # with HOME pointed at the run folder.
        environment = dict(os.environ, HOME=str(folder))
        try:
            with open(log_path, "w") as log:
                result = subprocess.run(
                    [NGSPICE, "-b", deck_path.name],
                    cwd=folder,
                    env=environment,
                    stdin=subprocess.DEVNULL,
                    stdout=log,
                    stderr=subprocess.STDOUT,
                )
        finally:
            for raw in folder.glob("*.raw"):
                raw.unlink()

        with self.lock:
            self.runs += 1
            self.captures_run += deck.captures

        output = log_path.read_text(errors="replace")
        tail = output.splitlines()[-TAIL_LINES:]

        if result.returncode != 0:
            raise SpiceError(f"ngspice exited with status {result.returncode}", deck_path, tail)

        errors = error_lines(output)
        if errors:
            raise SpiceError(f"ngspice reported {errors[0].strip()!r}", deck_path, tail)

        values = parse_measures(output)
        problems = measurement_problems(deck, values)
        if problems:
            raise SpiceError(", ".join(problems), deck_path, tail)

        return values

    def run(self, decks: list[Deck]) -> list[dict[str, list[float]]]:
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            return list(pool.map(self.run_one, decks))

    def summary(self) -> str:
        with self.lock:
            return f"{self.captures_run} captures simulated in {self.runs} runs, {self.captures_cached} from cache"

"""Parallel ngspice runs with a result cache."""

from __future__ import annotations

import hashlib
import json
import math
import os
import re
import resource
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from fuage.spice.deck import Deck
from fuage.spice.raw import RawError, read_vectors

NGSPICE = "ngspice"
TAIL_LINES = 20
PROGRESS = 100

MEASURE_LINE = re.compile(
    r"^[ \t]*([A-Za-z_][A-Za-z0-9_]*)[ \t]*=[ \t]*"
    r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|$)",
    re.MULTILINE,
)
ERROR_LINE = re.compile(r"^\s*error|aborted|failed!|timestep too small|no such command", re.IGNORECASE)

# Pipe mode echoes every command it reads, behind "ngspice N -> " or, inside a control structure, one
# ">" a level, and it wraps that echo at the terminal's width. A session therefore gets a terminal of
# its own, wide enough that no line we send is wrapped with its prompt.
TERM = "dumb"
COLUMNS = 4096
LINE_LIMIT = COLUMNS - 64
PROMPT = re.compile(r"^(?:ngspice \d+ -> |>+ )")
COMMENT = re.compile(r"^\s*[*#]")

# commands that change a session beyond the next deck; a `set` outlives even a reload of the
# circuit, so the session is restarted after them
STATEFUL = re.compile(r"^\s*(option|set|unset|alterparam|reset|source|remcirc)\b", re.IGNORECASE)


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


def bound_problems(deck: Deck, values: dict[str, list[float]]) -> list[str]:
    """Printed values outside their bounds, each with both levels."""
    problems = []
    for bound in deck.bounds:
        value = values[bound.name.lower()][bound.index]
        if isinstance(bound.level, tuple):
            level = values[bound.level[0].lower()][bound.level[1]]
        else:
            level = bound.level
        if not abs(value - level) <= bound.tolerance:
            problems.append(f"{bound.what} is at {value:.7f} V, {abs(value - level) * 1e3:.4f} mV from "
                            f"{level:.7f} V, the level it settles to (bound {bound.tolerance * 1e3:g} mV)")
    return problems


def raw_problems(deck: Deck, values: dict[str, list[float]]) -> list[str]:
    return [f"{name} holds {len(values.get(name, []))} points, expected {count}"
            for name, count in deck.raw.items() if len(values.get(name, [])) != count]


def default_jobs() -> int:
    """FUAGE_JOBS, else the cores this process may run on, which can be fewer than the machine has."""
    if os.environ.get("FUAGE_JOBS"):
        return int(os.environ["FUAGE_JOBS"])
    return len(os.sched_getaffinity(0)) or 1


def cpu_seconds() -> float:
    """User and system CPU of this process and of every ngspice run it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def process_cpu(pid: int) -> float:
    """User and system CPU of a running process, from /proc."""
    fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


def seconds(cpu: float) -> str:
    return f"{cpu:.1f} s" if math.isfinite(cpu) else "an unknown time"


def file_digest(path: Path) -> str:
    digest = hashlib.sha256()
    with open(path, "rb") as stream:
        for block in iter(lambda: stream.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


def split_deck(text: str) -> tuple[str, list[str]]:
    """The circuit of a deck and the commands of its control block."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise SpiceError("a deck must hold exactly one .control block")
    # a batch run lowers the case of its control block and pipe mode does not, so "dc VG" would
    # miss the source vg
    commands = [line.lower() for line in lines[starts[0] + 1:ends[0]]
                if line.strip() and not COMMENT.match(line) and line.strip().lower() != "set noaskquit"]
    circuit = "\n".join(lines[:starts[0]] + [".end"]) + "\n"
    return circuit, commands


def refuse_long_lines(commands: list[str]):
    for line in commands:
        if len(line) > LINE_LIMIT:
            raise SpiceError(f"a command of {len(line)} characters is longer than the {LINE_LIMIT} that a session "
                             f"takes: {line[:60]!r}")


def session_environment(folder: Path) -> dict[str, str]:
    """The caller's environment with HOME, TERM and COLUMNS of the session's own."""
    environment = {name: value for name, value in os.environ.items() if name not in ("TERM", "COLUMNS", "LINES")}
    # ngspice falls back to $HOME/.spiceinit, so HOME points at the run folder
    environment.update(HOME=str(folder), TERM=TERM, COLUMNS=str(COLUMNS))
    return environment


def echoes(line: str, sent: str, bare: bool) -> bool:
    """Whether `line` is pipe mode's echo of the command `sent`; the first of a session has no prompt."""
    if bare and line.rstrip() == sent.rstrip():
        return True
    prompt = PROMPT.match(line)
    return prompt is not None and line[prompt.end():].rstrip() == sent.rstrip()


class Session:
    """One ngspice process in pipe mode, with a circuit loaded and kept across decks.

    Standard error is merged into standard output, because ngspice writes its errors there and a
    pipe that nobody reads stops the process once it fills.
    """

    def __init__(self, folder: Path):
        self.folder = folder
        self.process: subprocess.Popen | None = None
        self.osdi: Path | None = None
        self.circuit: str | None = None
        self.marks = 0
        self.sent = 0
        self.ended_cpu = 0.0

    def start(self, osdi: Path):
        self.close()
        (self.folder / ".spiceinit").write_text(f"osdi {osdi.resolve()}\nset num_threads=1\n")
        self.process = subprocess.Popen([NGSPICE, "-p"], cwd=self.folder, env=session_environment(self.folder),
                                        text=True, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, errors="replace")
        self.osdi = osdi.resolve()
        self.circuit = None
        self.sent = 0

        # what .spiceinit printed comes before the first marker
        before: list[str] = []
        self.send([], before)
        errors = error_lines("\n".join(before))
        if errors:
            self.close()
            raise SpiceError(f"ngspice reported {errors[0].strip()!r} while it started", tail=before[-TAIL_LINES:])

    def cpu(self) -> float:
        """CPU seconds of every ngspice process this session has run, the live one included."""
        if self.process is None:
            return self.ended_cpu
        try:
            live = process_cpu(self.process.pid) if self.process.poll() is None else math.nan
        except (OSError, ValueError, IndexError):
            live = math.nan
        # a process that ended on its own took its last seconds with it
        return self.ended_cpu + live

    def close(self):
        if self.process is not None:
            self.ended_cpu = self.cpu()
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except OSError:
                pass
            try:
                self.process.wait(timeout=5)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        self.process = None
        self.circuit = None

    def send(self, commands: list[str], before: list[str] | None = None) -> str:
        """Send commands between two markers and return what ngspice printed between them, less the echo.

        Lines printed ahead of the first marker go to `before` when it is given.
        """
        refuse_long_lines(commands)
        self.marks += 1
        begin, end = f"FUAGE_BEGIN_{self.marks}", f"FUAGE_END_{self.marks}"
        lines = [f"echo {begin}", *commands, f"echo {end}"]
        text = "\n".join(lines) + "\n"
        failed = []

        def write():
            try:
                self.process.stdin.write(text)
                self.process.stdin.flush()
            except OSError as error:
                failed.append(error)

        # a long deck fills both pipes unless its output is read while it is written
        writer = threading.Thread(target=write, daemon=True)
        writer.start()
        echoed, inside, out, seen = 0, False, [], []
        while True:
            line = self.process.stdout.readline()
            if not line:
                code = self.process.wait()
                writer.join()
                raise SpiceError(f"ngspice ended with status {code}", tail=seen[-TAIL_LINES:])
            line = line.rstrip("\n")
            seen.append(line)
            if echoed < len(lines) and echoes(line, lines[echoed], bare=self.sent + echoed == 0):
                echoed += 1
            elif line == begin and echoed == 1:
                inside = True
            elif line == end:
                writer.join()
                self.sent += len(lines)
                if failed:
                    raise SpiceError(f"ngspice closed its input: {failed[0]}", tail=seen[-TAIL_LINES:])
                # an echo that did not come back as sent would have been read as output
                if echoed != len(lines):
                    raise SpiceError(f"ngspice did not echo {lines[echoed]!r} as it was sent",
                                     tail=seen[-TAIL_LINES:])
                return "\n".join(out)
            elif inside:
                out.append(line)
            elif before is not None:
                before.append(line)
            else:
                writer.join()
                raise SpiceError(f"ngspice printed {line!r} ahead of the marker {begin}", tail=seen[-TAIL_LINES:])

    def run(self, deck: Deck) -> str:
        circuit, commands = split_deck(deck.text)
        if self.process is None or self.process.poll() is not None or self.osdi != deck.osdi.resolve():
            self.start(deck.osdi)
        output = ""
        if circuit != self.circuit:
            loading = ["remcirc"] if self.circuit is not None else []
            base = self.folder / "circuit.sp"
            base.write_text(circuit)
            self.circuit = None
            output = self.send(loading + [f"source {base.name}"]) + "\n"
            self.circuit = circuit
        output += self.send(commands)
        if any(STATEFUL.match(command) for command in commands):
            self.close()
        return output


class Runner:
    """Runs decks on a fixed pool of ngspice sessions and caches their measurements.

    `run_one` can be called from any number of threads. At most `jobs` ngspice processes run at
    once, each in its own folder under `build_dir/runs`, and each keeps its circuit loaded, so a
    deck whose circuit matches the last one on its session only runs its commands. A session that
    reports an error is closed and the deck fails. The vectors a deck writes to its raw file are
    read back after the run and returned, and cached, with the printed values.
    """

    def __init__(self, build_dir: Path, jobs: int | None = None):
        if jobs is None:
            jobs = default_jobs()
        if jobs < 1:
            raise ValueError(f"jobs must be at least 1, got {jobs}")

        self.build_dir = Path(build_dir).resolve()
        self.jobs = jobs
        self.cache_dir = self.build_dir / "cache"
        self.cache_dir.mkdir(parents=True, exist_ok=True)

        self.sessions = []
        for index in range(jobs):
            folder = self.build_dir / "runs" / f"w{index:02d}"
            folder.mkdir(parents=True, exist_ok=True)
            self.sessions.append(Session(folder))
        self.free = list(self.sessions)
        self.turn = threading.Condition()

        self.lock = threading.Lock()
        self.stages: dict[str, int] = {}
        self.stage_cpu: dict[str, float] = {}
        self.planned: dict[str, int] = {}
        self.reported = 0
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
        # the raw file is named after the label, and two decks that differ only in their label
        # must still share a cache entry
        text = deck.text.replace(deck.raw_file, "RAW_FILE") if deck.raw else deck.text
        digest = hashlib.sha256(text.encode())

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
        if measurement_problems(deck, values) or raw_problems(deck, values) or bound_problems(deck, values):
            return None
        return values

    def run_one(self, deck: Deck) -> dict[str, list[float]]:
        entry = self.cache_dir / f"{self.key(deck)}.json"

        values = self.cached(deck, entry)
        if values is not None:
            self.count(deck, cached=True)
            return values

        session = self.acquire(deck)
        try:
            values = self.simulate(deck, session)
        finally:
            self.release(session)

        # replace, rather than rewrite, so a reader never sees half an entry
        partial = entry.with_suffix(f".{threading.get_ident()}.tmp")
        partial.write_text(json.dumps({"label": deck.label, "values": values}, indent=1))
        os.replace(partial, entry)
        return values

    def acquire(self, deck: Deck) -> Session:
        """A free session, one with the deck's circuit loaded if there is one."""
        try:
            circuit = split_deck(deck.text)[0]
        except SpiceError:
            circuit = None
        with self.turn:
            while not self.free:
                self.turn.wait()
            session = next((item for item in self.free if item.circuit == circuit), self.free[0])
            self.free.remove(session)
            return session

    def release(self, session: Session):
        with self.turn:
            self.free.append(session)
            self.turn.notify()

    def close(self):
        """End every session, so that its CPU time is counted among this process's children."""
        with self.turn:
            for session in self.sessions:
                session.close()

    def simulate(self, deck: Deck, session: Session) -> dict[str, list[float]]:
        deck_path = session.folder / f"{deck.label}.sp"
        log_path = session.folder / f"{deck.label}.log"
        raw_path = session.folder / deck.raw_file
        deck_path.write_text(deck.text if deck.text.endswith("\n") else deck.text + "\n")
        try:
            refuse_long_lines(split_deck(deck.text)[1])
        except SpiceError as error:
            raise SpiceError(error.reason, deck_path) from None

        # a raw file left by an earlier run must never stand in for this one
        raw_path.unlink(missing_ok=True)
        before = session.cpu()
        try:
            output = session.run(deck)
        except SpiceError as error:
            session.close()
            log_path.write_text("\n".join(error.tail) + "\n")
            self.count(deck, cpu=session.cpu() - before)
            raise SpiceError(error.reason, deck_path, error.tail) from None
        log_path.write_text(output + "\n")
        self.count(deck, cpu=session.cpu() - before)

        tail = output.splitlines()[-TAIL_LINES:]
        errors = error_lines(output)
        if errors:
            session.close()
            raise SpiceError(f"ngspice reported {errors[0].strip()!r}", deck_path, tail)

        values = parse_measures(output)
        problems = measurement_problems(deck, values)
        if problems:
            session.close()
            raise SpiceError(", ".join(problems), deck_path, tail)

        if deck.raw:
            try:
                values.update(read_vectors(raw_path, deck.raw))
            except RawError as error:
                raise SpiceError(str(error), deck_path, tail) from None

        problems = bound_problems(deck, values)
        if problems:
            raise SpiceError("; ".join(problems), deck_path, tail)
        return values

    def count(self, deck: Deck, cached: bool = False, cpu: float = 0.0):
        with self.lock:
            if cached:
                self.hits += 1
                self.captures_cached += deck.captures
            else:
                self.runs += 1
                self.captures_run += deck.captures
            stage = deck.stage or "other"
            self.stages[stage] = self.stages.get(stage, 0) + deck.captures
            self.stage_cpu[stage] = self.stage_cpu.get(stage, 0.0) + cpu
            done = self.captures_run + self.captures_cached
            if done - self.reported >= PROGRESS:
                self.reported = done - done % PROGRESS
                print(f"  progress: {self.progress()}", flush=True)

    def plan(self, stage: str, captures: int):
        """Add to the captures a stage expects, for the progress line."""
        with self.lock:
            self.planned[stage] = self.planned.get(stage, 0) + captures

    def progress(self) -> str:
        parts = []
        for stage in sorted(set(self.stages) | set(self.planned)):
            done = self.stages.get(stage, 0)
            parts.append(f"{stage} {done}" + (f" of about {self.planned[stage]}" if stage in self.planned else "")
                         + f" in {seconds(self.stage_cpu.get(stage, 0.0))}")
        return f"{self.captures_run + self.captures_cached} captures ({', '.join(parts)})"

    def run(self, decks: list[Deck]) -> list[dict[str, list[float]]]:
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            return list(pool.map(self.run_one, decks))

    def summary(self) -> str:
        with self.lock:
            return f"{self.captures_run} captures simulated in {self.runs} runs, {self.captures_cached} from cache"

    def stage_lines(self) -> list[str]:
        """Captures and ngspice CPU of each stage, cached captures counted with no CPU."""
        with self.lock:
            lines = []
            for stage in sorted(self.stages):
                count, cpu = self.stages[stage], self.stage_cpu.get(stage, 0.0)
                share = f", {cpu / count:.3f} s a capture" if count and math.isfinite(cpu) else ""
                lines.append(f"{stage}: {count} captures, ngspice CPU {seconds(cpu)}{share}")
            return lines

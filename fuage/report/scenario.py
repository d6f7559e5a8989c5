"""Report of each corner of a scenario, written after signoff has judged the scenario's libraries."""

from __future__ import annotations

import csv
import datetime
import hashlib
import json
import math
import re
import statistics
import tomllib
from dataclasses import dataclass
from pathlib import Path

from fuage import flow
from fuage.duty import DutyError
from fuage.report.duty import duty_section
from fuage.scenario import Scenario, ScenarioCorner
from fuage.sta.derate import FASTER_COLUMNS, faster_path

HELDOUT_COLUMNS = ["corner", "cell", "table", "vector", "slew_ps", "load_ff", "fitted_ps", "direct_ps", "error_ps",
                   "error_pct"]
REFERENCE_COLUMNS = ["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"]
PLAIN_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
LIBERTY = (".lib", ".lib.gz")

FACTOR = re.compile(r"set_timing_derate -cell_delay -(late|early) -(rise|fall) (\S+) \[get_lib_cells \S+/(\S+)\]")
SOURCE = re.compile(r"# (fresh|aged) (\S+) sha256 ([0-9a-f]{64})")
LEFT_OUT = re.compile(r"# no factors for (\S+) \((.+)\)")


class ReportError(Exception):
    pass


def sha256(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def number(text: str, where: str) -> float:
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ReportError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: {text!r} is not a finite number")
    return value


def read_table(path: Path, columns: list[str], comments: bool = False) -> tuple[list[str], list[dict[str, str]]]:
    """Rows of a CSV whose header must be exactly `columns`; '#' lines are kept apart when allowed."""
    path = Path(path)
    if not path.exists():
        raise ReportError(f"no file {path}")
    lines = path.read_text().splitlines()
    notes = [line for line in lines if comments and line.startswith("#")]
    reader = csv.DictReader([line for line in lines if not (comments and line.startswith("#"))])
    if reader.fieldnames != columns:
        raise ReportError(f"{path}: the header is {reader.fieldnames}, not {columns}")
    rows = list(reader)
    if any(None in row or None in row.values() for row in rows):
        raise ReportError(f"{path}: a row does not have {len(columns)} fields")
    return notes, rows


def worst(items: list, key) -> object:
    """The item of greatest |key|; the first of equals."""
    chosen = None
    for item in items:
        if chosen is None or abs(key(item)) > abs(key(chosen)):
            chosen = item
    return chosen


# signoff's report

def configuration_name(configuration: Path) -> str:
    """The `name` of a signoff configuration or of a file it includes, else the file's stem."""
    seen, pending, names = set(), [Path(configuration)], []
    while pending:
        path = pending.pop()
        if path in seen:
            continue
        seen.add(path)
        try:
            data = tomllib.loads(path.read_text())
        except FileNotFoundError:
            raise ReportError(f"no signoff configuration {path}") from None
        except tomllib.TOMLDecodeError as error:
            raise ReportError(f"{path}: {error}") from None
        if "name" in data:
            names.append(data["name"])
        included = data.get("include", [])
        pending += [Path(item) for item in ([included] if isinstance(included, str) else included)]
    if len(names) > 1 or any(not isinstance(name, str) or "$" in name for name in names):
        raise ReportError(f"{configuration}: cannot tell the configuration's name from {names}")
    return names[0] if names else Path(configuration).stem


@dataclass(frozen=True)
class Signoff:
    configuration: Path
    folder: Path
    report: dict
    judged: frozenset[str]

    @property
    def path(self) -> Path:
        return self.folder / "report.json"


def read_configuration(configuration: Path) -> Signoff:
    """One configuration's signoff report, refused when a Liberty file it judged has changed since."""
    folder = Path("build/signoff") / configuration_name(configuration)
    path = folder / "report.json"
    if not path.exists():
        raise ReportError(f"no signoff report {path}; run `signoff run {configuration}` first")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: {error}") from None
    if not isinstance(report, dict) or report.get("name") != folder.name:
        raise ReportError(f"{path} is not the report of the configuration {folder.name}")
    inputs = report.get("inputs")
    if not isinstance(inputs, dict):
        raise ReportError(f"{path} records no inputs")

    judged = {name: value for name, value in inputs.items() if name.endswith(LIBERTY)}
    for name, recorded in sorted(judged.items()):
        if not Path(name).exists():
            raise ReportError(f"{path}: signoff judged {name}, which is gone")
        if sha256(Path(name)) != recorded:
            raise ReportError(f"{name} has changed since signoff judged it (sha256 {recorded[:12]} in {path}); "
                              f"run `signoff run {configuration}` again")
    return Signoff(configuration, folder, report, frozenset(judged))


def read_signoff(scenario: Scenario) -> dict[str, Signoff]:
    """For each corner of the scenario, the report of the one signoff configuration that judged its library."""
    reports = [read_configuration(configuration) for configuration in scenario.signoff]
    folders = [signoff.folder for signoff in reports]
    if len(set(folders)) != len(folders):
        raise ReportError(f"{scenario.path}: two signoff configurations write to the same folder {folders}")

    chosen = {}
    for entry in scenario.corners:
        library = str(flow.library_path(scenario, entry.corner.name))
        judging = [signoff for signoff in reports if library in signoff.judged]
        if not judging:
            paths = ", ".join(str(signoff.path) for signoff in reports)
            commands = " and ".join(f"`signoff run {configuration}`" for configuration in scenario.signoff)
            raise ReportError(f"{paths} did not judge {library}; run {commands} again")
        if len(judging) > 1:
            raise ReportError(f"{library} was judged by {len(judging)} configurations "
                              f"({', '.join(str(signoff.configuration) for signoff in judging)}), not one")
        chosen[entry.corner.name] = judging[0]
    unused = [str(signoff.configuration) for signoff in reports if signoff not in chosen.values()]
    if unused:
        raise ReportError(f"{', '.join(unused)} judged no library of {scenario.path}")
    return chosen


def check_items(signoff: Signoff, name: str) -> list[dict]:
    section = signoff.report.get("checks", {}).get(name)
    if not isinstance(section, dict) or not isinstance(section.get("items"), list):
        raise ReportError(f"{signoff.path} has no {name} check")
    return section["items"]


@dataclass(frozen=True)
class ArcError:
    name: str
    table_ps: float
    ngspice_ps: float
    unequal: bool

    @property
    def error_ps(self) -> float:
        return self.table_ps - self.ngspice_ps

    @property
    def error_pct(self) -> float:
        return 100 * self.error_ps / self.ngspice_ps


def arc_errors(signoff: Signoff, corner: str) -> list[ArcError]:
    """Signoff's table against ngspice at one corner, against its slowest side state."""
    found = []
    for item in check_items(signoff, "arcs"):
        name = str(item.get("name", ""))
        if "table_ps" not in item or name.split("/")[1:2] != [corner]:
            continue
        values = item.get("ngspice_ps")
        if not isinstance(values, list) or not values:
            raise ReportError(f"{signoff.path}: {name} has no ngspice_ps values")
        simulated = [number(value, f"{signoff.path}: {name}") for value in values]
        if not min(simulated) > 0:
            raise ReportError(f"{signoff.path}: {name} has an ngspice_ps value that is not positive")
        found.append(ArcError(name, number(item["table_ps"], f"{signoff.path}: {name}"), max(simulated),
                              len(set(simulated)) > 1))
    if not found:
        raise ReportError(f"{signoff.path} holds no delay or slew comparison at {corner}")
    return found


# figures

def histogram(path: Path, title: str, panels: list[tuple[list[float], str]]) -> Path:
    from matplotlib.figure import Figure

    figure = Figure(figsize=(3.2 * len(panels), 2.8), dpi=100)
    for axes, (values, label) in zip(figure.subplots(1, len(panels), squeeze=False)[0], panels):
        axes.hist(values, bins=min(30, max(5, len(values) // 4)), color="tab:blue", edgecolor="white",
                  linewidth=0.4)
        axes.axvline(0, color="grey", linewidth=0.8)
        axes.set_xlabel(label, fontsize=8)
        axes.set_ylabel("count", fontsize=8)
        axes.tick_params(labelsize=7)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    return path


def spread(values: list[float]) -> str:
    return f"{min(values):+.3g} to {max(values):+.3g}"


# sections

def derate_section(scenario: Scenario, entry: ScenarioCorner) -> list[str]:
    path = flow.derate_path(scenario, entry.corner.name)
    if not path.exists():
        raise ReportError(f"no derate file {path}; run `fuage derate {scenario.path}` first")
    text = path.read_text().splitlines()
    sources = {match.group(1): (match.group(2), match.group(3)) for line in text if (match := SOURCE.fullmatch(line))}
    if set(sources) != {"fresh", "aged"}:
        raise ReportError(f"{path} does not name its two libraries")
    expected = {"fresh": flow.library_path(scenario, scenario.base(entry).corner.name),
                "aged": flow.library_path(scenario, entry.corner.name)}
    for role, (library, recorded) in sources.items():
        if Path(library).resolve() != expected[role].resolve():
            raise ReportError(f"{path} takes its {role} library from {library}, not {expected[role]}")
        if not Path(library).exists() or sha256(Path(library)) != recorded:
            raise ReportError(f"{path} was made from another {library}; run `fuage derate {scenario.path}` again")
    factors: dict[str, dict[tuple[str, str], str]] = {}
    for line in text:
        if match := FACTOR.fullmatch(line):
            factors.setdefault(match.group(4), {})[match.group(2), match.group(1)] = match.group(3)
    if not factors:
        raise ReportError(f"{path} sets no factor")
    left_out = {match.group(1): match.group(2) for line in text if (match := LEFT_OUT.fullmatch(line))}
    # the scenario decides which cells have no base, and the file must agree with it
    expected = flow.without_base(scenario, entry)
    if set(left_out) != set(expected):
        raise ReportError(f"{path} leaves out {', '.join(left_out) or 'no cell'}, but at {entry.corner.name} "
                          f"{scenario.path} has {', '.join(expected) or 'no cell'} without a base; "
                          f"run `fuage derate {scenario.path}` again")
    outputs = [line.removeprefix("# ") for line in text if ", ratios by output: " in line]

    lines = ["## Derate", "",
             f"The derate file `{path}` holds these factors, made from the fresh library `{sources['fresh'][0]}` "
             f"and the aged library `{sources['aged'][0]}`. OpenSTA applies each factor to the cell delays whose "
             "arc starts on that input edge, so a flip-flop's clock-to-output arcs take the factors of the clock's "
             "rising edge for both output edges.", "",
             "| cell | input edge | late | early |", "|---|---|---|---|"]
    for cell, values in factors.items():
        for edge in ("rise", "fall"):
            if (edge, "late") in values or (edge, "early") in values:
                lines.append(f"| {cell} | {edge} | {values.get((edge, 'late'), '')} | "
                             f"{values.get((edge, 'early'), '')} |")
    lines += ["", "The ratios by output edge, over every arc and table point, were:", ""]
    lines += [f"- {line}" for line in outputs] + [""]
    if left_out:
        lines += ["These cells of the aged library have no factors, because there is no fresh table to divide by:",
                  "", "| cell | reason |", "|---|---|"]
        lines += [f"| {cell} | {reason} |" for cell, reason in left_out.items()] + [""]

    notes, rows = read_table(faster_path(path), FASTER_COLUMNS, comments=True)
    if notes != [f"# {role} {library} sha256 {recorded}" for role, (library, recorded) in sources.items()]:
        raise ReportError(f"{faster_path(path)} does not come from the same libraries as {path}")
    lines += ["## Arcs that speed up", ""]
    if not rows:
        return lines + ["No arc or table point is faster aged than fresh at this corner.", ""]
    lines += [f"{len(rows)} table points are faster aged than fresh. Their factors are kept as they are, not "
              "clamped to 1.", "",
              "| cell | arc | table | slew (ps) | load (fF) | fresh (ps) | aged (ps) | ratio |",
              "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        when = f" when {row['when']}" if row["when"] else ""
        lines.append(f"| {row['cell']} | {row['related_pin']} to {row['pin']} ({row['timing_type']}{when}) | "
                     f"{row['table']} | {row['slew_ps']} | {row['load_ff']} | {row['fresh_ps']} | {row['aged_ps']} | "
                     f"{row['ratio']} |")
    return lines + [""]


def heldout_section(scenario: Scenario, entry: ScenarioCorner, folder: Path) -> list[str]:
    if not entry.fitted:
        return ["## Fitted against direct", "", "No cell takes its delay and slew from the fit at this corner, so "
                "there is no held-out comparison.", ""]
    path = scenario.build / "fit" / "heldout.csv"
    _, rows = read_table(path, HELDOUT_COLUMNS)
    # numbered before the corner is picked, so a message names the file's own line
    numbered = [(line, row) for line, row in enumerate(rows, 2) if row["corner"] == entry.corner.name]
    rows = [row for _, row in numbered]
    if not rows:
        raise ReportError(f"{path} holds no value at {entry.corner.name}")
    unlisted = [cell for cell in entry.fitted if cell not in {row["cell"] for row in rows}]
    if unlisted:
        raise ReportError(f"{path} holds no value of {', '.join(unlisted)} at {entry.corner.name}, where it is fitted")
    errors = []
    for line, row in numbered:
        if row["table"] not in PLAIN_TABLES or not (row["vector"].isdigit() or row["vector"] == "scenario"):
            raise ReportError(f"{path}:{line}: table {row['table']!r} or vector {row['vector']!r} is not one we know")
        fitted, direct = (number(row[key], f"{path}:{line}") for key in ("fitted_ps", "direct_ps"))
        if not direct > 0:
            raise ReportError(f"{path}:{line}: direct_ps {direct:g} is not positive")
        errors.append((row, fitted - direct, 100 * (fitted - direct) / direct))
    figure = histogram(folder / f"{entry.corner.name}_heldout.png",
                       f"fitted against direct, {entry.corner.name} ({len(rows)} values)",
                       [([error[1] for error in errors], "fitted - direct (ps)"),
                        ([error[2] for error in errors], "fitted - direct (% of direct)")])
    by_ps, by_pct = worst(errors, lambda error: error[1]), worst(errors, lambda error: error[2])
    where = lambda row: (f"{row['cell']} {row['table']}, vector {row['vector']}, {row['slew_ps']} ps, "
                         f"{row['load_ff']} fF")
    return ["## Fitted against direct", "",
            f"`{path}` compares {len(rows)} fitted values at this corner with direct aged ngspice runs. The error is "
            f"fitted_ps - direct_ps, from {spread([error[1] for error in errors])} ps. The largest in magnitude is "
            f"{by_ps[1]:+.3f} ps ({where(by_ps[0])}), and the largest relative one is {by_pct[2]:+.2f}% "
            f"({where(by_pct[0])}).", "",
            f"![fitted against direct]({figure.name})", ""]


def signoff_section(signoff: Signoff, corner: str, folder: Path) -> list[str]:
    errors = arc_errors(signoff, corner)
    figure = histogram(folder / f"{corner}_signoff_arcs.png", f"signoff, table - ngspice, {corner} "
                       f"({len(errors)} values)",
                       [([error.error_ps for error in errors], "table - ngspice (ps)"),
                        ([error.error_pct for error in errors], "table - ngspice (% of ngspice)")])
    by_ps, by_pct = worst(errors, lambda error: error.error_ps), worst(errors, lambda error: error.error_pct)
    unequal = sum(error.unequal for error in errors)
    return ["## Signoff's delays and slews against ngspice", "",
            f"signoff compared {len(errors)} delay and slew values of this corner with its own ngspice runs "
            f"(`{signoff.path}`, items of its arcs check with table_ps and ngspice_ps). Where ngspice_ps holds "
            f"more than one value we take the largest, the slowest side state; {unequal} items held unequal "
            f"values. The error is table_ps - ngspice_ps, from {spread([error.error_ps for error in errors])} ps. "
            f"The largest in magnitude is {by_ps.error_ps:+.3f} ps ({by_ps.name}), and the largest relative one is "
            f"{by_pct.error_pct:+.2f}% ({by_pct.name}).", "",
            f"![signoff, table against ngspice]({figure.name})", ""]


def kit_section(signoff: Signoff, corner: str, folder: Path) -> list[str]:
    if f"{corner}/plain" not in {str(item.get("name")) for item in check_items(signoff, "reference")}:
        return ["## Fresh against the kit", "", "signoff's reference check did not compare this corner with the "
                "kit's tables, so there is no histogram of it.", ""]
    path = signoff.folder / "models" / f"reference.{corner}.csv"
    _, rows = read_table(path, REFERENCE_COLUMNS)
    plain, constraints = [], []
    for line, row in enumerate(rows, 2):
        own, kit = (number(row[key], f"{path}:{line}") for key in ("own_ps", "kit_ps"))
        if row["table"] in PLAIN_TABLES:
            if not kit > 0:
                raise ReportError(f"{path}:{line}: kit value {kit:g} of a delay or slew is not positive")
            plain.append(100 * (own - kit) / kit)
        else:
            constraints.append(own - kit)
    if not plain:
        raise ReportError(f"{path} holds no delay or slew")

    figure_name = f"kit_median_error_{corner}_plain_pct"
    figure_entry = signoff.report.get("figures", {}).get(figure_name)
    ours = statistics.median(abs(value) for value in plain)
    if not isinstance(figure_entry, (int, float)) or not math.isclose(ours, figure_entry, rel_tol=1e-9):
        raise ReportError(f"the median |error| of {path} is {ours:.6g}%, but {signoff.path} gives {figure_name} "
                          f"{figure_entry}")
    panels = [(plain, "ours - kit, delay and slew (% of kit)")]
    if constraints:
        panels.append((constraints, "ours - kit, constraints (ps)"))
    figure = histogram(folder / f"{corner}_kit.png", f"fresh against the kit, {corner}", panels)
    lines = ["## Fresh against the kit", "",
             f"`{path}` holds {len(plain)} delay and slew values and {len(constraints)} constraint values of ours "
             f"beside the kit's at the same points. The delay and slew error, ours - kit in percent of the kit, "
             f"runs from {spread(plain)}%, with a median |error| of {ours:.3f}% ({figure_name} in signoff's report "
             f"is the same)."]
    if constraints:
        lines[-1] += (f" The constraints differ by {spread(constraints)} ps. Their definitions vary, so they are "
                      "shown apart and in ps.")
    return lines + ["", f"![fresh against the kit]({figure.name})", ""]


def write_reports(scenario: Scenario, command: str, note: list[str] | None = None) -> list[Path]:
    """build/SCENARIO/report/CORNER.md with its figures, for every corner of the scenario."""
    signoffs = read_signoff(scenario)
    folder = scenario.build / "report"
    stamp = flow.stamp(flow.provenance(scenario))
    today = datetime.date.today().isoformat()
    written = []
    for entry in scenario.corners:
        corner = entry.corner.name
        signoff = signoffs[corner]
        head = [f"# {corner}, scenario {scenario.name}", "",
                f"Generated by `{command}` on {today} (fuage.report.scenario) from signoff's report `{signoff.path}` "
                f"(configuration `{signoff.configuration}`, verdict {signoff.report.get('verdict')}) and the files "
                f"each section names. {entry.model_card}, {entry.corner.vdd:g} V, {entry.corner.temp:g} C, "
                f"stress {entry.stress_time:g} s."]
        for paragraph in note or []:
            head += ["", paragraph]
        if entry.stress_time > 0:
            head += ["", f"The threshold shifts come from {scenario.params}, whose values are assumed, uncalibrated."]
        head.append("")
        try:
            if entry.stress_time > 0:
                duty_files = {cell: flow.duty_path(scenario, cell) for cell in scenario.duty_cells}
                body = (derate_section(scenario, entry) + heldout_section(scenario, entry, folder)
                        + signoff_section(signoff, corner, folder)
                        + duty_section(scenario, entry, duty_files, stamp))
            else:
                body = signoff_section(signoff, corner, folder) + kit_section(signoff, corner, folder)
        except (OSError, ValueError, DutyError) as error:
            raise ReportError(str(error)) from None
        path = folder / f"{corner}.md"
        path.write_text("\n".join(head + body))
        written.append(path)
        print(f"report: {path}", flush=True)
    return written

"""ASAP7 kit files and shipped records for one sequential cell."""

from __future__ import annotations

import os
import re
from dataclasses import dataclass
from pathlib import Path

from fuage.liberty.reader import Group, LibertyError, read_library, unquote

NAME_SUFFIX = "_ASAP7_75t_"

# flavour: (device threshold, Liberty library threshold)
FLAVOURS = {
    "R": ("rvt", "RVT"),
    "L": ("lvt", "LVT"),
    "SL": ("slvt", "SLVT"),
}

PROCESSES = ("tt", "ff", "ss")

# Shipped numbers the product must never see
DROPPED = frozenset({
    "values",
    "value",
    "capacitance",
    "rise_capacitance",
    "fall_capacitance",
    "rise_capacitance_range",
    "fall_capacitance_range",
})

HEADER_EXCLUDED = ("cell", "normalized_driver_waveform")

TEMPLATE_KINDS = ("lu_table_template", "power_lut_template")


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class KitFiles:
    netlist: Path
    model_card: Path
    osdi: Path
    liberty: Path


@dataclass(frozen=True)
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    nfin: int


@dataclass
class CellRecord:
    name: str
    flavour: str
    device_vt: str
    files: KitFiles
    ports: list[str]
    transistors: list[Transistor]
    header: Group
    cell: Group


@dataclass(frozen=True)
class Template:
    name: str
    kind: str
    variables: list[str]
    indices: list[list[float]]


@dataclass(frozen=True)
class Arc:
    pin: str
    related_pin: str
    timing_type: str | None
    timing_sense: str | None
    when: str | None
    tables: list[str]


def cell_flavour(name: str) -> str:
    stem, marker, suffix = name.rpartition(NAME_SUFFIX)
    if not marker or not stem or suffix not in FLAVOURS:
        known = ", ".join(NAME_SUFFIX + key for key in FLAVOURS)
        raise KitError(f"cell {name!r} is not an ASAP7 cell: its name must end in one of {known}")
    return suffix


def environment(variable: str) -> Path:
    value = os.environ.get(variable)
    if not value:
        raise KitError(f"environment variable {variable} is not set, so the ASAP7 kit cannot be found")
    return Path(value)


def existing(path: Path, what: str) -> Path:
    if not path.is_file():
        raise KitError(f"{what} not found: {path}")
    return path


def device_models(process: str) -> tuple[Path, Path]:
    """Model card and compiled BSIM-CMG of one process corner."""
    if process not in PROCESSES:
        raise KitError(f"process {process!r} is not one of {', '.join(PROCESSES)}")
    models = environment("PDK_ROOT") / "asap7" / "models"
    return (existing(models / "ngspice" / f"7nm_{process.upper()}.pm", f"{process} model card"),
            existing(models / "osdi" / "bsimcmg.osdi", "BSIM-CMG OSDI model"))


def kit_files(name: str, process: str) -> KitFiles:
    flavour = cell_flavour(name)
    if process not in PROCESSES:
        raise KitError(f"process {process!r} for {name} is not one of {', '.join(PROCESSES)}")
    device_vt, library_vt = FLAVOURS[flavour]
    pdk = environment("PDK_ROOT") / "asap7"
    corner = process.upper()

    netlist = existing(pdk / "netlist" / f"asap7sc7p5t_28_{flavour}.sp",
                       f"{device_vt} netlist for {name}")
    model_card = existing(pdk / "models" / "ngspice" / f"7nm_{corner}.pm",
                          f"{process} model card")
    osdi = existing(pdk / "models" / "osdi" / "bsimcmg.osdi", "BSIM-CMG OSDI model")

    directory = environment("FLOW_HOME") / "platforms" / "asap7" / "lib" / "NLDM"
    pattern = f"asap7sc7p5t_SEQ_{library_vt}_{corner}_nldm_*.lib"
    matches = sorted(directory.glob(pattern)) + sorted(directory.glob(pattern + ".gz"))
    if not matches:
        raise KitError(f"shipped Liberty for {name} at {process} not found: "
                       f"nothing matches {directory / pattern}[.gz]")
    if len(matches) > 1:
        listed = ", ".join(str(path) for path in matches)
        raise KitError(f"shipped Liberty for {name} at {process} is ambiguous: "
                       f"{directory / pattern}[.gz] matches {listed}")

    return KitFiles(netlist, model_card, osdi, matches[0])


def spice_cards(lines: list[str]) -> list[str]:
    cards: list[str] = []
    for line in lines:
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and cards:
            cards[-1] += " " + stripped[1:]
        else:
            cards.append(stripped)
    return cards


def read_subckt(netlist: Path, name: str) -> tuple[list[str], list[Transistor]]:
    text = netlist.read_text(encoding="latin-1")
    starts = list(re.finditer(rf"^\.subckt[ \t]+{re.escape(name)}[ \t]", text,
                              re.MULTILINE | re.IGNORECASE))
    if not starts:
        raise KitError(f"no '.subckt {name}' line in {netlist}")
    if len(starts) > 1:
        raise KitError(f"'.subckt {name}' appears {len(starts)} times in {netlist}")
    start = starts[0].start()
    end = re.compile(r"^\.ends\b", re.MULTILINE | re.IGNORECASE).search(text, start)
    if end is None:
        raise KitError(f"'.subckt {name}' in {netlist} has no .ends")

    first_line = text.count("\n", 0, start) + 1
    cards = spice_cards(text[start:end.start()].splitlines())
    ports = [token for token in cards[0].split()[2:] if "=" not in token]

    transistors: list[Transistor] = []
    for card in cards[1:]:
        if card[0] not in "Mm":
            continue
        # ngspice reads the rest of a card after " $" as a comment ($X, $Y here).
        fields = re.split(r"\s\$", card, maxsplit=1)[0].split()
        parameters = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
        nfin = parameters.get("nfin", parameters.get("NFIN"))
        if len(fields) < 6 or nfin is None:
            raise KitError(f"device card in '.subckt {name}' ({netlist}, from line {first_line}) "
                           f"lacks terminals, model or nfin: {card}")
        try:
            fins = int(nfin)
        except ValueError:
            raise KitError(f"nfin={nfin} of {fields[0]} in '.subckt {name}' ({netlist}) "
                           "is not a whole number") from None
        transistors.append(Transistor(*fields[:6], fins))

    if not transistors:
        raise KitError(f"'.subckt {name}' in {netlist} holds no transistors")
    return ports, transistors


def read_cell_liberty(path: Path, name: str) -> tuple[Group, Group]:
    try:
        library = read_library(path, cells={name}, drop=DROPPED,
                               skip={"normalized_driver_waveform"})
    except LibertyError as error:
        raise KitError(f"cannot read shipped Liberty for {name}: {error}") from error

    found = [group for group in library.groups("cell") if group.name == name]
    if not found:
        raise KitError(f"no 'cell ({name})' in {path}")
    if len(found) > 1:
        raise KitError(f"'cell ({name})' appears {len(found)} times in {path}")

    kept = [item for item in library.items
            if not (isinstance(item, Group) and item.kind in HEADER_EXCLUDED)]
    header = Group(library.kind, library.args, kept, library.line, library.source)
    return header, found[0]


def load_cell(name: str, process: str) -> CellRecord:
    flavour = cell_flavour(name)
    device_vt = FLAVOURS[flavour][0]
    files = kit_files(name, process)
    ports, transistors = read_subckt(files.netlist, name)
    header, cell = read_cell_liberty(files.liberty, name)

    # Consistency between netlist and Liberty
    models = {f"nmos_{device_vt}", f"pmos_{device_vt}"}
    strangers = sorted({device.model for device in transistors} - models)
    if strangers:
        raise KitError(f"'.subckt {name}' in {files.netlist} uses {', '.join(strangers)}, "
                       f"expected only {', '.join(sorted(models))}")
    # ICG cells carry an internal pin (IQ) for the statetable, with no port behind it.
    missing = [pin for group in cell.groups("pin") if group.unquoted("direction") != "internal"
               for pin in map(unquote, group.args) if pin not in ports]
    if missing:
        raise KitError(f"Liberty pins {', '.join(missing)} of {name} ({files.liberty}) "
                       f"are not ports of '.subckt {name}' in {files.netlist}")

    return CellRecord(name, flavour, device_vt, files, ports, transistors, header, cell)


def numbers(text: str, where: str) -> list[float]:
    try:
        return [float(item) for item in unquote(text).replace(",", " ").split()]
    except ValueError:
        raise KitError(f"{where}: not a list of numbers: {text}") from None


def templates(header: Group) -> dict[str, Template]:
    found: dict[str, Template] = {}
    for kind in TEMPLATE_KINDS:
        for group in header.groups(kind):
            where = f"{group.source}:{group.line} {kind} ({group.name})"
            variables: list[str] = []
            indices: list[list[float]] = []
            for number in range(1, 4):
                variable = group.unquoted(f"variable_{number}")
                if variable is None:
                    break
                variables.append(variable)
                index = group.complexes(f"index_{number}")
                if index:
                    indices.append(numbers(", ".join(index[0].args), where))
            found[group.name] = Template(group.name, kind, variables, indices)
    return found


def timing_arcs(cell: Group) -> list[Arc]:
    pins = list(cell.groups("pin"))
    for kind in ("bus", "bundle"):
        for group in cell.groups(kind):
            pins += group.groups("pin")

    arcs: list[Arc] = []
    for pin in pins:
        for timing in pin.groups("timing"):
            related = timing.unquoted("related_pin")
            if related is None:
                raise KitError(f"{timing.source}:{timing.line}: timing group of pin "
                               f"{pin.name} has no related_pin")
            tables = [item.kind for item in timing.items if isinstance(item, Group)]
            for name in pin.args:
                arcs.append(Arc(unquote(name), related, timing.unquoted("timing_type"),
                                timing.unquoted("timing_sense"), timing.unquoted("when"),
                                tables))
    return arcs


def when_states(cell: Group) -> list[str]:
    """Distinct `when` conditions of the leakage_power groups, in file order.

    The kit gives each state twice (VDD and VSS), and once more without a condition.
    """
    states: list[str] = []
    for group in cell.groups("leakage_power"):
        when = group.unquoted("when")
        if when is not None and when not in states:
            states.append(when)
    return states


def library_corner(header: Group, process: str) -> Corner:
    name = header.unquoted("default_operating_conditions")
    if name is None:
        raise KitError(f"{header.source}: no default_operating_conditions")
    try:
        conditions = header.group("operating_conditions", name)
        voltage = conditions.unquoted("voltage")
        temperature = conditions.unquoted("temperature")
        return Corner(name, process, float(voltage), float(temperature))
    except (LibertyError, TypeError, ValueError) as error:
        raise KitError(f"{header.source}: operating_conditions ({name}) lacks a numeric "
                       f"voltage or temperature ({error})") from error

"""Cell netlists for ngspice, with a threshold shift on every device."""

from __future__ import annotations

import re
from pathlib import Path

DEVICE = re.compile(r"^[Mm]\S*\s")


class NetlistError(Exception):
    pass


def cell_block(netlist: Path, cell: str) -> list[str]:
    """The cell's subcircuit and its PM_ parasitic subcircuits, as kit lines."""
    lines = Path(netlist).read_text().splitlines()
    wanted = (f".subckt {cell} ", f".subckt PM_{cell}%")
    block: list[str] = []
    inside = False
    found = False
    for line in lines:
        if not inside and line.startswith(wanted):
            inside = True
            found = found or line.startswith(wanted[0])
        if inside:
            block.append(line)
            if line.startswith(".ends"):
                inside = False
    if not found:
        raise NetlistError(f"no .subckt {cell} in {netlist}")
    return block


def logical_lines(block: list[str]) -> list[list[str]]:
    """Group each card with its + continuation lines."""
    cards: list[list[str]] = []
    for line in block:
        if line.startswith("+") and cards:
            cards[-1].append(line)
        else:
            cards.append([line])
    return cards


def device_tokens(card: list[str]) -> list[str]:
    """Tokens of a device card without its $ notes and without W=."""
    tokens: list[str] = []
    for number, line in enumerate(card):
        text = line[1:] if number else line
        # ngspice ends a physical line at '$', and the card goes on after a '+'
        text = text.split("$", 1)[0]
        tokens += text.split()
    return [token for token in tokens if not token.lower().startswith("w=")]


def device_line(card: list[str], delvtrand: float) -> str:
    tokens = device_tokens(card)
    tokens[0] = "N" + tokens[0]
    for index, token in enumerate(tokens):
        if token.lower().startswith("nfin="):
            break
    else:
        raise NetlistError(f"device {tokens[0][1:]} has no nfin: {' '.join(card)}")
    tokens.insert(index + 1, f"DELVTRAND={delvtrand:.9g}")
    return " ".join(tokens)


def device_name(card: list[str]) -> str:
    return card[0].split()[0]


def write_cell(netlist: Path, cell: str, shifts: dict[str, float], out: Path,
               note: str = "") -> Path:
    """Write the cell with DELVTRAND = -dVt on each device (dVt in V, missing devices 0)."""
    block = cell_block(netlist, cell)
    cards = logical_lines(block)
    devices = [device_name(card) for card in cards if DEVICE.match(card[0])]
    unknown = sorted(set(shifts) - set(devices))
    if unknown:
        raise NetlistError(f"shifts name devices that {cell} does not have: {', '.join(unknown)}")

    text = [f"* {cell} from {Path(netlist).name}, written by fuage.netlist",
            "* DELVTRAND = -dVt on every device; the model lowers |Vt| by DELVTRAND for both polarities"]
    if note:
        text.append(f"* {note}")
    for card in cards:
        if DEVICE.match(card[0]):
            shift = shifts.get(device_name(card), 0.0)
            text.append(device_line(card, -shift if shift else 0.0))
        else:
            text.extend(card)

    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(text) + "\n")
    return out


def card_words(card: list[str]) -> list[str]:
    return " ".join([card[0]] + [line[1:] for line in card[1:]]).split("$", 1)[0].split()


def subckt_nodes(cards: list[list[str]]) -> dict[str, tuple[list[str], list[str], list[str]]]:
    """Ports, nets and device names of each subcircuit in a block."""
    found: dict[str, tuple[list[str], list[str], list[str]]] = {}
    current = None
    for card in cards:
        words = card_words(card)
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = words[1]
            found[current] = (words[2:], [], [])
            continue
        if head == ".ends" or current is None:
            current = None if head == ".ends" else current
            continue
        ports, nets, devices = found[current]
        kind = head[0]
        if kind in "mn":
            touched = words[1:5]
            devices.append(words[0])
        elif kind in "cr":
            touched = words[1:3]
        elif kind == "x":
            touched = words[1:-1]
            devices.append(words[0])
        else:
            raise NetlistError(f"{current}: cannot read the card {words[0]}")
        nets += [net for net in touched if net not in nets]
    return found


def node_names(netlist: Path, cell: str, instance: str = "xdut") -> dict[str, list[str]]:
    """Every node inside one instance of the cell, as ngspice names them.

    "cell" holds the nets of the cell's own subcircuit, "parasitic" the inner
    nodes of its PM_ subcircuits, and "device" the inner drain and thermal
    nodes that the OSDI model adds to each transistor.
    """
    subckts = subckt_nodes(logical_lines(cell_block(netlist, cell)))
    ports, nets, devices = subckts[cell]
    outside = {port.lower() for port in ports} | {"0"}
    names = {"cell": [f"{instance}.{net}".lower() for net in nets if net.lower() not in outside],
             "parasitic": [], "device": []}
    for card in logical_lines(cell_block(netlist, cell)):
        words = card_words(card)
        if not words or not words[0].lower().startswith("x") or words[-1] not in subckts:
            continue
        inner_ports, inner_nets, _ = subckts[words[-1]]
        lowered = {port.lower() for port in inner_ports} | {"0"}
        names["parasitic"] += [f"{instance}.{words[0]}.{net}".lower() for net in inner_nets
                               if net.lower() not in lowered]
    for device in devices:
        if device[0].lower() in "mn":
            name = device if device[0] in "Nn" else "n" + device
            names["device"] += [f"n.{instance}.{name}#di".lower(), f"n.{instance}.{name}#t".lower()]
    return names


def bare_device(model: str, nfin: int, shift: float, length: float = 2e-08) -> str:
    """One device line for a device sweep, with DELVTRAND = -dVt as in a written cell.

    The kit draws every device at L = 20 nm.
    """
    return (f"NM0 drain gate source bulk {model} L={length:.9g} nfin={nfin} "
            f"DELVTRAND={-shift if shift else 0.0:.9g}")

"""Liberty text from the shipped header and cell groups and our own tables."""

from __future__ import annotations

import re
from collections import Counter
from pathlib import Path

from fuage.kit import Corner
from fuage.liberty.reader import Attribute, Complex, Group, unquote

# header attributes that we set from the corner or drop
CORNER_ATTRIBUTES = {"nom_voltage", "nom_temperature", "nom_process", "default_operating_conditions",
                     "comment", "date", "revision"}
DROPPED_GROUPS = {"lu_table_template", "power_lut_template", "operating_conditions",
                  "normalized_driver_waveform"}
DROPPED_PIN_ATTRIBUTES = {"driver_waveform_rise", "driver_waveform_fall", "driver_waveform",
                          "capacitance", "rise_capacitance", "fall_capacitance",
                          "rise_capacitance_range", "fall_capacitance_range"}

VARIABLES = {
    "delay": ("lu_table_template", ["input_net_transition", "total_output_net_capacitance"]),
    "constraint": ("lu_table_template", ["constrained_pin_transition", "related_pin_transition"]),
    "mpw": ("lu_table_template", ["constrained_pin_transition"]),
    "power": ("power_lut_template", ["input_transition_time", "total_output_net_capacitance"]),
    "passive": ("power_lut_template", ["input_transition_time"]),
}


class WriterError(Exception):
    pass


def unit(text: str, base: str) -> float:
    """Scale of a unit string such as "1ps" or "1pW" against its SI base."""
    prefixes = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
    match = re.fullmatch(rf"\s*([0-9.]+)\s*([fpnum]?){base}\s*", unquote(text), re.IGNORECASE)
    if not match:
        raise WriterError(f"cannot read the unit {text!r} as {base}")
    return float(match.group(1)) * prefixes[match.group(2).lower()]


def number(value: float) -> str:
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


class Units:
    def __init__(self, header: Group):
        time = header.attr("time_unit")
        leakage = header.attr("leakage_power_unit")
        loads = header.complexes("capacitive_load_unit")
        voltage = header.attr("voltage_unit")
        if time is None or leakage is None or not loads or voltage is None:
            raise WriterError("the shipped header lacks time_unit, leakage_power_unit, voltage_unit or "
                              "capacitive_load_unit")
        self.time = unit(time, "s")
        self.leakage = unit(leakage, "W")
        self.voltage = unit(voltage, "V")
        amount, prefix = loads[0].args
        scales = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9}
        if unquote(prefix).lower() not in scales:
            raise WriterError(f"cannot read capacitive_load_unit ({amount}, {prefix})")
        self.capacitance = float(amount) * scales[unquote(prefix).lower()]
        self.energy = self.capacitance * self.voltage ** 2


class Templates:
    def __init__(self):
        self.named: dict[tuple, str] = {}

    def name(self, kind: str, indices: list[list[float]]) -> str:
        key = (kind, tuple(tuple(number(value) for value in index) for index in indices))
        if key not in self.named:
            shape = "x".join(str(len(index)) for index in indices)
            base = f"fuage_{kind}_{shape}"
            taken = set(self.named.values())
            name, serial = base, 2
            while name in taken:
                name, serial = f"{base}_{serial}", serial + 1
            self.named[key] = name
        return self.named[key]

    def lines(self) -> list[str]:
        out = []
        for (kind, indices), name in self.named.items():
            group, variables = VARIABLES[kind]
            out.append(f"  {group} ({name}) {{")
            for position, variable in enumerate(variables):
                out.append(f"    variable_{position + 1} : {variable};")
            for position, index in enumerate(indices):
                out.append(f'    index_{position + 1} ("{", ".join(index)}");')
            out.append("  }")
        return out


def item_lines(item, depth: int) -> list[str]:
    pad = "  " * depth
    if isinstance(item, Attribute):
        return [f"{pad}{item.name} : {item.value};"]
    if isinstance(item, Complex):
        return [f"{pad}{item.name} ({', '.join(item.args)});"]
    lines = [f"{pad}{item.kind} ({', '.join(item.args)}) {{"]
    for inner in item.items:
        lines += item_lines(inner, depth + 1)
    lines.append(f"{pad}}}")
    return lines


def table_lines(name: str, template: str, values, depth: int) -> list[str]:
    pad = "  " * depth
    if not isinstance(values, list):
        return [f"{pad}{name} (scalar) {{", f'{pad}  values ("{number(values)}");', f"{pad}}}"]
    rows = values if values and isinstance(values[0], list) else [values]
    body = [f'{pad}    "{", ".join(number(value) for value in row)}"' for row in rows]
    return ([f"{pad}{name} ({template}) {{", f"{pad}  values ( \\"]
            + [line + (", \\" if index < len(body) - 1 else " \\") for index, line in enumerate(body)]
            + [f"{pad}  );", f"{pad}}}"])


class CellWriter:
    def __init__(self, skeleton: Group, result: dict, units: Units, templates: Templates):
        self.skeleton, self.result, self.units, self.templates = skeleton, result, units, templates

    def scaled(self, values, scale: float):
        if isinstance(values, list):
            return [self.scaled(value, scale) for value in values]
        return values / scale

    def arc_lines(self, arc: dict, depth: int) -> list[str]:
        pad = "  " * depth
        lines = [f"{pad}timing () {{", f'{pad}  related_pin : "{arc["related_pin"]}";']
        if arc.get("timing_sense"):
            lines.append(f"{pad}  timing_sense : {arc['timing_sense']};")
        # an arc without timing_type is combinational, and the shipped cell leaves it out
        if arc["timing_type"]:
            lines.append(f"{pad}  timing_type : {arc['timing_type']};")
        if arc.get("sdf_cond"):
            lines.append(f'{pad}  sdf_cond : "{arc["sdf_cond"]}";')
        if arc.get("when"):
            lines.append(f'{pad}  when : "{arc["when"]}";')
        kind = ("mpw" if arc["timing_type"] == "min_pulse_width" else
                "delay" if arc["timing_type"] in (None, "rising_edge", "falling_edge", "combinational",
                                                   "combinational_rise", "combinational_fall") else
                "constraint")
        first = [value / self.units.time for value in arc["index_1"]]
        second = ([value / (self.units.capacitance if kind == "delay" else self.units.time)
                   for value in arc["index_2"]] if "index_2" in arc else None)
        template = self.templates.name(kind, [first] + ([second] if second else []))
        for name, values in arc["tables"].items():
            lines += table_lines(name, template, self.scaled(values, self.units.time), depth + 1)
        lines.append(f"{pad}}}")
        return lines

    def power_lines(self, power: dict, depth: int) -> list[str]:
        pad = "  " * depth
        lines = [f"{pad}internal_power () {{"]
        if power.get("related_pin"):
            lines.append(f'{pad}  related_pin : "{power["related_pin"]}";')
        if power.get("when"):
            lines.append(f'{pad}  when : "{power["when"]}";')
        lines.append(f"{pad}  related_pg_pin : VDD;")
        first = [value / self.units.time for value in power["index_1"]]
        if "index_2" in power:
            second = [value / self.units.capacitance for value in power["index_2"]]
            template = self.templates.name("power", [first, second])
        else:
            template = self.templates.name("passive", [first])
        for name, values in power["tables"].items():
            lines += table_lines(name, template, self.scaled(values, self.units.energy), depth + 1)
        lines.append(f"{pad}}}")
        return lines

    def pin_lines(self, pin: Group, depth: int) -> list[str]:
        pad = "  " * depth
        name = pin.args[0]
        lines = [f"{pad}pin ({name}) {{"]
        for item in pin.items:
            if isinstance(item, Attribute) and item.name not in DROPPED_PIN_ATTRIBUTES:
                lines += item_lines(item, depth + 1)
            elif isinstance(item, Complex) and item.name not in DROPPED_PIN_ATTRIBUTES:
                lines += item_lines(item, depth + 1)
        capacitance = self.result["pins"].get(name)
        if capacitance:
            rise = capacitance["rise_capacitance"] / self.units.capacitance
            fall = capacitance["fall_capacitance"] / self.units.capacitance
            lines += [f"{pad}  capacitance : {number(max(rise, fall))};",
                      f"{pad}  rise_capacitance : {number(rise)};",
                      f"{pad}  fall_capacitance : {number(fall)};"]
        elif pin.unquoted("direction") == "input":
            raise WriterError(f"{self.result['cell']}: input {name} has no measured capacitance")
        for arc in self.result["arcs"]:
            if arc["pin"] == name:
                lines += self.arc_lines(arc, depth + 1)
        for power in self.result["power"]:
            if power["pin"] == name:
                lines += self.power_lines(power, depth + 1)
        for item in pin.items:
            if isinstance(item, Group) and item.kind not in ("timing", "internal_power"):
                lines += item_lines(item, depth + 1)
        lines.append(f"{pad}}}")
        return lines

    def check_arcs(self):
        """Every shipped timing, power and leakage group must have come back measured, and nothing else.

        Timing groups of the types that the characterisation names as left out are not written.
        """
        pins = self.skeleton.groups("pin")
        left_out = set(self.result.get("left_out", []))
        shipped_types = {timing.attr("timing_type") for pin in pins for timing in pin.groups("timing")}
        # a setup or hold group left to the main job on one pin is named with its pin
        shipped_types |= {f"{pin.args[0]} {timing.attr('timing_type')}" for pin in pins for timing in pin.groups("timing")}
        if not left_out <= shipped_types:
            raise WriterError(f"{self.result['cell']}: left out {sorted(left_out - shipped_types)}, which the shipped "
                              "cell does not have")
        pairs = [
            ("arcs",
             [(pin.args[0], timing.unquoted("related_pin"), timing.attr("timing_type") or "",
               timing.unquoted("when") or "") for pin in pins for timing in pin.groups("timing")
              if timing.attr("timing_type") not in left_out
              and f"{pin.args[0]} {timing.attr('timing_type')}" not in left_out],
             [(arc["pin"], arc["related_pin"], arc["timing_type"] or "", arc.get("when") or "")
              for arc in self.result["arcs"]]),
            ("internal power",
             sorted(set((pin.args[0], power.unquoted("related_pin") or "", power.unquoted("when") or "")
                        for pin in pins for power in pin.groups("internal_power"))),
             [(power["pin"], power.get("related_pin") or "", power.get("when") or "")
              for power in self.result["power"]]),
            ("leakage states",
             sorted(set(group.unquoted("when") for group in self.skeleton.groups("leakage_power")
                        if group.unquoted("when"))),
             list(self.result["leakage"])),
        ]
        for what, shipped, ours in pairs:
            if sorted(shipped) != sorted(ours):
                missing = sorted((Counter(shipped) - Counter(ours)).elements())
                extra = sorted((Counter(ours) - Counter(shipped)).elements())
                raise WriterError(f"{self.result['cell']}: {what} differ from the shipped cell: "
                                  f"missing {missing}, extra {extra}")

    def lines(self, depth: int = 1) -> list[str]:
        self.check_arcs()
        pad = "  " * depth
        lines = [f"{pad}cell ({self.skeleton.args[0]}) {{"]
        leakage_written = False
        for item in self.skeleton.items:
            if isinstance(item, Group) and item.kind == "leakage_power":
                if not leakage_written:
                    lines += self.leakage_lines(depth + 1)
                    leakage_written = True
            elif isinstance(item, Group) and item.kind == "pin":
                lines += self.pin_lines(item, depth + 1)
            elif isinstance(item, Attribute) and item.name == "cell_leakage_power":
                continue
            else:
                lines += item_lines(item, depth + 1)
        if not leakage_written:
            lines += self.leakage_lines(depth + 1)
        lines.append(f"{pad}}}")
        return lines

    def leakage_lines(self, depth: int) -> list[str]:
        pad = "  " * depth
        leakage = self.result["leakage"]
        if not leakage:
            raise WriterError(f"{self.result['cell']}: no leakage was measured")
        mean = sum(leakage.values()) / len(leakage) / self.units.leakage
        lines = [f"{pad}cell_leakage_power : {number(mean)};"]
        for when, value in leakage.items():
            lines += [f"{pad}leakage_power () {{", f"{pad}  value : {number(value / self.units.leakage)};",
                      f'{pad}  when : "{when}";', f"{pad}  related_pg_pin : VDD;", f"{pad}}}"]
        return lines


def write_library(path: Path, header: Group, corner: Corner, results: list[tuple[Group, dict]],
                  comments: list[str]) -> Path:
    """Write one library holding `results`, each a (shipped cell group, our tables) pair."""
    units = Units(header)
    templates = Templates()
    cells = []
    for skeleton, result in results:
        cells += CellWriter(skeleton, result, units, templates).lines()

    name = f"fuage_{corner.name}"
    conditions = corner.name.upper()
    body = []
    for item in header.items:
        if isinstance(item, Group):
            if item.kind in DROPPED_GROUPS:
                continue
            if item.kind in ("input_voltage", "output_voltage"):
                body += rail_lines(item, corner.vdd)
                continue
            body += item_lines(item, 1)
        elif isinstance(item, Attribute) and item.name in CORNER_ATTRIBUTES:
            continue
        elif isinstance(item, Complex) and item.name == "voltage_map" and unquote(item.args[0]) == "VDD":
            body.append(f"  voltage_map (VDD, {number(corner.vdd)});")
        else:
            body += item_lines(item, 1)

    if any("*/" in line for line in comments):
        raise WriterError("a header comment line holds */")
    lines = ["/*"] + [f" * {line}" for line in comments] + [" */", f"library ({name}) {{",
             f'  comment : "fuage {corner.name}";', '  revision : "1.0";']
    lines += body
    lines += ["  nom_process : 1;", f"  nom_temperature : {number(corner.temp)};",
              f"  nom_voltage : {number(corner.vdd)};",
              f"  operating_conditions ({conditions}) {{", "    process : 1;",
              f"    temperature : {number(corner.temp)};", f"    voltage : {number(corner.vdd)};", "  }",
              f"  default_operating_conditions : {conditions};"]
    lines += templates.lines()
    lines += cells
    lines.append("}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def rail_lines(group: Group, vdd: float) -> list[str]:
    """input_voltage and output_voltage at the corner's supply."""
    lines = [f"  {group.kind} ({', '.join(group.args)}) {{"]
    for item in group.items:
        if isinstance(item, Attribute) and item.name in ("vih", "vimax", "voh", "vomax"):
            lines.append(f"    {item.name} : {number(vdd)};")
        else:
            lines += item_lines(item, 2)
    lines.append("  }")
    return lines

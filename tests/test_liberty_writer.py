import copy
import re
import subprocess

import pytest

import fuage.kit
from fuage.kit import Corner
from fuage.liberty.reader import Attribute, Group, parse, unquote
from fuage.liberty.writer import WriterError, write_library

CELL = "DFFHQNx1_ASAP7_75t_R"
TT = Corner("tt_0p70v_25c", "tt", 0.7, 25.0)
SS = Corner("ss_0p63v_100c", "ss", 0.63, 100.0)
PS, FF, FJ, PW = 1e-12, 1e-15, 1e-15, 1e-12

SLEWS = [7 * PS, 21 * PS, 63 * PS]
LOADS = [0.6 * FF, 1.8 * FF, 5.4 * FF]
COMMENTS = ["Written by the writer tests.", "Synthetic tables, not from ngspice."]


def grid(base, unit):
    """Row i (slew), column j (load or second slew) holds base + 10 i + j."""
    return [[(base + 10 * i + j) * unit for j in range(3)] for i in range(3)]


def line(base, unit):
    return [(base + i) * unit for i in range(3)]


@pytest.fixture(scope="module")
def record():
    return fuage.kit.load_cell(CELL, "tt")


@pytest.fixture
def result(record):
    cell_rise = grid(11, PS)
    cell_rise[1][2] = 50 * PS

    arcs = []
    for arc in fuage.kit.timing_arcs(record.cell):
        entry = {"pin": arc.pin, "related_pin": arc.related_pin, "timing_type": arc.timing_type,
                 "timing_sense": arc.timing_sense, "when": arc.when, "sdf_cond": None}
        if arc.timing_type == "rising_edge":
            entry.update(index_1=SLEWS, index_2=LOADS,
                         tables={"cell_rise": cell_rise, "cell_fall": grid(111, PS),
                                 "rise_transition": grid(211, PS), "fall_transition": grid(311, PS)})
        elif arc.timing_type in ("setup_rising", "hold_rising"):
            base = 400 if arc.timing_type == "setup_rising" else 600
            entry.update(index_1=SLEWS, index_2=SLEWS,
                         tables={"rise_constraint": grid(base, PS), "fall_constraint": grid(base + 100, PS)})
        elif arc.timing_type == "min_pulse_width":
            base = 800 if arc.when == "D" else 900
            entry.update(index_1=SLEWS, sdf_cond=arc.when.replace("!", "~"),
                         tables={"rise_constraint": line(base, PS), "fall_constraint": line(base + 50, PS)})
        arcs.append(entry)

    output_energy = grid(2.1, FJ)
    output_energy[0][0] = 0.9 * FJ
    power = [{"pin": "QN", "related_pin": "CLK", "when": None, "index_1": SLEWS, "index_2": LOADS,
              "tables": {"rise_power": output_energy, "fall_power": grid(3.1, FJ)}}]
    for pin in ("CLK", "D"):
        whens = []
        for group in record.cell.group("pin", pin).groups("internal_power"):
            if group.unquoted("when") not in whens:
                whens.append(group.unquoted("when"))
        for number, when in enumerate(whens):
            # the shipped scalar rise_power marks the clock edges that switch QN
            switching = pin == "CLK" and when in ("(D * QN)", "(!D * !QN)")
            power.append({"pin": pin, "related_pin": None, "when": when, "index_1": SLEWS,
                          "tables": {"rise_power": 0.0 if switching else line(1 + number, 0.1 * FJ),
                                     "fall_power": line(5 + number, 0.1 * FJ)}})

    states = fuage.kit.when_states(record.cell)
    return {"cell": CELL, "corner": TT.name, "area": record.cell.attr("area"),
            "arcs": arcs, "power": power,
            "pins": {"CLK": {"rise_capacitance": 0.47 * FF, "fall_capacitance": 0.52 * FF},
                     "D": {"rise_capacitance": 0.61 * FF, "fall_capacitance": 0.58 * FF}},
            "leakage": {when: (150 + 2.5 * number) * PW for number, when in enumerate(states)}}


def write(tmp_path, record, result, corner=TT, header=None, comments=COMMENTS):
    path = tmp_path / f"fuage_{corner.name}.lib"
    return write_library(path, header or record.header, corner, [(record.cell, result)], comments)


def values(table):
    return [[float(value) for value in unquote(row).split(",")] for row in table.complexes("values")[0].args]


def numbers(complex_item):
    return [float(value) for value in unquote(", ".join(complex_item.args)).replace(",", " ").split()]


def template(library, table):
    found = [group for kind in ("lu_table_template", "power_lut_template")
             for group in library.groups(kind) if group.name == table.args[0]]
    assert len(found) == 1, table.args[0]
    return found[0]


def timing(library, pin, timing_type, when=None):
    groups = [group for group in library.group("cell", CELL).group("pin", pin).groups("timing")
              if group.unquoted("timing_type") == timing_type and group.unquoted("when") == when]
    assert len(groups) == 1
    return groups[0]


@pytest.fixture
def library(tmp_path, record, result):
    path = write(tmp_path, record, result)
    return parse(path.read_text(), str(path))


# Units

def test_delay_tables_in_ps(library):
    arc = timing(library, "QN", "rising_edge")
    rise = arc.group("cell_rise")
    assert values(rise)[1][2] == 50
    assert values(rise) == [[11, 12, 13], [21, 22, 50], [31, 32, 33]]
    assert values(arc.group("cell_fall")) == [[111, 112, 113], [121, 122, 123], [131, 132, 133]]
    assert values(arc.group("rise_transition"))[0] == [211, 212, 213]
    assert values(arc.group("fall_transition"))[2] == [331, 332, 333]

    indices = template(library, rise)
    assert numbers(indices.complexes("index_1")[0]) == [7, 21, 63]
    assert numbers(indices.complexes("index_2")[0]) == [0.6, 1.8, 5.4]
    assert indices.unquoted("variable_1") == "input_net_transition"
    assert indices.unquoted("variable_2") == "total_output_net_capacitance"


def test_constraint_tables_in_ps(library):
    setup = timing(library, "D", "setup_rising")
    assert values(setup.group("rise_constraint"))[2][1] == 421
    assert values(setup.group("fall_constraint"))[0][0] == 500
    hold = timing(library, "D", "hold_rising")
    assert values(hold.group("rise_constraint"))[1][0] == 610
    indices = template(library, hold.group("rise_constraint"))
    assert numbers(indices.complexes("index_1")[0]) == [7, 21, 63]
    assert numbers(indices.complexes("index_2")[0]) == [7, 21, 63]

    high = timing(library, "CLK", "min_pulse_width", "D")
    assert values(high.group("rise_constraint")) == [[800, 801, 802]]
    assert values(high.group("fall_constraint")) == [[850, 851, 852]]
    assert high.unquoted("sdf_cond") == "D"
    low = timing(library, "CLK", "min_pulse_width", "!D")
    assert values(low.group("rise_constraint")) == [[900, 901, 902]]
    assert numbers(template(library, low.group("rise_constraint")).complexes("index_1")[0]) == [7, 21, 63]


def test_capacitance_in_ff(library):
    cell = library.group("cell", CELL)
    clock = cell.group("pin", "CLK")
    assert float(clock.attr("rise_capacitance")) == 0.47
    assert float(clock.attr("fall_capacitance")) == 0.52
    assert float(clock.attr("capacitance")) == 0.52
    data = cell.group("pin", "D")
    assert float(data.attr("rise_capacitance")) == 0.61
    assert float(data.attr("fall_capacitance")) == 0.58
    # the greater of the two, with rise above fall here and below it on CLK
    assert float(data.attr("capacitance")) == 0.61
    assert cell.group("pin", "QN").attr("capacitance") is None


def test_leakage_in_pw(library, result):
    assert library.unquoted("leakage_power_unit") == "1pW"
    cell = library.group("cell", CELL)
    written = {group.unquoted("when"): float(group.attr("value")) for group in cell.groups("leakage_power")}
    assert written["(CLK * D * !QN)"] == 150
    assert written == {when: pytest.approx(value / PW) for when, value in result["leakage"].items()}

    # mean over the eight states
    assert float(cell.attr("cell_leakage_power")) == pytest.approx(150 + 2.5 * 3.5)


def test_energy_in_fj(library):
    pin = library.group("cell", CELL).group("pin", "QN")
    (output,) = pin.groups("internal_power")
    assert output.unquoted("related_pin") == "CLK"
    rise = output.group("rise_power")
    assert values(rise)[0][0] == 0.9
    assert values(rise)[2][2] == pytest.approx(24.1)
    assert values(output.group("fall_power"))[1][1] == pytest.approx(14.1)
    indices = template(library, rise)
    assert numbers(indices.complexes("index_1")[0]) == [7, 21, 63]
    assert numbers(indices.complexes("index_2")[0]) == [0.6, 1.8, 5.4]

    clock = {group.unquoted("when"): group for group in
             library.group("cell", CELL).group("pin", "CLK").groups("internal_power")}
    assert clock["(D * QN)"].group("rise_power").args == ["scalar"]
    assert values(clock["(D * QN)"].group("rise_power")) == [[0]]
    assert values(clock["(D * !QN)"].group("rise_power")) == [[pytest.approx(0.2), pytest.approx(0.3),
                                                                pytest.approx(0.4)]]
    data = {group.unquoted("when"): group for group in
            library.group("cell", CELL).group("pin", "D").groups("internal_power")}
    assert set(data) == {"CLK", "!CLK"}
    assert values(data["!CLK"].group("fall_power")) == [[pytest.approx(0.6), pytest.approx(0.7),
                                                         pytest.approx(0.8)]]


# Header

def test_header(tmp_path, record, library):
    assert library.args == ["fuage_tt_0p70v_25c"]
    assert float(library.attr("nom_voltage")) == 0.7
    assert float(library.attr("nom_temperature")) == 25
    (conditions,) = library.groups("operating_conditions")
    assert float(conditions.attr("temperature")) == 25
    assert float(conditions.attr("voltage")) == 0.7
    assert library.unquoted("default_operating_conditions") == conditions.name
    assert library.unquoted("time_unit") == "1ps"

    for edge in ("rise", "fall"):
        for name in (f"slew_lower_threshold_pct_{edge}", f"slew_upper_threshold_pct_{edge}",
                     f"input_threshold_pct_{edge}", f"output_threshold_pct_{edge}"):
            assert library.attr(name) == record.header.attr(name)
        assert float(library.attr(f"slew_lower_threshold_pct_{edge}")) == 10
        assert float(library.attr(f"slew_upper_threshold_pct_{edge}")) == 90
        assert float(library.attr(f"input_threshold_pct_{edge}")) == 50
        assert float(library.attr(f"output_threshold_pct_{edge}")) == 50

    text = (tmp_path / "fuage_tt_0p70v_25c.lib").read_text()
    assert "normalized_driver_waveform" not in text
    assert "driver_waveform" not in text
    for comment in COMMENTS:
        assert comment in text.split("library (")[0]


def test_comment_closing_rejected(tmp_path, record, result):
    with pytest.raises(WriterError, match=r"\*/"):
        write(tmp_path, record, result, comments=["tables end here */ library (x) {"])


@pytest.mark.parametrize("process", ["ss", "tt"])
def test_corner_voltage(tmp_path, result, process):
    # The ss header already ships 0.63 V, so only the tt record shows that the rails follow the corner.
    record = fuage.kit.load_cell(CELL, process)
    path = write(tmp_path, record, result, corner=SS)
    library = parse(path.read_text())
    assert library.args == ["fuage_ss_0p63v_100c"]
    rails = {unquote(item.args[0]): float(item.args[1]) for item in library.complexes("voltage_map")}
    assert rails["VDD"] == 0.63
    assert float(library.group("input_voltage").attr("vih")) == 0.63
    assert float(library.group("output_voltage").attr("voh")) == 0.63
    assert float(library.attr("nom_voltage")) == 0.63
    assert float(library.attr("nom_temperature")) == 100


# Readers

def test_opensta_reads_cleanly(tmp_path, record, result):
    path = write(tmp_path, record, result)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\n"
                      f"puts \"found [get_name [get_lib_cells fuage_tt_0p70v_25c/{CELL}]]\"\n"
                      f"report_lib_cell fuage_tt_0p70v_25c/{CELL}\n")
    run = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True,
                         timeout=120)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert "Warning" not in output and "Error" not in output, output

    assert f"found {CELL}" in output
    assert re.search(r"CLK -> QN\s+Reg Clk to Q", output), output
    assert re.search(r"CLK -> D\s+setup\s", output), output
    assert re.search(r"CLK -> D\s+hold\s", output), output
    assert re.search(r"CLK input 0\.47-0\.52", output), output


def without_constraints(result):
    kept = copy.deepcopy(result)
    kept["left_out"] = ["setup_rising", "hold_rising", "min_pulse_width"]
    kept["arcs"] = [arc for arc in kept["arcs"] if arc["timing_type"] not in kept["left_out"]]
    return kept


def test_a_cell_without_its_constraint_tables_is_whole_for_opensta_and_yosys(tmp_path, record, result):
    path = write(tmp_path, record, without_constraints(result))
    library = parse(path.read_text())
    cell = library.groups("cell")[0]
    assert cell.groups("ff") and timing(library, "QN", "rising_edge") is not None
    assert {pin.args[0] for pin in cell.groups("pin")} == {"CLK", "D", "QN"}
    types = [group.attr("timing_type") for pin in cell.groups("pin") for group in pin.groups("timing")]
    assert types == ["rising_edge"]

    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nreport_lib_cell fuage_tt_0p70v_25c/{CELL}\n")
    run = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=120)
    output = run.stdout + run.stderr
    assert run.returncode == 0 and "Warning" not in output and "Error" not in output, output
    assert re.search(r"CLK -> QN\s+Reg Clk to Q", output), output
    run = subprocess.run(["yosys", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr


def test_a_left_out_arc_that_the_cell_does_not_have_is_refused(tmp_path, record, result):
    kept = without_constraints(result)
    kept["left_out"].append("setup_falling")
    with pytest.raises(WriterError, match=r"left out \['setup_falling'\]"):
        write(tmp_path, record, kept)


def test_an_arc_left_out_without_a_word_is_still_missing(tmp_path, record, result):
    kept = without_constraints(result)
    kept["left_out"] = ["setup_rising", "min_pulse_width"]
    with pytest.raises(WriterError, match="missing .*hold_rising"):
        write(tmp_path, record, kept)


def test_yosys_reads(tmp_path, record, result):
    path = write(tmp_path, record, result)
    run = subprocess.run(["yosys", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True,
                         timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr


# Refusals

def test_input_without_capacitance(tmp_path, record, result):
    del result["pins"]["D"]
    with pytest.raises(WriterError, match="input D has no measured capacitance"):
        write(tmp_path, record, result)


def test_missing_arc(tmp_path, record, result):
    result["arcs"] = [arc for arc in result["arcs"] if arc["timing_type"] != "hold_rising"]
    with pytest.raises(WriterError, match=r"missing \[\('D', 'CLK', 'hold_rising', ''\)\]"):
        write(tmp_path, record, result)


def test_extra_arc(tmp_path, record, result):
    extra = copy.deepcopy(next(arc for arc in result["arcs"] if arc["timing_type"] == "rising_edge"))
    extra["timing_type"] = "falling_edge"
    result["arcs"].append(extra)
    with pytest.raises(WriterError, match="extra .*falling_edge"):
        write(tmp_path, record, result)


def test_empty_leakage(tmp_path, record, result):
    result["leakage"] = {}
    with pytest.raises(WriterError, match="leakage states differ"):
        write(tmp_path, record, result)


def test_foreign_leakage_state(tmp_path, record, result):
    first = next(iter(result["leakage"]))
    result["leakage"]["(nokit)"] = result["leakage"].pop(first)
    with pytest.raises(WriterError, match=r"leakage states differ.*\(nokit\)"):
        write(tmp_path, record, result)


def test_missing_power_group(tmp_path, record, result):
    result["power"] = [power for power in result["power"]
                       if not (power["pin"] == "CLK" and power.get("when") == "(D * !QN)")]
    with pytest.raises(WriterError, match=r"internal power differ.*D \* !QN"):
        write(tmp_path, record, result)


def test_duplicated_arc(tmp_path, record, result):
    result["arcs"].append(dict(result["arcs"][0]))
    with pytest.raises(WriterError, match=r"extra \[\("):
        write(tmp_path, record, result)


def test_header_without_time_unit(tmp_path, record, result):
    header = record.header
    kept = [item for item in header.items if not (isinstance(item, Attribute) and item.name == "time_unit")]
    with pytest.raises(WriterError, match="time_unit"):
        write(tmp_path, record, result, header=Group(header.kind, header.args, kept, header.line))
    assert not (tmp_path / "fuage_tt_0p70v_25c.lib").exists()

import pytest

from fuage.kit import (
    DROPPED, Corner, KitError, Transistor, library_corner, load_cell, read_subckt, templates,
    timing_arcs, when_states,
)
from fuage.liberty.reader import Group

CELLS = [
    "DFFHQNx1_ASAP7_75t_R",
    "DFFHQNx3_ASAP7_75t_L",
    "DHLx1_ASAP7_75t_R",
    "DLLx1_ASAP7_75t_SL",
    "ICGx1_ASAP7_75t_R",
    "SDFHx1_ASAP7_75t_R",
]


def walk(group):
    for item in group.items:
        yield item
        if isinstance(item, Group):
            yield from walk(item)


@pytest.fixture(scope="module")
def dff():
    return load_cell("DFFHQNx1_ASAP7_75t_R", "tt")


def test_dff_netlist(dff):
    assert (dff.flavour, dff.device_vt) == ("R", "rvt")
    assert dff.ports == ["VSS", "VDD", "CLK", "D", "QN"]
    assert len(dff.transistors) == 24
    assert [device.name for device in dff.transistors] == [f"M{number}" for number in range(24)]

    # M15 and M16 each continue on a + line
    assert dff.transistors[15] == Transistor("M15", "N_M15_d", "N_M15_g", "N_M15_s", "VDD",
                                             "pmos_rvt", 3)
    assert dff.transistors[16].nfin == 1
    assert dff.transistors[0].model == "nmos_rvt"


def test_dff_files(dff):
    assert dff.files.netlist.name == "asap7sc7p5t_28_R.sp"
    assert dff.files.model_card.name == "7nm_TT.pm"
    assert dff.files.osdi.name == "bsimcmg.osdi"
    assert dff.files.liberty.name.startswith("asap7sc7p5t_SEQ_RVT_TT_nldm_")


def test_dff_header(dff):
    header = dff.header
    assert header.unquoted("time_unit") == "1ps"
    assert header.groups("cell") == []
    assert header.groups("normalized_driver_waveform") == []
    assert header.group("operating_conditions")
    assert header.group("input_voltage") and header.group("output_voltage")
    assert [item.args[0] for item in header.complexes("voltage_map")] == ["VDD", "VSS", "GND"]
    assert library_corner(header, "tt") == Corner("PVT_0P7V_25C", "tt", 0.7, 25.0)

    found = templates(header)
    delay = found["delay_template_7x7"]
    assert delay.kind == "lu_table_template"
    assert delay.variables == ["input_net_transition", "total_output_net_capacitance"]
    assert [len(index) for index in delay.indices] == [7, 7]
    assert delay.indices[1][-1] == 46.08
    assert [len(index) for index in found["constraint_template_7x7"].indices] == [7, 7]
    assert found["power_template_7x7"].kind == "power_lut_template"


def test_dff_cell_holds_no_shipped_numbers(dff):
    cell = dff.cell
    assert cell.name == "DFFHQNx1_ASAP7_75t_R"
    assert cell.attr("area") == "0.2916"
    present = {item.name for item in walk(cell) if not isinstance(item, Group)}
    assert not present & DROPPED

    clock = cell.group("pin", "CLK")
    assert clock.attr("clock") == "true"
    assert clock.attr("max_transition") == "320"
    assert cell.group("pin", "QN").attr("max_capacitance") == "46.08"
    assert cell.group("ff").unquoted("next_state") == "!D"


def test_dff_arcs(dff):
    arcs = {(arc.pin, arc.related_pin, arc.timing_type, arc.when): arc
            for arc in timing_arcs(dff.cell)}
    delay = arcs[("QN", "CLK", "rising_edge", None)]
    assert delay.timing_sense == "non_unate"
    assert delay.tables == ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]
    assert arcs[("D", "CLK", "setup_rising", None)].tables == ["rise_constraint", "fall_constraint"]
    assert ("D", "CLK", "hold_rising", None) in arcs
    assert ("CLK", "CLK", "min_pulse_width", "D") in arcs
    assert ("CLK", "CLK", "min_pulse_width", "!D") in arcs

    states = when_states(dff.cell)
    assert len(states) == 8
    assert states[0] == "(CLK * D * !QN)"


@pytest.mark.parametrize("process", ["tt", "ff", "ss"])
@pytest.mark.parametrize("name", CELLS)
def test_project_cells_load(name, process):
    record = load_cell(name, process)
    assert record.cell.name == name
    assert record.ports[:2] == ["VSS", "VDD"]
    assert {device.model for device in record.transistors} == {
        f"nmos_{record.device_vt}", f"pmos_{record.device_vt}"}
    assert timing_arcs(record.cell)
    assert library_corner(record.header, process).process == process


# Failures

NETLIST = """* nokit test netlist
.subckt nokit_DFF_ASAP7_75t_R VSS VDD A
+ Y
M0 Y N_M0_g VSS VSS nmos_rvt L=2e-08 W=2.7e-08
+ nfin=1 $X=0.1 $Y=0.2
* a comment between cards
M1 Y N_M1_g VDD VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2 $X=0.1
+ $Y=0.2
.ends
"""

LIBERTY = """library (nokit) {
  time_unit : "1ps";
  cell (nokit_LATCH_ASAP7_75t_R) { area : 1; }
}
"""

LIBERTY_GLOB = "asap7sc7p5t_SEQ_RVT_TT_nldm_*.lib"


def kit_tree(root, netlist=True, model_card=True, osdi=True, liberty=()):
    pdk = root / "pdk"
    flow = root / "flow"
    if netlist:
        (pdk / "asap7/netlist").mkdir(parents=True)
        (pdk / "asap7/netlist/asap7sc7p5t_28_R.sp").write_text(NETLIST)
    if model_card:
        (pdk / "asap7/models/ngspice").mkdir(parents=True)
        (pdk / "asap7/models/ngspice/7nm_TT.pm").write_text("* nokit model card\n")
    if osdi:
        (pdk / "asap7/models/osdi").mkdir(parents=True)
        (pdk / "asap7/models/osdi/bsimcmg.osdi").write_bytes(b"")
    directory = flow / "platforms/asap7/lib/NLDM"
    directory.mkdir(parents=True)
    for name in liberty:
        (directory / name).write_text(LIBERTY)
    return pdk, flow


@pytest.fixture
def point_at(monkeypatch):
    def point(pdk, flow):
        monkeypatch.setenv("PDK_ROOT", str(pdk))
        monkeypatch.setenv("FLOW_HOME", str(flow))
    return point


def test_unknown_flavour():
    with pytest.raises(KitError) as raised:
        load_cell("nokit_DFF", "tt")
    message = str(raised.value)
    assert "nokit_DFF" in message
    for suffix in ("_ASAP7_75t_R", "_ASAP7_75t_L", "_ASAP7_75t_SL"):
        assert suffix in message


def test_unknown_process():
    with pytest.raises(KitError, match="'nokit'.*tt, ff, ss"):
        load_cell("DFFHQNx1_ASAP7_75t_R", "nokit")


@pytest.mark.parametrize("variable", ["PDK_ROOT", "FLOW_HOME"])
def test_missing_environment(monkeypatch, variable):
    monkeypatch.delenv(variable)
    with pytest.raises(KitError, match=f"environment variable {variable} is not set"):
        load_cell("DFFHQNx1_ASAP7_75t_R", "tt")


def test_missing_netlist(tmp_path, point_at):
    point_at(tmp_path, tmp_path)
    expected = tmp_path / "asap7/netlist/asap7sc7p5t_28_R.sp"
    with pytest.raises(KitError, match="netlist") as raised:
        load_cell("DFFHQNx1_ASAP7_75t_R", "tt")
    assert str(expected) in str(raised.value)


def test_missing_model_card(tmp_path, point_at):
    pdk, flow = kit_tree(tmp_path, model_card=False)
    point_at(pdk, flow)
    expected = pdk / "asap7/models/ngspice/7nm_TT.pm"
    with pytest.raises(KitError, match="model card") as raised:
        load_cell("DFFHQNx1_ASAP7_75t_R", "tt")
    assert str(expected) in str(raised.value)


def test_missing_osdi(tmp_path, point_at):
    pdk, flow = kit_tree(tmp_path, osdi=False)
    point_at(pdk, flow)
    with pytest.raises(KitError, match="OSDI") as raised:
        load_cell("DFFHQNx1_ASAP7_75t_R", "tt")
    assert str(pdk / "asap7/models/osdi/bsimcmg.osdi") in str(raised.value)


def test_missing_liberty(tmp_path, point_at):
    pdk, flow = kit_tree(tmp_path)
    point_at(pdk, flow)
    with pytest.raises(KitError, match="Liberty") as raised:
        load_cell("DFFHQNx1_ASAP7_75t_R", "tt")
    assert str(flow / "platforms/asap7/lib/NLDM" / LIBERTY_GLOB) in str(raised.value)


def test_several_liberty_matches(tmp_path, point_at):
    names = ["asap7sc7p5t_SEQ_RVT_TT_nldm_000001.lib", "asap7sc7p5t_SEQ_RVT_TT_nldm_000002.lib.gz"]
    pdk, flow = kit_tree(tmp_path, liberty=names)
    point_at(pdk, flow)
    with pytest.raises(KitError, match="ambiguous") as raised:
        load_cell("DFFHQNx1_ASAP7_75t_R", "tt")
    for name in names:
        assert name in str(raised.value)


def test_cell_absent_from_netlist():
    with pytest.raises(KitError, match=r"no '\.subckt nokit_DFF_ASAP7_75t_R' line in .*asap7sc7p5t_28_R\.sp"):
        load_cell("nokit_DFF_ASAP7_75t_R", "tt")


def test_cell_absent_from_liberty(tmp_path, point_at):
    pdk, flow = kit_tree(tmp_path, liberty=["asap7sc7p5t_SEQ_RVT_TT_nldm_000001.lib"])
    point_at(pdk, flow)
    with pytest.raises(KitError) as raised:
        load_cell("nokit_DFF_ASAP7_75t_R", "tt")
    message = str(raised.value)
    assert "no 'cell (nokit_DFF_ASAP7_75t_R)'" in message
    assert "asap7sc7p5t_SEQ_RVT_TT_nldm_000001.lib" in message


def test_small_netlist_continuations(tmp_path):
    pdk, _ = kit_tree(tmp_path)
    ports, transistors = read_subckt(pdk / "asap7/netlist/asap7sc7p5t_28_R.sp",
                                     "nokit_DFF_ASAP7_75t_R")
    assert ports == ["VSS", "VDD", "A", "Y"]
    assert [(device.name, device.nfin) for device in transistors] == [("M0", 1), ("M1", 2)]

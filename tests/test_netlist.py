import os
from pathlib import Path

import pytest

from fuage.netlist import NetlistError, node_names, write_cell

CELL = "DFFHQNx1_ASAP7_75t_R"
DEVICES = [f"NM{number}" for number in range(24)]
CONTINUED = ["NM15", "NM16", "NM19", "NM20"]


@pytest.fixture(scope="module")
def kit():
    return Path(os.environ["PDK_ROOT"]) / "asap7" / "netlist" / "asap7sc7p5t_28_R.sp"


def device_lines(path):
    lines = path.read_text().splitlines()
    return {line.split()[0]: (index, line) for index, line in enumerate(lines) if line.startswith("NM")}, lines


def delvtrand(line):
    tokens = line.split()
    index = next(number for number, token in enumerate(tokens) if token.startswith("DELVTRAND="))
    return tokens, index


def test_written_devices(kit, tmp_path):
    devices, lines = device_lines(write_cell(kit, CELL, {}, tmp_path / "dff.sp"))
    assert list(devices) == DEVICES
    assert not [line for line in lines if line.startswith(("M", "m"))]

    for name, (_, line) in devices.items():
        assert "$" not in line, name
        tokens, index = delvtrand(line)
        assert not [token for token in tokens if token.lower().startswith("w=")], name
        assert tokens[index - 1].startswith("nfin="), name
        assert tokens[index] == "DELVTRAND=0", name


def test_continued_devices_are_one_line(kit, tmp_path):
    devices, lines = device_lines(write_cell(kit, CELL, {}, tmp_path / "dff.sp"))
    for name in CONTINUED:
        index, line = devices[name]
        assert not lines[index + 1].startswith("+"), name
    assert devices["NM15"][1] == "NM15 N_M15_d N_M15_g N_M15_s VDD pmos_rvt L=2e-08 nfin=3 DELVTRAND=0"
    assert devices["NM20"][1] == "NM20 N_M20_d N_M20_g N_M20_s VDD pmos_rvt L=2e-08 nfin=1 DELVTRAND=0"


def test_shift_on_one_device(kit, tmp_path):
    devices, _ = device_lines(write_cell(kit, CELL, {"M3": 0.05}, tmp_path / "dff.sp"))
    shifted = {name: delvtrand(line) for name, (_, line) in devices.items()}
    assert {name: tokens[index] for name, (tokens, index) in shifted.items()} == {
        name: "DELVTRAND=-0.05" if name == "NM3" else "DELVTRAND=0" for name in DEVICES}


def test_shift_on_unknown_device(kit, tmp_path):
    with pytest.raises(NetlistError, match="M99"):
        write_cell(kit, CELL, {"M3": 0.05, "M99": 0.05}, tmp_path / "dff.sp")
    assert not (tmp_path / "dff.sp").exists()


def test_cell_absent(kit, tmp_path):
    with pytest.raises(NetlistError, match="nokit_DFF"):
        write_cell(kit, "nokit_DFF", {}, tmp_path / "dff.sp")


def test_nfin_on_continuation_line(tmp_path):
    # ngspice ends a physical line at '$', but the card still goes on after '+'
    netlist = tmp_path / "nokit.sp"
    netlist.write_text(".subckt nokit_DFF d g s b\n"
                       "M1 d g s b nmos_rvt L=2e-08 W=2.7e-08 $X=1\n"
                       "+ nfin=1 $Y=2\n"
                       ".ends\n")
    devices, lines = device_lines(write_cell(netlist, "nokit_DFF", {}, tmp_path / "out.sp"))
    assert devices["NM1"][1] == "NM1 d g s b nmos_rvt L=2e-08 nfin=1 DELVTRAND=0"
    assert not [line for line in lines if line.startswith("+")]


def test_node_names(kit):
    names = node_names(kit, CELL)

    # inner nodes of PM_%CLK, its ports left out
    prefix = "xdut.x_pm_dffhqnx1_asap7_75t_r%clk."
    clock = {name for name in names["parasitic"] if name.startswith(prefix)}
    assert clock == {prefix + str(node) for node in [10, 11, 12, 13, 14, *range(18, 26)]}
    assert all(name.startswith("xdut.x_pm_dffhqnx1_asap7_75t_r%") for name in names["parasitic"])
    assert len(set(names["parasitic"])) == len(names["parasitic"])

    assert names["device"] == [f"n.xdut.{device.lower()}#{node}" for device in DEVICES for node in ("di", "t")]
    assert "xdut.n_m0_g" in names["cell"]
    assert not {"xdut.vss", "xdut.vdd", "xdut.clk", "xdut.d", "xdut.qn"} & set(names["cell"])


def test_node_names_of_another_instance(kit):
    names = node_names(kit, CELL, instance="xcell")
    assert all(name.startswith("xcell.") for name in names["cell"] + names["parasitic"])
    assert names["device"][:2] == ["n.xcell.nm0#di", "n.xcell.nm0#t"]

import math
import os
import subprocess
from pathlib import Path

import pytest

from fuage import cli, device
from fuage.check.limits import LimitError
from fuage.check.vt import main, run, shift_fault, shifts_mv
from fuage.device import (DeviceCorner, ThresholdError, device_tables, device_thresholds, drain_axis, gate_axis,
                          read_sweep, threshold_voltages, write_thresholds)
from fuage.lut import TableError, read_table
from fuage.netlist import bare_device, write_cell
from fuage.spice.deck import render
from fuage.spice.run import Runner

SWEEP = Path(__file__).parent / "cases" / "vt_sweep.sp"
LIMITS = Path(__file__).parents[1] / "spec" / "limits.toml"
PDK = Path(os.environ["PDK_ROOT"]) / "asap7"
CARD = PDK / "models" / "ngspice" / "7nm_TT.pm"
OSDI = PDK / "models" / "osdi" / "bsimcmg.osdi"
KIT = PDK / "netlist" / "asap7sc7p5t_28_R.sp"
INVERTER = "INVx1_ASAP7_75t_R"
CORNER = DeviceCorner("tt_25c", "7nm_TT", CARD, OSDI, 25.0, 0.7)


@pytest.fixture(scope="module")
def runner(tmp_path_factory):
    return Runner(tmp_path_factory.mktemp("build"))


def line(model, nfin=3, delvtrand=0.0):
    return f"NM0 d g s b {model} L=2e-08 nfin={nfin} DELVTRAND={delvtrand:g}"


def extract(runner, device_line, **options):
    return threshold_voltages(runner, CARD, OSDI, device_line, 25.0, 0.7, **options)


def plain_sweep(folder, model, nfin, vds, start, end, step):
    """|Vgs| and |Id| from a separate ngspice run whose signed voltages are set here."""
    sign = 1 if model.startswith("nmos") else -1
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(render(SWEEP, model_card=CARD, model=model, nfin=nfin, vds=sign * vds,
                                           start=sign * start, end=sign * end, step=sign * step))
    (folder / ".spiceinit").write_text(f"osdi {OSDI}\n")
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=dict(os.environ, HOME=str(folder)),
                   stdin=subprocess.DEVNULL, capture_output=True, check=True)

    rows = [[float(value) for value in text.split()] for text in (folder / "sweep.txt").read_text().splitlines()
            if text.strip()]
    return [(abs(gate), current) for gate, current in rows]


def second_reading(folder, model, nfin, vds):
    """Vt from a separate ngspice run on a 2.5 mV grid, read in log(Id) here."""
    points = plain_sweep(folder, model, nfin, vds, 0.0005, 0.7, 0.0025)
    target = 100e-9 * nfin
    for (low_gate, low_current), (high_gate, high_current) in zip(points, points[1:]):
        if low_current < target <= high_current:
            fraction = math.log(target / low_current) / math.log(high_current / low_current)
            return low_gate + fraction * (high_gate - low_gate)
    raise AssertionError(f"the second sweep of {model} never reaches {target} A")


# extraction

def test_nmos_rvt_fresh_vt_is_plausible(runner):
    found = extract(runner, line("nmos_rvt"))
    assert set(found) == {0.05, 0.7}
    assert 0.20 < found[0.05] < 0.33
    # DIBL lowers Vt at full drain voltage, by tens of mV rather than hundreds
    assert 0.005 < found[0.05] - found[0.7] < 0.08


@pytest.mark.parametrize("model, nfin", [("nmos_rvt", 3), ("pmos_rvt", 3), ("nmos_slvt", 1), ("pmos_lvt", 2)])
def test_agrees_with_a_second_sweep(runner, tmp_path, model, nfin):
    found = extract(runner, line(model, nfin))
    for vds, vt in found.items():
        assert vt == pytest.approx(second_reading(tmp_path / f"{vds:g}", model, nfin, vds), abs=1e-3)


@pytest.mark.parametrize("device", ["M0", "M1"])
def test_ageing_shift_raises_vt_through_the_writer(runner, tmp_path, device):
    fresh, aged = [
        next(text for text in write_cell(KIT, INVERTER, shifts, tmp_path / f"{tag}.sp").read_text().splitlines()
             if text.startswith(f"N{device} "))
        for tag, shifts in (("fresh", {}), ("aged", {device: 0.03}))]
    before = extract(runner, fresh, vds_list=[0.05])[0.05]
    after = extract(runner, aged, vds_list=[0.05])[0.05]
    assert after - before == pytest.approx(0.03, abs=3e-4)


def test_no_crossing_in_the_sweep(runner):
    with pytest.raises(ThresholdError, match="does not cross 300 nA"):
        extract(runner, line("nmos_rvt", delvtrand=-0.5))
    with pytest.raises(ThresholdError, match="sweep from 0 to 0.1 V"):
        extract(runner, line("pmos_rvt"), sweep_end=0.1)


def test_device_line_must_name_a_transistor_model(runner):
    with pytest.raises(ThresholdError, match="neither nmos_ nor pmos_"):
        extract(runner, line("res_rvt"))


@pytest.mark.parametrize("model", ["nmosrvt", "pmos", "Pmos-slvt"])
def test_model_without_the_underscore_is_not_a_transistor(model):
    with pytest.raises(ThresholdError, match="neither nmos_ nor pmos_"):
        device.device_parts(line(model))


def test_model_prefix_in_either_case_is_a_transistor():
    assert device.device_parts(line("PMOS_SLVT"))[:3] == ("NM0", "pmos", 3)


# check comparison

@pytest.mark.parametrize("factor, passes", [(1.0501, False), (1.0499, True), (0.9499, False), (0.9501, True)])
def test_shift_limit(factor, passes):
    assert (shift_fault(37.0, 37.0 * factor, 5.0) is None) == passes


def test_wrong_sign_fails():
    assert "wrong way" in shift_fault(13.0, -13.0, 5.0)
    assert "wrong way" in shift_fault(13.0, 0.0, 5.0)


def test_shifts_from_the_limits_file():
    assert shifts_mv(LIMITS) == [13.0, 37.0, 61.0]


def test_missing_limits_file(tmp_path, monkeypatch, capsys):
    with pytest.raises(LimitError, match="no limits file"):
        run(tmp_path / "build", tmp_path / "limits.toml")

    monkeypatch.chdir(tmp_path)
    assert main() == 2
    output = capsys.readouterr().out
    assert output.startswith("vt: ERROR, the check could not run: no limits file")
    assert "FAIL" not in output


# device tables

def test_axes():
    gates = gate_axis(0.7)
    assert len(gates) == 141 and gates[0] == 0.0 and gates[-1] == 0.7 and gates[1] == 0.005
    drains = drain_axis(0.63)
    assert drains[0] == 0.0 and drains[-2:] == [0.6, 0.63] and drains[1] == 0.001
    with pytest.raises(TableError, match="5 mV steps"):
        gate_axis(0.633)
    with pytest.raises(TableError, match="outside the"):
        drain_axis(1.2)


@pytest.mark.parametrize("model", ["nmos_rvt", "pmos_rvt"])
def test_table_agrees_with_a_second_sweep(runner, tmp_path, model):
    table = device_tables(runner, CORNER, [(model, 2)])[model, 2]
    column = table.drains.index(0.05)
    second = dict(plain_sweep(tmp_path, model, 2, 0.05, 0.0, 0.7, 0.005))
    for gate in (0.2, 0.4, 0.7):
        row = table.gates.index(gate)
        expected = next(current for found, current in second.items() if abs(found - gate) < 1e-9)
        assert table.currents[row][column] == pytest.approx(expected, rel=1e-3)
    # a fully on device carries tens of microamps, whatever its polarity
    assert 2e-5 < table.current(0.7, 0.7) < 2e-4


def test_sweep_with_its_drain_off_the_grid_fails():
    gates, drains = gate_axis(0.7), drain_axis(0.7)
    voltages = [drain for drain in drains for _ in gates]
    currents = [1e-6] * len(voltages)
    table = read_sweep({"drain_voltage": voltages, "drain_current": currents}, CORNER, "header", "good")
    assert table.drains == drains and table.currents[0] == [1e-6] * len(drains)

    # the last point of a column, not only its first, must sit on the grid
    voltages[2 * len(gates) - 1] += 1e-5
    with pytest.raises(TableError, match="the drain sat at 0.00101 V where the grid asks for 0.001 V"):
        read_sweep({"drain_voltage": voltages, "drain_current": currents}, CORNER, "header", "off")
    with pytest.raises(TableError, match="expected 141 by 36"):
        read_sweep({"drain_voltage": voltages[:-1], "drain_current": currents[:-1]}, CORNER, "header", "short")


def test_vt_file_agrees_with_a_second_sweep(runner, tmp_path):
    devices = [("nmos_sram", 1), ("pmos_slvt", 4)]
    found = device_thresholds(runner, CORNER, devices)
    path = write_thresholds(tmp_path / "vt.csv", CORNER, found)
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# fuage constant-current Vt") and "7nm_TT" in lines[0] and "25 C" in lines[0]
    assert lines[1] == "model,nfin,vt_v@vds=0.05,vt_v@vds=0.7"
    for line in lines[2:]:
        model, nfin, linear, saturated = line.split(",")
        for vds, vt in ((0.05, linear), (0.7, saturated)):
            assert float(vt) == pytest.approx(second_reading(tmp_path / f"{model}_{vds:g}", model, int(nfin), vds),
                                              abs=1e-3)


def test_shifted_table_raises_vt(runner):
    devices = [("pmos_rvt", 1)]
    fresh = device_thresholds(runner, CORNER, devices)[devices[0]]
    aged = device_thresholds(runner, CORNER, devices, shift=0.03)[devices[0]]
    for vds in fresh:
        assert aged[vds] - fresh[vds] == pytest.approx(0.03, abs=3e-4)
    table = device_tables(runner, CORNER, devices, shift=0.03)[devices[0]]
    assert "threshold shift 30 mV" in table.header and "DELVTRAND=-0.03" in table.header


def test_bare_device_writes_the_ageing_sign():
    assert bare_device("pmos_lvt", 2, 0.013).endswith("pmos_lvt L=2e-08 nfin=2 DELVTRAND=-0.013")
    assert bare_device("nmos_lvt", 1, 0.0).endswith("DELVTRAND=0")


def test_fuage_devices_writes_a_corner(tmp_path, monkeypatch):
    monkeypatch.setattr(device, "FLAVOURS", ("sram",))
    monkeypatch.setattr(device, "FINS", (3,))
    scenario = tmp_path / "slow.toml"
    scenario.write_text(
        'cells = ["DFFHQNx1_ASAP7_75t_R"]\nduty_cells = ["DFFHQNx1_ASAP7_75t_R"]\nsignal_probability = 0.5\nclock_duty = 0.5\n'
        'scan_enable_probability = 0.0\nscan_data_probability = 0.5\nparams = "params/bti_assumed.toml"\n'
        'signoff = "signoff/fuage.toml"\n'
        '[[corner]]\nname = "ss_0p63v_100c"\nmodel_card = "7nm_SS"\nvdd = 0.63\ntemp = 100\nstress_time_s = 0\n'
        'tables = ["delay", "slew", "capacitance", "leakage", "energy"]\n'
        'cells = { DFFHQNx1_ASAP7_75t_R = "direct" }\n')
    monkeypatch.chdir(tmp_path)
    assert cli.main(["devices", str(scenario), "--shift-mv", "20"]) == 0

    folder = tmp_path / "build" / "slow" / "device" / "ss_0p63v_100c" / "shift_20mV"
    assert sorted(path.name for path in folder.iterdir()) == ["id_nmos_sram_nfin3.csv", "id_pmos_sram_nfin3.csv",
                                                               "vt.csv"]
    table = read_table(folder / "id_pmos_sram_nfin3.csv")
    assert "7nm_SS" in table.header and "100 C" in table.header and "threshold shift 20 mV" in table.header
    assert table.gates[-1] == 0.63 and table.drains[-1] == 0.63
    assert len((folder / "vt.csv").read_text().splitlines()) == 4

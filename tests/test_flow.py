import shutil
from pathlib import Path

import pytest

from fuage import flow
from fuage.char.flop import Flop
from fuage.duty import DeviceDuty, Probabilities, cell_states, write_csv
from fuage.scenario import load

ROOT = Path(__file__).parents[1]
FLOP = Flop(clock="CLK", data="D", output="QN", inverting=True)


@pytest.fixture
def scenario(tmp_path, monkeypatch):
    shutil.copytree(ROOT / "params", tmp_path / "params")
    (tmp_path / "scenarios").mkdir()
    shutil.copy(ROOT / "scenarios" / "ci.toml", tmp_path / "scenarios" / "ci.toml")
    monkeypatch.chdir(tmp_path)
    return load(Path("scenarios/ci.toml"))


def duty_file(scenario, stamp, column="shift_v@tt_0p70v_125c_1e8s"):
    path = flow.duty_path(scenario, "DFFHQNx1_ASAP7_75t_R")
    devices = [DeviceDuty("M0", "nmos_rvt", "N_M0_g", "VSS", [0] * 8, 0.5)]
    write_csv(path, cell_states(FLOP, Probabilities(0.5, 0.5, 0.0, 0.5)), devices, [stamp], {column.split("@")[1]: [0.02]})
    return path


def aged(scenario):
    return next(entry for entry in scenario.corners if entry.stress_time > 0)


def test_shifts_come_from_the_duty_file(scenario):
    duty_file(scenario, flow.stamp(flow.provenance(scenario)))
    shifts, source = flow.shifts_for(scenario, aged(scenario), "DFFHQNx1_ASAP7_75t_R")
    assert shifts == {"M0": 0.02}
    assert source.startswith("duty ")


def test_fresh_corner_takes_no_shift(scenario):
    fresh = next(entry for entry in scenario.corners if entry.stress_time == 0)
    assert flow.shifts_for(scenario, fresh, "DFFHQNx1_ASAP7_75t_R") == ({}, "")


def test_duty_file_from_other_params_is_refused(scenario):
    duty_file(scenario, flow.stamp(flow.provenance(scenario)))
    Path("params/bti_assumed.toml").write_text(Path("params/bti_assumed.toml").read_text() + "\n# edited\n")
    with pytest.raises(flow.FlowError, match="another scenario or params file"):
        flow.shifts_for(scenario, aged(scenario), "DFFHQNx1_ASAP7_75t_R")


def test_duty_file_from_other_scenario_is_refused(scenario):
    duty_file(scenario, flow.stamp(flow.provenance(scenario)))
    Path("scenarios/ci.toml").write_text(Path("scenarios/ci.toml").read_text().replace(
        "signal_probability = 0.5", "signal_probability = 0.99"))
    with pytest.raises(flow.FlowError, match="another scenario or params file"):
        flow.shifts_for(scenario, aged(scenario), "DFFHQNx1_ASAP7_75t_R")


def test_missing_duty_file_or_corner_column(scenario):
    with pytest.raises(flow.FlowError, match="no duty file"):
        flow.shifts_for(scenario, aged(scenario), "DFFHQNx1_ASAP7_75t_R")
    duty_file(scenario, flow.stamp(flow.provenance(scenario)), column="shift_v@nokit")
    with pytest.raises(flow.FlowError, match="no shifts for corner"):
        flow.shifts_for(scenario, aged(scenario), "DFFHQNx1_ASAP7_75t_R")

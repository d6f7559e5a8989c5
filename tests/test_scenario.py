from pathlib import Path

import pytest

from fuage.kit import Corner
from fuage.scenario import ScenarioError, load

ROOT = Path(__file__).parents[1]

SCENARIO = """cells = ["DFFHQNx1_ASAP7_75t_R"]
duty_cells = ["DFFHQNx1_ASAP7_75t_R", "SDFHx1_ASAP7_75t_R"]
signal_probability = 0.5
clock_duty = 0.5
scan_enable_probability = 0.0
scan_data_probability = 0.5
params = "params/bti_assumed.toml"

[[corner]]
name = "tt_0p70v_25c"
model_card = "7nm_TT"
vdd = 0.7
temp = 25
stress_time_s = 0
"""


def written(tmp_path, old="", new=""):
    path = tmp_path / "variant.toml"
    assert old in SCENARIO
    path.write_text(SCENARIO.replace(old, new))
    return path


def test_ci_scenario():
    scenario = load(ROOT / "scenarios" / "ci.toml")
    assert scenario.name == "ci"
    assert scenario.build == Path("build/ci")
    assert "DFFHQNx1_ASAP7_75t_R" in scenario.cells
    assert 0.0 <= scenario.clock_duty <= 1.0
    assert scenario.corners
    assert len(scenario.duty_cells) == 6 and set(scenario.cells) <= set(scenario.duty_cells)


def test_duty_cells_must_hold_every_characterised_cell(tmp_path):
    path = written(tmp_path, 'duty_cells = ["DFFHQNx1_ASAP7_75t_R", ', 'duty_cells = [')
    with pytest.raises(ScenarioError, match="DFFHQNx1_ASAP7_75t_R is missing"):
        load(path)


def test_duty_cell_named_twice(tmp_path):
    path = written(tmp_path, '"SDFHx1_ASAP7_75t_R"]', '"SDFHx1_ASAP7_75t_R", "SDFHx1_ASAP7_75t_R"]')
    with pytest.raises(ScenarioError, match="twice"):
        load(path)


def test_written_scenario(tmp_path):
    scenario = load(written(tmp_path))
    assert scenario.cells == ["DFFHQNx1_ASAP7_75t_R"]
    assert (scenario.signal_probability, scenario.clock_duty) == (0.5, 0.5)
    assert (scenario.scan_enable_probability, scenario.scan_data_probability) == (0.0, 0.5)
    corner = scenario.corner("tt_0p70v_25c")
    assert corner.corner == Corner("tt_0p70v_25c", "tt", 0.7, 25.0)
    assert (corner.model_card, corner.stress_time) == ("7nm_TT", 0.0)


def test_unknown_key(tmp_path):
    with pytest.raises(ScenarioError, match="unknown key clock_dutty"):
        load(written(tmp_path, "clock_duty", "clock_dutty"))


@pytest.mark.parametrize("key", ["clock_duty = 0.5\n", "signal_probability = 0.5\n",
                                 'params = "params/bti_assumed.toml"\n'])
def test_missing_key(tmp_path, key):
    with pytest.raises(ScenarioError, match=f"missing key {key.split()[0]}"):
        load(written(tmp_path, key))


@pytest.mark.parametrize("value", ["1.0000001", "-0.0000001", "true", '"0.5"'])
def test_probability_refused(tmp_path, value):
    with pytest.raises(ScenarioError, match="signal_probability must be a number from 0 to 1"):
        load(written(tmp_path, "signal_probability = 0.5", f"signal_probability = {value}"))


@pytest.mark.parametrize("value", [1.0, 0.0])
def test_probability_at_limit(tmp_path, value):
    scenario = load(written(tmp_path, "signal_probability = 0.5", f"signal_probability = {value}"))
    assert scenario.signal_probability == value


def test_unknown_model_card(tmp_path):
    with pytest.raises(ScenarioError, match="model_card 'nokit'"):
        load(written(tmp_path, '"7nm_TT"', '"nokit"'))


def test_garbled_toml(tmp_path):
    with pytest.raises(ScenarioError, match="variant.toml"):
        load(written(tmp_path, "clock_duty = 0.5", "clock_duty = "))


def test_missing_file(tmp_path):
    with pytest.raises(ScenarioError, match="no scenario file"):
        load(tmp_path / "nokit.toml")

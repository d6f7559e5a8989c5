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
signoff = "signoff/fuage.toml"

[[corner]]
name = "tt_0p70v_25c"
model_card = "7nm_TT"
vdd = 0.7
temp = 25
stress_time_s = 0
tables = ["delay", "slew", "capacitance", "leakage", "energy"]

[[corner]]
name = "tt_0p70v_125c"
model_card = "7nm_TT"
vdd = 0.7
temp = 125
stress_time_s = 0
tables = ["delay", "slew", "capacitance", "leakage", "energy"]

[[corner]]
name = "tt_0p70v_125c_1e8s"
model_card = "7nm_TT"
vdd = 0.7
temp = 125
stress_time_s = 1e8
tables = ["delay", "slew", "capacitance", "leakage", "energy", "setup", "hold", "min_pulse_width"]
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
    assert scenario.signoff == [Path("signoff/fuage.toml")]


def test_unknown_key(tmp_path):
    with pytest.raises(ScenarioError, match="unknown key clock_dutty"):
        load(written(tmp_path, "clock_duty", "clock_dutty"))


@pytest.mark.parametrize("key", ["clock_duty = 0.5\n", "signal_probability = 0.5\n",
                                 'params = "params/bti_assumed.toml"\n', 'signoff = "signoff/fuage.toml"\n'])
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


def test_both_scenarios_name_their_signoff_configurations():
    assert load(ROOT / "scenarios" / "ci.toml").signoff == [Path("signoff/fuage.toml"), Path("signoff/fuage_aged.toml")]
    assert load(ROOT / "scenarios" / "asap7_bti.toml").signoff == [Path("signoff/fuage_release.toml")]


def test_signoff_as_a_list(tmp_path):
    scenario = load(written(tmp_path, 'signoff = "signoff/fuage.toml"',
                            'signoff = ["signoff/fuage_aged.toml", "signoff/fuage.toml"]'))
    assert scenario.signoff == [Path("signoff/fuage_aged.toml"), Path("signoff/fuage.toml")]


@pytest.mark.parametrize("value", ['""', '"signoff/fuage"', "1", "[]", '["signoff/fuage.toml", 1]',
                                   '["signoff/fuage.toml", "signoff/fuage.toml"]'])
def test_signoff_must_name_a_configuration(tmp_path, value):
    with pytest.raises(ScenarioError, match="signoff must name the signoff configurations"):
        load(written(tmp_path, 'signoff = "signoff/fuage.toml"', f"signoff = {value}"))


def test_base_of_an_aged_corner(tmp_path):
    scenario = load(written(tmp_path))
    assert scenario.base(scenario.corner("tt_0p70v_125c_1e8s")).corner.name == "tt_0p70v_125c"


@pytest.mark.parametrize("old, new, state", [
    ("temp = 125\nstress_time_s = 0\n", "temp = 100\nstress_time_s = 0\n", "no fresh corner"),
    ('name = "tt_0p70v_125c"\nmodel_card = "7nm_TT"', 'name = "tt_0p70v_125c"\nmodel_card = "7nm_SS"', "no fresh corner"),
    ('name = "tt_0p70v_25c"\nmodel_card = "7nm_TT"\nvdd = 0.7\ntemp = 25',
     'name = "tt_0p70v_125c_twin"\nmodel_card = "7nm_TT"\nvdd = 0.7\ntemp = 125', "2 fresh corners")])
def test_aged_corner_without_a_single_base(tmp_path, old, new, state):
    scenario = load(written(tmp_path, old, new))
    with pytest.raises(ScenarioError, match=f"{state} at 7nm_TT, 0.7 V, 125 C for the aged corner tt_0p70v_125c_1e8s"):
        scenario.base(scenario.corner("tt_0p70v_125c_1e8s"))


# table kinds

FRESH_KINDS = ("delay", "slew", "capacitance", "leakage", "energy")
CONSTRAINTS = ("setup", "hold", "min_pulse_width")


def test_ci_searches_constraints_at_the_aged_corner_only_and_the_main_job_everywhere():
    ci = load(ROOT / "scenarios" / "ci.toml")
    for entry in ci.corners:
        wanted = FRESH_KINDS + (CONSTRAINTS if entry.stress_time > 0 else ())
        assert entry.tables == wanted, entry.corner.name
        assert entry.writes("setup_rising") == (entry.stress_time > 0)
        assert entry.writes("rising_edge")
    main = load(ROOT / "scenarios" / "asap7_bti.toml")
    assert all(entry.tables == FRESH_KINDS + CONSTRAINTS and not entry.left_out for entry in main.corners)


@pytest.mark.parametrize("old, new, message", [
    ('tables = ["delay", "slew", "capacitance", "leakage", "energy"]\n', "", "missing key tables"),
    ('"leakage", "energy"]\n', '"leakage", "energy", "setup_hold"]\n', "unknown table kind setup_hold"),
    ('"leakage", "energy"]\n', '"leakage", "energy", "hold", "hold"]\n', "names a kind twice"),
    ('["delay", "slew", "capacitance", "leakage", "energy"]\n', '["delay", "capacitance", "leakage", "energy"]\n',
     "slew is missing"),
    ('["delay", "slew", "capacitance", "leakage", "energy"]\n', '"delay"\n', "must be a list"),
])
def test_a_garbled_table_list_is_refused(tmp_path, old, new, message):
    with pytest.raises(ScenarioError, match=message):
        load(written(tmp_path, old, new))

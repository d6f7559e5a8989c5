import re
from pathlib import Path

import pytest

from fuage.kit import Corner
from fuage.scenario import ScenarioError, load

ROOT = Path(__file__).parents[1]
DFF, LATCH, GATE = "DFFHQNx1_ASAP7_75t_R", "DHLx1_ASAP7_75t_R", "ICGx1_ASAP7_75t_R"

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
cells = { DFFHQNx1_ASAP7_75t_R = "direct" }

[[corner]]
name = "tt_0p70v_125c"
model_card = "7nm_TT"
vdd = 0.7
temp = 125
stress_time_s = 0
tables = ["delay", "slew", "capacitance", "leakage", "energy"]
cells = { DFFHQNx1_ASAP7_75t_R = "direct" }

[[corner]]
name = "tt_0p70v_125c_1e8s"
model_card = "7nm_TT"
vdd = 0.7
temp = 125
stress_time_s = 1e8
tables = ["delay", "slew", "capacitance", "leakage", "energy", "setup", "hold", "min_pulse_width"]
cells = { DFFHQNx1_ASAP7_75t_R = "fit" }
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
    assert scenario.cells == [DFF, LATCH, GATE]
    assert 0.0 <= scenario.clock_duty <= 1.0
    assert scenario.corners
    assert len(scenario.duty_cells) == 6 and set(scenario.cells) <= set(scenario.duty_cells)


def test_ci_builds_the_latch_and_the_gate_directly_at_the_aged_corner_only():
    scenario = load(ROOT / "scenarios" / "ci.toml")
    built = {entry.corner.name: entry.cells for entry in scenario.corners}
    assert built == {"tt_0p70v_25c": {DFF: "direct"}, "tt_0p70v_125c": {DFF: "direct"},
                     "tt_0p70v_125c_1e8s": {DFF: "fit", LATCH: "direct", GATE: "direct"}}
    aged = scenario.corner("tt_0p70v_125c_1e8s")
    assert (aged.fitted, aged.direct, aged.method(LATCH)) == ([DFF], [LATCH, GATE], "direct")
    assert scenario.fitted == [DFF]
    assert scenario.fitting(DFF) == [aged] and scenario.fitting(LATCH) == [] and scenario.fitting(GATE) == []


def test_main_scenario_fits_every_cell_at_the_aged_corners():
    scenario = load(ROOT / "scenarios" / "asap7_bti.toml")
    assert len(scenario.cells) == 6
    for entry in scenario.corners:
        method = "fit" if entry.stress_time > 0 else "direct"
        assert entry.cells == {cell: method for cell in scenario.cells}, entry.corner.name
    assert scenario.fitted == scenario.cells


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


NO_SINGLE_BASE = [
    ("temp = 125\nstress_time_s = 0\n", "temp = 100\nstress_time_s = 0\n", "no fresh corner"),
    ('name = "tt_0p70v_125c"\nmodel_card = "7nm_TT"', 'name = "tt_0p70v_125c"\nmodel_card = "7nm_SS"', "no fresh corner"),
    ('name = "tt_0p70v_25c"\nmodel_card = "7nm_TT"\nvdd = 0.7\ntemp = 25',
     'name = "tt_0p70v_125c_twin"\nmodel_card = "7nm_TT"\nvdd = 0.7\ntemp = 125', "2 fresh corners")]


@pytest.mark.parametrize("old, new, state", NO_SINGLE_BASE)
def test_aged_corner_without_a_single_base(tmp_path, old, new, state):
    # built directly, the aged corner loads, and only its derate needs the base
    path = written(tmp_path, old, new)
    path.write_text(path.read_text().replace(f'{DFF} = "fit"', f'{DFF} = "direct"'))
    scenario = load(path)
    with pytest.raises(ScenarioError, match=f"{state} at 7nm_TT, 0.7 V, 125 C for the aged corner tt_0p70v_125c_1e8s"):
        scenario.base(scenario.corner("tt_0p70v_125c_1e8s"))


# cells and methods per corner

AGED_CELLS = f'cells = {{ {DFF} = "fit" }}'
BASE_CELLS = f'temp = 125\nstress_time_s = 0\ntables = ["delay", "slew", "capacitance", "leakage", "energy"]\n' \
             f'cells = {{ {DFF} = "direct" }}'


def with_latch(tmp_path, aged=f'{{ {DFF} = "fit", {LATCH} = "direct" }}'):
    """The written scenario with the latch among its cells, and the aged corner's cells as given."""
    path = written(tmp_path, f'cells = ["{DFF}"]', f'cells = ["{DFF}", "{LATCH}"]')
    text = path.read_text()
    assert AGED_CELLS in text and '"SDFHx1_ASAP7_75t_R"]' in text
    path.write_text(text.replace(AGED_CELLS, f"cells = {aged}").replace('"SDFHx1_ASAP7_75t_R"]',
                                                                        f'"SDFHx1_ASAP7_75t_R", "{LATCH}"]'))
    return path


def test_written_scenario_with_a_direct_latch_at_the_aged_corner(tmp_path):
    scenario = load(with_latch(tmp_path))
    aged, base = scenario.corner("tt_0p70v_125c_1e8s"), scenario.corner("tt_0p70v_125c")
    assert aged.cells == {DFF: "fit", LATCH: "direct"} and base.cells == {DFF: "direct"}
    assert (aged.fitted, aged.direct, base.fitted, base.direct) == ([DFF], [LATCH], [], [DFF])
    assert scenario.fitted == [DFF] and scenario.base(aged) == base


def test_corner_cells_follow_the_order_of_the_top_level_cells(tmp_path):
    scenario = load(with_latch(tmp_path, f'{{ {LATCH} = "direct", {DFF} = "fit" }}'))
    assert list(scenario.corner("tt_0p70v_125c_1e8s").cells) == [DFF, LATCH]


def test_a_cell_that_a_corner_does_not_build_has_no_method(tmp_path):
    scenario = load(with_latch(tmp_path))
    with pytest.raises(ScenarioError, match=f"corner tt_0p70v_125c does not build {LATCH}"):
        scenario.corner("tt_0p70v_125c").method(LATCH)


@pytest.mark.parametrize("method", ['"Fit"', '"fitted"', '"derived"', '""'])
def test_unknown_method_is_refused(tmp_path, method):
    with pytest.raises(ScenarioError, match=f"corner tt_0p70v_125c_1e8s: {LATCH} has the unknown method "):
        load(with_latch(tmp_path, f'{{ {DFF} = "fit", {LATCH} = {method} }}'))


def test_unknown_cell_is_refused(tmp_path):
    path = written(tmp_path, AGED_CELLS, f'cells = {{ {DFF} = "fit", {LATCH} = "direct" }}')
    with pytest.raises(ScenarioError, match=f"corner tt_0p70v_125c_1e8s: {LATCH} is an unknown cell"):
        load(path)


def test_fit_at_a_fresh_corner_is_refused(tmp_path):
    path = written(tmp_path, BASE_CELLS, BASE_CELLS.replace('"direct"', '"fit"'))
    with pytest.raises(ScenarioError, match=f"corner tt_0p70v_125c: {DFF} is fitted at a fresh corner"):
        load(path)


@pytest.mark.parametrize("old, new, state", NO_SINGLE_BASE)
def test_fit_without_a_single_base_is_refused(tmp_path, old, new, state):
    with pytest.raises(ScenarioError, match=f"corner tt_0p70v_125c_1e8s: {DFF} is fitted, but the scenario has "
                                            f"{state} at 7nm_TT, 0.7 V, 125 C"):
        load(written(tmp_path, old, new))


def test_fit_on_a_base_that_does_not_build_the_cell_is_refused(tmp_path):
    with pytest.raises(ScenarioError, match=f"corner tt_0p70v_125c_1e8s: {LATCH} is fitted on the base corner "
                                            "tt_0p70v_125c, which does not build it"):
        load(with_latch(tmp_path, f'{{ {DFF} = "fit", {LATCH} = "fit" }}'))


def test_a_fit_on_a_base_that_builds_the_cell_loads(tmp_path):
    path = with_latch(tmp_path, f'{{ {DFF} = "fit", {LATCH} = "fit" }}')
    path.write_text(path.read_text().replace(BASE_CELLS, BASE_CELLS.replace(
        f'{DFF} = "direct"', f'{DFF} = "direct", {LATCH} = "direct"')))
    assert load(path).fitted == [DFF, LATCH]


def test_a_cell_that_no_corner_builds_is_refused(tmp_path):
    with pytest.raises(ScenarioError, match=f"{LATCH} is in cells, but no corner builds it"):
        load(with_latch(tmp_path, f'{{ {DFF} = "fit" }}'))


@pytest.mark.parametrize("value, says", [
    (f'["{DFF}"]', "cells must be a table from cell name to method"),
    ('"fit"', "cells must be a table from cell name to method"),
    ("{}", "cells must be a table from cell name to method"),
    (f"{{ {DFF} = 1 }}", f"{DFF} must map to a method"),
    (f'{{ {DFF} = ["fit"] }}', f"{DFF} must map to a method"),
    (f'{{ {DFF} = {{ method = "fit" }} }}', f"{DFF} must map to a method")])
def test_corner_cells_that_are_not_a_table_of_strings_are_refused(tmp_path, value, says):
    with pytest.raises(ScenarioError, match=f"corner tt_0p70v_125c_1e8s: {re.escape(says)}"):
        load(written(tmp_path, AGED_CELLS, f"cells = {value}"))


def test_corner_without_cells_is_refused(tmp_path):
    with pytest.raises(ScenarioError, match="corner 3: missing key cells"):
        load(written(tmp_path, AGED_CELLS + "\n"))


# table kinds

FRESH_KINDS = ("delay", "slew", "capacitance", "leakage", "energy")
CONSTRAINTS = ("setup", "hold", "min_pulse_width")


def test_ci_searches_setup_and_hold_at_the_aged_corner_only_and_the_main_job_everything_everywhere():
    ci = load(ROOT / "scenarios" / "ci.toml")
    for entry in ci.corners:
        wanted = FRESH_KINDS + (("setup", "hold") if entry.stress_time > 0 else ())
        assert entry.tables == wanted, entry.corner.name
        assert entry.writes("setup_rising") == (entry.stress_time > 0)
        assert entry.writes("rising_edge") and not entry.writes("min_pulse_width")
    aged = ci.corner("tt_0p70v_125c_1e8s")
    assert aged.main_job_pins == {GATE: ("SE",)}
    assert aged.writes_pin(GATE, "ENA", "setup_rising") and not aged.writes_pin(GATE, "SE", "setup_rising")
    assert not aged.writes_pin(GATE, "SE", "hold_rising") and aged.writes_pin(GATE, "GCLK", "combinational_fall")
    assert aged.writes_pin(LATCH, "SE", "setup_falling")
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


# pins left to the main job



def with_pins(tmp_path, line, tables=None):
    text = SCENARIO.replace('cells = { DFFHQNx1_ASAP7_75t_R = "fit" }\n',
                            'cells = { DFFHQNx1_ASAP7_75t_R = "fit" }\n' + line + "\n")
    if tables is not None:
        text = text.replace('"energy", "setup", "hold", "min_pulse_width"]', tables)
    path = tmp_path / "pins.toml"
    path.write_text(text)
    return load(path)


def test_a_pin_left_to_the_main_job_is_not_written_in_setup_and_hold_only(tmp_path):
    aged = with_pins(tmp_path, 'main_job_pins = { DFFHQNx1_ASAP7_75t_R = ["D"] }').corner("tt_0p70v_125c_1e8s")
    assert aged.main_job_pins == {DFF: ("D",)}
    assert not aged.writes_pin(DFF, "D", "setup_rising") and not aged.writes_pin(DFF, "D", "hold_rising")
    assert aged.writes_pin(DFF, "CLK", "min_pulse_width") and aged.writes_pin(DFF, "QN", "rising_edge")


@pytest.mark.parametrize("line, tables, message", [
    ('main_job_pins = { DHLx1_ASAP7_75t_R = ["D"] }', None, "which this corner does not build"),
    ('main_job_pins = { DFFHQNx1_ASAP7_75t_R = "D" }', None, "must be a list of pin names"),
    ('main_job_pins = { DFFHQNx1_ASAP7_75t_R = [] }', None, "must be a list of pin names"),
    ('main_job_pins = { DFFHQNx1_ASAP7_75t_R = ["D", "D"] }', None, "names a pin twice"),
    ('main_job_pins = ["D"]', None, "must be a table"),
    ('main_job_pins = { DFFHQNx1_ASAP7_75t_R = ["D"] }', '"energy"]', "writes none"),
])
def test_a_garbled_main_job_pin_list_is_refused(tmp_path, line, tables, message):
    with pytest.raises(ScenarioError, match=message):
        with_pins(tmp_path, line, tables)

from pathlib import Path

import pytest

from fuage.kit import load_cell
from fuage.plan import CAP, pin_toggles, plan
from fuage.scenario import load

ROOT = Path(__file__).parents[1]

# captures by stage in ci_issue23 (reports/budget.md) at the corners that the CI sample now writes:
# delay, settle, pins and leakage at all three, constraints at tt_0p70v_125c_1e8s
COUNTED = {"duty": 72, "delay": 522, "settle": 208, "pins": 336, "leakage": 24, "setup_rising": 366,
           "hold_rising": 360, "min_pulse_width": 186, "references": 54, "fit": 328, "heldout": 88}


@pytest.fixture(scope="module")
def ci():
    return plan(load(ROOT / "scenarios" / "ci.toml"))


@pytest.mark.parametrize("stage", sorted(COUNTED))
def test_each_stage_of_the_ci_sample_is_planned_within_15_percent_of_its_count(ci, stage):
    assert abs(ci.stages[stage] - COUNTED[stage]) <= 0.15 * COUNTED[stage], (ci.stages[stage], COUNTED[stage])


def test_the_ci_sample_plans_no_stage_it_does_not_run(ci):
    assert set(ci.stages) == set(COUNTED)
    assert ci.checks["constraint"] == 105 and ci.checks["heldout"] == 94 and ci.checks["duty"] == 72
    assert ci.total == ci.run + sum(ci.checks.values()) < CAP
    assert ci.line().endswith(f"{ci.total:,} of the 5,700 cap")


def test_constraints_at_every_corner_triple_their_stages(ci, tmp_path):
    text = (ROOT / "scenarios" / "ci.toml").read_text()
    every = text.replace('"leakage", "energy"]\n', '"leakage", "energy", "setup", "hold", "min_pulse_width"]\n')
    assert every.count("min_pulse_width") == 3
    path = tmp_path / "every.toml"
    path.write_text(every)
    found = plan(load(path))
    for stage in ("setup_rising", "hold_rising", "min_pulse_width", "references"):
        assert found.stages[stage] == 3 * ci.stages[stage]
    assert found.checks["constraint"] == 3 * ci.checks["constraint"]
    for stage in ("delay", "settle", "pins", "leakage", "fit", "heldout", "duty"):
        assert found.stages[stage] == ci.stages[stage]


def test_pin_toggles_by_hand():
    # CLK has four when states and D two, each of D's measured with QN low and high
    record = load_cell("DFFHQNx1_ASAP7_75t_R", "tt")
    whens = {pin.args[0]: {power.unquoted("when") for power in pin.groups("internal_power")}
             for pin in record.cell.groups("pin") if pin.unquoted("direction") == "input"}
    assert pin_toggles(record, "CLK") == len(whens["CLK"]) + 2 * len(whens["D"]) == 8

from dataclasses import replace
from pathlib import Path

import pytest

from fuage import plan as plan_module
from fuage.kit import load_cell
from fuage.plan import (CAP, CONSTRAINT_CHECK_POINT, DELAY_REFINED, FIT_COMBINED, FIT_KEPT, FIT_POINTS,
                        GATE_HOLD_POINT, GATE_PULSE_POINT, GATE_REFERENCES, GATE_SETUP_POINT, HOLD_POINT,
                        LATCH_HOLD_POINT, LATCH_PULSE_POINT, LATCH_SETUP_POINT, LOADS_REFINED, PULSE_POINT,
                        SETTLE_LOAD, SETUP_POINT, corner_stages, pin_toggles, plan)
from fuage.scenario import load

ROOT = Path(__file__).parents[1]
DFF, LATCH, GATE = "DFFHQNx1_ASAP7_75t_R", "DHLx1_ASAP7_75t_R", "ICGx1_ASAP7_75t_R"

# captures by stage in ci_issue23 (reports/budget.md) at the corners that the CI sample now writes:
# delay, settle, pins and leakage at all three, constraints at tt_0p70v_125c_1e8s
COUNTED = {"duty": 72, "delay": 522, "settle": 208, "pins": 336, "leakage": 24, "setup_rising": 366,
           "hold_rising": 360, "min_pulse_width": 186, "references": 54, "fit": 328, "heldout": 88}


def written(tmp_path, text, name="variant.toml"):
    path = tmp_path / name
    path.write_text(text)
    return load(path)


def flop_only(text, pulse=True):
    """The CI sample with DFFHQNx1 alone, as ci_issue23 ran it when `pulse` keeps its pulse widths."""
    edits = [(f'cells = ["{DFF}", "{LATCH}", "{GATE}"]', f'cells = ["{DFF}"]'),
             (f', {LATCH} = "direct", {GATE} = "direct" }}', " }"),
             (f'main_job_pins = {{ {GATE} = ["SE"] }}\n', "")]
    if pulse:
        edits.append(('"setup", "hold"]', '"setup", "hold", "min_pulse_width"]'))
    for old, new in edits:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    return text


@pytest.fixture(scope="module")
def ci():
    return plan(load(ROOT / "scenarios" / "ci.toml"))


@pytest.fixture(scope="module")
def flop_sample(tmp_path_factory):
    return plan(written(tmp_path_factory.mktemp("plan"), flop_only((ROOT / "scenarios" / "ci.toml").read_text())))


def all_kinds(timing_type, pin=None):
    return True


@pytest.mark.parametrize("stage", sorted(COUNTED))
def test_each_stage_of_the_flop_sample_is_planned_within_15_percent_of_its_count(flop_sample, stage):
    assert abs(flop_sample.stages[stage] - COUNTED[stage]) <= 0.15 * COUNTED[stage], (flop_sample.stages[stage],
                                                                                       COUNTED[stage])


def test_the_ci_sample_plans_no_stage_it_does_not_run(ci):
    assert set(ci.stages) == (set(COUNTED) - {"min_pulse_width"}) | {"setup_falling", "hold_falling", "sides",
                                                                     "ENA_setup", "ENA_hold"}
    # eight tables of DFFHQNx1 and DHLx1 each and ENA's four when !SE tables, two points each
    assert ci.checks["constraint"] == 3 * round(8 * CONSTRAINT_CHECK_POINT)
    assert ci.checks["heldout"] == 94 and ci.checks["duty"] == 72
    assert ci.total == ci.run + sum(ci.checks.values()) < CAP
    assert ci.line().endswith(f"{ci.total:,} of the 5,700 cap")


def test_the_ci_sample_adds_the_latch_and_the_gate_at_the_aged_corner_to_the_flop_sample(ci, tmp_path):
    flop = plan(written(tmp_path, flop_only((ROOT / "scenarios" / "ci.toml").read_text(), pulse=False)))
    latch = corner_stages(load_cell(LATCH, "tt"), True, lambda timing_type, pin=None: timing_type != "min_pulse_width")
    gate = corner_stages(load_cell(GATE, "tt"), True,
                         lambda timing_type, pin=None: timing_type != "min_pulse_width" and pin != "SE")
    for stage in set(ci.stages) | set(flop.stages):
        assert ci.stages[stage] == flop.stages.get(stage, 0) + latch.get(stage, 0) + gate.get(stage, 0), stage


def test_constraints_at_every_corner_triple_their_stages(flop_sample, tmp_path):
    text = flop_only((ROOT / "scenarios" / "ci.toml").read_text())
    every = text.replace('"leakage", "energy"]\n', '"leakage", "energy", "setup", "hold", "min_pulse_width"]\n')
    assert every.count("min_pulse_width") == 3
    found = plan(written(tmp_path, every))
    for stage in ("setup_rising", "hold_rising", "min_pulse_width", "references"):
        assert found.stages[stage] == 3 * flop_sample.stages[stage]
    assert found.checks["constraint"] == 3 * flop_sample.checks["constraint"]
    for stage in ("delay", "settle", "pins", "leakage", "fit", "heldout", "duty"):
        assert found.stages[stage] == flop_sample.stages[stage]


# direct and fitted cells

def test_a_fitted_cell_plans_the_shipped_delay_grid_and_a_direct_one_the_refined_grid():
    record = load_cell(DFF, "tt")
    fitted, direct = corner_stages(record, False, all_kinds), corner_stages(record, True, all_kinds)
    assert fitted["delay"] == 2 * 7 * 7 and direct["delay"] == round(2 * 7 * 7 * DELAY_REFINED)
    assert fitted["settle"] == SETTLE_LOAD * 7 and direct["settle"] == round(SETTLE_LOAD * 7 * LOADS_REFINED)


def test_a_direct_cell_at_the_aged_corner_plans_the_refined_grid(ci, tmp_path):
    text = (ROOT / "scenarios" / "ci.toml").read_text()
    fitted = plan(written(tmp_path, text.replace(f'{DFF} = "fit"', f'{DFF} = "direct"')))
    record = load_cell(DFF, "tt")
    refined, shipped = (corner_stages(record, refine, all_kinds) for refine in (True, False))
    assert fitted.stages["delay"] - ci.stages["delay"] == refined["delay"] - shipped["delay"]
    assert fitted.stages["settle"] - ci.stages["settle"] == refined["settle"] - shipped["settle"]


def test_the_fit_and_heldout_stages_count_only_fitted_cells(ci, flop_sample, tmp_path):
    assert (ci.stages["fit"], ci.stages["heldout"]) == (flop_sample.stages["fit"], flop_sample.stages["heldout"])
    text = (ROOT / "scenarios" / "ci.toml").read_text()
    direct = plan(written(tmp_path, text.replace(f'{DFF} = "fit"', f'{DFF} = "direct"'), "direct.toml"))
    assert "fit" not in direct.stages and "heldout" not in direct.stages and "heldout" not in direct.checks
    # the latch fitted too, on a base that builds it
    both = text.replace(f'{LATCH} = "direct"', f'{LATCH} = "fit"').replace(
        f'cells = {{ {DFF} = "direct" }}', f'cells = {{ {DFF} = "direct", {LATCH} = "direct" }}')
    fitted = plan(written(tmp_path, both, "both.toml"))
    devices = len(load_cell(LATCH, "tt").transistors)
    kept = round(devices * FIT_KEPT)
    assert fitted.stages["fit"] - ci.stages["fit"] == 2 * (devices + (2 * kept + FIT_COMBINED) * FIT_POINTS)
    assert fitted.stages["heldout"] == 2 * ci.stages["heldout"]
    assert fitted.checks["heldout"] == 2 * ci.checks["heldout"]


# the latch

def test_latch_stages_by_hand():
    # CLK to Q (rising_edge) and D to Q (combinational), setup_falling and hold_falling with a rise and a fall
    # table each, and min_pulse_width with a rise_constraint in each of two when states
    found = corner_stages(load_cell(LATCH, "tt"), True, all_kinds)
    assert found == {
        "delay": 2 * round(2 * 7 * 7 * DELAY_REFINED),
        "settle": round(SETTLE_LOAD * 7 * LOADS_REFINED) + round(SETTLE_LOAD * 7 * LOADS_REFINED / 2),
        "setup_falling": round(2 * 7 * 7 * LATCH_SETUP_POINT), "hold_falling": round(2 * 7 * 7 * LATCH_HOLD_POINT),
        "min_pulse_width": 2 * round(7 * LATCH_PULSE_POINT), "references": 18 + 14, "leakage": 6,
        "pins": 2 * 7 * 4 + 2}


def test_latch_hold_alone_takes_no_references():
    hold_only = corner_stages(load_cell(LATCH, "tt"), True, lambda timing_type, pin=None: timing_type == "hold_falling")
    assert "setup_falling" not in hold_only and "references" not in hold_only
    assert hold_only["hold_falling"] == round(2 * 7 * 7 * LATCH_HOLD_POINT)


def test_latch_pulse_references_are_one_a_clock_slew_and_level():
    pulse_only = corner_stages(load_cell(LATCH, "tt"), True, lambda timing_type, pin=None: timing_type == "min_pulse_width")
    assert pulse_only["references"] == 7 * 2


def test_latch_without_constraint_kinds_plans_delay_settle_pins_and_leakage():
    fresh = corner_stages(load_cell(LATCH, "tt"), False, lambda timing_type, pin=None: False)
    assert fresh == {"delay": 2 * 2 * 7 * 7, "settle": SETTLE_LOAD * 7 + SETTLE_LOAD * 7 // 2, "leakage": 6,
                     "pins": 58}


def test_the_scan_flop_keeps_one_clock_to_output_arc():
    found = corner_stages(load_cell("SDFHx1_ASAP7_75t_R", "tt"), True, all_kinds)
    assert found["delay"] == round(2 * 7 * 7 * DELAY_REFINED)
    assert found["settle"] == round(SETTLE_LOAD * 7 * LOADS_REFINED)
    assert found["references"] == 54


def test_clock_gate_plan_by_hand():
    # the open gate both ways on the refined grid, the closed fall on the same grid, two other open
    # side states at five points; ENA and SE each searched once a kind for the when and plain groups
    found = corner_stages(load_cell("ICGx1_ASAP7_75t_R", "tt"), True, all_kinds)
    assert found["delay"] == round(3 * 7 * 7 * DELAY_REFINED)
    assert found["settle"] == round(8 * 7 * LOADS_REFINED)
    assert found["sides"] == 20
    assert found["ENA_setup"] == found["SE_setup"] == round(2 * 49 * GATE_SETUP_POINT)
    assert found["ENA_hold"] == found["SE_hold"] == round(2 * 49 * GATE_HOLD_POINT)
    assert found["min_pulse_width"] == round(4 * 7 * GATE_PULSE_POINT)
    assert found["references"] == 2 * GATE_REFERENCES + 7
    # CLK: three opening states and one closed, ENA and SE six states each, every one at seven slews
    assert found["pins"] == 4 * 14 + 2 * 6 * 14
    assert found["leakage"] == 12


def test_clock_gate_plan_leaves_a_main_job_pin_out():
    found = corner_stages(load_cell("ICGx1_ASAP7_75t_R", "tt"), True,
                          lambda timing_type, pin=None: pin != "SE" and timing_type != "min_pulse_width")
    assert "SE_setup" not in found and "SE_hold" not in found
    assert found["references"] == GATE_REFERENCES


def test_latch_arc_without_a_timing_type_is_combinational(monkeypatch):
    record = load_cell(LATCH, "tt")
    expected = corner_stages(record, True, all_kinds)
    arcs = [replace(arc, timing_type=None) if arc.timing_type == "combinational" else arc
            for arc in plan_module.timing_arcs(record.cell)]
    assert [arc.timing_type for arc in arcs].count(None) == 1
    monkeypatch.setattr(plan_module, "timing_arcs", lambda cell: arcs)
    assert corner_stages(record, True, all_kinds) == expected


def test_pin_toggles_by_hand():
    # CLK has four when states and D two, each of D's measured with QN low and high
    record = load_cell(DFF, "tt")
    whens = {pin.args[0]: {power.unquoted("when") for power in pin.groups("internal_power")}
             for pin in record.cell.groups("pin") if pin.unquoted("direction") == "input"}
    assert pin_toggles(record, "CLK") == len(whens["CLK"]) + 2 * len(whens["D"]) == 8


def test_latch_pin_toggles_by_hand():
    # CLK has two when states (D * Q and !D * !Q), D one (!CLK) measured with Q low and high
    assert pin_toggles(load_cell(LATCH, "tt"), "CLK") == 2 + 2 * 1 == 4

import csv
import shutil
from pathlib import Path

import pytest

from fuage import cli, flow
from fuage.drift import params_digest
from fuage.scenario import ScenarioError, load
from fuage.sta.derate import (DerateError, Point, Table, compare, delay_tables, factors, faster_path, input_edges,
                              write_derate)

from latch_cases import LATCH, NO_BASE, latch_scenario, with_latch

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases" / "derate"
FRESH, AGED = CASES / "fresh.lib", CASES / "aged.lib"
DFF, INV = "DFFHQNx1_ASAP7_75t_R", "TESTINVx1"


def chosen(fresh=FRESH, aged=AGED):
    return {cell: {key: point.ratio for key, point in picks.items()}
            for cell, picks in factors(compare(fresh, aged)[1]).items()}


def edited(tmp_path, name, old, new, source):
    text = source.read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


# interpolation, on a table whose corners all differ

TABLE = Table((5.0, 20.0, 80.0), (0.5, 2.0, 8.0), ((50.0, 56.0, 80.0), (53.0, 60.0, 85.0), (64.0, 72.0, 100.0)))


def test_grid_points_are_exact():
    assert TABLE.at(20, 2) == 60
    assert TABLE.at(80, 0.5) == 64
    assert TABLE.at(5, 8) == 80


def test_off_grid_in_both_axes_first_interval():
    # slew 10 is a third of 5..20, load 1 a third of 0.5..2
    assert TABLE.at(10, 1) == pytest.approx(4 / 9 * 50 + 2 / 9 * 56 + 2 / 9 * 53 + 1 / 9 * 60)


def test_off_grid_in_both_axes_last_interval():
    # slew 60 is two thirds of 20..80, load 6 two thirds of 2..8
    assert TABLE.at(60, 6) == pytest.approx(1 / 9 * 60 + 2 / 9 * 85 + 2 / 9 * 72 + 4 / 9 * 100)


def test_off_grid_in_one_axis():
    assert TABLE.at(80, 5) == pytest.approx((72 + 100) / 2)
    assert TABLE.at(50, 0.5) == pytest.approx((53 + 64) / 2)


@pytest.mark.parametrize("slew, load", [(4.9, 2), (80.1, 2), (20, 0.4), (20, 8.1)])
def test_point_off_the_fresh_index_is_refused(slew, load):
    with pytest.raises(DerateError, match="outside the fresh index"):
        TABLE.at(slew, load)


# input edges

@pytest.mark.parametrize("timing_type, sense, table, edges", [
    ("rising_edge", "non_unate", "cell_rise", ("rise",)),
    ("rising_edge", "non_unate", "cell_fall", ("rise",)),
    ("falling_edge", "non_unate", "cell_rise", ("fall",)),
    ("combinational", "positive_unate", "cell_rise", ("rise",)),
    ("combinational", "positive_unate", "cell_fall", ("fall",)),
    ("combinational", "negative_unate", "cell_rise", ("fall",)),
    ("combinational", "negative_unate", "cell_fall", ("rise",)),
    ("combinational", "non_unate", "cell_fall", ("rise", "fall"))])
def test_input_edges(timing_type, sense, table, edges):
    assert input_edges(timing_type, sense, table) == edges


def test_arc_without_sense_is_refused():
    with pytest.raises(DerateError, match="without a timing_sense"):
        input_edges("combinational", "", "cell_rise")


# factors of the test pair, by hand

def test_factors_of_the_test_pair():
    found = chosen()
    assert set(found) == {DFF, INV}
    # the flip-flop's arcs all start on the rising clock, so it has no fall factor
    assert set(found[DFF]) == {("rise", "late"), ("rise", "early")}
    # late: QN rise at 40 ps, 4 fF, a third into the last interval of both axes
    assert found[DFF]["rise", "late"] == pytest.approx(87.2 / (4 / 9 * 60 + 2 / 9 * 85 + 2 / 9 * 72 + 1 / 9 * 100))
    # early: QN fall at 10 ps, 1 fF, a third into the first interval of both axes, below 1
    assert found[DFF]["rise", "early"] == pytest.approx(48.9778 / (4 / 9 * 48 + 2 / 9 * 55 + 2 / 9 * 52 + 1 / 9 * 58))
    assert found[DFF]["rise", "early"] < 1
    # the inverter: Y falls when A rises, so cell_fall sets -rise and cell_rise sets -fall
    assert found[INV]["rise", "late"] == pytest.approx(16.92 / (11 + (25 - 11) / 3))
    assert found[INV]["rise", "early"] == pytest.approx(12 / (11 + (18 - 11) / 3))
    assert found[INV]["fall", "late"] == pytest.approx(26.45 / (21 + (27 - 21) / 3))
    assert found[INV]["fall", "early"] == pytest.approx(32.3 / (30 + (35 - 30) / 3))


def test_positive_unate_keeps_the_output_edge(tmp_path):
    fresh = edited(tmp_path, "fresh.lib", "negative_unate", "positive_unate", FRESH)
    aged = edited(tmp_path, "aged.lib", "negative_unate", "positive_unate", AGED)
    found = chosen(fresh, aged)[INV]
    assert found["rise", "late"] == pytest.approx(1.15) and found["rise", "early"] == pytest.approx(1.02)
    assert found["fall", "late"] == pytest.approx(1.08) and found["fall", "early"] == pytest.approx(0.90)


def test_non_unate_arc_sets_both_edges(tmp_path):
    fresh = edited(tmp_path, "fresh.lib", "negative_unate", "non_unate", FRESH)
    aged = edited(tmp_path, "aged.lib", "negative_unate", "non_unate", AGED)
    found = chosen(fresh, aged)[INV]
    for edge in ("rise", "fall"):
        assert found[edge, "late"] == pytest.approx(1.15) and found[edge, "early"] == pytest.approx(0.90)


def test_falling_edge_flop_takes_fall_factors(tmp_path):
    fresh = edited(tmp_path, "fresh.lib", "rising_edge", "falling_edge", FRESH)
    aged = edited(tmp_path, "aged.lib", "rising_edge", "falling_edge", AGED)
    assert set(chosen(fresh, aged)[DFF]) == {("fall", "late"), ("fall", "early")}


def point(ratio, slew=5.0):
    return Point(compare(FRESH, AGED)[1][0].arc, "cell_rise", ("rise",), slew, 0.5, 100.0, 100.0 * ratio)


@pytest.mark.parametrize("order", [1, -1])
def test_picks_in_both_orders(order):
    points = [point(1.02, 5), point(0.97, 10), point(1.10, 20), point(1.01, 40)][::order]
    picks = factors(points)[DFF]
    assert (picks["rise", "late"].ratio, picks["rise", "late"].slew) == (pytest.approx(1.10), 20)
    assert (picks["rise", "early"].ratio, picks["rise", "early"].slew) == (pytest.approx(0.97), 10)


# files

def test_derate_file(tmp_path):
    path, faster, left_out = write_derate(tmp_path / "sta" / "corner.derate.tcl", FRESH, AGED, "the test")
    lines = path.read_text().splitlines()
    assert lines[1].startswith(f"# fresh {FRESH} sha256 ") and lines[2].startswith(f"# aged {AGED} sha256 ")
    assert "assumed, uncalibrated" in lines[3]
    factor_lines = [line for line in lines if not line.startswith("#") and line]
    assert len(factor_lines) == 6
    assert f"set_timing_derate -cell_delay -early -rise 0.900000000 [get_lib_cells derate_fresh/{INV}]" in lines
    assert f"set_timing_derate -cell_delay -late -fall 1.150000000 [get_lib_cells derate_fresh/{INV}]" in lines
    assert not any("-fall" in line and DFF in line for line in factor_lines)
    assert faster == faster_path(path) == tmp_path / "sta" / "corner.faster.csv"
    assert left_out == {} and "# no factors for" not in path.read_text()


def test_faster_points_are_listed_with_both_values(tmp_path):
    _, faster, _ = write_derate(tmp_path / "corner.derate.tcl", FRESH, AGED, "the test")
    rows = list(csv.DictReader(line for line in faster.read_text().splitlines() if not line.startswith("#")))
    assert len(rows) == 8
    assert all(float(row["aged_ps"]) < float(row["fresh_ps"]) for row in rows)
    row = next(row for row in rows if row["cell"] == DFF)
    assert (row["table"], row["slew_ps"], row["load_ff"], row["aged_ps"]) == ("cell_fall", "10.0", "1.0", "48.9778")
    assert float(row["fresh_ps"]) == pytest.approx(51.5556, abs=1e-4)


@pytest.mark.parametrize("value", ["nan", "0", "-52.5"])
def test_aged_value_that_is_not_positive_is_refused(tmp_path, value):
    aged = edited(tmp_path, "aged.lib", 'values ("52.5, 56.16', f'values ("{value}, 56.16', AGED)
    with pytest.raises(DerateError, match=f"aged.lib: .*cell_rise is {value}"):
        compare(FRESH, aged)


def test_one_point_index_is_refused(tmp_path):
    aged = edited(tmp_path, "aged.lib", 'index_1 ("5, 10, 40, 80");\n    index_2', 'index_1 ("5");\n    index_2', AGED)
    with pytest.raises(DerateError, match="shorter than two points"):
        compare(FRESH, aged)


def test_aged_arc_without_fresh_table_is_refused(tmp_path):
    aged = edited(tmp_path, "aged.lib", 'related_pin : "A"', 'related_pin : "B"', AGED)
    with pytest.raises(DerateError, match="TESTINVx1 B to Y .* has no table in"):
        compare(FRESH, aged)


def test_fresh_arc_missing_from_aged_is_named(tmp_path):
    fresh = edited(tmp_path, "fresh.lib", "  cell (TESTINVx1) {", "  cell (TESTINVx1) {\n    pin (Z) {\n"
                   '      direction : output;\n      function : "A";\n      timing () {\n        related_pin : "A";\n'
                   "        timing_sense : positive_unate;\n        cell_rise (delay_3x3) {\n"
                   '          values ("1, 2, 3", "1, 2, 3", "1, 2, 3");\n        }\n      }\n    }', FRESH)
    path, _, _ = write_derate(tmp_path / "corner.derate.tcl", fresh, AGED, "the test")
    assert "# TESTINVx1 A to Z (combinational) is not in the aged library, so no factor covers it" in path.read_text()


# an aged cell that the fresh library does not hold

@pytest.fixture
def aged_latch(tmp_path):
    path = tmp_path / "aged_latch.lib"
    path.write_text(with_latch(AGED.read_text()))
    return path


def test_aged_cell_without_a_fresh_partner_is_left_out_with_its_reason(tmp_path, aged_latch):
    path, faster, left_out = write_derate(tmp_path / "corner.derate.tcl", FRESH, aged_latch, "the test",
                                          {LATCH: NO_BASE})
    assert left_out == {LATCH: NO_BASE}
    text = path.read_text()
    assert f"# no factors for {LATCH} ({NO_BASE})" in text.splitlines()
    assert LATCH not in "".join(line for line in text.splitlines() if not line.startswith("#"))
    assert LATCH not in faster.read_text()
    # the other cells keep the factors of the plain pair
    assert chosen(FRESH, aged_latch) == chosen()


def test_left_out_cell_takes_a_plain_reason_outside_a_scenario(tmp_path, aged_latch):
    _, _, left_out = write_derate(tmp_path / "corner.derate.tcl", FRESH, aged_latch, "the test")
    assert left_out == {LATCH: f"not in the fresh library {FRESH}"}


def test_aged_cell_without_a_partner_or_a_reason_is_refused(tmp_path, aged_latch):
    with pytest.raises(DerateError, match=f"{LATCH} is not in .*fresh.lib, and no reason is given"):
        write_derate(tmp_path / "corner.derate.tcl", FRESH, aged_latch, "the test", {})


@pytest.mark.parametrize("reasons", [{INV: NO_BASE}, {LATCH: NO_BASE}])
def test_reason_for_a_cell_that_is_not_left_out_is_refused(tmp_path, reasons):
    with pytest.raises(DerateError, match=f"{list(reasons)[0]} is to be left out, but"):
        write_derate(tmp_path / "corner.derate.tcl", FRESH, AGED, "the test", reasons)


@pytest.mark.parametrize("reason", ["", " "])
def test_left_out_cell_with_an_empty_reason_is_refused(tmp_path, aged_latch, reason):
    with pytest.raises(DerateError, match=f"{LATCH} is left out with an empty reason"):
        write_derate(tmp_path / "corner.derate.tcl", FRESH, aged_latch, "the test", {LATCH: reason})


def test_aged_point_outside_the_fresh_index_is_refused(tmp_path):
    aged = edited(tmp_path, "aged.lib", 'index_1 ("5, 10, 40, 80");\n    index_2',
                  'index_1 ("5, 10, 40, 90");\n    index_2', AGED)
    with pytest.raises(DerateError, match="slew 90 lies outside the fresh index 5 to 80"):
        compare(FRESH, aged)


def test_other_units_are_refused(tmp_path):
    aged = edited(tmp_path, "aged.lib", 'time_unit : "1ps"', 'time_unit : "1ns"', AGED)
    with pytest.raises(DerateError, match="units must be 1ps"):
        delay_tables(aged)


def test_aged_library_must_state_its_drift_parameters(tmp_path):
    with pytest.raises(DerateError, match="does not state its drift parameters"):
        write_derate(tmp_path / "corner.derate.tcl", FRESH, FRESH, "the test")


@pytest.mark.parametrize("damage", [("values (\"50, 56, 80\"", "values (\"50, 56 80\""), ("}\n  cell (TESTINVx1)", "")])
def test_garbled_liberty_is_refused(tmp_path, damage):
    fresh = edited(tmp_path, "fresh.lib", *damage, FRESH)
    with pytest.raises(DerateError):
        compare(fresh, AGED)


def test_missing_liberty_is_refused(tmp_path):
    with pytest.raises(DerateError, match="cannot read"):
        compare(tmp_path / "nokit.lib", AGED)


# the stage

SCENARIO = (ROOT / "tests" / "test_scenario.py").read_text().split('SCENARIO = """', 1)[1].split('"""', 1)[0]


@pytest.fixture
def tree(tmp_path, monkeypatch):
    shutil.copytree(ROOT / "params", tmp_path / "params")
    (tmp_path / "scenarios").mkdir()
    (tmp_path / "scenarios" / "trial.toml").write_text(SCENARIO)
    monkeypatch.chdir(tmp_path)
    scenario = load(Path("scenarios/trial.toml"))
    fresh = flow.library_path(scenario, "tt_0p70v_125c")
    aged = flow.library_path(scenario, "tt_0p70v_125c_1e8s")
    for path in (fresh, aged):
        path.parent.mkdir(parents=True)
    shutil.copy(FRESH, fresh)
    recorded = f"(sha256 {params_digest(Path('params/bti_assumed.toml'))})"
    aged.write_text(AGED.read_text().replace("(sha256 not recorded, test case)", recorded))
    return scenario


def test_stage_writes_the_aged_corner_against_its_base(tree):
    assert cli.main(["derate", "scenarios/trial.toml"]) == 0
    path = flow.derate_path(tree, "tt_0p70v_125c_1e8s")
    text = path.read_text()
    assert "build/trial/lib/tt_0p70v_125c/fuage_tt_0p70v_125c.lib sha256" in text
    assert "made by `fuage derate scenarios/trial.toml`" in text
    assert faster_path(path).exists()


def test_stage_refuses_a_library_from_other_drift_parameters(tree):
    Path("params/bti_assumed.toml").write_text(Path("params/bti_assumed.toml").read_text() + "\n# edited\n")
    with pytest.raises(flow.FlowError, match="other drift parameters"):
        flow.write_derates(tree, "fuage derate")


def test_stage_stops_without_a_base(tree, capsys):
    Path("scenarios/trial.toml").write_text(SCENARIO.replace("temp = 125\nstress_time_s = 0\n",
                                                             "temp = 100\nstress_time_s = 0\n"))
    assert cli.main(["derate", "trial"]) == 1
    assert "no fresh corner at 7nm_TT, 0.7 V, 125 C for the aged corner tt_0p70v_125c_1e8s" in capsys.readouterr().err
    with pytest.raises(ScenarioError):
        flow.write_derates(load(Path("scenarios/trial.toml")), "fuage derate")


def latch_trial():
    """The trial scenario with DHLx1 built directly at the aged corner only, as CI builds it."""
    Path("scenarios/trial.toml").write_text(latch_scenario(SCENARIO))
    return load(Path("scenarios/trial.toml"))


def test_stage_names_the_cell_without_a_base(tree, capsys):
    scenario = latch_trial()
    aged = flow.library_path(scenario, "tt_0p70v_125c_1e8s")
    aged.write_text(with_latch(aged.read_text()))
    assert cli.main(["derate", "scenarios/trial.toml"]) == 0
    assert (f"derate: no factors for {LATCH} at tt_0p70v_125c_1e8s ({NO_BASE})"
            in capsys.readouterr().out.splitlines())
    assert f"# no factors for {LATCH} ({NO_BASE})" in flow.derate_path(scenario, "tt_0p70v_125c_1e8s").read_text()


def test_stage_refuses_an_aged_library_without_the_cell_it_leaves_out(tree):
    with pytest.raises(DerateError, match=f"{LATCH} is to be left out, but .* does not hold it"):
        flow.write_derates(latch_trial(), "fuage derate")


def test_stage_refuses_an_aged_cell_that_the_scenario_does_not_leave_out(tree):
    aged = flow.library_path(tree, "tt_0p70v_125c_1e8s")
    aged.write_text(with_latch(aged.read_text()))
    with pytest.raises(DerateError, match=f"{LATCH} is not in .* and no reason is given"):
        flow.write_derates(tree, "fuage derate")


def test_stage_stops_without_the_fresh_library(tree):
    flow.library_path(tree, "tt_0p70v_125c").unlink()
    with pytest.raises(flow.FlowError, match="no library build/trial/lib/tt_0p70v_125c"):
        flow.write_derates(tree, "fuage derate")

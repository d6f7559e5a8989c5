import itertools
import math
import shutil
from pathlib import Path

import pytest

from fuage.char.cell import bench_for
from fuage.char.flop import Flop
from fuage.char.latch import Latch
from fuage.check import constraint as check
from fuage.check.constraint import (CLOCK, DATA, Bracket, Lookup, OutsideTable, Row, SearchError, Table, TableFault,
                                    Trial, bilinear, bracket_error, built_table, linear, misses, search, start_of,
                                    stop_rule, worst)
from fuage.kit import Corner, load_cell
from fuage.liberty.reader import parse
from fuage.netlist import write_cell
from fuage.spice.run import Runner

ROOT = Path(__file__).parents[1]
CASE = ROOT / "tests" / "cases" / "constraint_tables.lib"
CELL = "DFFHQNx1_ASAP7_75t_R"
LATCH = "DHLx1_ASAP7_75t_R"
GATE = "ICGx1_ASAP7_75t_R"
CORNERS = ("tt_0p70v_25c", "tt_0p70v_125c", "tt_0p70v_125c_1e8s")

SETUP_RISE = Table("D", "CLK", "setup_rising", None, "rise_constraint")
SETUP_FALL = Table("D", "CLK", "setup_rising", None, "fall_constraint")
HOLD_RISE = Table("D", "CLK", "hold_rising", None, "rise_constraint")
HOLD_FALL = Table("D", "CLK", "hold_rising", None, "fall_constraint")
PULSE_HIGH = Table("CLK", "CLK", "min_pulse_width", "D", "rise_constraint")

DATA_AXIS = [10.0, 30.0, 330.0]
CLOCK_AXIS = [40.0, 60.0, 300.0]
TABLE = [[1.0, 2.0, 3.0], [4.0, 8.0, 16.0], [5.0, 32.0, 64.0]]

# By hand: 27 ps is 0.85 of the way from 10 to 30 and 57 ps 0.85 of the way from 40 to 60, so
# the rows give 1.85 and 7.4, and 1.85 + 0.85 (7.4 - 1.85) = 6.5675. At (280, 280) we are 5/6 of
# the way from 30 to 330 and 11/12 of the way from 60 to 300 (the last interval of both axes), so
# the rows give 15 1/3 and 61 1/3, and 15 1/3 + 5/6 x 46 = 53 2/3.
NEAR = 6.5675
LAST = 53 + 2 / 3


def library(text=None):
    return parse(CASE.read_text() if text is None else text, "case")


# interpolation

def test_bilinear_off_the_grid_in_both_axes():
    assert bilinear(DATA_AXIS, CLOCK_AXIS, TABLE, 27.0, 57.0) == pytest.approx(NEAR, abs=1e-12)


def test_bilinear_in_the_last_interval_of_both_axes():
    assert bilinear(DATA_AXIS, CLOCK_AXIS, TABLE, 280.0, 280.0) == pytest.approx(LAST, abs=1e-12)


def test_linear_off_the_grid_and_in_the_last_interval():
    # 2 + 0.85 x 4 and 6 + 250/300 x 30
    assert linear(DATA_AXIS, [2.0, 6.0, 36.0], 27.0) == pytest.approx(5.4, abs=1e-12)
    assert linear(DATA_AXIS, [2.0, 6.0, 36.0], 280.0) == pytest.approx(31.0, abs=1e-12)


@pytest.mark.parametrize("x, y", [(5.0, 57.0), (340.0, 57.0), (27.0, 30.0), (27.0, 400.0)])
def test_a_point_outside_the_table_fails(x, y):
    with pytest.raises(OutsideTable):
        bilinear(DATA_AXIS, CLOCK_AXIS, TABLE, x, y)


@pytest.mark.parametrize("x", [5.0, 340.0])
def test_a_slew_outside_a_pulse_table_fails(x):
    with pytest.raises(OutsideTable):
        Lookup([DATA], [DATA_AXIS], [[2.0, 6.0, 36.0]]).at({DATA: x, CLOCK: x})


# Liberty tables

@pytest.mark.parametrize("table, point, expected", [
    (SETUP_RISE, (27.0, 57.0), NEAR),
    (SETUP_RISE, (280.0, 280.0), LAST),
    (SETUP_FALL, (280.0, 280.0), -LAST),
    (HOLD_RISE, (27.0, 57.0), NEAR),
    (HOLD_RISE, (280.0, 280.0), LAST),
    (HOLD_FALL, (280.0, 280.0), 10 * LAST),
    (PULSE_HIGH, (27.0,), 5.4),
    (PULSE_HIGH, (280.0,), 31.0),
])
def test_tables_read_from_liberty(table, point, expected):
    found = built_table(library(), CELL, table)
    assert found.at(check.slews_of(point)) == pytest.approx(expected, abs=1e-9)


def test_nanosecond_library_is_scaled_to_ps():
    text = CASE.read_text().replace('time_unit : "1ps"', 'time_unit : "1ns"')
    found = built_table(library(text), CELL, SETUP_RISE)
    assert found.at(check.slews_of((27000.0, 57000.0))) == pytest.approx(1000 * NEAR, abs=1e-6)


@pytest.mark.parametrize("old, new, message", [
    ("fall_constraint (case_constraint_3x3)", "fall_unused (case_constraint_3x3)", "the table is missing"),
    ('"-4, -8, -16"', '"-4, -8, -1b6"', "does not parse"),
    ('"-4, -8, -16"', '"-4, -8"', "3 by 3"),
    ('"-4, -8, -16"', '"-4, nan, -16"', "not finite"),
])
def test_missing_or_garbled_table_is_a_fault(old, new, message):
    text = CASE.read_text()
    assert old in text
    with pytest.raises(TableFault, match=message):
        built_table(library(text.replace(old, new, 1)), CELL, SETUP_FALL)


def test_shipped_arcs_give_eight_tables():
    record = load_cell(CELL, "tt")
    tables = check.shipped_tables(check.timing_arcs(record.cell))
    assert sorted(table.title for table in tables) == [
        "hold_rising fall_constraint", "hold_rising rise_constraint",
        "min_pulse_width when !D fall_constraint", "min_pulse_width when !D rise_constraint",
        "min_pulse_width when D fall_constraint", "min_pulse_width when D rise_constraint",
        "setup_rising fall_constraint", "setup_rising rise_constraint"]


# comparison

def row(low, high, liberty=10.0, table=SETUP_RISE):
    return Row(CELL, "tt_0p70v_25c", table, (27.0, 57.0), liberty, Bracket(low, high))


@pytest.mark.parametrize("low, high, missed", [
    (11.90, 11.99, False),
    (11.95, 12.01, True),
    (8.01, 8.10, False),
    (7.99, 8.05, True),
    (9.00, 12.01, True),
])
def test_limit_in_both_directions(low, high, missed):
    assert bool(misses([row(low, high)], 2.0)) == missed


def test_worst_in_both_orders():
    small, large = row(10.1, 10.3), row(8.8, 9.5, table=HOLD_FALL)
    assert worst([small, large]) is large
    assert worst([large, small]) is large


def test_a_faulty_table_is_a_miss_and_the_worst():
    faulty = Row(CELL, "tt_0p70v_25c", HOLD_RISE, fault="the table is missing")
    good = row(10.1, 10.3)
    assert misses([good, faulty], 2.0) == [faulty]
    assert worst([good, faulty]) is faulty and worst([faulty, good]) is faulty


@pytest.mark.parametrize("low, high, settled", [
    (9.5, 10.4, True),
    (9.0, 10.5, False),
    (11.5, 12.4, False),
    (11.95, 12.04, True),
    (12.0, 12.9, True),
    (7.0, 7.9, True),
])
def test_stop_rule_settles_only_a_conservative_comparison(low, high, settled):
    assert stop_rule(10.0, 2.0)(low, high) == settled


# search

EDGE = 3.0
# push-out 0.5 at the edge of failure falling by e every 2 ps, less a 2% offset
LEAST = EDGE + 2 * math.log(0.5 / 0.12)


def pushout(offset):
    return None if offset < EDGE else 0.5 * math.exp(-(offset - EDGE) / 2) - 0.02


@pytest.mark.parametrize("liberty", [LEAST, LEAST + 1.5, LEAST - 1.5, LEAST + 2.0, LEAST - 30.0])
def test_search_brackets_the_least_passing_offset(liberty):
    found = search(pushout, 0.0, 8.0, stop_rule(liberty, 2.0))
    assert found.failing < LEAST <= found.passing
    assert found.passing - found.failing <= 1.0
    assert len(found.trials) <= 9
    assert not any(trial.passes() for trial in found.trials if trial.offset <= found.failing)


def test_a_search_from_a_liberty_value_that_holds_settles_in_two_captures():
    liberty = LEAST - 0.3
    found = search(pushout, start_of(liberty, None), check.STEP, stop_rule(liberty, 2.0))
    assert len(found.trials) == 2
    assert found.failing < LEAST <= found.passing and found.passing - found.failing <= 1.0


@pytest.mark.parametrize("liberty", [LEAST - 30.0, LEAST + 30.0])
def test_a_search_from_a_liberty_value_far_off_still_brackets_the_least_passing_offset(liberty):
    found = search(pushout, start_of(liberty, None), check.STEP, stop_rule(liberty, 2.0))
    assert found.failing < LEAST <= found.passing
    assert bracket_error(found.failing, found.passing, liberty) > 2.0
    assert len(found.trials) <= 12


def test_a_pulse_search_never_starts_below_the_narrowest_width():
    assert start_of(0.2, 1.0) == 1.0
    assert start_of(30.0, 1.0) == 30.5
    assert start_of(-12.0, None) == -11.5


def test_search_without_pushout_bisects():
    found = search(lambda width: -0.2 if width >= 81.3 else None, 90.0, 8.0, stop_rule(80.35, 2.0), 1.0)
    assert found.failing < 81.3 <= found.passing
    assert found.passing - found.failing <= 1.0


@pytest.mark.parametrize("outcome", [None, 0.5])
def test_search_that_never_passes_stops_short_of_a_hanging_pulse(outcome):
    probed = []

    def evaluate(offset):
        probed.append(offset)
        return outcome

    with pytest.raises(SearchError, match="no bracket within 400 ps"):
        search(evaluate, 20.0, 8.0, stop_rule(0.0, 2.0), 1.0)
    assert max(probed) <= 400.0


def test_pulse_that_passes_at_the_narrowest_width_is_an_error():
    with pytest.raises(SearchError):
        search(lambda width: 0.0, 30.0, 8.0, stop_rule(0.0, 2.0), 1.0)


# the whole check without ngspice

@pytest.fixture
def built(tmp_path, monkeypatch):
    for folder in ("spec", "scenarios"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    for corner in CORNERS:
        for cell in (CELL, LATCH, GATE):
            netlist = tmp_path / "build" / "ci" / "netlists" / corner / f"{cell}.sp"
            netlist.parent.mkdir(parents=True, exist_ok=True)
            netlist.write_text("* stands in for the netlist; no capture runs\n")
        liberty = tmp_path / "build" / "ci" / "lib" / corner / f"fuage_{corner}.lib"
        liberty.parent.mkdir(parents=True)
        shutil.copy(CASE, liberty)
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(check.Captures, "reference", lambda self, kind, level, clock: 50e-12)
    return tmp_path


def agreeing(off=0.0):
    def measure(captures, target, liberty, allowed):
        return Bracket(liberty + off - 0.4, liberty + off + 0.5, [Trial(liberty + off + 0.5, 0.05)])
    return measure


def verdict(capsys):
    status = check.main()
    return status, capsys.readouterr().out


def test_tables_that_agree_pass(built, monkeypatch, capsys):
    monkeypatch.setattr(check, "measure", agreeing())
    status, output = verdict(capsys)
    assert status == 0, output
    assert output.startswith("constraint: PASS, 32 points within 2 ps")
    assert "no table at tt_0p70v_25c, tt_0p70v_125c, whose scenario leaves the constraint kinds out" in output
    assert len(output.splitlines()) == 33
    latch = [line for line in output.splitlines() if f"{LATCH} tt_0p70v_125c_1e8s" in line]
    assert len(latch) == 8
    assert sum("setup_falling" in line for line in latch) == 4 and sum("hold_falling" in line for line in latch) == 4
    # ENA's plain groups take the searches of its when !SE groups, and SE is left to the main job
    gate = [line for line in output.splitlines()[1:] if f"{GATE} tt_0p70v_125c_1e8s" in line]
    assert len(gate) == 16 and not any(" SE " in line for line in gate)
    shared = [line for line in gate if "the search of" in line]
    assert len(shared) == 8 and all(" when " not in line.split(":")[0] for line in shared)


def test_every_corner_that_writes_constraints_is_checked(built, monkeypatch, capsys):
    path = built / "scenarios" / "ci.toml"
    path.write_text(path.read_text().replace('"leakage", "energy"]\n',
                                             '"leakage", "energy", "setup", "hold", "min_pulse_width"]\n'))
    monkeypatch.setattr(check, "measure", agreeing())
    status, output = verdict(capsys)
    assert status == 0, output
    # the latch and the gate are built at the aged corner only, which writes no pulse width
    assert output.startswith("constraint: PASS, 64 points within 2 ps") and "no table at" not in output


def test_a_miss_fails_naming_table_point_and_both_values(built, monkeypatch, capsys):
    # only setup_rising fall_constraint at (280, 280) lies below -50 ps
    def measure(captures, target, liberty, allowed):
        return agreeing(1.6 if liberty < -50 else 0.0)(captures, target, liberty, allowed)

    monkeypatch.setattr(check, "measure", measure)
    status, output = verdict(capsys)
    assert status == 1, output
    first = output.splitlines()[0]
    assert first.startswith(f"constraint: FAIL, {CELL} tt_0p70v_125c_1e8s setup_rising fall_constraint at data "
                            "280 ps, clock 280 ps: search -52.47 to -51.57 ps, Liberty -53.67 ps, error 2.10 ps, "
                            "more than 2 ps (")


def edit(root, corner, old, new):
    path = root / "build" / "ci" / "lib" / corner / f"fuage_{corner}.lib"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def test_missing_table_fails(built, monkeypatch, capsys):
    monkeypatch.setattr(check, "measure", agreeing())
    edit(built, CORNERS[2], "rise_constraint (case_constraint_swapped)", "rise_unused (case_constraint_swapped)")
    status, output = verdict(capsys)
    assert status == 1, output
    assert output.startswith(f"constraint: FAIL, {CELL} tt_0p70v_125c_1e8s hold_rising rise_constraint: "
                             "the table is missing")


def test_garbled_value_fails(built, monkeypatch, capsys):
    monkeypatch.setattr(check, "measure", agreeing())
    edit(built, CORNERS[2], '"41, 43, 52"', '"41, 43,, 52"')
    status, output = verdict(capsys)
    assert status == 1, output
    assert output.startswith(f"constraint: FAIL, {GATE} tt_0p70v_125c_1e8s setup_rising when !SE "
                             "rise_constraint: value")
    assert "does not parse" in output.splitlines()[0]
    # the plain group's table is read, but it has no search to be judged by
    assert f"{GATE} tt_0p70v_125c_1e8s setup_rising rise_constraint at data 27 ps, clock 57 ps: no conditioned " \
           "group was read to share its search, FAIL" in output


def test_point_outside_the_built_table_fails(built, monkeypatch, capsys):
    monkeypatch.setattr(check, "measure", agreeing())
    edit(built, CORNERS[2], 'index_1 ("10, 30, 330");\n    index_2 ("40, 60, 300");',
         'index_1 ("10, 30, 250");\n    index_2 ("40, 60, 300");')
    status, output = verdict(capsys)
    assert status == 1, output
    assert f"{LATCH} tt_0p70v_125c_1e8s setup_falling rise_constraint at data 280 ps, clock 280 ps: 280 ps lies " \
           "outside the index" in output


def test_missing_liberty_is_an_error(built, monkeypatch, capsys):
    monkeypatch.setattr(check, "measure", agreeing())
    (built / "build" / "ci" / "lib" / CORNERS[2] / f"fuage_{CORNERS[2]}.lib").unlink()
    status, output = verdict(capsys)
    assert status == 2, output
    assert output.startswith("constraint: ERROR, the check could not run:")
    assert f"fuage_{CORNERS[2]}.lib" in output and "FAIL" not in output


# one real search against a separate scan

def test_setup_search_agrees_with_a_separate_scan(tmp_path):
    corner = Corner("tt_0p70v_25c", "tt", 0.7, 25.0)
    record = load_cell(CELL, "tt")
    netlist = write_cell(record.files.netlist, CELL, {}, tmp_path / f"{CELL}.sp")
    bench, flop = bench_for(record, corner, netlist), Flop.from_cell(record.cell)

    captures = check.Captures(bench, flop, Runner(tmp_path / "check"), "test_check")
    target = check.probe(captures, SETUP_RISE, (27.0, 57.0))
    # with the Liberty value 95 ps away the search steps out from it and narrows to its 1 ps bracket
    found = check.measure(captures, target, 100.0, 2.0)
    assert found.passing - found.failing <= 1.0
    assert len(found.trials) <= 14

    # A scan of this point on 2026-12-21, capture by capture against the same reference, gave 10.39%
    # push-out at 5.5 ps, 10.04% at 5.55 ps and 9.54% at 5.625 ps, with t_CLK - t_D as the setup offset.
    assert found.failing < 5.625 and found.passing > 5.55

    # a value that holds is settled by its first two captures
    near = check.measure(captures, target, 5.3, 2.0)
    assert len(near.trials) == 2 and near.failing < 5.625 and near.passing > 5.55

    runner, serial = Runner(tmp_path / "scan"), itertools.count()

    def delay(offset_ps):
        point = flop.constraint_point(bench, "setup", "rise", 27e-12, 57e-12, offset_ps * 1e-12, 0.72e-15)
        deck = bench.deck("constraint", [point], f"scan_{next(serial)}", expect={"final": 1, "delay": 1},
                          optional={"delay"}, captures=1, options="method=gear")
        values = runner.run_one(deck)
        return values["delay"][0] if values.get("delay") else None

    reference = delay(500.0)
    assert reference is not None

    def captured(offset_ps):
        value = delay(offset_ps)
        return value is not None and value <= 1.1 * reference

    assert not captured(found.failing - 0.25)
    assert captured(found.passing + 0.25)


def test_a_scenario_that_writes_no_constraint_table_cannot_be_checked(tmp_path):
    text = (Path(__file__).parents[1] / "scenarios" / "ci.toml").read_text()
    path = tmp_path / "fresh_only.toml"
    path.write_text(text.replace(', "setup", "hold"]', "]").replace('main_job_pins = { ICGx1_ASAP7_75t_R = ["SE"] }', ""))
    assert '"setup"' not in path.read_text() and "main_job_pins" not in path.read_text()
    with pytest.raises(SearchError, match="no corner of .* writes setup, hold or pulse-width tables"):
        check.run(scenario_path=path, build=tmp_path / "build")


def test_a_latch_miss_fails_naming_its_closing_edge_table(built, monkeypatch, capsys):
    def measure(captures, target, liberty, allowed):
        off = 2.2 if captures.label.endswith("1e8s") and isinstance(captures.flop, Latch) and target.history is None else 0.0
        return agreeing(off)(captures, target, liberty, allowed)

    monkeypatch.setattr(check, "measure", measure)
    status, output = verdict(capsys)
    assert status == 1, output
    failed = [line for line in output.splitlines()[1:] if line.endswith("FAIL")]
    # a hold search watches the held level and takes no reference, so only the four hold points miss
    assert len(failed) == 4 and all(f"{LATCH} tt_0p70v_125c_1e8s hold_falling" in line for line in failed)


def test_a_plain_gate_table_that_differs_from_its_when_twin_fails(built, monkeypatch, capsys):
    monkeypatch.setattr(check, "measure", agreeing())
    # 47 for 43 at (30, 60) moves the plain group's value at (27, 57) by 0.7225 x 4 = 2.89 ps
    edit(built, CORNERS[2], 'timing_type : setup_rising;\n        rise_constraint (case_constraint_3x3) {\n'
                            '          values ( \\\n            "40, 39, 45", \\\n            "41, 43, 52"',
         'timing_type : setup_rising;\n        rise_constraint (case_constraint_3x3) {\n'
         '          values ( \\\n            "40, 39, 45", \\\n            "41, 47, 52"')
    status, output = verdict(capsys)
    assert status == 1, output
    failed = [line for line in output.splitlines()[1:] if line.endswith("FAIL")]
    assert len(failed) == 1
    assert failed[0].startswith(f"  {GATE} tt_0p70v_125c_1e8s setup_rising rise_constraint at data 27 ps, clock 57 ps")
    assert "the search of setup_rising when !SE rise_constraint" in failed[0]


def test_another_scenario_is_checked_when_named(built, monkeypatch, capsys):
    from fuage import cli

    monkeypatch.setattr(check, "measure", agreeing())
    path = built / "scenarios" / "ci.toml"
    # the same stem, so that the build folder with the stand-in netlists is the one it names
    latch_only = built / "variant" / "ci.toml"
    latch_only.parent.mkdir()
    text = path.read_text().replace('cells = ["DFFHQNx1_ASAP7_75t_R", "DHLx1_ASAP7_75t_R", "ICGx1_ASAP7_75t_R"]',
                                    'cells = ["DFFHQNx1_ASAP7_75t_R", "DHLx1_ASAP7_75t_R"]')
    text = text.replace(', ICGx1_ASAP7_75t_R = "direct" }', " }").replace('main_job_pins = { ICGx1_ASAP7_75t_R = ["SE"] }', "")
    latch_only.write_text(text)
    assert cli.main(["check", "constraint", "--scenario", str(latch_only)]) == 0
    assert capsys.readouterr().out.startswith("constraint: PASS, 16 points")


def test_only_the_constraint_check_takes_a_scenario(capsys):
    from fuage import cli

    with pytest.raises(SystemExit):
        cli.main(["check", "zero", "--scenario", "scenarios/ci.toml"])


# a clock gate's pulse tables

def test_the_largest_of_two_limits_is_bracketed_between_the_largest_ends(monkeypatch):
    # the binding limit comes second in one order and first in the other
    limits = {"first": 12.3, "second": 37.6}
    for order in (("first", "second"), ("second", "first")):
        targets = tuple(check.Probe(1, 20.0, None, (lambda name: lambda width: (name, width))(name), 1.0)
                        for name in order)

        class Stub:
            def excursion(self, built):
                name, width = built
                return 0.05 if width >= limits[name] else 0.5

        found = check.largest(Stub(), targets, 37.0)
        assert found.failing < 37.6 <= found.passing and found.passing - found.failing <= 1.0


def test_a_gate_pulse_table_that_is_not_built_is_refused():
    from fuage.char.gate import ClockGate

    gate = ClockGate.from_cell(load_cell("ICGx1_ASAP7_75t_R", "tt").cell)

    class Stub:
        flop, bench = gate, None

    closed_rise = Table("CLK", "CLK", "min_pulse_width", "(!ENA * !SE)", "rise_constraint")
    with pytest.raises(SearchError, match="not built for a clock gate"):
        check.gate_pulses(Stub(), closed_rise, 20.0)
    opened_fall = Table("CLK", "CLK", "min_pulse_width", "(ENA) + (!ENA * SE)", "fall_constraint")
    assert [target.history for target in check.gate_pulses(Stub(), opened_fall, 20.0)] == [None, "open_take"]

import pytest

from fuage.char import constraint
from fuage.char.cell import bench_for
from fuage.char.flop import Flop
from fuage.char.predict import Prediction, Solved
from fuage.char.search import threshold
from fuage.kit import Corner, load_cell
from fuage.netlist import write_cell
from fuage.spice.run import Runner

CELL = "DFFHQNx1_ASAP7_75t_R"
CORNER = Corner("tt_0p70v_25c", "tt", 0.7, 25.0)


@pytest.fixture(scope="module")
def setting(tmp_path_factory):
    build = tmp_path_factory.mktemp("constraint")
    record = load_cell(CELL, "tt")
    netlist = write_cell(record.files.netlist, CELL, {}, build / f"{CELL}.sp")
    return record, bench_for(record, CORNER, netlist), Flop.from_cell(record.cell), Runner(build)


def search(setting, kind, edge, slew):
    record, bench, flop, runner = setting
    capture = constraint.Capture(bench, flop, runner, f"test_{kind}_{edge}", f"{kind}_rising")
    load = 0.72e-15
    reference = capture.reference(flop.constraint_point(bench, kind, edge, slew, slew, 300e-12, load))

    def pushout(offset):
        delay = capture.delay(flop.constraint_point(bench, kind, edge, slew, slew, offset, load))
        return None if delay is None else delay / reference - 1

    value, _ = threshold(pushout, 10e-12, 10e-12)
    return value, pushout


def test_hold_is_negative_when_data_may_change_before_the_clock(setting):
    # An independent scan of this point put the 10% push-out between D at -3.6 ps (4% push-out) and
    # -4.2 ps (12%), and the capture failing at -4.8 ps, with t_D - t_CLK as the hold offset.
    value, pushout = search(setting, "hold", "rise", 5e-12)
    assert -4.2e-12 < value < -3.6e-12
    assert pushout(value) <= 0.10
    assert pushout(value - 0.3 * abs(value)) is None or pushout(value - 0.3 * abs(value)) > 0.10


def test_setup_passes_at_its_value_and_not_30_percent_short(setting):
    value, pushout = search(setting, "setup", "rise", 20e-12)
    assert value > 0
    assert pushout(value) <= 0.10
    short = pushout(value - 0.3 * abs(value))
    assert short is None or short > 0.10


# refinement helpers, on a line whose thresholds are straight and whose passing ends scatter

PS = 1e-12
AXIS = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
COLD = Prediction("cold", None, None)


def scattered_line():
    return {(x, 5.0): Solved(0.1 * x * PS + 0.09 * PS * (index % 2), -0.05 / PS, COLD, 3, 0.1 * x * PS)
            for index, x in enumerate(AXIS)}


def test_a_midpoint_starts_from_the_crossings_of_its_line():
    table = scattered_line()
    ends = [(20.0, 5.0), (40.0, 5.0)]
    guess = constraint.estimated_miss(table, 1, AXIS, 2, 5.0, crossings=True)
    assert guess == pytest.approx(0.0, abs=1e-18)
    assert constraint.centre_mean(table, ends) == pytest.approx(3.0 * PS, rel=1e-12)
    start = constraint.between(table, ends, constraint.centre_mean(table, ends) - guess)
    assert start.offset == pytest.approx(3.0 * PS, rel=1e-12)
    assert start.slope == pytest.approx(-0.05 / PS)


def test_refinement_is_decided_on_the_table_values():
    # the passing ends carry the scatter, and the Liberty interpolates them
    table = scattered_line()
    assert abs(constraint.estimated_miss(table, 1, AXIS, 2, 5.0)) > 0.01 * PS
    assert constraint.line_values(table, 1, AXIS, 5.0)[1] == pytest.approx(0.1 * 10.0 * PS + 0.09 * PS)
    assert constraint.line_values(table, 1, AXIS, 5.0, crossings=True)[1] == pytest.approx(0.1 * 10.0 * PS)

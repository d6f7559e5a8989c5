import dataclasses

import pytest

from fuage.char import delay, settle
from fuage.char.bench import Bench, States
from fuage.char.cell import bench_for
from fuage.char.flop import Flop
from fuage.char.settle import Move, SettleError, moves, worst
from fuage.kit import Corner, load_cell
from fuage.netlist import write_cell
from fuage.spice.run import Runner, SpiceError

CELL = "DFFHQNx1_ASAP7_75t_R"
CORNER = Corner("tt_0p70v_125c", "tt", 0.7, 125.0)
PS, FF, FJ = 1e-12, 1e-15, 1e-15
SLEWS = [5 * PS, 320 * PS]
LEAKAGE = {"fall": 9.8e-9, "rise": 6.7e-9}


def values(shift_ps=0.0, energy_share=0.0):
    base = {"cell_rise": 50 * PS, "cell_fall": 48 * PS, "rise_transition": 20 * PS, "fall_transition": 22 * PS,
            "rise_energy": 1.0 * FJ, "fall_energy": 0.8 * FJ}
    return {name: value + shift_ps * PS if name in delay.TIMING else value * (1 + energy_share)
            for name, value in base.items()}


# limits, no ngspice

@pytest.mark.parametrize("shift, passed", [(0.0499, True), (-0.0499, True), (0.0501, False), (-0.0501, False)])
def test_timing_just_either_side_of_the_bound(shift, passed):
    found = moves({(5 * PS, 1 * FF): values()}, {"quiet": {(5 * PS, 1 * FF): values(shift_ps=shift)}})
    assert all(move.passed == passed for move in found if move.table in delay.TIMING)


@pytest.mark.parametrize("share, passed", [(0.00499, True), (-0.00499, True), (0.00501, False), (-0.00501, False)])
def test_energy_just_either_side_of_the_bound(share, passed):
    found = moves({(5 * PS, 1 * FF): values()}, {"settle": {(5 * PS, 1 * FF): values(energy_share=share)}})
    assert all(move.passed == passed for move in found if move.table in settle.ENERGY)


def test_worst_is_the_move_that_uses_most_of_its_bound_in_either_order():
    small = Move(1 * FF, 5 * PS, "settle", "cell_fall", 50 * PS, 50.03 * PS)
    large = Move(1 * FF, 5 * PS, "settle", "fall_energy", 1.0 * FJ, 1.004 * FJ)
    assert worst([small, large]) is large and worst([large, small]) is large
    negative = Move(2 * FF, 320 * PS, "quiet", "cell_rise", 50 * PS, 49.96 * PS)
    assert worst([small, negative]) is negative and worst([negative, small]) is negative


def test_a_missing_table_or_point_cannot_be_judged():
    half = {name: value for name, value in values().items() if name != "fall_energy"}
    with pytest.raises(SettleError, match="fall_energy"):
        moves({(5 * PS, 1 * FF): values()}, {"settle": {(5 * PS, 1 * FF): half}})
    with pytest.raises(SettleError, match="no nominal point"):
        moves({(5 * PS, 1 * FF): values()}, {"settle": {(320 * PS, 1 * FF): values()}})
    with pytest.raises(SettleError, match="no move"):
        worst([])


def test_summary_gives_each_load_and_variant_its_worst():
    nominal = {(slew, 1 * FF): values() for slew in SLEWS}
    doubled = {"settle": {(5 * PS, 1 * FF): values(shift_ps=0.01), (320 * PS, 1 * FF): values(energy_share=0.002)},
               "quiet": {(5 * PS, 1 * FF): values(shift_ps=-0.03), (320 * PS, 1 * FF): values()}}
    rows = settle.summary(moves(nominal, doubled))
    assert [row["variant"] for row in rows] == ["settle", "quiet"]
    assert rows[0]["timing_ps"] == pytest.approx(0.01) and rows[0]["energy_pct"] == pytest.approx(0.2)
    assert rows[1]["timing_ps"] == pytest.approx(-0.03) and rows[1]["energy_pct"] == pytest.approx(0.0)


# on the cell

@pytest.fixture(scope="module")
def cell(tmp_path_factory):
    record = load_cell(CELL, CORNER.process)
    folder = tmp_path_factory.mktemp("settle")
    netlist = write_cell(record.files.netlist, CELL, {}, folder / f"{CELL}.sp")
    runner = Runner(folder, jobs=2)
    yield record, netlist, Flop.from_cell(record.cell), runner
    runner.close()


def proof(cell, load, **scales):
    record, netlist, flop, runner = cell
    bench = dataclasses.replace(bench_for(record, CORNER, netlist, States(runner)), **scales)
    nominal = delay.measure(bench, flop, runner, "nominal", [(slew, load) for slew in SLEWS], LEAKAGE)
    return settle.prove(bench, flop, runner, "proof", SLEWS, [load], nominal, LEAKAGE)


def test_the_written_settle_and_quiet_pass_at_the_smallest_load(cell):
    found = proof(cell, 0.72 * FF)
    assert len(found) == 2 * 2 * 6 and all(move.passed for move in found)


class ShortWindow(Bench):
    def window(self, load):
        return 0.3 * super().window(load)


def test_a_window_too_short_for_its_load_fails_the_proof(cell):
    # the doubled variant keeps the class, so its window is 0.6 of the written one
    record, netlist, flop, runner = cell
    base = bench_for(record, CORNER, netlist, States(runner))
    bench = ShortWindow(**{field.name: getattr(base, field.name) for field in dataclasses.fields(base)})
    nominal = delay.measure(bench, flop, runner, "short", [(slew, 0.72 * FF) for slew in SLEWS], LEAKAGE)
    with pytest.raises(SettleError, match=r"settle doubled at 5 ps, 0\.72 fF: (rise|fall)_energy"):
        settle.prove(bench, flop, runner, "short", SLEWS, [0.72 * FF], nominal, LEAKAGE)


def test_a_quiet_time_too_short_stops_the_stage(cell):
    # 9 ps from the data edge to the clock ramp leaves QN 0.2 mV off its level when the clock moves
    with pytest.raises(SpiceError, match="QN of point 0 at the start of its timed edge"):
        proof(cell, 0.72 * FF, quiet_scale=0.15)


def test_a_settle_too_short_for_its_load_stops_the_stage(cell):
    # at 46.08 fF a third of the settle leaves QN about 10 mV short; the state check stops it
    # before the proof would
    with pytest.raises(SpiceError, match="QN at the origin of the state"):
        proof(cell, 46.08 * FF, settle_scale=0.3)


@pytest.mark.xfail(strict=True, reason="listed miss design:delay:quiet_drift: cell_fall keeps drifting for ns "
                                       "after the data edge, so a quiet that passes doubling is not settled")
def test_the_quiet_is_within_the_bound_of_a_long_one(cell):
    record, netlist, flop, runner = cell
    bench = bench_for(record, CORNER, netlist, States(runner))
    point = [(5 * PS, 0.72 * FF)]
    short = delay.measure(bench, flop, runner, "quiet_short", point, LEAKAGE)[point[0]]
    long = delay.measure(dataclasses.replace(bench, quiet_scale=32), flop, runner, "quiet_long", point, LEAKAGE)[point[0]]
    assert abs(short["cell_fall"] - long["cell_fall"]) <= settle.TIMING_BOUND

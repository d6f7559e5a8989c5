from pathlib import Path

import pytest

from fuage.char.bench import LEAD, Bench, Point, States, Wave
from fuage.char.cell import bench_for
from fuage.char.flop import Flop
from fuage.kit import Corner, load_cell
from fuage.netlist import write_cell
from fuage.spice.run import Runner

CELL = "DFFHQNx1_ASAP7_75t_R"
CORNER = Corner("tt_0p70v_125c", "tt", 0.7, 125.0)
LOAD = 0.72e-15
EXPECT = {"final": 1, "delay": 1}


@pytest.fixture(scope="module")
def cell(tmp_path_factory):
    record = load_cell(CELL, CORNER.process)
    netlist = write_cell(record.files.netlist, CELL, {}, tmp_path_factory.mktemp("netlist") / f"{CELL}.sp")
    return record, netlist, Flop.from_cell(record.cell)


def captures(bench, flop):
    points = {"setup_rise": flop.constraint_point(bench, "setup", "rise", 20e-12, 40e-12, 15e-12, LOAD),
              "setup_fall": flop.constraint_point(bench, "setup", "fall", 20e-12, 40e-12, 15e-12, LOAD),
              "hold_rise": flop.constraint_point(bench, "hold", "rise", 20e-12, 40e-12, 5e-12, LOAD),
              "hold_fall": flop.constraint_point(bench, "hold", "fall", 20e-12, 40e-12, 5e-12, LOAD),
              "low_pulse": flop.pulse_point(bench, 1, False, 40e-12, 60e-12, LOAD)}
    return {name: bench.deck("constraint", [point], name, expect=EXPECT, optional={"delay"}, captures=1,
                             options="method=gear", stage="setup_rising") for name, point in points.items()}


def run(record, netlist, flop, folder, jobs, order, stored=True):
    runner = Runner(folder, jobs=jobs)
    bench = bench_for(record, CORNER, netlist, States(runner) if stored else None)
    decks = captures(bench, flop)
    values = dict(zip(order, runner.run([decks[name] for name in order])))
    runner.close()
    return values, runner


def test_a_stored_state_gives_the_values_of_a_written_one(cell, tmp_path):
    record, netlist, flop = cell
    names = ["setup_rise", "setup_fall", "hold_rise", "hold_fall", "low_pulse"]
    written, _ = run(record, netlist, flop, tmp_path / "written", 1, names, stored=False)
    stored, runner = run(record, netlist, flop, tmp_path / "stored", 1, names)
    for name in names:
        assert set(stored[name]) == set(written[name])
        assert stored[name]["final"][0] == pytest.approx(written[name]["final"][0], abs=1e-6)
        if "delay" in written[name]:
            assert stored[name]["delay"][0] == pytest.approx(written[name]["delay"][0], abs=0.005e-12)
    assert sum("delay" in values for values in written.values()) >= 3
    # setup_rise, low_pulse and hold_fall write 0, the others 1: two states, no captures of their own
    assert runner.stages["states"] == 0
    assert runner.runs == len(names) + 2


def test_captures_do_not_depend_on_order_or_worker(cell, tmp_path):
    record, netlist, flop = cell
    names = ["setup_rise", "hold_fall", "setup_fall", "low_pulse", "hold_rise"]
    forward, _ = run(record, netlist, flop, tmp_path / "forward", 1, names)
    backward, _ = run(record, netlist, flop, tmp_path / "backward", 2, names[::-1])
    assert forward == backward


def test_a_deck_whose_points_start_from_different_writes_is_refused(cell, tmp_path):
    record, netlist, flop = cell
    bench = bench_for(record, CORNER, netlist, States(Runner(tmp_path, jobs=1)))
    points = [flop.constraint_point(bench, "setup", edge, 20e-12, 40e-12, 15e-12, LOAD) for edge in ("rise", "fall")]
    with pytest.raises(ValueError, match="must share the write"):
        bench.deck("constraint", points, "mixed", expect=EXPECT)


def test_a_state_that_does_not_hold_the_written_level_fails(cell, tmp_path):
    record, netlist, flop = cell
    bench = bench_for(record, CORNER, netlist, States(Runner(tmp_path, jobs=1)))
    point = flop.constraint_point(bench, "hold", "rise", 20e-12, 40e-12, 5e-12, LOAD)
    point.held = {flop.output: 1 - point.held[flop.output]}
    with pytest.raises(Exception, match="the write left QN at"):
        bench.deck("constraint", [point], "wrong_level", expect=EXPECT)


# waves and origins, no ngspice

def shifted_point(origin, first_edge):
    clock = Wave(0, 0.7).ramp(first_edge + 5e-12, 1, 8e-12)
    data = Wave(1, 0.7)
    return Point({"CLK": clock, "D": data}, {"QN": 1e-15}, 200e-12, origin=origin, held={"QN": 0})


def test_an_edge_closer_than_lead_to_the_origin_is_refused():
    assert shifted_point(50e-12, 50e-12 + LEAD).prefix()[0] == 50e-12
    with pytest.raises(ValueError, match="comes less than"):
        shifted_point(50e-12, 50e-12 + LEAD - 0.1e-12).prefix()


def test_a_wave_is_cut_and_shifted_at_its_origin():
    wave = Wave(0, 0.7).ramp(100e-12, 1, 8e-12).ramp(300e-12, 0, 8e-12)
    assert wave.pwl(origin=50e-12) == "0 0 4.5e-11 0 5.5e-11 0.7 2.45e-10 0.7 2.55e-10 0"
    assert wave.pwl(until=200e-12) == "0 0 9.5e-11 0 1.05e-10 0.7"
    with pytest.raises(ValueError, match="crosses its start"):
        wave.pwl(origin=100e-12)


def test_references_and_clock_to_output_points_write_their_own_state(cell, tmp_path):
    from fuage.char.constraint import References

    record, netlist, flop = cell
    bench = bench_for(record, CORNER, netlist, States(Runner(tmp_path, jobs=1)))
    references = References(bench, flop, Runner(tmp_path, jobs=1), [5e-12, 320e-12], LOAD, "refs")
    for kind in ("setup", "hold", "low_pulse"):
        assert references.point(kind, 1, 40e-12).origin is None
    assert flop.delay_point(bench, 20e-12, LOAD).origin is None
    assert flop.constraint_point(bench, "setup", "rise", 20e-12, 40e-12, 15e-12, LOAD).origin is not None

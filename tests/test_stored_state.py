import dataclasses
from pathlib import Path

import pytest

from fuage.char.bench import LEAD, START_BOUND, Bench, Point, States, Wave
from fuage.char.delay import MEASURED
from fuage.char.cell import bench_for
from fuage.char.flop import Flop
from fuage.kit import Corner, load_cell
from fuage.netlist import write_cell
from fuage.spice.run import Runner, SpiceError, bound_problems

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
    # setup_rise, low_pulse and hold_fall write 0, the others 1: two states, each with its hold, and
    # no captures of their own
    assert runner.stages["states"] == 0
    assert runner.runs == len(names) + 2 * 2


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


def test_references_write_their_own_state_and_clock_to_output_points_start_from_one(cell, tmp_path):
    from fuage.char.constraint import References

    record, netlist, flop = cell
    bench = bench_for(record, CORNER, netlist, States(Runner(tmp_path, jobs=1)))
    references = References(bench, flop, Runner(tmp_path, jobs=1), [5e-12, 320e-12], LOAD, "refs")
    for kind in ("setup", "hold", "low_pulse"):
        point = references.point(kind, 1, 40e-12)
        assert not point.stored and point.origin is not None
    for edge in ("rise", "fall"):
        point = flop.delay_point(bench, 20e-12, LOAD, edge)
        assert point.stored and point.origin is not None
    assert flop.constraint_point(bench, "setup", "rise", 20e-12, 40e-12, 15e-12, LOAD).origin is not None


# the start bound

def bounded_deck(level, value_name="start_level"):
    from fuage.spice.deck import Bound, Deck

    return Deck(text="* bound\n.end\n.control\n.endc\n", label="bound", includes=[], osdi=Path("x.osdi"),
                expect={"start_level": 1, "settled": 1},
                bounds=[Bound(value_name, 0, level, START_BOUND, "QN of point 0 at the start of its timed edge")])


@pytest.mark.parametrize("offset", [0.2e-3, -0.2e-3])
def test_a_start_just_past_the_bound_fails_by_name(offset):
    problems = bound_problems(bounded_deck(0.7 + offset), {"start_level": [0.7], "settled": [0.7]})
    assert len(problems) == 1 and problems[0].startswith("QN of point 0 at the start of its timed edge")
    assert "0.2000 mV from" in problems[0]


@pytest.mark.parametrize("offset", [0.05e-3, -0.05e-3, 0.0999e-3])
def test_a_start_inside_the_bound_passes(offset):
    assert bound_problems(bounded_deck(0.7 + offset), {"start_level": [0.7], "settled": [0.7]}) == []


def test_a_bound_against_another_printed_value():
    deck = bounded_deck(("settled", 0))
    assert bound_problems(deck, {"start_level": [0.69985], "settled": [0.7]})
    assert not bound_problems(deck, {"start_level": [0.69995], "settled": [0.7]})
    assert bound_problems(deck, {"start_level": [float("nan")], "settled": [0.7]})


def test_a_bound_on_a_value_the_deck_does_not_print_is_refused():
    with pytest.raises(ValueError, match="does not print"):
        bounded_deck(0.7, value_name="begin_level")
    with pytest.raises(ValueError, match="does not print"):
        bounded_deck(("settled_qn", 0))


def test_a_capture_off_its_settled_level_fails_with_its_path(cell, tmp_path):
    record, netlist, flop = cell
    runner = Runner(tmp_path, jobs=1)
    bench = bench_for(record, CORNER, netlist, States(runner))
    point = flop.delay_point(bench, 20e-12, LOAD, "fall")
    deck = bench.deck("clk_to_q", [point], "off_level", expect={name: 1 for name in MEASURED}, captures=1)
    (bound,) = deck.bounds
    assert bound.what == "QN of point 0 at the start of its timed edge"
    started = runner.run_one(deck)["start_level"][0]
    assert abs(started - bound.level) < 0.02e-3

    for offset in (0.05e-3, -0.05e-3):
        shifted = dataclasses.replace(deck, bounds=[dataclasses.replace(bound, level=started + offset)])
        assert runner.run_one(shifted)["start_level"][0] == started
    for offset in (0.2e-3, -0.2e-3):
        shifted = dataclasses.replace(deck, bounds=[dataclasses.replace(bound, level=started + offset)])
        with pytest.raises(SpiceError, match=r"QN of point 0 at the start of its timed edge .* 0\.2000 mV") as error:
            runner.run_one(shifted)
        assert error.value.deck_path.name == "off_level.sp"


def test_correct_and_failing_constraint_captures_pass_the_start_guard(cell, tmp_path):
    # a data edge close to the clock, or the falling edge of a low pulse, kicks QN by up to 3.6 mV
    # before the timed clock edge, so each is held to its level before its first timed edge
    from fuage.char.constraint import OPTIONS

    record, netlist, flop = cell
    runner = Runner(tmp_path, jobs=2)
    bench = bench_for(record, CORNER, netlist, States(runner))
    points = [flop.constraint_point(bench, "setup", "rise", 5e-12, 5e-12, 20e-12, LOAD),
              flop.constraint_point(bench, "setup", "fall", 5e-12, 5e-12, 5e-12, LOAD),
              flop.constraint_point(bench, "hold", "fall", 5e-12, 5e-12, -10e-12, LOAD),
              flop.constraint_point(bench, "hold", "rise", 5e-12, 5e-12, -20e-12, LOAD),
              flop.pulse_point(bench, 1, False, 5e-12, 20e-12, LOAD),
              flop.pulse_point(bench, 1, False, 5e-12, 40e-12, LOAD),
              flop.pulse_point(bench, 0, False, 80e-12, 40e-12, LOAD)]
    decks = [bench.deck("constraint", [point], f"guarded_{index}", expect=EXPECT, optional={"delay"}, captures=1,
                        options=OPTIONS) for index, point in enumerate(points)]
    results = runner.run(decks)
    assert all(len(result["start_level"]) == 1 for result in results)
    # the setups and the 40 ps low pulse capture; the holds with D ahead of the clock and the narrow or
    # slow low pulses lose the data, and none of them trips the guard
    assert ["delay" in result for result in results] == [True, True, False, False, False, True, False]


@pytest.mark.parametrize("level", [1, 0])
def test_a_latch_output_away_from_the_rail_passes_the_state_check(tmp_path, level):
    # DLLx1_ASAP7_75t_SL's Q at 125 C settles a few hundred uV inside the rails, wherever the settle ends
    from fuage.char.latch import Latch

    name = "DLLx1_ASAP7_75t_SL"
    record = load_cell(name, CORNER.process)
    netlist = write_cell(record.files.netlist, name, {}, tmp_path / f"{name}.sp")
    latch = Latch.from_cell(record.cell)
    states = States(Runner(tmp_path, jobs=1))
    bench = bench_for(record, CORNER, netlist, states)
    heavy = 46.08e-15
    enable, data, ready = latch.reach(bench, 1 - latch.transparent, 1 - level, level, heavy)
    point = Point({latch.enable: enable, latch.data: data}, {latch.output: heavy}, ready + 100e-12,
                  {"pin": latch.output}, origin=ready, held={latch.output: level})
    state = states.state(bench, point, bench.options, "latch_state")
    settled = state.settled[latch.output.lower()]
    assert abs(settled - level * bench.vdd) > START_BOUND
    assert abs(state.voltages[latch.output.lower()] - settled) <= START_BOUND

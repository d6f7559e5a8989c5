from pathlib import Path

import pytest

from fuage.char.bench import RAMP, Bench, States
from fuage.char.cell import bench_for, constraint_types, storage
from fuage.char.constraint import BRACKET, EXCURSION, OPTIONS, PUSHOUT, Capture, excursion_pushout
from fuage.char.flop import CellKindError, Flop
from fuage.char.energy import measure as toggle_energy
from fuage.char.energy import window_leakage
from fuage.char.latch import Latch
from fuage.char.search import Trial, passes, threshold
from fuage.kit import Corner, device_models, load_cell
from fuage.netlist import write_cell
from fuage.spice.run import Runner

VDD = 0.7
LOAD = 0.72e-15
SLEW = 20e-12
LATCH = Latch(enable="CLK", data="D", output="Q", inverting=False, transparent=1)


def synthetic_bench(folder: Path, q_wave: list[tuple[float, float]]) -> Bench:
    """A bench whose cell drives Q from a fixed PWL, so the measurement alone is under test."""
    points = " ".join(f"{time:.6g} {level:.6g}" for time, level in q_wave)
    netlist = folder / "synthetic.sp"
    netlist.write_text(f".subckt SYNTH VSS VDD CLK D Q\nVQ Q VSS pwl({points})\n.ends\n")
    model_card, osdi = device_models("tt")
    return Bench(cell="SYNTH", ports=["VSS", "VDD", "CLK", "D", "Q"], inputs=["CLK", "D"], outputs=["Q"],
                 netlist=netlist, model_card=model_card, osdi=osdi, vdd=VDD, temp=25.0)


def data_middle(point) -> float:
    """50% time of the data edge that a capture times."""
    start, end = point.waves["D"].points[-2][0], point.waves["D"].points[-1][0]
    return (start + end) / 2


# the limit as numbers

@pytest.mark.parametrize("held, inside, outside", [(0, 0.0699, 0.0701), (1, VDD - 0.0699, VDD - 0.0701)])
def test_an_excursion_past_a_tenth_of_vdd_fails(held, inside, outside):
    assert EXCURSION == 0.10
    assert passes(Trial(0.0, excursion_pushout(inside, held, VDD)), PUSHOUT)
    assert not passes(Trial(0.0, excursion_pushout(outside, held, VDD)), PUSHOUT)


@pytest.mark.parametrize("held", [2, -1, "1"])
def test_a_garbled_held_level_is_refused(held):
    with pytest.raises(ValueError):
        excursion_pushout(0.01, held, VDD)


def test_a_hold_window_outside_the_capture_is_refused(tmp_path):
    # ngspice itself reports a peak of 0 V there
    bench = synthetic_bench(tmp_path, [(0.0, 0.0), (1e-6, 0.0)])
    point = LATCH.constraint_point(bench, "hold", "rise", SLEW, SLEW, 10e-12, LOAD)
    point.times["start"] = point.stop + 1e-9
    runner = Runner(tmp_path, jobs=1)
    with pytest.raises(ValueError):
        Capture(bench, LATCH, runner, "outside", "hold_falling").excursion(point)
    runner.close()


def test_an_excursion_away_from_the_other_rail_counts_as_none():
    assert excursion_pushout(-0.002, 0, VDD) == 0.0
    assert excursion_pushout(VDD + 0.002, 1, VDD) == 0.0


# the criterion on a synthetic waveform

def bump(centre: float, height: float) -> list[tuple[float, float]]:
    return [(centre - 5e-12, 0.0), (centre, height), (centre + 5e-12, 0.0)]


@pytest.mark.parametrize("first, second, held", [
    (0.03, 0.0699, True), (0.0699, 0.03, True), (0.03, 0.0701, False), (0.0701, 0.03, False)])
def test_the_hold_capture_takes_the_furthest_excursion(tmp_path, first, second, held):
    point = LATCH.constraint_point(synthetic_bench(tmp_path, [(0, 0)]), "hold", "rise", SLEW, SLEW, 10e-12, LOAD)
    start, end = point.times["start"], point.times["at_end"]
    wave = [(0.0, 0.0)] + bump(start + 40e-12, first) + bump(end - 20e-12, second) + [(end + 1e-9, 0.0)]
    bench = synthetic_bench(tmp_path, wave)
    runner = Runner(tmp_path, jobs=1)
    strayed = Capture(bench, LATCH, runner, "synthetic_hold", "hold_falling").excursion(
        LATCH.constraint_point(bench, "hold", "rise", SLEW, SLEW, 10e-12, LOAD))
    runner.close()
    assert strayed == pytest.approx(PUSHOUT * max(first, second) / (EXCURSION * VDD), rel=1e-3)
    assert passes(Trial(0.0, strayed), PUSHOUT) is held


def test_an_excursion_before_the_first_edge_is_not_counted(tmp_path):
    point = LATCH.constraint_point(synthetic_bench(tmp_path, [(0, 0)]), "hold", "rise", SLEW, SLEW, 10e-12, LOAD)
    wave = [(0.0, 0.0)] + bump(point.times["start"] - 20e-12, 0.3) + [(1e-6, 0.0)]
    bench = synthetic_bench(tmp_path, wave)
    runner = Runner(tmp_path, jobs=1)
    strayed = Capture(bench, LATCH, runner, "early", "hold_falling").excursion(
        LATCH.constraint_point(bench, "hold", "rise", SLEW, SLEW, 10e-12, LOAD))
    runner.close()
    assert strayed < 0.01 * PUSHOUT


def setup_delay(folder: Path, delay: float, lost: bool = False) -> float | None:
    point = LATCH.constraint_point(synthetic_bench(folder, [(0, 0)]), "setup", "rise", SLEW, SLEW, 50e-12, LOAD)
    crossing = data_middle(point) + delay
    wave = [(0.0, 0.0), (crossing - 5e-12, 0.0), (crossing + 5e-12, VDD)]
    wave += [(crossing + 30e-12, VDD), (crossing + 40e-12, 0.0)] if lost else [(1e-6, VDD)]
    bench = synthetic_bench(folder, wave)
    runner = Runner(folder, jobs=1)
    found = Capture(bench, LATCH, runner, "synthetic_setup", "setup_falling").delay(
        LATCH.constraint_point(bench, "setup", "rise", SLEW, SLEW, 50e-12, LOAD))
    runner.close()
    return found


def test_the_setup_capture_times_d_to_q_and_fails_past_a_tenth_more(tmp_path):
    reference = setup_delay(tmp_path, 20e-12)
    assert reference == pytest.approx(20e-12, abs=0.01e-12)
    inside, outside = setup_delay(tmp_path, 21.9e-12), setup_delay(tmp_path, 22.1e-12)
    assert passes(Trial(0.0, inside / reference - 1), PUSHOUT)
    assert not passes(Trial(0.0, outside / reference - 1), PUSHOUT)


def test_a_setup_capture_that_loses_the_data_fails(tmp_path):
    assert setup_delay(tmp_path, 20e-12, lost=True) is None


# stimulus

def test_setup_and_hold_are_timed_to_the_closing_edge():
    bench = Bench(cell="X", ports=[], inputs=["CLK", "D"], outputs=["Q"], netlist=Path("x"), model_card=Path("x"),
                  osdi=Path("x"), vdd=VDD, temp=25.0)
    setup = LATCH.constraint_point(bench, "setup", "fall", 40e-12, 80e-12, 15e-12, LOAD)
    clock, data = setup.waves["CLK"].points, setup.waves["D"].points
    # open from the write on, then closing 15 ps after the data edge, both at their 50% points
    assert clock[2][1] == VDD and clock[-1][1] == 0.0
    assert (clock[-2][0] + clock[-1][0]) / 2 - data_middle(setup) == pytest.approx(15e-12)
    assert setup.values["clock"] == "D" and setup.values["clock_edge"] == "fall" and setup.values["edge"] == "fall"
    assert setup.held == {"Q": 1}

    hold = LATCH.constraint_point(bench, "hold", "rise", 40e-12, 80e-12, -5e-12, LOAD)
    clock = hold.waves["CLK"].points
    assert data_middle(hold) - (clock[-2][0] + clock[-1][0]) / 2 == pytest.approx(-5e-12)
    assert hold.held == {"Q": 0} and hold.values["extreme"] == "max"


def test_the_latch_refuses_what_is_not_built():
    bench = Bench(cell="X", ports=[], inputs=["CLK", "D"], outputs=["Q"], netlist=Path("x"), model_card=Path("x"),
                  osdi=Path("x"), vdd=VDD, temp=25.0)
    with pytest.raises(ValueError):
        LATCH.constraint_point(bench, "recovery", "rise", SLEW, SLEW, 0.0, LOAD)
    with pytest.raises(CellKindError):
        LATCH.pulse_reference(False)
    with pytest.raises(ValueError):
        LATCH.reference_point(bench, "hold", 1, SLEW, [SLEW], LOAD)
    low = Latch(enable="CLK", data="D", output="Q", inverting=False, transparent=0)
    with pytest.raises(CellKindError):
        low.through_point(bench, SLEW, LOAD, "rise")


def test_the_cell_kind_picks_the_constraint_groups():
    assert constraint_types(LATCH) == ("setup_falling", "hold_falling")
    assert constraint_types(Flop("CLK", "D", "QN", True)) == ("setup_rising", "hold_rising")
    assert isinstance(storage(load_cell("DHLx1_ASAP7_75t_R", "tt").cell), Latch)
    assert isinstance(storage(load_cell("DFFHQNx1_ASAP7_75t_R", "tt").cell), Flop)
    with pytest.raises(CellKindError):
        storage(load_cell("ICGx1_ASAP7_75t_R", "tt").cell)


# the criterion on the cell

CORNER = Corner("tt_0p70v_125c", "tt", 0.7, 125.0)


@pytest.fixture(scope="module")
def cell(tmp_path_factory):
    folder = tmp_path_factory.mktemp("dhl")
    record = load_cell("DHLx1_ASAP7_75t_R", CORNER.process)
    netlist = write_cell(record.files.netlist, record.name, {}, folder / f"{record.name}.sp")
    runner = Runner(folder, jobs=2)
    yield bench_for(record, CORNER, netlist, States(runner)), storage(record.cell), runner
    runner.close()


@pytest.mark.parametrize("kind, edge", [("setup", "fall"), ("hold", "rise")])
def test_a_searched_limit_passes_just_inside_and_fails_just_outside(cell, kind, edge):
    bench, latch, runner = cell
    capture = Capture(bench, latch, runner, f"limit_{kind}", f"{kind}_falling")
    if kind == "setup":
        reference = capture.delay(latch.reference_point(bench, "setup", 0, SLEW, [SLEW, 320e-12], LOAD))

        def pushout(offset):
            delay = capture.delay(latch.constraint_point(bench, kind, edge, SLEW, SLEW, offset, LOAD))
            return None if delay is None else delay / reference - 1
    else:
        def pushout(offset):
            return capture.excursion(latch.constraint_point(bench, kind, edge, SLEW, SLEW, offset, LOAD))

    value, trials = threshold(pushout, 10e-12, 10e-12, BRACKET, PUSHOUT)
    assert passes(Trial(value, pushout(value)), PUSHOUT)
    assert not passes(Trial(value, pushout(value - 2 * BRACKET)), PUSHOUT)
    assert -30e-12 < value < 30e-12


# the data pin of the open latch

def test_a_data_edge_through_the_open_latch_ends_in_the_state_it_leads_to():
    leakages = {"(CLK * D * Q)": 3.0, "(CLK * !D * !Q)": 5.0, "(!CLK * D * Q)": 7.0, "(!CLK * !D * !Q)": 11.0,
                "(!CLK * D * !Q)": 13.0, "(!CLK * !D * Q)": 17.0}
    assert window_leakage(LATCH, leakages, "D", (1, 0, 0), 0) == {"rise": 3.0, "fall": 5.0}
    assert window_leakage(LATCH, leakages, "D", (1, 1, 1), 1) == {"fall": 5.0, "rise": 3.0}
    # closed, the output keeps its level
    assert window_leakage(LATCH, leakages, "D", (0, 0, 1), 1) == {"rise": 7.0, "fall": 17.0}


def test_the_open_latch_loads_its_data_pin_more_than_the_closed_one(cell):
    bench, latch, runner = cell
    leakages = {"(CLK * D * Q)": 0.0, "(CLK * !D * !Q)": 0.0, "(!CLK * D * !Q)": 0.0, "(!CLK * !D * !Q)": 0.0}
    opened = toggle_energy(bench, latch, runner, "open_d", "D", (1, 0, 0), [SLEW], LOAD, 0, leakages)[SLEW]
    closed = toggle_energy(bench, latch, runner, "closed_d", "D", (0, 0, 0), [SLEW], LOAD, 0, leakages)[SLEW]
    for edge in ("rise", "fall"):
        # about 0.55 fF open against 0.44 to 0.49 fF closed at 125 C
        assert 0.50e-15 < opened[f"{edge}_capacitance"] < 0.60e-15
        assert opened[f"{edge}_capacitance"] > closed[f"{edge}_capacitance"] + 0.03e-15


SWING = Path(__file__).parent / "cases" / "latch_swing.sp"


@pytest.mark.xfail(strict=True, reason="listed miss design:latch:setup_tail: the setup criterion times Q at 50%, "
                                       "and at the limit Q crawls to 90% of its swing long after")
def test_at_the_setup_limit_q_reaches_ninety_percent_within_a_tenth_more(cell):
    bench, latch, runner = cell
    capture = Capture(bench, latch, runner, "tail", "setup_falling")
    reference = latch.reference_point(bench, "setup", 0, SLEW, [SLEW, 320e-12], LOAD)
    delay = capture.delay(reference)

    def pushout(offset):
        found = capture.delay(latch.constraint_point(bench, "setup", "fall", SLEW, SLEW, offset, LOAD))
        return None if found is None else found / delay - 1

    value, _ = threshold(pushout, 20e-12, 10e-12, BRACKET, PUSHOUT)

    def swing(point, label):
        point.values["level"] = f"{0.1 * bench.vdd:.6g}"
        deck = bench.deck(SWING, [point], label, expect={"final": 1, "swing": 1},
                          captures=1, options=OPTIONS, stage="setup_falling")
        return runner.run_one(deck)["swing"][0]

    # about 37 ps far from the edge against 88 ps at the limit, at tt_0p70v_125c
    far = swing(latch.reference_point(bench, "setup", 0, SLEW, [SLEW, 320e-12], LOAD), "swing_far")
    limit = swing(latch.constraint_point(bench, "setup", "fall", SLEW, SLEW, value, LOAD), "swing_limit")
    assert limit <= (1 + PUSHOUT) * far

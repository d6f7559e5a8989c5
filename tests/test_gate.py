from pathlib import Path

import pytest

from fuage.char.bench import Bench, States
from fuage.char.cell import bench_for
from fuage.char.constraint import BRACKET, EXCURSION, PUSHOUT, Capture
from fuage.char.flop import CellKindError
from fuage.char.gate import PULSES, ClockGate, GateInput, pulse_point
from fuage.char.gate_tables import greater, pin_states, proof_points, side_rows, stored_after, toggle_leakage
from fuage.char.search import Trial, passes, threshold
from fuage.char.settle import Move
from fuage.kit import Corner, device_models, load_cell, templates, when_states
from fuage.netlist import write_cell
from fuage.spice.run import Runner

VDD = 0.7
LOAD = 0.72e-15
SLEW = 20e-12
CELL = "ICGx1_ASAP7_75t_R"


@pytest.fixture(scope="module")
def gate():
    return ClockGate.from_cell(load_cell(CELL, "tt").cell)


def synthetic_bench(folder: Path, gclk_wave: list[tuple[float, float]]) -> Bench:
    """A bench whose cell drives GCLK from a fixed PWL, so the measurement alone is under test."""
    points = " ".join(f"{time:.6g} {level:.6g}" for time, level in gclk_wave)
    netlist = folder / "synthetic.sp"
    netlist.write_text(f".subckt SYNTH VSS VDD ENA SE CLK GCLK\nVG GCLK VSS pwl({points})\n.ends\n")
    model_card, osdi = device_models("tt")
    return Bench(cell="SYNTH", ports=["VSS", "VDD", "ENA", "SE", "CLK", "GCLK"], inputs=["CLK", "ENA", "SE"],
                 outputs=["GCLK"], netlist=netlist, model_card=model_card, osdi=osdi, vdd=VDD, temp=25.0)


def clock_middle(point) -> float:
    start, end = point.waves["CLK"].points[-2][0], point.waves["CLK"].points[-1][0]
    return (start + end) / 2


def synthetic_capture(folder: Path, view: GateInput, build, wave_for, measure: str):
    # The session keeps its circuit loaded, so every rewrite of the netlist gets a runner of its own.
    point = build(view, synthetic_bench(folder, [(0.0, 0.0)]))
    bench = synthetic_bench(folder, wave_for(point))
    runner = Runner(folder, jobs=1)
    capture = Capture(bench, view, runner, f"synthetic_{measure}", "synthetic")
    found = getattr(capture, measure)(build(view, bench))
    runner.close()
    return found


# passing cycle on a synthetic waveform

def setup_rise(view, bench):
    return view.constraint_point(bench, "setup", "rise", SLEW, SLEW, 30e-12, LOAD)


def far_rise(view, bench):
    return view.reference_point(bench, "setup", 1, SLEW, [SLEW, 320e-12], LOAD)


def gclk_rise(delay: float, lost: str | None = None):
    def wave(point):
        crossing = clock_middle(point) + delay
        if lost == "never":
            return [(0.0, 0.0), (1e-6, 0.0)]
        rise = [(0.0, 0.0), (crossing - 5e-12, 0.0), (crossing + 5e-12, VDD)]
        if lost == "falls back":
            return rise + [(crossing + 30e-12, VDD), (crossing + 40e-12, 0.0)]
        return rise + [(1e-6, VDD)]
    return wave


def test_a_passing_cycle_is_timed_from_the_clock_edge_and_fails_past_a_tenth_more(tmp_path, gate):
    view = GateInput(gate, "ENA")
    assert view.criterion("setup", "rise") == "delay"
    reference = synthetic_capture(tmp_path, view, far_rise, gclk_rise(20e-12), "delay")
    assert reference == pytest.approx(20e-12, abs=0.01e-12)

    inside = synthetic_capture(tmp_path, view, setup_rise, gclk_rise(1.09 * reference), "delay")
    outside = synthetic_capture(tmp_path, view, setup_rise, gclk_rise(1.11 * reference), "delay")
    assert passes(Trial(0.0, inside / reference - 1), PUSHOUT)
    assert not passes(Trial(0.0, outside / reference - 1), PUSHOUT)


@pytest.mark.parametrize("lost", ["never", "falls back"])
def test_a_passing_cycle_that_loses_the_gclk_pulse_fails(tmp_path, gate, lost):
    view = GateInput(gate, "ENA")
    found = synthetic_capture(tmp_path, view, setup_rise, gclk_rise(20e-12, lost), "delay")
    assert found is None
    assert not passes(Trial(0.0, found), PUSHOUT)


# blocked cycle on a synthetic waveform

def setup_fall(view, bench):
    return view.constraint_point(bench, "setup", "fall", SLEW, SLEW, 20e-12, LOAD)


def runt(height: float, place):
    def wave(point):
        centre = place(point)
        return [(0.0, 0.0), (centre - 5e-12, 0.0), (centre, height), (centre + 5e-12, 0.0), (1e-6, 0.0)]
    return wave


def after_clock(point):
    return clock_middle(point) + 30e-12


@pytest.mark.parametrize("height, blocked", [(0.0699, True), (0.0701, False)])
def test_a_blocked_cycle_fails_on_a_runt_past_a_tenth_of_vdd(tmp_path, gate, height, blocked):
    view = GateInput(gate, "ENA")
    assert view.criterion("setup", "fall") == "excursion"
    strayed = synthetic_capture(tmp_path, view, setup_fall, runt(height, after_clock), "excursion")
    assert strayed == pytest.approx(PUSHOUT * height / (EXCURSION * VDD), rel=1e-3)
    assert passes(Trial(0.0, strayed), PUSHOUT) is blocked


# The window opens at the start time, where ENA's edge may begin at the earliest, so a runt ahead of
# the clock edge still fails the cycle.
@pytest.mark.parametrize("place, counted", [
    (lambda point: point.times["start"] - 20e-12, False),
    (lambda point: (point.times["start"] + clock_middle(point)) / 2, True),
], ids=["before the start", "before the clock edge"])
def test_a_runt_counts_from_the_start_of_a_blocked_cycle(tmp_path, gate, place, counted):
    view = GateInput(gate, "ENA")
    strayed = synthetic_capture(tmp_path, view, setup_fall, runt(0.3, place), "excursion")
    if counted:
        assert strayed == pytest.approx(PUSHOUT * 0.3 / (EXCURSION * VDD), rel=1e-3)
    else:
        assert strayed < 0.01 * PUSHOUT


# ENA limits on the cell

CORNER = Corner("tt_0p70v_125c", "tt", 0.7, 125.0)

# setup about 45 ps rising and 36 ps falling, hold about -38 ps and -27 ps, at 20 ps slews
WINDOWS = {"setup": (10e-12, 80e-12), "hold": (-80e-12, -5e-12)}


@pytest.fixture(scope="module")
def cell(tmp_path_factory):
    folder = tmp_path_factory.mktemp("icg")
    record = load_cell(CELL, CORNER.process)
    netlist = write_cell(record.files.netlist, record.name, {}, folder / f"{record.name}.sp")
    slews = [value * 1e-12 for value in templates(record.header)["constraint_template_7x7"].indices[0]]
    runner = Runner(folder, jobs=2)
    yield bench_for(record, CORNER, netlist, States(runner)), GateInput(ClockGate.from_cell(record.cell), "ENA"), \
        slews, runner
    runner.close()


# the level of a delay reference, none for a blocked cycle
@pytest.mark.parametrize("kind, edge, level", [
    ("setup", "rise", 1), ("setup", "fall", None), ("hold", "rise", None), ("hold", "fall", 1)])
def test_an_enable_limit_passes_just_inside_and_fails_just_outside(cell, kind, edge, level):
    bench, view, slews, runner = cell
    capture = Capture(bench, view, runner, f"limit_ENA_{kind}_{edge}", f"ENA_{kind}")
    if level is not None:
        assert view.criterion(kind, edge) == "delay"
        reference = capture.reference(view.reference_point(bench, kind, level, SLEW, slews, LOAD))

        def pushout(offset):
            delay = capture.delay(view.constraint_point(bench, kind, edge, SLEW, SLEW, offset, LOAD))
            return None if delay is None else delay / reference - 1
    else:
        assert view.criterion(kind, edge) == "excursion"

        def pushout(offset):
            return capture.excursion(view.constraint_point(bench, kind, edge, SLEW, SLEW, offset, LOAD))

    value, _ = threshold(pushout, 10e-12, 10e-12, BRACKET, PUSHOUT)
    assert passes(Trial(value, pushout(value)), PUSHOUT)
    assert not passes(Trial(value, pushout(value - 2 * BRACKET)), PUSHOUT)
    low, high = WINDOWS[kind]
    assert low < value < high


def test_the_clock_falling_edge_that_opens_the_latch_leaves_gclk_low_until_the_next_rise(gate, leakages):
    levels = {"CLK": 1, "ENA": 1, "SE": 0, "GCLK": 0}
    found, final = toggle_leakage(gate, "CLK", levels, leakages)
    assert found == {"fall": leakages["(!CLK * ENA * !SE * !GCLK)"], "rise": leakages["(CLK * ENA * !SE * GCLK)"]}
    assert final == 1


# every group of the main job is built

class Stop(Exception):
    pass


def test_every_corner_of_the_main_scenario_dispatches_every_clock_gate_group(monkeypatch, tmp_path):
    from fuage.char import gate_tables
    from fuage.scenario import load

    def stop(*arguments, **keywords):
        raise Stop

    monkeypatch.setattr(gate_tables.leakage, "characterise", stop)
    scenario = load(Path(__file__).parents[1] / "scenarios" / "asap7_bti.toml")
    record = load_cell(CELL, "tt")
    for entry in scenario.corners:
        # the first simulation is only reached once every group has a method
        with pytest.raises(Stop):
            gate_tables.characterise(record, entry.corner, tmp_path / "none.sp", Runner(tmp_path / entry.corner.name),
                                     1, tables=entry.tables)


# clock pulse widths

def plain_bench() -> Bench:
    return Bench(cell=CELL, ports=["VSS", "VDD", "ENA", "SE", "CLK", "GCLK"], inputs=["CLK", "ENA", "SE"],
                 outputs=["GCLK"], netlist=Path("x"), model_card=Path("x"), osdi=Path("x"), vdd=VDD, temp=25.0)


@pytest.mark.parametrize("kind, held, extreme, reference_level", [
    ("open_high", 0, "max", "1"), ("open_low", 1, "min", "0"), ("closed_take", 1, "max", "0")])
def test_each_pulse_that_must_swing_or_block_watches_its_own_extreme(gate, kind, held, extreme, reference_level):
    point = pulse_point(gate, plain_bench(), kind, SLEW, 30e-12, LOAD)
    assert PULSES[kind][0] == "excursion"
    assert point.held == {"GCLK": held}
    assert (point.values["extreme"], point.values["held"]) == (extreme, reference_level)
    clock = point.waves["CLK"].points
    # 50% crossings of the pulse lie its width apart
    first, second = (clock[-4][0] + clock[-3][0]) / 2, (clock[-2][0] + clock[-1][0]) / 2
    assert second - first == pytest.approx(30e-12)
    if kind == "closed_take":
        # the enable has dropped before the pulse, and only GCLK after the closing edge counts
        assert point.waves["ENA"].level == 0
        assert point.times["start"] == pytest.approx(second - SLEW * 1.25 / 2)
    else:
        assert point.times["start"] == point.times["guard"]


def test_a_low_pulse_that_must_let_in_a_new_enable_times_the_next_edge(gate):
    point = pulse_point(gate, plain_bench(), "open_take", SLEW, 30e-12, LOAD)
    assert PULSES["open_take"][0] == "delay"
    assert point.held == {"GCLK": 0} and point.waves["ENA"].level == 1
    enable_rise = point.waves["ENA"].points[-1][0]
    clock = point.waves["CLK"].points
    assert enable_rise < clock[-4][0]
    assert point.times["start"] == pytest.approx(clock[-2][0])
    assert point.values["clock_edge"] == "rise" and point.values["edge"] == "rise"


def test_an_unknown_pulse_kind_is_refused(gate):
    with pytest.raises(ValueError):
        pulse_point(gate, plain_bench(), "open_wide", SLEW, 30e-12, LOAD)


def test_a_closed_group_pulse_passes_at_its_width_and_fails_just_narrower(cell):
    bench, view, slews, runner = cell
    capture = Capture(bench, view.gate, runner, "limit_closed_take", "min_pulse_width")

    def pushout(width):
        return capture.excursion(pulse_point(view.gate, bench, "closed_take", SLEW, width, LOAD))

    value, _ = threshold(pushout, 50e-12, 10e-12, BRACKET, PUSHOUT, floor=1e-12)
    assert passes(Trial(value, pushout(value)), PUSHOUT)
    assert not passes(Trial(value, pushout(value - 2 * BRACKET)), PUSHOUT)
    assert 10e-12 < value < 100e-12


# proof points and merged tables

def test_the_proof_points_are_the_corners_and_centre_of_an_unequal_grid():
    slews = [5e-12, 10e-12, 20e-12, 40e-12, 80e-12, 160e-12, 320e-12]
    loads = [0.72e-15, 1.44e-15, 2.88e-15, 5.76e-15]
    assert proof_points(slews, loads) == [(5e-12, 0.72e-15), (5e-12, 5.76e-15), (320e-12, 0.72e-15),
                                          (320e-12, 5.76e-15), (40e-12, 2.88e-15)]


@pytest.mark.parametrize("first, second", [
    ([[3.0, 1.0], [5.0, 7.0]], [[2.0, 4.0], [6.0, 7.0]]),
    ([[2.0, 4.0], [6.0, 7.0]], [[3.0, 1.0], [5.0, 7.0]]),
], ids=["open first", "closed first"])
def test_the_falling_edge_takes_the_larger_of_open_and_closed(first, second):
    assert greater(first, second) == [[3.0, 4.0], [6.0, 7.0]]


@pytest.mark.parametrize("second", [[[1.0, 2.0, 3.0], [4.0, 5.0, 6.0]], [[1.0, 2.0], [3.0, 4.0], [5.0, 6.0]]])
def test_tables_on_different_grids_are_not_merged(second):
    with pytest.raises(CellKindError):
        greater([[1.0, 2.0], [3.0, 4.0]], second)


# latch state by hand

@pytest.mark.parametrize("enable, test, stored", [(0, 0, 1), (1, 0, 0), (0, 1, 0)])
def test_the_latch_holds_while_the_clock_is_high(gate, enable, test, stored):
    assert stored_after(gate, {"CLK": 1, "ENA": enable, "SE": test}, stored) == stored


@pytest.mark.parametrize("enable, test, written", [(0, 0, 0), (1, 0, 1), (0, 1, 1), (1, 1, 1)])
def test_the_latch_takes_the_statetable_level_while_the_clock_is_low(gate, enable, test, written):
    for stored in (0, 1):
        assert stored_after(gate, {"CLK": 0, "ENA": enable, "SE": test}, stored) == written


def test_the_enable_pin_states_are_the_reachable_ones_with_ena_low(gate):
    found = pin_states(gate, "ENA", "(CLK * SE) + (!CLK * SE * !GCLK)")
    levels = {tuple(state[pin] for pin in ("CLK", "ENA", "SE", "GCLK")) for state in found}
    assert len(found) == 3
    assert levels == {(1, 0, 1, 0), (1, 0, 1, 1), (0, 0, 1, 0)}


def test_a_pin_state_never_has_gclk_high_with_the_clock_low(gate):
    assert pin_states(gate, "ENA", "(!CLK * SE)") == [{"CLK": 0, "ENA": 0, "SE": 1, "GCLK": 0}]


def test_a_when_with_no_reachable_state_is_refused(gate):
    with pytest.raises(CellKindError):
        pin_states(gate, "ENA", "(!CLK * GCLK)")


# leakage at the end of a toggle

@pytest.fixture(scope="module")
def leakages():
    # unequal made-up values, so each pick can be told apart
    whens = when_states(load_cell(CELL, "tt").cell)
    assert len(whens) == 12
    return {when: float(index + 1) for index, when in enumerate(whens)}


def test_a_clock_toggle_through_the_closed_gate_leaves_gclk_low(gate, leakages):
    found, final = toggle_leakage(gate, "CLK", {"CLK": 0, "ENA": 0, "SE": 0, "GCLK": 0}, leakages)
    assert found == {"rise": leakages["(CLK * !ENA * !SE * !GCLK)"], "fall": leakages["(!CLK * !ENA * !SE * !GCLK)"]}
    assert final == 0


def test_an_enable_toggle_with_the_clock_low_writes_the_latch(gate, leakages):
    found, final = toggle_leakage(gate, "ENA", {"CLK": 0, "ENA": 0, "SE": 0, "GCLK": 0}, leakages)
    assert found == {"rise": leakages["(!CLK * ENA * !SE * !GCLK)"], "fall": leakages["(!CLK * !ENA * !SE * !GCLK)"]}
    assert final == 0


# side state rows

TIMING_SMALL = Move(0.72e-15, 5e-12, "settle", "cell_rise", 20e-12, 20.01e-12)
TIMING_LARGE = Move(2.88e-15, 80e-12, "quiet", "fall_transition", 30e-12, 29.97e-12)
# the larger energy move in fJ is the smaller share of its nominal
ENERGY_SMALL = Move(0.72e-15, 320e-12, "settle", "rise_energy", 4e-15, 4.012e-15)
ENERGY_LARGE = Move(5.76e-15, 10e-12, "quiet", "fall_energy", 1e-15, 1.004e-15)


@pytest.mark.parametrize("found", [
    [TIMING_SMALL, ENERGY_SMALL, TIMING_LARGE, ENERGY_LARGE],
    [TIMING_LARGE, ENERGY_LARGE, TIMING_SMALL, ENERGY_SMALL],
], ids=["worst last", "worst first"])
def test_a_side_row_reports_the_worst_timing_and_energy_moves(found):
    row = side_rows((1, 1), found, False)
    assert row["side"] == (1, 1)
    assert row["timing_ps"] == pytest.approx(-0.03)
    assert row["timing_at"] == "fall_transition at 80 ps, 2.88 fF"
    assert row["energy_pct"] == pytest.approx(0.4)
    assert row["energy_at"] == "fall_energy at 10 ps, 5.76 fF"
    assert row["passed"] is True and row["measured_in_full"] is False


# the closed falling edge with the enable dropped late

def late_drop(gate, before: float):
    """The closed falling edge with ENA's 50% point `before` that of CLK, instead of a quiet time ahead."""
    from fuage.char.bench import FAST, LEAD, RAMP, Point, number
    from fuage.char.flop import GAP, STATE_ORIGIN

    def make(bench, slew, load, edge):
        waves, free = gate.write_gate(bench, (1, 0), load, high=True)
        ramp = slew * RAMP
        start = free + GAP + FAST * RAMP + bench.quiet
        middle = start + ramp / 2
        waves["ENA"].ramp(middle - before, 0)
        waves["CLK"].ramp(middle, 0, slew)
        stop = start + ramp + bench.window(load)
        values = {"slew": number(slew), "load": number(load), "clock": "CLK", "pin": "GCLK", "clock_edge": "fall",
                  "edge": "fall", "first": number(0.9 * bench.vdd), "second": number(0.1 * bench.vdd)}
        return Point(waves, {"GCLK": load}, stop + 1e-12, values, {"start": start, "guard": start, "stop": stop},
                     origin=free + STATE_ORIGIN, held={"GCLK": 1})
    return make


@pytest.mark.xfail(strict=True, reason="listed miss design:gate:late_enable_drop: the closed falling group is "
                                       "measured with ENA dropped a quiet time ahead of CLK, and an enable that "
                                       "drops at the CLK edge slows GCLK's fall_transition by about 0.3 ps at 320 ps")
def test_the_closed_fall_slew_holds_for_an_enable_dropped_at_the_clock_edge(cell):
    from fuage.char import delay

    bench, view, slews, runner = cell
    gate, point = view.gate, [(320e-12, LOAD)]
    zero = {"rise": 0.0, "fall": 0.0}
    method = delay.measure(bench, gate, runner, "closed_method", point, zero, edges=("fall",),
                           make=lambda bench, slew, load, edge: gate.gated_point(bench, slew, load, edge, (1, 0),
                                                                                  drop=True))
    late = delay.measure(bench, gate, runner, "closed_late", point, zero, edges=("fall",), make=late_drop(gate, 0.0))
    assert late[point[0]]["fall_transition"] <= method[point[0]]["fall_transition"] + 0.05e-12


# the gated clock's rising edge energy at 25 C

@pytest.mark.xfail(strict=True, reason="listed miss design:gate:rise_energy_tail_25c: after a rising CLK the closed "
                                       "latch settles with a tail that adds about 1 aJ at every doubling of the "
                                       "window, 0.8% of GCLK's rise_energy at 5 ps and 0.72 fF at 25 C")
def test_the_open_gate_rise_energy_holds_when_the_settle_doubles_at_25c(tmp_path):
    import dataclasses

    from fuage.char import delay, leakage, settle

    corner = Corner("tt_0p70v_25c", "tt", 0.7, 25.0)
    record = load_cell(CELL, corner.process)
    netlist = write_cell(record.files.netlist, record.name, {}, tmp_path / f"{record.name}.sp")
    runner = Runner(tmp_path, jobs=2)
    bench = bench_for(record, corner, netlist, States(runner))
    gate = ClockGate.from_cell(record.cell)
    make = lambda bench, slew, load, edge: gate.gated_point(bench, slew, load, edge, (1, 0))
    point = [(5e-12, LOAD)]
    after = "(CLK * ENA * !SE * GCLK)"
    leak = {"rise": leakage.characterise(bench, gate, runner, [after], LOAD, "tail", 1, record.transistors)[after],
            "fall": 0.0}
    nominal = delay.measure(bench, gate, runner, "tail_nominal", point, leak, make=make, edges=("rise",))
    doubled = delay.measure(dataclasses.replace(bench, settle_scale=2.0), gate, runner, "tail_doubled", point, leak,
                            make=make, edges=("rise",))
    runner.close()
    energy = nominal[point[0]]["rise_energy"]
    assert abs(doubled[point[0]]["rise_energy"] - energy) <= settle.ENERGY_SHARE * abs(energy)


@pytest.mark.parametrize("when, opened", [("(ENA) + (!ENA * SE)", True), ("(!ENA * !SE)", False), ("SE", True)])
def test_a_when_opens_or_closes_the_gate(gate, when, opened):
    assert gate.opened_by(when) is opened


def test_a_when_that_holds_the_gate_both_open_and_closed_is_refused(gate):
    with pytest.raises(CellKindError, match="both open and closed"):
        gate.opened_by("!SE")

import itertools
from pathlib import Path

import pytest

from fuage.char.bench import Bench
from fuage.char.flop import CellKindError, Flop
from fuage.char.latch import Latch, LatchStateError
from fuage.duty import (DeviceDuty, DutyError, Probabilities, State, cell_states, mark_storage_loop, read_csv,
                        stored_probability, stressed, write_csv)
from fuage.liberty.reader import parse

FLOP = Flop(clock="CLK", data="D", output="QN", inverting=True)
HIGH_LATCH = Latch(enable="CLK", data="D", output="Q", inverting=False, transparent=1)
LOW_LATCH = Latch(enable="CLK", data="D", output="Q", inverting=False, transparent=0)


def flop_states(kind, signal_probability, clock_duty):
    return cell_states(kind, Probabilities(signal_probability, clock_duty, 0.0, 0.5))


latch_states = flop_states


def levels(state):
    return (*dict(state.levels).values(), state.output[1])


def test_state_probabilities_by_hand():
    states = flop_states(FLOP, 0.99, 0.2)
    assert sum(state.probability for state in states) == pytest.approx(1.0, abs=1e-15)
    table = {levels(state): state.probability for state in states}
    # CLK high 0.2, D high 0.99, stored D high 0.99 so QN low
    assert table[(1, 1, 0)] == pytest.approx(0.2 * 0.99 * 0.99)
    assert table[(0, 0, 1)] == pytest.approx(0.8 * 0.01 * 0.01)
    assert table[(0, 1, 1)] == pytest.approx(0.8 * 0.99 * 0.01)


def test_clock_duty_is_not_read_backwards():
    states = flop_states(FLOP, 0.5, 0.2)
    high = sum(state.probability for state in states if state.level("CLK"))
    assert high == pytest.approx(0.2)


def test_signal_probability_is_not_read_backwards():
    states = flop_states(FLOP, 0.99, 0.5)
    stored_high = sum(state.probability for state in states if state.output[1] == FLOP.out(1))
    assert stored_high == pytest.approx(0.99)


def test_latch_open_high_state_probabilities_by_hand():
    states = latch_states(HIGH_LATCH, 0.99, 0.2)
    assert sum(state.probability for state in states) == pytest.approx(1.0, abs=1e-15)
    table = {levels(state): state.probability for state in states}
    # transparent with CLK high 0.2, so Q is D
    assert len(table) == 6
    assert table[(1, 1, 1)] == pytest.approx(0.2 * 0.99)
    assert table[(1, 0, 0)] == pytest.approx(0.2 * 0.01)
    # holding with CLK low 0.8, stored bit high 0.99
    assert table[(0, 1, 1)] == pytest.approx(0.8 * 0.99 * 0.99)
    assert table[(0, 1, 0)] == pytest.approx(0.8 * 0.99 * 0.01)
    assert table[(0, 0, 1)] == pytest.approx(0.8 * 0.01 * 0.99)
    assert table[(0, 0, 0)] == pytest.approx(0.8 * 0.01 * 0.01)


def test_latch_open_low_state_probabilities_by_hand():
    states = latch_states(LOW_LATCH, 0.99, 0.2)
    assert sum(state.probability for state in states) == pytest.approx(1.0, abs=1e-15)
    table = {levels(state): state.probability for state in states}
    # transparent with CLK low 0.8
    assert len(table) == 6
    assert table[(0, 1, 1)] == pytest.approx(0.8 * 0.99)
    assert table[(0, 0, 0)] == pytest.approx(0.8 * 0.01)
    # holding with CLK high 0.2
    assert table[(1, 1, 1)] == pytest.approx(0.2 * 0.99 * 0.99)
    assert table[(1, 1, 0)] == pytest.approx(0.2 * 0.99 * 0.01)
    assert table[(1, 0, 1)] == pytest.approx(0.2 * 0.01 * 0.99)
    assert table[(1, 0, 0)] == pytest.approx(0.2 * 0.01 * 0.01)


def test_inverting_latch_shows_the_stored_bit_inverted():
    latch = Latch(enable="CLK", data="D", output="QN", inverting=True, transparent=1)
    states = latch_states(latch, 0.99, 0.2)
    assert {(state.level("D"), state.output[1]) for state in states if state.level("CLK") == 1} == {(0, 1), (1, 0)}
    stored_high = sum(state.probability for state in states if state.output[1] == latch.out(1))
    assert stored_high == pytest.approx(0.99)


LATCH_CELL = """library (nokit) {
  cell (nokit) {
    latch (IQ, IQN) { data_in : "D"; enable : "%s"; }
    pin (Q) { direction : output; function : "IQ"; }
    pin (CLK) { direction : input; clock : true; }
    pin (D) { direction : input; }
  }
}
"""


@pytest.mark.parametrize("enable, transparent", [("CLK", 1), ("!CLK", 0)])
def test_latch_sense_from_liberty(enable, transparent):
    cell = parse(LATCH_CELL % enable).group("cell")
    assert Latch.from_cell(cell) == Latch("CLK", "D", "Q", False, transparent)


def test_latch_with_gated_enable_is_refused():
    with pytest.raises(CellKindError):
        Latch.from_cell(parse(LATCH_CELL % "CLK&EN").group("cell"))


def test_unreachable_latch_state_raises():
    bench = Bench(cell="nokit", ports=["VSS", "VDD", "CLK", "D", "Q"], inputs=["CLK", "D"], outputs=["Q"],
                  netlist=Path("nokit.sp"), model_card=Path("nokit.pm"), osdi=Path("nokit.osdi"), vdd=0.7, temp=25.0)
    # Q cannot differ from D while the latch is transparent
    with pytest.raises(LatchStateError):
        HIGH_LATCH.reach(bench, 1, 1, 0, 0.72e-15)
    with pytest.raises(LatchStateError):
        LOW_LATCH.reach(bench, 0, 0, 1, 0.72e-15)
    enable, data, ready = HIGH_LATCH.reach(bench, 0, 1, 0, 0.72e-15)
    assert (enable.level, data.level) == (0, 1) and ready > data.end


@pytest.mark.parametrize("polarity, vgs, expected", [
    ("pmos", -0.35, 1), ("pmos", -0.3499999, 0), ("nmos", 0.35, 1), ("nmos", 0.3499999, 0),
    ("pmos", 0.7, 0), ("nmos", -0.7, 0)])
def test_stress_threshold(polarity, vgs, expected):
    assert stressed(polarity, vgs, 0.7) == expected


def test_unknown_polarity():
    with pytest.raises(DutyError):
        stressed("nokit", 0.7, 0.7)


def test_storage_loop_follows_the_stored_bit():
    states = [State((("CLK", clock), ("D", data)), 1 - output, ("QN", output), 0.125)
              for clock, data, output in itertools.product((0, 1), repeat=3)]
    follows = DeviceDuty("M1", "pmos_rvt", "g", "s", [output for _, _, output in itertools.product((0, 1), repeat=3)], 0.5)
    clocked = DeviceDuty("M2", "nmos_rvt", "g", "s", [clock for clock, _, _ in itertools.product((0, 1), repeat=3)], 0.5)
    mark_storage_loop([follows, clocked], states)
    assert follows.storage_loop and not clocked.storage_loop


def test_storage_loop_in_latch_states():
    states = latch_states(HIGH_LATCH, 0.5, 0.5)
    follows = DeviceDuty("M5", "nmos_rvt", "g", "s", [state.output[1] for state in states], 0.5)
    data = DeviceDuty("M2", "nmos_rvt", "g", "s", [state.level("D") for state in states], 0.5)
    mark_storage_loop([follows, data], states)
    assert follows.storage_loop and not data.storage_loop


def test_csv_round_trip_and_garbled(tmp_path):
    states = flop_states(FLOP, 0.5, 0.5)
    devices = [DeviceDuty("M0", "nmos_rvt", "N_M0_g", "VSS", [1, 0, 0, 0, 1, 0, 0, 0], 0.25, True)]
    path = write_csv(tmp_path / "cell.csv", states, devices, ["inputs x=1"], {"corner": [0.0125]})
    table = read_csv(path)
    assert table.comments[0] == "inputs x=1"
    assert table.rows[0]["device"] == "M0" and float(table.rows[0]["shift_v@corner"]) == 0.0125
    (tmp_path / "bad.csv").write_text("not,a\nduty,table\n")
    with pytest.raises(DutyError):
        read_csv(tmp_path / "bad.csv")
    with pytest.raises(FileNotFoundError):
        read_csv(tmp_path / "missing.csv")


# duty check

from fuage.check.duty import DutyCheckError, misses, read_expected  # noqa: E402


def test_misses_just_past_limit_in_both_directions():
    assert misses({"M0": 0.2}, {"M0": 0.2 + 1e-9}, 1e-9) == []
    assert len(misses({"M0": 0.2}, {"M0": 0.2 + 1.1e-9}, 1e-9)) == 1
    assert len(misses({"M0": 0.2}, {"M0": 0.2 - 1.1e-9}, 1e-9)) == 1


def test_swapped_sense_is_a_miss_either_way():
    assert len(misses({"M10": 0.99, "M22": 0.01}, {"M10": 0.01, "M22": 0.99}, 1e-9)) == 2
    assert len(misses({"M0": 0.2, "M12": 0.8}, {"M0": 0.8, "M12": 0.2}, 1e-9)) == 2


def test_unknown_device_fails():
    with pytest.raises(DutyCheckError):
        misses({"M99": 0.5}, {"M0": 0.5}, 1e-9)


def test_expected_file_garbled_or_missing(tmp_path):
    assert read_expected(Path(__file__).parent / "cases" / "duty_expected.toml")
    with pytest.raises(DutyCheckError):
        read_expected(tmp_path / "missing.toml")
    (tmp_path / "bad.toml").write_text("[[case]]\ncell = \n")
    with pytest.raises(DutyCheckError):
        read_expected(tmp_path / "bad.toml")
    (tmp_path / "short.toml").write_text('[[case]]\ncell = "DFFHQNx1_ASAP7_75t_R"\n')
    with pytest.raises(DutyCheckError):
        read_expected(tmp_path / "short.toml")


def test_expected_probability_out_of_range(tmp_path):
    text = (Path(__file__).parent / "cases" / "duty_expected.toml").read_text()
    (tmp_path / "range.toml").write_text(text.replace("clock_duty = 0.2", "clock_duty = 1.2", 1))
    with pytest.raises(DutyCheckError, match="clock_duty must be a number from 0 to 1"):
        read_expected(tmp_path / "range.toml")


def test_hand_sums_cover_every_cell_in_both_senses():
    cases = read_expected(Path(__file__).parent / "cases" / "duty_expected.toml")
    cells = {"DFFHQNx1_ASAP7_75t_R", "DFFHQNx3_ASAP7_75t_L", "DHLx1_ASAP7_75t_R", "DLLx1_ASAP7_75t_SL",
             "ICGx1_ASAP7_75t_R", "SDFHx1_ASAP7_75t_R"}
    for cell in cells:
        settings = {(case["signal_probability"], case["clock_duty"]) for case in cases if case["cell"] == cell}
        assert {(0.99, 0.2), (0.5, 0.5)} <= settings, cell
    scanned = {case["cell"] for case in cases if 0 < case["scan_enable_probability"] < 1}
    assert scanned == {"ICGx1_ASAP7_75t_R", "SDFHx1_ASAP7_75t_R"}

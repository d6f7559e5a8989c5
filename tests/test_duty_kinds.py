from pathlib import Path

import pytest

from fuage.char.bench import Bench
from fuage.char.flop import CellKindError, Flop
from fuage.char.gate import ClockGate
from fuage.char.scan import ScanFlop
from fuage.duty import Probabilities, cell_states, sequential, stored_probability
from fuage.liberty.function import FunctionError, evaluate, pins
from fuage.liberty.reader import parse

SCAN_CELL = """library (nokit) {
  cell (nokit_scan) {
    pin (QN) { direction : output; function : "IQN"; }
    pin (CLK) { direction : input; clock : true; }
    pin (D) { direction : input; }
    pin (SE) { direction : input; }
    pin (SI) { direction : input; }
    ff (IQN, IQNN) { clocked_on : "CLK"; next_state : "%s"; }
  }
}
"""

GATE_CELL = """library (nokit) {
  cell (nokit_gate) {
    clock_gating_integrated_cell : "latch_posedge_precontrol";
    statetable ("CLK ENA SE", "IQ") {
      table : "%s";
    }
    pin (IQ) { direction : internal; internal_node : "IQ"; }
    pin (GCLK) { direction : output; clock_gate_out_pin : true; state_function : "%s"; }
    pin (CLK) { direction : input; clock : true; clock_gate_clock_pin : true; }
    pin (ENA) { direction : input; clock_gate_enable_pin : true; }
    pin (SE) { direction : input; clock_gate_test_pin : true; }
  }
}
"""

GATE_TABLE = "L L L : - : L, L L H : - : H, L H L : - : H, L H H : - : H, H - - : - : N"
SCAN_NEXT = "(!D * !SE) + (!D * !SI) + (SE * !SI)"


def scan_cell(next_state=SCAN_NEXT):
    return parse(SCAN_CELL % next_state).group("cell")


def gate_cell(table=GATE_TABLE, function="CLK & IQ"):
    return parse(GATE_CELL % (table, function)).group("cell")


# Liberty functions

@pytest.mark.parametrize("text, levels, expected", [
    ("A * B + C", {"A": 1, "B": 0, "C": 1}, 1),
    ("A * (B + C)", {"A": 1, "B": 0, "C": 0}, 0),
    ("!A B", {"A": 0, "B": 1}, 1),
    ("A' & B", {"A": 1, "B": 1}, 0),
    ("A ^ B", {"A": 1, "B": 1}, 0),
    ("A | B ^ C", {"A": 0, "B": 1, "C": 0}, 1),
    ("!(A + B)", {"A": 0, "B": 0}, 1),
])
def test_function_by_hand(text, levels, expected):
    assert evaluate(text, levels) == expected


@pytest.mark.parametrize("text", ["A * ", "(A + B", "A + + B", "A $ B"])
def test_garbled_function(text):
    with pytest.raises(FunctionError):
        evaluate(text, {"A": 1, "B": 1})


def test_function_needs_every_level():
    with pytest.raises(FunctionError, match="needs the level of C"):
        evaluate("A + C", {"A": 0})
    assert pins(SCAN_NEXT) == ["D", "SE", "SI"]


# scan flip-flop

def test_scan_flop_from_liberty():
    kind = sequential(scan_cell())
    assert kind == ScanFlop("CLK", "D", "SE", "SI", "QN", True)
    assert kind.written({"D": 1, "SE": 0, "SI": 0}) == 1
    assert kind.written({"D": 1, "SE": 1, "SI": 0}) == 0


@pytest.mark.parametrize("next_state", [
    "(!D * SE) + (!D * !SI) + (!SE * !SI)",   # select backwards
    "!D",
    "!D * !SE * !SI",
])
def test_scan_flop_that_is_no_mux_is_refused(next_state):
    with pytest.raises(CellKindError):
        ScanFlop.from_cell(scan_cell(next_state))


def test_plain_flop_refuses_a_function_for_next_state():
    with pytest.raises(CellKindError, match="not a single pin"):
        Flop.from_cell(scan_cell())


def test_scan_flop_states_by_hand():
    kind = ScanFlop("CLK", "D", "SE", "SI", "QN", True)
    odds = Probabilities(signal=0.9, clock_duty=0.3, scan_enable=0.25, scan_data=0.2)
    # the stored bit is the selected input: (1 - SE) Sp + SE SI
    assert stored_probability(kind, odds) == pytest.approx(0.75 * 0.9 + 0.25 * 0.2)
    states = cell_states(kind, odds)
    assert len(states) == 32
    assert sum(state.probability for state in states) == pytest.approx(1.0, abs=1e-15)
    table = {state.name(): state.probability for state in states}
    # CLK low, D high, SE low, SI high, stored 1 (QN low)
    assert table["CLK=0 D=1 SE=0 SI=1 QN=0"] == pytest.approx(0.7 * 0.9 * 0.75 * 0.2 * 0.725)
    assert table["CLK=1 D=0 SE=1 SI=0 QN=1"] == pytest.approx(0.3 * 0.1 * 0.25 * 0.8 * 0.275)


def test_scan_enable_and_data_are_not_swapped():
    kind = ScanFlop("CLK", "D", "SE", "SI", "QN", True)
    # SE high 0.25 and SI high 0.2 against SE high 0.2 and SI high 0.25
    first = stored_probability(kind, Probabilities(0.9, 0.5, 0.25, 0.2))
    second = stored_probability(kind, Probabilities(0.9, 0.5, 0.2, 0.25))
    assert first == pytest.approx(0.725) and second == pytest.approx(0.77)


# clock gate

def test_clock_gate_from_liberty():
    kind = sequential(gate_cell())
    assert (kind.clock, kind.enable, kind.test, kind.output, kind.node) == ("CLK", "ENA", "SE", "GCLK", "IQ")
    assert kind.table == {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): 1}


@pytest.mark.parametrize("table", [
    "L L L : - : L, L L H : - : H, L H L : - : H, H - - : - : N",           # a missing open state
    "L L L : - : L, L L H : - : H, L H L : - : H, L H H : - : H, H - - : - : H",   # not holding
    "L L L : L, H - - : - : N",                                              # garbled row
    "L L L : - : L, L L L : - : H, L L H : - : H, L H - : - : H, H - - : - : N",  # two answers
])
def test_garbled_statetable_is_refused(table):
    with pytest.raises(CellKindError):
        ClockGate.from_cell(gate_cell(table))


def test_clock_gate_with_another_output_is_refused():
    with pytest.raises(CellKindError, match="is not CLK & IQ"):
        ClockGate.from_cell(gate_cell(function="CLK + IQ"))


def test_clock_gate_states_by_hand():
    kind = ClockGate.from_cell(gate_cell())
    odds = Probabilities(signal=0.6, clock_duty=0.3, scan_enable=0.25, scan_data=0.5)
    assert stored_probability(kind, odds) == pytest.approx(1 - 0.4 * 0.75)
    states = cell_states(kind, odds)
    # four open states and eight closed ones
    assert len(states) == 12
    assert sum(state.probability for state in states) == pytest.approx(1.0, abs=1e-15)
    table = {state.name(): state for state in states}
    assert table["CLK=0 ENA=0 SE=1 GCLK=0"].stored == 1
    assert table["CLK=0 ENA=0 SE=1 GCLK=0"].probability == pytest.approx(0.7 * 0.4 * 0.25)
    assert table["CLK=1 ENA=0 SE=0 GCLK=1"].probability == pytest.approx(0.3 * 0.4 * 0.75 * 0.7)
    assert table["CLK=1 ENA=1 SE=0 GCLK=0"].probability == pytest.approx(0.3 * 0.6 * 0.75 * 0.3)


def test_clock_gate_reaches_a_closed_state():
    kind = ClockGate.from_cell(gate_cell())
    bench = Bench(cell="nokit", ports=["VSS", "VDD", "ENA", "SE", "CLK", "GCLK"], inputs=["ENA", "SE", "CLK"],
                  outputs=["GCLK"], netlist=Path("nokit.sp"), model_card=Path("nokit.pm"),
                  osdi=Path("nokit.osdi"), vdd=0.7, temp=25.0)
    waves, ready = kind.reach_state(bench, {"CLK": 1, "ENA": 0, "SE": 0}, 1, 0.72e-15)
    # written through ENA while CLK is low, then CLK rises before ENA falls
    assert waves["ENA"].points[0][1] == 0.7
    assert waves["CLK"].end < waves["ENA"].points[-1][0]
    assert (waves["CLK"].level, waves["ENA"].level, waves["SE"].level) == (1, 0, 0)
    assert ready > max(wave.end for wave in waves.values())


def test_a_bench_point_must_drive_every_input_and_load_every_output():
    # a session keeps its circuit, so a source left unset would carry the last deck's wave
    bench = Bench(cell="nokit", ports=["VSS", "VDD", "ENA", "SE", "CLK", "GCLK"], inputs=["ENA", "SE", "CLK"],
                  outputs=["GCLK"], netlist=Path("nokit.sp"), model_card=Path("nokit.pm"),
                  osdi=Path("nokit.osdi"), vdd=0.7, temp=25.0)
    kind = ClockGate.from_cell(gate_cell())
    waves, ready = kind.reach_state(bench, {"CLK": 1, "ENA": 0, "SE": 0}, 1, 0.72e-15)
    from fuage.char.bench import Point
    del waves["SE"]
    with pytest.raises(ValueError, match="must drive ENA, SE, CLK"):
        bench.deck("duty", [Point(waves, {"GCLK": 0.72e-15}, ready, {"state": "x", "tstart": "0", "nodes": ""})],
                   "nokit_duty")


def test_a_gated_clock_capture_opens_the_gate_and_times_the_clock():
    from pathlib import Path

    from fuage.char.bench import Bench
    from fuage.char.flop import CellKindError
    from fuage.char.gate import ClockGate

    gate = ClockGate("CLK", "ENA", "SE", "GCLK", "IQ", {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): 1})
    bench = Bench(cell="X", ports=[], inputs=["CLK", "ENA", "SE"], outputs=["GCLK"], netlist=Path("x"),
                  model_card=Path("x"), osdi=Path("x"), vdd=0.7, temp=25.0)
    assert gate.open_sides == [(0, 1), (1, 0), (1, 1)]
    rise = gate.gated_point(bench, 20e-12, 1e-15, "rise", (1, 0))
    assert rise.held == {"GCLK": 0} and rise.values["clock_edge"] == "rise"
    assert [level for _, level in rise.waves["CLK"].points][-1] == 0.7
    fall = gate.gated_point(bench, 20e-12, 1e-15, "fall", (1, 1), drop=True)
    assert fall.held == {"GCLK": 1}
    assert fall.waves["ENA"].points[-1][1] == 0.0 and fall.waves["SE"].points[-1][1] == 0.0
    # the enable and test settle before the timed clock edge
    assert fall.waves["CLK"].points[-2][0] > fall.waves["ENA"].points[-1][0] + bench.quiet
    with pytest.raises(CellKindError):
        gate.gated_point(bench, 20e-12, 1e-15, "rise", (0, 0))
    with pytest.raises(ValueError):
        gate.gated_point(bench, 20e-12, 1e-15, "rise", (1, 0), drop=True)


def test_a_side_input_constraint_passes_or_blocks_the_next_cycle():
    from pathlib import Path

    from fuage.char.bench import Bench
    from fuage.char.gate import ClockGate, GateInput

    gate = ClockGate("CLK", "ENA", "SE", "GCLK", "IQ", {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): 1})
    for pin in ("ENA", "SE"):
        view = GateInput(gate, pin)
        # a rising setup opens the next cycle and a falling one closes it; hold keeps the edge's level
        assert [view.criterion(kind, edge) for kind in ("setup", "hold") for edge in ("rise", "fall")] == [
            "delay", "excursion", "excursion", "delay"]
    bench = Bench(cell="X", ports=[], inputs=["CLK", "ENA", "SE"], outputs=["GCLK"], netlist=Path("x"),
                  model_card=Path("x"), osdi=Path("x"), vdd=0.7, temp=25.0)
    view = GateInput(gate, "SE")
    blocked = view.constraint_point(bench, "setup", "fall", 20e-12, 40e-12, 15e-12, 1e-15)
    assert blocked.values["extreme"] == "max" and blocked.held == {"GCLK": 0}
    assert blocked.waves["ENA"].points == [(0.0, 0.0)]
    clock, data = blocked.waves["CLK"].points, blocked.waves["SE"].points
    assert (clock[-2][0] + clock[-1][0]) / 2 - (data[-2][0] + data[-1][0]) / 2 == pytest.approx(15e-12)
    with pytest.raises(ValueError):
        view.constraint_point(bench, "recovery", "rise", 20e-12, 40e-12, 0.0, 1e-15)

import pytest

from fuage.char.cell import greatest_energy, nearest_slew, pin_capacitance, worst_tables
from fuage.char.grid import Refined
from fuage.duty import gate_source

PS, FF = 1e-12, 1e-15


def test_greatest_energy_in_both_orders():
    slews = [5 * PS, 20 * PS]
    low = {5 * PS: {"rise_energy": 1.0}, 20 * PS: {"rise_energy": 4.0}}
    high = {5 * PS: {"rise_energy": 2.0}, 20 * PS: {"rise_energy": 3.0}}
    assert greatest_energy([low, high], slews, "rise_energy") == [2.0, 4.0]
    assert greatest_energy([high, low], slews, "rise_energy") == [2.0, 4.0]


def test_pin_capacitance_in_both_orders():
    first = {"rise_capacitance": 0.5 * FF, "fall_capacitance": 0.7 * FF}
    second = {"rise_capacitance": 0.6 * FF, "fall_capacitance": 0.4 * FF}
    expected = {"rise_capacitance": 0.6 * FF, "fall_capacitance": 0.7 * FF}
    assert pin_capacitance({"rise": [first, second], "fall": [first, second]}) == expected
    assert pin_capacitance({"rise": [second, first], "fall": [second, first]}) == expected


@pytest.mark.parametrize("slews, expected", [
    ([5 * PS, 10 * PS, 19 * PS, 40 * PS], 19 * PS),
    ([5 * PS, 10 * PS, 22 * PS, 40 * PS], 22 * PS),
    ([40 * PS, 22 * PS, 10 * PS], 22 * PS),
])
def test_nearest_slew_from_either_side(slews, expected):
    assert nearest_slew(slews) == expected


def grid(values):
    return Refined([1.0, 2.0], [3.0, 4.0], {point: {"cell_rise": value} for point, value in values.items()})


def test_worst_tables_in_both_orders():
    first = grid({(1.0, 3.0): 10.0, (1.0, 4.0): 20.0, (2.0, 3.0): 30.0, (2.0, 4.0): 40.0})
    second = grid({(1.0, 3.0): 11.0, (1.0, 4.0): 19.0, (2.0, 3.0): 31.0, (2.0, 4.0): 39.0})
    expected = {"cell_rise": [[11.0, 20.0], [31.0, 40.0]]}
    assert worst_tables([first, second], ["cell_rise"]) == expected
    assert worst_tables([second, first], ["cell_rise"]) == expected


@pytest.mark.parametrize("polarity, gate, drain, source, expected", [
    ("nmos", 0.7, 0.0, 0.3, 0.7),
    ("nmos", 0.7, 0.3, 0.0, 0.7),
    ("pmos", 0.0, 0.7, 0.4, -0.7),
    ("pmos", 0.0, 0.4, 0.7, -0.7),
])
def test_source_is_the_channel_end_in_either_order(polarity, gate, drain, source, expected):
    assert gate_source(polarity, gate, drain, source) == pytest.approx(expected)


def test_leakage_in_picks_the_one_state_that_holds():
    from fuage.char.states import StateError, leakage_in

    leakages = {"(CLK * D)": 1e-9, "(CLK * !D)": 2e-9, "(!CLK * D)": 3e-9}
    assert leakage_in(leakages, {"CLK": 1, "D": 0, "QN": 1}) == 2e-9
    assert leakage_in(leakages, {"CLK": 0, "D": 1}) == 3e-9
    with pytest.raises(StateError, match="0 leakage states"):
        leakage_in(leakages, {"CLK": 0, "D": 0})
    with pytest.raises(StateError, match="2 leakage states"):
        leakage_in({"(CLK)": 1e-9, "(CLK * D)": 2e-9}, {"CLK": 1, "D": 1})

from types import SimpleNamespace

import pytest

from fuage.char.delay import edge_values
from fuage.char.energy import window_leakage
from fuage.char.flop import Flop

LEAKAGE = {"(CLK * D * !QN)": 1e-9, "(CLK * D * QN)": 2e-9, "(CLK * !D * !QN)": 3e-9, "(CLK * !D * QN)": 4e-9,
           "(!CLK * D * !QN)": 5e-9, "(!CLK * D * QN)": 6e-9, "(!CLK * !D * !QN)": 7e-9, "(!CLK * !D * QN)": 8e-9}
FLOP = Flop(clock="CLK", data="D", output="QN", inverting=True)


def test_output_energy_by_hand():
    bench = SimpleNamespace(vdd=0.7)
    point = SimpleNamespace(times={"start": 1e-10, "stop": 6e-10})
    load = 10e-15
    rise = {"delay": 50e-12, "transition": 20e-12, "charge": -20e-15, "start_level": 0.0, "end_level": 0.69}
    values = edge_values(bench, point, rise, load, "rise", leakage=200e-12)

    # 0.7 V x 20 fC = 14 fJ, less 200 pW x 500 ps = 1e-4 fJ, less 0.7 V x 10 fF x 0.69 V = 4.83 fJ
    assert values["rise_energy"] == pytest.approx(14e-15 - 1e-19 - 4.83e-15, rel=1e-9)
    assert values["cell_rise"] == 50e-12 and values["rise_transition"] == 20e-12

    # a falling output discharges its load to ground, so only leakage comes off: 1.4 fJ - 1e-4 fJ
    fall = {"delay": 48e-12, "transition": 19e-12, "charge": -2e-15, "start_level": 0.7, "end_level": 0.0}
    values = edge_values(bench, point, fall, load, "fall", leakage=200e-12)
    assert values["fall_energy"] == pytest.approx(1.4e-15 - 1e-19, rel=1e-9)
    assert set(values) == {"cell_fall", "fall_transition", "fall_energy"}


def test_missing_level_fails():
    bench = SimpleNamespace(vdd=0.7)
    point = SimpleNamespace(times={"start": 0.0, "stop": 1e-10})
    with pytest.raises(KeyError):
        edge_values(bench, point, {"delay": 1e-11, "transition": 1e-11, "charge": -1e-15}, 1e-15, "rise", 0.0)


def test_an_output_edge_takes_the_leakage_of_the_state_it_leads_to():
    # QN falls when CLK rises with D high, and rises with D low
    assert FLOP.after_edge("fall") == {"CLK": 1, "D": 1, "QN": 0}
    assert FLOP.after_edge("rise") == {"CLK": 1, "D": 0, "QN": 1}


def test_a_toggle_window_takes_the_leakage_of_its_input_level():
    # D toggled with CLK low and QN high: rise then fall, each window in the state it reaches
    assert window_leakage(FLOP, LEAKAGE, "D", (0, 0, 1), 1) == {"rise": 6e-9, "fall": 8e-9}
    # CLK from high, the first edge falls; the second switches QN to !D
    assert window_leakage(FLOP, LEAKAGE, "CLK", (1, 1, 1), 0) == {"fall": 6e-9, "rise": 1e-9}
    assert window_leakage(FLOP, LEAKAGE, "CLK", (1, 0, 0), 1) == {"fall": 7e-9, "rise": 4e-9}

from types import SimpleNamespace

import pytest

from fuage.char.delay import point_values

TIMING = {"cell_rise": 50e-12, "cell_fall": 48e-12, "rise_transition": 20e-12, "fall_transition": 19e-12}


def test_output_energy_by_hand():
    bench = SimpleNamespace(vdd=0.7)
    point = SimpleNamespace(times={"rise_start": 1e-10, "rise_stop": 6e-10, "fall_start": 1e-9, "fall_stop": 1.4e-9})
    load = 10e-15
    result = TIMING | {"rise_charge": -20e-15, "fall_charge": -2e-15, "rise_begin": 0.0, "rise_end": 0.69}
    values = point_values(bench, point, result, load, leakage=200e-12)

    # rise: 0.7 V x 20 fC = 14 fJ, less 200 pW x 500 ps = 1e-4 fJ, less 0.7 V x 10 fF x 0.69 V = 4.83 fJ
    assert values["rise_energy"] == pytest.approx(14e-15 - 1e-19 - 4.83e-15, rel=1e-9)
    # fall: the load discharges to ground, so only leakage comes off: 1.4 fJ - 8e-5 fJ
    assert values["fall_energy"] == pytest.approx(1.4e-15 - 8e-20, rel=1e-9)
    assert values["cell_rise"] == 50e-12 and values["cell_fall"] == 48e-12


def test_missing_level_fails():
    bench = SimpleNamespace(vdd=0.7)
    point = SimpleNamespace(times={"rise_start": 0.0, "rise_stop": 1e-10, "fall_start": 0.0, "fall_stop": 1e-10})
    result = TIMING | {"rise_charge": -1e-15, "fall_charge": -1e-15}
    with pytest.raises(KeyError):
        point_values(bench, point, result, 1e-15, leakage=0.0)

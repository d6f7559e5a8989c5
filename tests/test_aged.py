import pytest

from fuage.check.aged import short_of, slowdowns


def test_slowdowns():
    fresh = {"cell_rise": [50e-12, 60e-12], "cell_fall": [40e-12, 45e-12]}
    aged = {"cell_rise": [60e-12, 66e-12], "cell_fall": [44e-12, 54e-12]}
    found = slowdowns(fresh, aged)
    assert [round(value, 9) for _, _, value in found] == [0.2, 0.1, 0.1, 0.2]


def test_limit_is_strict():
    assert short_of([("cell_rise", 0, 0.10)], 0.10) == [("cell_rise", 0, 0.10)]
    assert short_of([("cell_rise", 0, 0.1000001)], 0.10) == []


def test_one_short_delay_among_long_ones_fails_in_either_place():
    assert short_of([("cell_rise", 0, 0.05), ("cell_fall", 0, 0.3)], 0.10) == [("cell_rise", 0, 0.05)]
    assert short_of([("cell_rise", 0, 0.3), ("cell_fall", 0, 0.05)], 0.10) == [("cell_fall", 0, 0.05)]


def test_a_faster_aged_cell_fails():
    found = slowdowns({"cell_rise": [50e-12], "cell_fall": [50e-12]}, {"cell_rise": [45e-12], "cell_fall": [60e-12]})
    assert short_of(found, 0.10) == [("cell_rise", 0, pytest.approx(-0.1))]


@pytest.mark.parametrize("aged", [{"cell_rise": [1e-12]}, {"cell_rise": [1e-12], "cell_fall": []},
                                  {"cell_rise": [1e-12, 2e-12], "cell_fall": [1e-12]}])
def test_garbled_runs_fail(aged):
    with pytest.raises(ValueError):
        slowdowns({"cell_rise": [1e-12], "cell_fall": [1e-12]}, aged)


def test_zero_fresh_delay_fails():
    with pytest.raises(ValueError):
        slowdowns({"cell_rise": [0.0], "cell_fall": [1e-12]}, {"cell_rise": [1e-12], "cell_fall": [1e-12]})

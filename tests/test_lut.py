import math

import pytest

from fuage.lut import DeviceTable, TableError, read_table, write_table

GATES = [0.0, 0.1, 0.2]
DRAINS = [0.0, 0.05, 0.3]
# every corner of the table and of each cell differs
CURRENTS = [[1e-12, 1e-9, 2e-9],
            [2e-12, 1e-7, 3e-7],
            [5e-12, 4e-6, 9e-6]]


@pytest.fixture
def table():
    return DeviceTable("test table", GATES, DRAINS, CURRENTS)


def geometric(low, high, fraction):
    return low * (high / low) ** fraction


# interpolation

def test_grid_points_come_back_exactly(table):
    for row, gate in enumerate(GATES):
        for column, drain in enumerate(DRAINS):
            assert table.current(gate, drain) == pytest.approx(CURRENTS[row][column], rel=1e-12)


def test_off_grid_in_both_axes(table):
    near = math.sqrt(1e-12 * 2e-12)
    far = math.sqrt(1e-9 * 1e-7)
    assert table.current(0.05, 0.025) == pytest.approx((near + far) / 2, rel=1e-12)


def test_last_interval_of_both_axes(table):
    near = geometric(1e-7, 4e-6, 0.75)
    far = geometric(3e-7, 9e-6, 0.75)
    assert table.current(0.175, 0.2375) == pytest.approx(near + 0.75 * (far - near), rel=1e-12)
    assert table.current(0.175, 0.2375) == pytest.approx(3.28182e-6, rel=1e-5)


def test_gate_axis_is_logarithmic_and_drain_axis_linear(table):
    assert table.current(0.15, 0.05) == pytest.approx(math.sqrt(1e-7 * 4e-6), rel=1e-12)
    assert table.current(0.2, 0.175) == pytest.approx((4e-6 + 9e-6) / 2, rel=1e-12)


def test_swapped_axes_give_another_value(table):
    assert table.current(0.05, 0.025) != pytest.approx(table.current(0.025, 0.05), rel=1e-2)


def test_zero_current_falls_back_to_linear():
    table = DeviceTable("zero column", GATES, DRAINS, [[0.0, 1e-9, 2e-9], [0.0, 1e-7, 3e-7], [0.0, 4e-6, 9e-6]])
    assert table.current(0.05, 0.0) == 0.0
    assert table.current(0.15, 0.025) == pytest.approx(math.sqrt(1e-7 * 4e-6) / 2, rel=1e-12)


@pytest.mark.parametrize("vgs, vds", [(0.2001, 0.1), (-0.001, 0.1), (0.1, 0.3001), (0.1, -1e-4),
                                      (math.nan, 0.1), (0.1, math.inf)])
def test_outside_the_table_fails(table, vgs, vds):
    with pytest.raises(TableError, match="outside the table"):
        table.current(vgs, vds)


# file

def test_round_trip(table, tmp_path):
    back = read_table(write_table(tmp_path / "t.csv", table))
    assert back.header == "test table"
    assert back.gates == GATES and back.drains == DRAINS and back.currents == CURRENTS
    assert back.current(0.175, 0.2375) == pytest.approx(table.current(0.175, 0.2375), rel=1e-6)


GOOD = "# header\nvgs_v,0,0.05\n0,1e-12,1e-9\n0.1,2e-12,1e-7\n"


@pytest.mark.parametrize("text, message", [
    ("vgs_v,0,0.05\n0,1e-12,1e-9\n0.1,2e-12,1e-7\n", "header line"),
    (GOOD.replace("vgs_v", "vds_v"), "first column must be vgs_v"),
    (GOOD.replace("1e-7", "1e-7x"), "line 4: not a row of numbers"),
    (GOOD.replace("0.1,2e-12,1e-7", "0.1,2e-12"), "line 4: 2 fields"),
    (GOOD.replace("1e-7", "nan"), "line 4: a value is not finite"),
    (GOOD.replace("1e-7", "-1e-7"), "not a finite magnitude"),
    (GOOD.replace("0.1,", "0,"), "does not rise strictly"),
    ("# header\nvgs_v,0,0.05\n0,1e-12,1e-9\n", "at least two rows"),
])
def test_garbled_file_fails(tmp_path, text, message):
    path = tmp_path / "garbled.csv"
    path.write_text(text)
    with pytest.raises(TableError, match=message):
        read_table(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(TableError, match="cannot read the device table"):
        read_table(tmp_path / "none.csv")

import json
import math

import pytest

from fuage.char import extrapolation
from fuage.char.extrapolation import lines, misses, summary

SLEWS = [5e-12, 10e-12, 20e-12, 40e-12]


def record(pulse, setup):
    return {"arcs": [
        {"timing_type": "rising_edge", "index_1": SLEWS, "index_2": SLEWS, "tables": {"cell_rise": setup}},
        {"timing_type": "min_pulse_width", "when": "D", "index_1": SLEWS,
         "tables": {"rise_constraint": pulse, "fall_constraint": pulse}},
        {"timing_type": "setup_rising", "index_1": SLEWS, "index_2": SLEWS[:3],
         "tables": {"rise_constraint": setup}},
    ]}


def straight(slew):
    return 2e-12 + 0.5 * slew


SETUP = [[straight(x) + straight(y) for y in SLEWS[:3]] for x in SLEWS]


def test_lines_take_rows_and_columns_of_constraint_tables_and_skip_delay():
    found = lines(record([straight(x) for x in SLEWS], SETUP))
    assert len(found["pulse"]) == 2
    # four rows over the clock index and three columns over the data index
    assert len(found["setup and hold"]) == 7
    assert (SLEWS[:3], SETUP[0]) in found["setup and hold"]
    assert (SLEWS, [row[2] for row in SETUP]) in found["setup and hold"]


def width(slew):
    return 20e-12 + 1e-12 * math.log(slew / 5e-12) ** 2


def test_each_extrapolator_meets_its_own_shape_both_ways():
    # walking up and down, the first extrapolation of each way has two points and is a straight line
    straight_misses = misses((SLEWS, [straight(x) for x in SLEWS]), extrapolation.EXTRAPOLATORS["slope ratio"])
    assert len(straight_misses) == 4
    assert max(straight_misses) == pytest.approx(0.0, abs=1e-24)
    logged = misses((SLEWS, [width(x) for x in SLEWS]), extrapolation.EXTRAPOLATORS["parabola in log slew"])
    assert logged[1] == pytest.approx(0.0, abs=1e-24) and logged[3] == pytest.approx(0.0, abs=1e-24)
    assert logged[0] > 1e-14 and logged[2] > 1e-14


def test_a_miss_by_hand():
    # 0, 1, 4, then 20 at 40 ps. Walking up, the slope 0.3 through 10 and 20 ps carried on by the
    # ratio 1.5 of the last two slopes gives 4 + 0.45 * 20 = 13, a miss of 7
    values = [0.0, 1.0, 4.0, 20.0]
    positions = [5.0, 10.0, 20.0, 40.0]
    found = misses((positions, values), extrapolation.EXTRAPOLATORS["slope ratio"])
    assert found[1] == pytest.approx(7.0)
    # the parabola in log slew: steps of 1 and 3 per doubling, so 5 next, 9 at 40 ps, a miss of 11
    logged = misses((positions, values), extrapolation.EXTRAPOLATORS["parabola in log slew"])
    assert logged[1] == pytest.approx(11.0)


def test_summary_over_files(tmp_path):
    path = tmp_path / "cell.json"
    path.write_text(json.dumps(record([width(x) for x in SLEWS], SETUP)))
    rows = {(kind, name): (count, mean, largest) for kind, name, count, mean, _, largest in summary([path])}
    # both pulse tables, two ways, two points each
    assert rows[("pulse", "slope ratio")][0] == 2 * 2 * 2
    assert rows[("pulse", "parabola in log slew")][1] < rows[("pulse", "slope ratio")][1]
    assert rows[("setup and hold", "slope ratio")] == (4 * 2 + 3 * 4, pytest.approx(0.0, abs=1e-24),
                                                       pytest.approx(0.0, abs=1e-24))


def test_a_line_whose_index_does_not_match_fails():
    with pytest.raises(ValueError, match="index of 4"):
        misses((SLEWS, [1.0, 2.0, 3.0]), extrapolation.EXTRAPOLATORS["slope ratio"])


def test_a_file_without_pulse_tables_fails(tmp_path):
    path = tmp_path / "cell.json"
    data = record([straight(x) for x in SLEWS], SETUP)
    data["arcs"] = [arc for arc in data["arcs"] if arc["timing_type"] != "min_pulse_width"]
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError, match="no pulse tables"):
        summary([path])


def test_a_garbled_file_fails(tmp_path):
    path = tmp_path / "cell.json"
    path.write_text("{not json")
    with pytest.raises(json.JSONDecodeError):
        summary([path])
    assert extrapolation.main([]) == 2


def test_largest_is_the_largest_miss_and_hold_counts(tmp_path):
    # walking up, 20, 21 and 23 ps carry a slope of 0.2 to 27 ps at 40 ps, a miss of 13; the other
    # three misses are 0, 6.5 and 0.5 ps
    data = {"arcs": [
        {"timing_type": "min_pulse_width", "index_1": SLEWS,
         "tables": {"rise_constraint": [20e-12, 21e-12, 23e-12, 40e-12]}},
        {"timing_type": "hold_rising", "index_1": SLEWS, "index_2": SLEWS[:3], "tables": {"fall_constraint": SETUP}},
    ]}
    path = tmp_path / "cell.json"
    path.write_text(json.dumps(data))
    rows = {(kind, name): (count, largest) for kind, name, count, _, _, largest in summary([path])}
    assert rows[("pulse", "slope ratio")] == (4, pytest.approx(13e-12))
    assert rows[("setup and hold", "slope ratio")][0] == 4 * 2 + 3 * 4

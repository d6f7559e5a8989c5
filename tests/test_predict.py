import math
import random
import time

import pytest

from fuage.char.grid import centre_estimate, midpoint_errors
from fuage.char.predict import (BETWEEN, COLD, EXTRAPOLATED, NEAREST, PARALLELOGRAM, Prediction, Solved,
                                extrapolate, extrapolate_log, predict, solve)

AXIS = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]


def known(function, points):
    return {point: Solved(function(*point), -0.02, Prediction(COLD, None, None), 0) for point in points}


def test_parallelogram_is_exact_for_a_separable_surface():
    def surface(x, y):
        return 3.0 + 0.02 * x ** 2 - 5.0 * y ** 0.5
    solved = known(surface, [(40.0, 80.0), (80.0, 40.0), (40.0, 40.0)])
    found = predict((80.0, 80.0), solved, AXIS, AXIS)
    assert found.kind == PARALLELOGRAM
    assert found.offset == pytest.approx(surface(80.0, 80.0), rel=1e-12)


def test_cross_term_is_carried_from_the_cells_beyond():
    def surface(x, y):
        return 1.0 + 0.001 * x * y
    corners = [(20.0, 40.0), (40.0, 20.0), (20.0, 20.0), (10.0, 40.0), (10.0, 20.0), (40.0, 10.0), (20.0, 10.0)]
    found = predict((40.0, 40.0), known(surface, corners), AXIS, AXIS)
    assert found.kind == PARALLELOGRAM
    assert found.offset == pytest.approx(surface(40.0, 40.0), rel=1e-12)
    # without the cells beyond, the plain parallelogram misses by the cross term
    plain = predict((40.0, 40.0), known(surface, corners[:3]), AXIS, AXIS)
    assert plain.offset == pytest.approx(surface(40.0, 40.0) - 0.001 * 20 * 20, rel=1e-12)


def test_between_two_solved_points_is_quadratic():
    axis = [5.0, 10.0, 20.0, 30.0, 40.0]
    solved = known(lambda x, y: 2.0 * x ** 2 - x, [(10.0, 5.0), (30.0, 5.0), (40.0, 5.0)])
    found = predict((20.0, 5.0), solved, axis, [5.0])
    assert found.kind == BETWEEN
    assert found.offset == pytest.approx(2.0 * 400 - 20, rel=1e-12)


def test_extrapolation_carries_the_ratio_of_slopes_within_bounds():
    # slopes 1 then 1: a straight line stays straight
    assert extrapolate([20.0, 10.0, 5.0], [20.0, 10.0, 5.0], 40.0) == pytest.approx(40.0)
    # slope ratio 1.5 is kept
    assert extrapolate([20.0, 10.0, 5.0], [25.0, 10.0, 5.0], 40.0) == pytest.approx(25.0 + 1.5 * 1.5 * 20)
    # ratios past the bounds are held at 2 and at 0.5, in both directions
    assert extrapolate([20.0, 10.0, 5.0], [40.0, 10.0, 5.0], 40.0) == pytest.approx(40.0 + 3.0 * 2 * 20)
    assert extrapolate([20.0, 10.0, 5.0], [12.0, 10.0, 5.0], 40.0) == pytest.approx(12.0 + 0.2 * 0.5 * 20)
    # two points give a straight line
    assert extrapolate([20.0, 10.0], [7.0, 5.0], 40.0) == pytest.approx(11.0)


def test_log_slew_parabola_is_exact_for_a_parabola_in_log_slew():
    def width(slew):
        return 20.0 + 3.0 * math.log(slew) + 1.5 * math.log(slew) ** 2
    # nearest first, walking up the index and down it
    assert extrapolate_log([40.0, 20.0, 10.0], [width(40.0), width(20.0), width(10.0)], 80.0) == \
        pytest.approx(width(80.0), rel=1e-12)
    assert extrapolate_log([40.0, 80.0, 160.0], [width(40.0), width(80.0), width(160.0)], 20.0) == \
        pytest.approx(width(20.0), rel=1e-12)
    # a fourth point is not used
    assert extrapolate_log([40.0, 20.0, 10.0, 5.0], [width(40.0), width(20.0), width(10.0), 1e3], 80.0) == \
        pytest.approx(width(80.0), rel=1e-12)
    # two points give a straight line in slew
    assert extrapolate_log([20.0, 10.0], [7.0, 5.0], 40.0) == pytest.approx(11.0)


def test_each_axis_extrapolates_with_its_own_extrapolator():
    def width(slew, level):
        return 20.0 + 10.0 * level + 4.0 * math.log(slew) ** 2
    solved = known(width, [(5.0, 0.0), (10.0, 0.0), (20.0, 0.0)])
    levels = [0.0, 1.0]
    logged = predict((40.0, 0.0), solved, AXIS, levels, (extrapolate_log, extrapolate))
    assert logged.kind == EXTRAPOLATED
    assert logged.offset == pytest.approx(width(40.0, 0.0), rel=1e-12)
    plain = predict((40.0, 0.0), solved, AXIS, levels)
    assert plain.offset == pytest.approx(extrapolate([20.0, 10.0, 5.0], [width(20.0, 0.0), width(10.0, 0.0),
                                                                        width(5.0, 0.0)], 40.0), rel=1e-12)
    assert abs(plain.offset - logged.offset) > 1.0


def test_the_second_axis_extrapolates_with_the_second_extrapolator():
    def width(slew):
        return 4.0 * math.log(slew) ** 2
    solved = known(lambda x, y: width(y), [(5.0, 5.0), (5.0, 10.0), (5.0, 20.0)])
    found = predict((5.0, 40.0), solved, [5.0], AXIS, (extrapolate, extrapolate_log))
    assert found.kind == EXTRAPOLATED
    assert found.offset == pytest.approx(width(40.0), rel=1e-12)
    swapped = predict((5.0, 40.0), solved, [5.0], AXIS, (extrapolate_log, extrapolate))
    assert abs(swapped.offset - width(40.0)) > 1.0


def test_the_parallelogram_predicts_from_crossings():
    def plane(x, y):
        return 0.5 * x + 0.25 * y
    corners = [(10.0, 10.0), (20.0, 10.0), (10.0, 20.0)]
    # one corner keeps a passing end 0.07 above its crossing
    solved = {point: Solved(plane(*point) + (0.07 if point == (10.0, 20.0) else 0.0), -0.02,
                            Prediction(COLD, None, None), 3, plane(*point)) for point in corners}
    found = predict((20.0, 20.0), solved, AXIS, AXIS)
    assert found.kind == PARALLELOGRAM
    assert found.offset == pytest.approx(plane(20.0, 20.0), rel=1e-12)


def test_neighbours_predict_from_their_crossing_not_their_passing_end():
    # each solved point keeps a passing end 0.07 above its crossing
    def line(x, y):
        return 0.5 * x
    solved = {point: Solved(line(*point) + 0.07, -0.02, Prediction(COLD, None, None), 3, line(*point))
              for point in [(10.0, 5.0), (20.0, 5.0)]}
    found = predict((40.0, 5.0), solved, AXIS, AXIS)
    assert found.offset == pytest.approx(line(40.0, 5.0), rel=1e-12)
    # without a crossing the passing end is used
    ends = {point: Solved(item.value, item.slope, item.prediction, item.captures) for point, item in solved.items()}
    assert predict((40.0, 5.0), ends, AXIS, AXIS).offset == pytest.approx(line(40.0, 5.0) + 0.07, rel=1e-12)


def test_only_adjacent_points_predict():
    solved = known(lambda x, y: x, [(5.0, 5.0)])
    assert predict((10.0, 5.0), solved, AXIS, AXIS).kind == NEAREST
    assert predict((40.0, 5.0), solved, AXIS, AXIS).kind == COLD
    solved = known(lambda x, y: x, [(5.0, 5.0), (10.0, 5.0)])
    assert predict((20.0, 5.0), solved, AXIS, AXIS).kind == EXTRAPOLATED


def test_waves_do_not_depend_on_which_search_finishes_first():
    def surface(x, y):
        return 0.1 * x - 0.05 * y + 0.0002 * x * y

    def record(seed):
        rng = random.Random(seed)
        seen = {}

        def search(point, prediction):
            time.sleep(rng.random() * 0.002)
            seen[point] = prediction
            return Solved(surface(*point), -0.02, prediction, 2)

        solve([(x, y) for x in AXIS for y in AXIS], {}, AXIS, AXIS, search, 4)
        return seen

    first, second = record(1), record(2)
    assert first == second
    assert first[(5.0, 5.0)].kind == COLD
    assert sum(prediction.kind == PARALLELOGRAM for prediction in first.values()) == 36


def test_midpoint_errors_are_exact_for_a_parabola():
    axis = [5.0, 10.0, 20.0, 30.0, 60.0]
    errors = midpoint_errors(axis, [3.0 * x ** 2 for x in axis])
    # linear interpolation overshoots a parabola by f'' h^2 / 8
    assert errors == pytest.approx([6.0 * (b - a) ** 2 / 8 for a, b in zip(axis, axis[1:])], rel=1e-12)


def test_centre_estimate_adds_both_axes():
    axis1, axis2 = [1.0, 2.0, 4.0], [10.0, 20.0, 40.0]
    values = {(x, y): {"t": x ** 2 + 0.5 * y ** 2} for x in axis1 for y in axis2}
    # the last cell: h1 = 2 and h2 = 20
    assert centre_estimate(values, "t", axis1, axis2, 1, 1) == pytest.approx(2 * 4 / 8 + 1.0 * 400 / 8)

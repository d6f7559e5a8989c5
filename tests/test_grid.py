import numpy as np
import pytest

from fuage.char.grid import GridError, bilinear, refine

AXIS1 = [1.0, 2.0, 4.0]
AXIS2 = [10.0, 20.0, 40.0]
TABLE = np.array([[1.0, 2.0, 4.0],
                  [3.0, 5.0, 9.0],
                  [6.0, 11.0, 20.0]])


@pytest.mark.parametrize("x, y, expected", [
    (1.5, 15.0, (1 + 2 + 3 + 5) / 4),
    (3.0, 30.0, (5 + 9 + 11 + 20) / 4),
    (2.5, 25.0, 0.75 * 0.75 * 5 + 0.25 * 0.75 * 11 + 0.75 * 0.25 * 9 + 0.25 * 0.25 * 20),
    (1.5, 35.0, 0.5 * 0.25 * 2 + 0.5 * 0.25 * 5 + 0.5 * 0.75 * 4 + 0.5 * 0.75 * 9),
    (4.0, 40.0, 20.0),
    (1.0, 10.0, 1.0),
])
def test_bilinear(x, y, expected):
    assert bilinear(AXIS1, AXIS2, TABLE, x, y) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("x, y", [(4.000001, 30.0), (0.999999, 30.0), (3.0, 40.000001), (3.0, 9.999999)])
def test_bilinear_outside(x, y):
    with pytest.raises(GridError, match="outside"):
        bilinear(AXIS1, AXIS2, TABLE, x, y)


def test_bilinear_shape():
    with pytest.raises(GridError, match="axes are 3 by 3"):
        bilinear(AXIS1, AXIS2, TABLE[:, :2], 3.0, 15.0)
    with pytest.raises(GridError, match=r"table is \(2, 3\)"):
        bilinear(AXIS1, AXIS2[:2], TABLE[:, :2].T, 3.0, 15.0)


# refine

def square(x, y):
    return {"rise": x ** 2 + 3 * y, "fall": 2 * x + y}


class Measure:
    def __init__(self):
        self.asked = []

    def __call__(self, points, known):
        assert not set(points) & set(known)
        self.asked += points
        return {point: square(*point) for point in points}


def test_refine_inserts_missed_midpoints():
    # x**2 misses by 0.25 at 0.5 and 3.5 and by 1 at 2, y is linear
    measure = Measure()
    refined = refine([0.0, 1.0, 3.0, 4.0], [0.0, 1.0, 3.0], measure,
                     lambda name, guess, value: abs(guess - value) > 0.5)
    assert refined.axis1 == [0.0, 1.0, 2.0, 3.0, 4.0]
    assert refined.axis2 == [0.0, 1.0, 3.0]
    # misses are found at cell centres, where bilinear is the mean of four corners
    assert {(name, point) for name, point, _, _ in refined.misses} == {
        ("rise", (2.0, y)) for y in [0.5, 2.0]}

    assert len(measure.asked) == len(set(measure.asked))
    assert set(refined.values) <= set(measure.asked)
    for name in ("rise", "fall"):
        assert refined.table(name) == [[square(x, y)[name] for y in refined.axis2] for x in refined.axis1]


def test_refine_cross_term_inserts_both_axes():
    # x**2 * y**2 is flat along the lower edges, so only the centre sees it
    def measure(points, known):
        return {point: {"rise": (point[0] * point[1]) ** 2} for point in points}

    refined = refine([0.0, 2.0], [0.0, 2.0], measure, lambda name, guess, value: abs(guess - value) > 0.5)
    assert refined.axis1 == [0.0, 1.0, 2.0]
    assert refined.axis2 == [0.0, 1.0, 2.0]
    assert refined.values[(1.0, 1.0)]["rise"] == 1.0


def test_refine_trigger_limit():
    # a miss of exactly 0.25 stays, one just past it is inserted
    axis1, axis2 = [0.0, 1.0, 3.0, 4.0], [0.0, 1.0, 3.0]
    kept = refine(axis1, axis2, Measure(), lambda name, guess, value: abs(guess - value) > 0.25)
    assert kept.axis1 == [0.0, 1.0, 2.0, 3.0, 4.0]
    inserted = refine(axis1, axis2, Measure(), lambda name, guess, value: abs(guess - value) > 0.2499)
    assert inserted.axis1 == [0.0, 0.5, 1.0, 2.0, 3.0, 3.5, 4.0]
    assert inserted.axis2 == axis2
    assert len(inserted.values) == 7 * 3

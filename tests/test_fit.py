import json
import math

import numpy as np
import pytest

from fuage.check import heldout as check
from fuage.fit import heldout, sensitivity
from fuage.fit.sensitivity import TIMING, Design, Fit, FitError

PS, FF = 1e-12, 1e-15
SLEWS = [5 * PS, 10 * PS, 20 * PS, 40 * PS, 80 * PS, 160 * PS, 320 * PS]
LOADS = [0.72 * FF, 1.44 * FF, 2.88 * FF, 5.76 * FF, 11.52 * FF, 23.04 * FF, 46.08 * FF]
KEPT = ["M1", "M7"]
DESIGN = Design(SLEWS, LOADS)


def known(point, device, order):
    """Relative coefficients that differ at every sub-grid point, device and order."""
    index = DESIGN.points.index(point)
    return (0.5 + index) * (1 if device == "M1" else -0.3) * (2.0 if order == "a" else -7.0)


def synthetic_fit():
    coefficients = {table: {point: ([known(point, device, "a") for device in KEPT],
                                    [known(point, device, "b") for device in KEPT])
                            for point in DESIGN.points} for table in TIMING}
    return Fit("nokit", 0.04, {"M1": 0.05, "M7": 0.02, "M9": 1e-4}, KEPT, DESIGN, coefficients,
               {point: {table: 50 * PS for table in TIMING} for point in DESIGN.points}, {"scenario": "x"})


# the fit of the response

def test_known_coefficients_come_back(monkeypatch):
    base = {point: {table: (40 + 10 * number) * PS for number, table in enumerate(TIMING)} for point in DESIGN.points}
    for slew in SLEWS:
        for load in LOADS:
            base.setdefault((slew, load), {table: 60 * PS for table in TIMING})

    def respond(record, corner, vectors, points, runner, folder, label, stage):
        out = []
        for shifts in vectors:
            values = {}
            for point in points:
                factor = 1 + sum(known(point, device, "a") * shifts.get(device, 0.0)
                                 + known(point, device, "b") * shifts.get(device, 0.0) ** 2 for device in KEPT)
                values[point] = {table: base[point][table] * factor for table in TIMING}
            out.append(values)
        return out

    class Record:
        name = "nokit"
        transistors = [type("Device", (), {"name": name})() for name in ("M1", "M7", "M9")]

    def screen(record, corner, base_values, point, largest, runner, folder, label):
        return {"M1": 0.05, "M7": 0.02, "M9": 1e-4}

    monkeypatch.setattr(sensitivity, "measure", respond)
    monkeypatch.setattr(sensitivity, "screen", screen)
    corner = type("Corner", (), {"name": "nokit_corner"})()
    fit = sensitivity.fit_cell(Record(), corner, base, SLEWS, LOADS, 0.04, None, None, {"scenario": "x"})
    assert fit.kept == KEPT
    for table in TIMING:
        for point in DESIGN.points:
            alpha, beta = fit.coefficients[table][point]
            assert alpha == pytest.approx([known(point, device, "a") for device in KEPT], abs=1e-9)
            assert beta == pytest.approx([known(point, device, "b") for device in KEPT], abs=1e-9)


def test_a_design_that_cannot_separate_its_terms_is_refused():
    with pytest.raises(FitError, match="does not determine"):
        sensitivity.solve(KEPT, [{"M1": 0.01}, {"M7": 0.01}], [1.0, 1.0], 1.0)


# carrying the coefficients over the grid

def test_coefficients_at_the_sub_grid_points():
    fit = synthetic_fit()
    for point in DESIGN.points:
        alpha, beta = fit.at("cell_rise", *point)
        assert list(alpha) == pytest.approx([known(point, device, "a") for device in KEPT], rel=1e-12)
        assert list(beta) == pytest.approx([known(point, device, "b") for device in KEPT], rel=1e-12)


@pytest.mark.parametrize("slew, load", [(13 * PS, 2.1 * FF), (250 * PS, 30 * FF), (7 * PS, 40 * FF)])
def test_coefficients_off_the_grid_by_hand(slew, load):
    # the product and the check's own reading must both give the hand value
    fit = synthetic_fit()
    u = math.log(slew / SLEWS[0]) / math.log(SLEWS[-1] / SLEWS[0])
    v = math.log(load / LOADS[0]) / math.log(LOADS[-1] / LOADS[0])
    points = DESIGN.points
    corners = [known(point, "M1", "a") for point in points[:4]]
    plane = ((1 - u) * (1 - v) * corners[0] + u * (1 - v) * corners[1] + (1 - u) * v * corners[2]
             + u * v * corners[3])
    at_middle = 0.25 * sum(corners)
    tent = (u / 0.5 if u <= 0.5 else (1 - u) / 0.5) * (v / 0.5 if v <= 0.5 else (1 - v) / 0.5)
    expected = plane + (known(points[4], "M1", "a") - at_middle) * tent
    assert fit.at("cell_fall", slew, load)[0][0] == pytest.approx(expected, rel=1e-12)
    data = json.loads(json.dumps(fit.to_json()))
    assert check.coefficients(data, "cell_fall", slew, load)[0] == pytest.approx(expected, rel=1e-12)


def test_a_point_outside_the_index_fails():
    with pytest.raises(FitError, match="outside"):
        synthetic_fit().at("cell_rise", 400 * PS, 1 * FF)
    with pytest.raises(check.HeldoutError, match="outside"):
        check.coefficients(synthetic_fit().to_json(), "cell_rise", 4 * PS, 1 * FF)


def test_aged_table_is_the_fresh_one_times_the_factor():
    fit = synthetic_fit()
    tables = {table: [[10.0 * (i + 1) + j for j in range(2)] for i in range(2)] for table in TIMING}
    axis1, axis2 = [10 * PS, 80 * PS], [1 * FF, 20 * FF]
    shifts = {"M1": 0.02, "M7": 0.03, "M9": 0.04}
    aged = fit.aged(tables, axis1, axis2, shifts)
    alpha, beta = fit.at("rise_transition", 80 * PS, 1 * FF)
    factor = 1 + alpha[0] * 0.02 + alpha[1] * 0.03 + beta[0] * 0.02 ** 2 + beta[1] * 0.03 ** 2
    assert aged["rise_transition"][1][0] == pytest.approx(20.0 * factor, rel=1e-12)


# the fit file

def test_fit_file_round_trip_and_refusals(tmp_path):
    fit = synthetic_fit()
    path = sensitivity.write(tmp_path / "fit.json", fit)
    again = sensitivity.read(path, {"scenario": "x"})
    assert again.coefficients == fit.coefficients and again.kept == KEPT
    with pytest.raises(FitError, match="made from another scenario"):
        sensitivity.read(path, {"scenario": "y"})
    with pytest.raises(FitError, match="made from another base"):
        sensitivity.read(path, {"scenario": "x", "base": "other netlist"})
    with pytest.raises(FitError, match="no fit file"):
        sensitivity.read(tmp_path / "missing.json", {})
    (tmp_path / "garbled.json").write_text("{not json")
    with pytest.raises(FitError, match="not JSON"):
        sensitivity.read(tmp_path / "garbled.json", {})
    data = fit.to_json()
    data["coefficients"]["cell_rise"] = data["coefficients"]["cell_rise"][:4]
    (tmp_path / "short.json").write_text(json.dumps(data))
    with pytest.raises(FitError, match="every sub-grid point"):
        sensitivity.read(tmp_path / "short.json", {})


# the held-out bound

@pytest.mark.parametrize("direct, error, passed", [
    (100.0, 4.999, True), (100.0, 5.001, False), (100.0, -5.001, False),
    (20.0, 1.999, True), (20.0, 2.001, False), (20.0, -2.001, False)])
def test_bound_just_past_each_unit(direct, error, passed):
    item = heldout.Comparison("c", "nokit", "cell_rise", "0", (1, 1), (direct + error) * PS, direct * PS)
    assert (not heldout.misses([item], 5.0, 2.0)) == passed
    row = check.Row("c", "nokit", "cell_rise", "0", (1, 1), (direct + error) * PS, direct * PS)
    assert (not check.missed(row, 5.0, 2.0)) == passed


def test_worst_picks_the_largest_share_of_the_bound_in_either_order():
    # 3 ps on 100 ps uses 60% of its 5 ps bound; 1.5 ps on 10 ps uses 75% of its 2 ps bound
    big = heldout.Comparison("c", "nokit", "cell_rise", "0", (1, 1), 103 * PS, 100 * PS)
    small = heldout.Comparison("c", "nokit", "cell_rise", "1", (1, 1), 11.5 * PS, 10 * PS)
    assert heldout.worst([big, small], "cell_rise", 5.0, 2.0) is small
    assert heldout.worst([small, big], "cell_rise", 5.0, 2.0) is small
    rows = [check.Row("c", "nokit", "cell_rise", name, (1, 1), item.fitted, item.direct)
            for name, item in (("0", big), ("1", small))]
    assert check.worst(rows, 5.0, 2.0).vector == "1"
    assert check.worst(rows[::-1], 5.0, 2.0).vector == "1"


def test_held_out_vectors_are_fixed_and_not_the_fits():
    devices = ["M0", "M1", "M7"]
    first, second = heldout.vectors(devices, 0.04), heldout.vectors(devices, 0.04)
    assert first == second and len(first) == 10
    assert all(0 <= value <= 0.04 for vector in first for value in vector.values())
    assert all(set(vector) == set(devices) for vector in first)
    design = sensitivity.design(devices, 0.04)
    assert not any(vector in design for vector in first)


def test_finite_difference_catches_a_factor_of_two_and_a_wrong_sign():
    fit = synthetic_fit()
    data = fit.to_json()
    middle = DESIGN.middle
    largest = 0.03
    alpha, beta = fit.at("cell_rise", *middle)

    def runs(scale_a, scale_b):
        y0 = 50 * PS
        out = []
        for step in (0.0, largest / 3, 2 * largest / 3):
            factor = 1 + scale_a * alpha[0] * step + scale_b * beta[0] * step ** 2
            out.append({middle: {table: y0 * factor for table in TIMING}})
        return out

    faults, compared = check.difference_faults(data, runs(1, 1), largest, middle, "M1")
    assert faults == [] and "cell_rise a" in compared and "cell_rise b" in compared
    assert check.difference_faults(data, runs(2, 1), largest, middle, "M1")[0]
    assert check.difference_faults(data, runs(-1, 1), largest, middle, "M1")[0]
    assert check.difference_faults(data, runs(1, -1), largest, middle, "M1")[0]
    assert check.difference_faults(data, runs(1, 2), largest, middle, "M1")[0]
    # a device that moves nothing gives no comparison, which is an error and not a pass
    with pytest.raises(check.HeldoutError, match="enough"):
        check.difference_faults(data, runs(1e-3, 1e-3), largest, middle, "M1")

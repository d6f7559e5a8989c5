import math
from fractions import Fraction
from pathlib import Path

import pytest

from fuage.check.kdc import (EXPONENTS, PARAMS, Row, describe, fit_faults, main, run, sign_faults,
                             stressed_device)
from fuage.check.limits import LimitError
from fuage.drift import load_params
from fuage.fit.kdc import TIMES, Fit, FitError, extracted_shifts, fit_power_law, law_shifts, uncertainty
from fuage.spice.run import Runner

ROOT = Path(__file__).parents[1]
K_DC = 1.86e-3


def law(n, times=TIMES, k_dc=K_DC):
    return [k_dc * time ** n for time in times]


def good_fit(k_dc=K_DC, n=1 / 6):
    return Fit(k_dc, n, 1e-7, 1e-5, True, "Fit succeeded.", 13)


# fit

@pytest.mark.parametrize("n", [1 / 6, 1 / 4])
def test_fit_recovers_a_power_law(n):
    # a wobble of 0.1% keeps a residual, so lmfit has an uncertainty to give
    wobble = [1 + 1e-3 * math.sin(index) for index in range(len(TIMES))]
    fit = fit_power_law(list(TIMES), [value * factor for value, factor in zip(law(n), wobble)])
    assert fit.converged
    assert fit.k_dc == pytest.approx(K_DC, rel=2e-3) and fit.n == pytest.approx(n, rel=2e-3)
    assert 0 < fit.k_dc_error < 1e-5 and 0 < fit.n_error < 1e-3


def test_times_span_six_decades():
    assert TIMES[0] == pytest.approx(1e2) and TIMES[-1] == pytest.approx(1e8) and len(TIMES) == 13


def test_fit_without_uncertainty_fails():
    fit = fit_power_law(list(TIMES[:2]), law(1 / 6, TIMES[:2]))
    assert fit.k_dc_error is None and fit.n_error is None
    assert fit_faults(fit, K_DC, 1 / 6, 2.0) == ["the fit reports no uncertainty"]


def test_fit_that_does_not_converge_fails():
    fit = fit_power_law(list(TIMES), [value * (1 + 0.01 * (-1) ** index) for index, value in enumerate(law(0.25))],
                        max_evaluations=1)
    assert not fit.converged
    assert any(fault.startswith("the fit did not converge") for fault in fit_faults(fit, K_DC, 0.25, 2.0))


@pytest.mark.parametrize("times, shifts, message", [
    (list(TIMES), law(1 / 6)[:-1], "13 stress times but 12 shifts"),
    (list(TIMES), [math.nan, *law(1 / 6)[1:]], "finite"),
    (list(TIMES), [-1e-3, *law(1 / 6)[1:]], "positive"),
    ([0.0, *TIMES[1:]], law(1 / 6), "positive"),
    ([1e2], [1e-3], "at least two"),
])
def test_garbled_data_fails(times, shifts, message):
    with pytest.raises(FitError, match=message):
        fit_power_law(times, shifts)


# limit

@pytest.mark.parametrize("factor, passes", [(1.0201, False), (1.0199, True), (0.9799, False), (0.9801, True)])
def test_k_dc_limit(factor, passes):
    assert (not fit_faults(good_fit(k_dc=K_DC * factor), K_DC, 1 / 6, 2.0)) == passes


@pytest.mark.parametrize("factor, passes", [(1.0201, False), (1.0199, True), (0.9799, False), (0.9801, True)])
def test_n_limit(factor, passes):
    faults = fit_faults(good_fit(n=0.25 * factor), K_DC, 0.25, 2.0)
    assert (not faults) == passes
    assert all(fault.startswith("n off by") for fault in faults)


def test_shift_the_wrong_way_fails_before_the_fit():
    shifts = law(1 / 6)
    assert sign_faults(TIMES, shifts) == []
    faults = sign_faults(TIMES, [-value for value in shifts])
    # 1.86 mV x 100^(1/6) = 4.007 mV
    assert faults == ["13 of 13 extracted shifts moved |Vt| the wrong way for ageing, "
                      "the first at 100 s by -4.007 mV"]
    assert "not fitted, FAIL" in describe(Row(Fraction(1, 6), K_DC, None, faults))


def test_nan_fit_fails():
    assert fit_faults(good_fit(n=math.nan), K_DC, 0.25, 2.0)


# data

def test_law_shifts_by_hand():
    params = load_params(ROOT / PARAMS)
    device = stressed_device()
    assert params.reference_temperature_c == 125.0
    # rvt NBTI: K_DC = 1.86 mV/s^n at 125 C, duty 1, so 1.86e-3 x (1e6)^(1/4) = 58.8 mV
    assert law_shifts(params, device, 0.25, (1e6,)) == [pytest.approx(1.86e-3 * 31.6227766, rel=1e-6)]
    assert law_shifts(params, device, 1 / 6, (1e6,)) == [pytest.approx(1.86e-3 * 10.0, rel=1e-6)]


def test_extracted_shift_follows_the_request(tmp_path):
    device = stressed_device()
    assert device.polarity == "pmos" and device.flavour == "rvt"
    found = extracted_shifts(Runner(tmp_path), device, [0.0186, 0.0588], 125.0, tmp_path, "hand")
    assert found == [pytest.approx(0.0186, rel=5e-3), pytest.approx(0.0588, rel=5e-3)]


# check

def test_missing_limits_file(tmp_path, monkeypatch, capsys):
    with pytest.raises(LimitError, match="no limits file"):
        run(tmp_path / "build", tmp_path / "limits.toml")

    monkeypatch.chdir(tmp_path)
    assert main() == 2
    output = capsys.readouterr().out
    assert output.startswith("kdc: ERROR, the check could not run: no limits file")
    assert "FAIL" not in output


def test_missing_params_file(tmp_path):
    with pytest.raises(Exception, match="cannot read the BTI parameters"):
        run(tmp_path / "build", ROOT / "spec" / "limits.toml", tmp_path / "none.toml")


def test_exponents_are_those_asked_for():
    assert EXPONENTS == (Fraction(1, 6), Fraction(1, 4))


def test_an_error_without_a_degree_of_freedom_is_no_uncertainty():
    # lmfit has printed both 0 and rounding-sized errors for an exact two-point fit
    assert uncertainty(2.6e-18, 0) is None
    assert uncertainty(0.0, 0) is None
    assert uncertainty(2.6e-18, 1) == 2.6e-18
    assert uncertainty(0.0, 3) is None
    assert uncertainty(float("nan"), 3) is None
    assert uncertainty(None, 3) is None

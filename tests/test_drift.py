import hashlib
import tomllib
from pathlib import Path

import pytest

from fuage.check.drift import DUTY, compare, error_pct, main, monotone_cubic, run
from fuage.drift import DriftError, load_params, params_digest, shift

ROOT = Path(__file__).parents[1]
PARAMS = ROOT / "params" / "bti_assumed.toml"
LIMITS = ROOT / "spec" / "limits.toml"

CURVED = [[0.0, 0.0], [0.5, 0.75], [1.0, 1.0]]


def params_text(f_ac=CURVED, k_dc="1.0", energy="0.1", n="0.16666666666666666", extra="", omit=""):
    """A complete file whose [rvt.nbti] takes the given values, with one f_ac pair a line."""
    lines = ['status = "assumed, uncalibrated"', "reference_temperature_c = 125.0"]
    for flavour in ("lvt", "rvt", "slvt", "sram"):
        for mechanism in ("nbti", "pbti"):
            lines += ["", f"[{flavour}.{mechanism}]"]
            if (flavour, mechanism) != ("rvt", "nbti"):
                lines += ["k_dc = 1e-3", "activation_energy_ev = 0.1", "n = 0.16666666666666666",
                          "f_ac = [[0.0, 0.0], [1.0, 1.0]]"]
                continue
            values = {"k_dc": k_dc, "activation_energy_ev": energy, "n": n}
            lines += [f"{key} = {value}" for key, value in values.items() if key != omit]
            lines += ["f_ac = ["] + [f"    [{duty!r}, {value!r}]," for duty, value in f_ac] + ["]"]
            lines += [extra] if extra else []
    return "\n".join(lines) + "\n"


def write(tmp_path, text):
    path = tmp_path / "bti.toml"
    path.write_text(text)
    return path


def line_of(text, fragment):
    """First line at or after [rvt.nbti] that contains fragment."""
    lines = text.splitlines()
    start = lines.index("[rvt.nbti]")
    return next(number for number, line in enumerate(lines, 1) if number > start and fragment in line)


def rvt_pfet(path, duty, temperature_c=125.0, time_s=1.0):
    return shift(load_params(path), "rvt", "pmos", duty, temperature_c, time_s)


# f_AC by PCHIP, read through shift at t = 1 s and the reference temperature

@pytest.mark.parametrize("duty", [0.3, 0.95])
def test_pchip_two_points(tmp_path, duty):
    path = write(tmp_path, params_text(f_ac=[[0.0, 0.0], [1.0, 1.0]]))
    assert rvt_pfet(path, duty) == pytest.approx(duty, rel=1e-12)


# Hand slopes for CURVED: secants 1.5 and 0.5, interior 0.75 by the weighted harmonic mean, ends 2.0
# and 0.0 from the three-point formula. Hermite at the middle of each interval then gives these.
@pytest.mark.parametrize("duty, expected", [(0.25, 0.453125), (0.5, 0.75), (0.75, 0.921875), (1.0, 1.0)])
def test_pchip_monotone_case(tmp_path, duty, expected):
    path = write(tmp_path, params_text())
    assert rvt_pfet(path, duty) == pytest.approx(expected, rel=1e-12)
    assert monotone_cubic([0.0, 0.5, 1.0], [0.0, 0.75, 1.0], duty) == pytest.approx(expected, rel=1e-12)


# temperature and time

def test_temperature_law(tmp_path):
    path = write(tmp_path, params_text(f_ac=[[0.0, 0.0], [1.0, 1.0]]))
    # 1/298.15 - 1/398.15 = 8.424002e-4 per K, times 0.1 / 8.617333262e-5 = 0.9775648, exp(-0.9775648)
    assert rvt_pfet(path, 1.0, temperature_c=25.0) == pytest.approx(0.37622615, rel=1e-7)
    assert rvt_pfet(path, 1.0, temperature_c=125.0) == pytest.approx(1.0, rel=1e-12)


@pytest.mark.parametrize("polarity, mechanism", [("pmos", "nbti"), ("nmos", "pbti")])
def test_shift_real_params(polarity, mechanism):
    k_dc = tomllib.loads(PARAMS.read_text())["rvt"][mechanism]["k_dc"]
    # 1e8 ** (1/6) = 10 ** (4/3), against 100 if n were read as 1/4
    expected = k_dc * 21.544346900318837
    assert shift(load_params(PARAMS), "rvt", polarity, 1.0, 125.0, 1e8) == pytest.approx(expected, rel=1e-9)


def test_real_params_status():
    params = load_params(PARAMS)
    assert params.status == "assumed, uncalibrated"
    assert params.reference_temperature_c == 125.0


def test_params_digest(tmp_path):
    path = write(tmp_path, params_text())
    assert params_digest(path) == hashlib.sha256(path.read_bytes()).hexdigest()
    before = params_digest(path)
    path.write_text(params_text(k_dc="2.0"))
    assert params_digest(path) != before


# refusals in the file

REFUSED = [
    ("garbled", {"k_dc": ""}, "k_dc =", "not TOML"),
    ("missing key", {"omit": "n"}, "[rvt.nbti]", r"\[rvt.nbti\] has no n"),
    ("unknown key", {"extra": "k_ac = 1.0"}, "k_ac", r"unknown key k_ac in \[rvt.nbti\]"),
    ("duty falls", {"f_ac": [[0.0, 0.0], [0.6, 0.5], [0.5, 0.75], [1.0, 1.0]]}, "[0.5, 0.75]", "not monotone"),
    ("f_AC falls", {"f_ac": [[0.0, 0.0], [0.5, 0.75], [0.75, 0.7], [1.0, 1.0]]}, "[0.75, 0.7]", "not monotone"),
    ("f_AC(0)", {"f_ac": [[0.0, 0.1], [0.5, 0.75], [1.0, 1.0]]}, "[0.0, 0.1]", r"start at f_AC\(0\) = 0"),
    ("f_AC(1)", {"f_ac": [[0.0, 0.0], [0.5, 0.75], [1.0, 0.9]]}, "[1.0, 0.9]", r"end at f_AC\(1\) = 1"),
    ("duty 1.01", {"f_ac": [[0.0, 0.0], [0.5, 0.75], [1.01, 1.0]]}, "[1.01, 1.0]", r"duty 1.01 is outside \[0, 1\]"),
]


@pytest.mark.parametrize("changes, fragment, message", [case[1:] for case in REFUSED],
                         ids=[case[0] for case in REFUSED])
def test_refused(tmp_path, changes, fragment, message):
    text = params_text(**changes)
    path = write(tmp_path, text)
    with pytest.raises(DriftError, match=message) as refusal:
        load_params(path)
    assert f"{path}, line {line_of(text, fragment)}:" in str(refusal.value)


def test_unknown_flavour(tmp_path):
    text = params_text() + "\n[xvt.nbti]\nk_dc = 1e-3\n"
    path = write(tmp_path, text)
    with pytest.raises(DriftError, match=rf"line {text.splitlines().index('[xvt.nbti]') + 1}: unknown key xvt"):
        load_params(path)


# refusals in the call

def test_duty_past_one(tmp_path):
    text = params_text()
    path = write(tmp_path, text)
    with pytest.raises(DriftError, match=rf"duty 1.01 is outside \[0, 1\].*line {line_of(text, '[rvt.nbti]')}"):
        rvt_pfet(path, 1.01)


def test_negative_time(tmp_path):
    text = params_text()
    path = write(tmp_path, text)
    with pytest.raises(DriftError, match=rf"-1 s is negative.*line {line_of(text, '[rvt.nbti]')}"):
        rvt_pfet(path, 0.5, time_s=-1.0)


# the check

def test_check_passes(capsys):
    ours, independent, error = run(PARAMS, LIMITS)
    assert ours == pytest.approx(independent, rel=1e-12)
    assert error < 1e-9
    assert main(PARAMS, LIMITS) == 0
    output = capsys.readouterr().out
    assert output.startswith("drift: PASS")
    assert f"duty {DUTY:g}" in output and "does not read the duty file yet" in output


def test_check_limit():
    ours = run(PARAMS, LIMITS)[0]
    assert not compare(ours, 1.01 * ours, 1.0)
    assert compare(ours, 1.0099 * ours, 1.0)
    assert error_pct(ours, 1.0099 * ours) == pytest.approx(0.99, rel=1e-9)


def test_check_missing_params(tmp_path, capsys):
    missing = tmp_path / "bti.toml"
    with pytest.raises(DriftError, match="cannot read"):
        run(missing, LIMITS)
    assert main(missing, LIMITS) == 2
    output = capsys.readouterr().out
    assert output.startswith("drift: ERROR, the check could not run:")
    assert "FAIL" not in output
    assert str(missing) in output

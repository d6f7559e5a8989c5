import contextlib
import hashlib
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from fuage import flow
from fuage.char.flop import Flop
from fuage.check.drift import compare, error_pct, main, monotone_cubic, run
from fuage.drift import DriftError, load_params, params_digest, shift
from fuage.duty import DeviceDuty, Probabilities, cell_states, write_csv
from fuage.kit import load_cell
from fuage.netlist import write_cell
from fuage.scenario import load as load_scenario

ROOT = Path(__file__).parents[1]
PARAMS = ROOT / "params" / "bti_assumed.toml"
LIMITS = ROOT / "spec" / "limits.toml"

CURVED = [[0.0, 0.0], [0.5, 0.75], [1.0, 1.0]]
CELL = "DFFHQNx1_ASAP7_75t_R"
FLOP = Flop(clock="CLK", data="D", output="QN", inverting=True)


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

CELL_DEVICES = ["M0", "M13"]


def flow_files(root, scale=1.0, netlist_scale=1.0, stamp=None):
    """The duty file and aged netlist of DFFHQNx1 as the flow writes them, with M13's shift scaled."""
    (root / "scenarios").mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / "scenarios" / "ci.toml", root / "scenarios" / "ci.toml")
    shutil.copytree(ROOT / "params", root / "params", dirs_exist_ok=True)
    shutil.copytree(ROOT / "spec", root / "spec", dirs_exist_ok=True)
    scenario = load_scenario(root / "scenarios" / "ci.toml")
    corner = next(entry for entry in scenario.corners if entry.stress_time > 0)
    value = shift(load_params(PARAMS), "rvt", "pmos", 0.5, corner.corner.temp, corner.stress_time)
    devices = [DeviceDuty(name, "pmos_rvt", "g", "VDD", [1, 0], 0.5) for name in CELL_DEVICES]
    states = cell_states(FLOP, Probabilities(0.5, 0.5, 0.0, 0.5))[:2]
    for device in devices:
        device.stressed = [1, 0]
    column = {corner.corner.name: [0.0, value * scale]}
    with chdir(root):
        scenario = load_scenario(Path("scenarios/ci.toml"))
        write_csv(flow.duty_path(scenario, CELL), states, devices,
                  [stamp or flow.stamp(flow.provenance(scenario))], column)
        record = load_cell(CELL, "tt")
        write_cell(record.files.netlist, CELL, {"M13": value * netlist_scale},
                   flow.netlist_path(scenario, corner.corner.name, CELL))
    return value


@contextlib.contextmanager
def chdir(path):
    before = os.getcwd()
    os.chdir(path)
    try:
        yield
    finally:
        os.chdir(before)


def test_check_passes(tmp_path, monkeypatch, capsys):
    value = flow_files(tmp_path)
    monkeypatch.chdir(tmp_path)
    duty, found = run()
    assert duty == 0.5 and len(found) == 4
    # the files carry 9 digits
    assert all(item.passed and item.error_pct < 1e-6 for item in found)
    assert found[0].ours == pytest.approx(value, rel=1e-12)
    assert {item.temperature_c for item in found} == {125.0, 25.0}
    assert main() == 0
    assert capsys.readouterr().out.startswith("drift: PASS, M13 of DFFHQNx1_ASAP7_75t_R (pmos_rvt) at duty 0.5")


@pytest.mark.parametrize("scale, netlist_scale, passed", [
    (1.0101, 1.0, False), (1.0099, 1.0, True), (0.9899, 1.0, False), (1.0, 1.0101, False), (1.0, 0.9901, True)])
def test_check_just_past_the_limit(tmp_path, monkeypatch, capsys, scale, netlist_scale, passed):
    flow_files(tmp_path, scale, netlist_scale)
    monkeypatch.chdir(tmp_path)
    assert main() == (0 if passed else 1)
    output = capsys.readouterr().out
    assert output.startswith("drift: PASS" if passed else "drift: FAIL, M13 of DFFHQNx1_ASAP7_75t_R")


def test_check_limit():
    assert not compare(1.01, 1.0, 1.0)
    assert compare(1.0099, 1.0, 1.0)
    assert not compare(0.99, 1.0, 1.0)
    assert compare(0.9901, 1.0, 1.0)
    assert error_pct(1.0099, 1.0) == pytest.approx(0.99, rel=1e-9)
    assert error_pct(1.0, 0.0) == float("inf")


@pytest.mark.parametrize("damage", ["no duty file", "stale duty file", "no netlist", "garbled netlist",
                                    "missing params", "shift crashes"])
def test_check_that_cannot_run_is_an_error(tmp_path, monkeypatch, capsys, damage):
    flow_files(tmp_path, stamp="inputs scenario=0 params=0" if damage == "stale duty file" else None)
    monkeypatch.chdir(tmp_path)
    netlist = next(Path("build/ci/netlists").rglob("*.sp"))
    if damage == "no duty file":
        next(Path("build/ci/duty").glob("*.csv")).unlink()
    elif damage == "no netlist":
        netlist.unlink()
    elif damage == "garbled netlist":
        netlist.write_text(netlist.read_text().replace("DELVTRAND=", "DELVTRAND=x"))
    elif damage == "missing params":
        Path("params/bti_assumed.toml").unlink()
    elif damage == "shift crashes":
        # the lookup of the review's case, which raises KeyError ('rvt', 'pmos')
        def broken(params, flavour, polarity, *rest):
            return params.mechanisms[flavour, polarity]
        monkeypatch.setattr("fuage.check.drift.shift", broken)
    assert main() == 2
    output = capsys.readouterr().out
    assert output.startswith("drift: ERROR, the check could not run:")
    assert "FAIL" not in output


@pytest.mark.parametrize("patch", ["drift_energy_sign.patch", "drift_n_quarter.patch"])
def test_planted_drift_faults_fail_the_check(tmp_path, patch):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "fuage", copy / "fuage")
    flow_files(copy)
    subprocess.run(["patch", "-s", "-p1", "-i", str(ROOT / "tests" / "faults" / patch)], cwd=copy, check=True)
    result = subprocess.run([sys.executable, "-m", "fuage.check.drift"], cwd=copy, capture_output=True, text=True,
                            env=dict(os.environ, PYTHONPATH=str(copy)))
    assert result.returncode == 1, result.stdout + result.stderr
    assert result.stdout.startswith("drift: FAIL, M13 of DFFHQNx1_ASAP7_75t_R")

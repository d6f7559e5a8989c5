import math
import os
import subprocess
from pathlib import Path

import pytest

from fuage.check.limits import LimitError
from fuage.check.vt import main, run, shift_fault, shifts_mv
from fuage.device import ThresholdError, threshold_voltages
from fuage.netlist import write_cell
from fuage.spice.deck import render
from fuage.spice.run import Runner

SWEEP = Path(__file__).parent / "cases" / "vt_sweep.sp"
LIMITS = Path(__file__).parents[1] / "spec" / "limits.toml"
PDK = Path(os.environ["PDK_ROOT"]) / "asap7"
CARD = PDK / "models" / "ngspice" / "7nm_TT.pm"
OSDI = PDK / "models" / "osdi" / "bsimcmg.osdi"
KIT = PDK / "netlist" / "asap7sc7p5t_28_R.sp"
INVERTER = "INVx1_ASAP7_75t_R"


@pytest.fixture(scope="module")
def runner(tmp_path_factory):
    return Runner(tmp_path_factory.mktemp("build"))


def line(model, nfin=3, delvtrand=0.0):
    return f"NM0 d g s b {model} L=2e-08 nfin={nfin} DELVTRAND={delvtrand:g}"


def extract(runner, device_line, **options):
    return threshold_voltages(runner, CARD, OSDI, device_line, 25.0, 0.7, **options)


def second_reading(folder, model, nfin, vds):
    """Vt from a separate ngspice run on a 2.5 mV grid, read in log(Id) here."""
    sign = 1 if model.startswith("nmos") else -1
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(render(SWEEP, model_card=CARD, model=model, nfin=nfin, vds=sign * vds,
                                           start=sign * 0.0005, end=sign * 0.7, step=sign * 0.0025))
    (folder / ".spiceinit").write_text(f"osdi {OSDI}\n")
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=dict(os.environ, HOME=str(folder)),
                   stdin=subprocess.DEVNULL, capture_output=True, check=True)

    rows = [[float(value) for value in text.split()] for text in (folder / "sweep.txt").read_text().splitlines()
            if text.strip()]
    points = [(abs(gate), current) for gate, current in rows]
    target = 100e-9 * nfin
    for (low_gate, low_current), (high_gate, high_current) in zip(points, points[1:]):
        if low_current < target <= high_current:
            fraction = math.log(target / low_current) / math.log(high_current / low_current)
            return low_gate + fraction * (high_gate - low_gate)
    raise AssertionError(f"the second sweep of {model} never reaches {target} A")


# extraction

def test_nmos_rvt_fresh_vt_is_plausible(runner):
    found = extract(runner, line("nmos_rvt"))
    assert set(found) == {0.05, 0.7}
    assert 0.20 < found[0.05] < 0.33
    # DIBL lowers Vt at full drain voltage, by tens of mV rather than hundreds
    assert 0.005 < found[0.05] - found[0.7] < 0.08


@pytest.mark.parametrize("model, nfin", [("nmos_rvt", 3), ("pmos_rvt", 3), ("nmos_slvt", 1), ("pmos_lvt", 2)])
def test_agrees_with_a_second_sweep(runner, tmp_path, model, nfin):
    found = extract(runner, line(model, nfin))
    for vds, vt in found.items():
        assert vt == pytest.approx(second_reading(tmp_path / f"{vds:g}", model, nfin, vds), abs=1e-3)


@pytest.mark.parametrize("device", ["M0", "M1"])
def test_ageing_shift_raises_vt_through_the_writer(runner, tmp_path, device):
    fresh, aged = [
        next(text for text in write_cell(KIT, INVERTER, shifts, tmp_path / f"{tag}.sp").read_text().splitlines()
             if text.startswith(f"N{device} "))
        for tag, shifts in (("fresh", {}), ("aged", {device: 0.03}))]
    before = extract(runner, fresh, vds_list=[0.05])[0.05]
    after = extract(runner, aged, vds_list=[0.05])[0.05]
    assert after - before == pytest.approx(0.03, abs=3e-4)


def test_no_crossing_in_the_sweep(runner):
    with pytest.raises(ThresholdError, match="does not cross 300 nA"):
        extract(runner, line("nmos_rvt", delvtrand=-0.5))
    with pytest.raises(ThresholdError, match="sweep from 0 to 0.1 V"):
        extract(runner, line("pmos_rvt"), sweep_end=0.1)


def test_device_line_must_name_a_transistor_model(runner):
    with pytest.raises(ThresholdError, match="neither nmos_ nor pmos_"):
        extract(runner, line("res_rvt"))


# check comparison

@pytest.mark.parametrize("factor, passes", [(1.0501, False), (1.0499, True), (0.9499, False), (0.9501, True)])
def test_shift_limit(factor, passes):
    assert (shift_fault(37.0, 37.0 * factor, 5.0) is None) == passes


def test_wrong_sign_fails():
    assert "wrong way" in shift_fault(13.0, -13.0, 5.0)
    assert "wrong way" in shift_fault(13.0, 0.0, 5.0)


def test_shifts_from_the_limits_file():
    assert shifts_mv(LIMITS) == [13.0, 37.0, 61.0]


def test_missing_limits_file(tmp_path, monkeypatch, capsys):
    with pytest.raises(LimitError, match="no limits file"):
        run(tmp_path / "build", tmp_path / "limits.toml")

    monkeypatch.chdir(tmp_path)
    assert main() == 2
    output = capsys.readouterr().out
    assert output.startswith("vt: ERROR, the check could not run: no limits file")
    assert "FAIL" not in output

import os
from pathlib import Path

import pytest

from fuage.check.limits import LimitError, limit
from fuage.check.zero import CELL, ZeroError, compare, reference, run
from fuage.netlist import write_cell

ROOT = Path(__file__).parents[1]
RUN = {"cell_rise": [4.8e-11, 8.6e-11], "cell_fall": [4.9e-11, 8.5e-11]}


@pytest.fixture(scope="module")
def kit():
    return Path(os.environ["PDK_ROOT"]) / "asap7" / "netlist" / "asap7sc7p5t_28_R.sp"


# compare

def test_equal_runs():
    assert compare(RUN, {name: list(values) for name, values in RUN.items()}, 0.0) == []


def test_difference_past_limit():
    later = {"cell_rise": [4.8e-11, 8.6e-11 + 1e-15], "cell_fall": RUN["cell_fall"]}
    for written, kit_run in ((RUN, later), (later, RUN)):
        faults = compare(written, kit_run, 0.0)
        assert len(faults) == 1
        assert faults[0].startswith("cell_rise[1]")
    assert compare(RUN, later, 2e-15) == []


def test_different_names():
    with pytest.raises(ZeroError, match="different names.*cell_fall"):
        compare(RUN, {"cell_rise": RUN["cell_rise"]}, 0.0)
    with pytest.raises(ZeroError, match="different names"):
        compare({"cell_rise": RUN["cell_rise"]}, RUN, 0.0)


def test_different_counts():
    shorter = {"cell_rise": RUN["cell_rise"][:1], "cell_fall": RUN["cell_fall"]}
    with pytest.raises(ZeroError, match="cell_rise: 1 values against 2"):
        compare(shorter, RUN, 0.0)
    with pytest.raises(ZeroError, match="cell_rise: 2 values against 1"):
        compare(RUN, shorter, 0.0)


# limits

def test_limit():
    assert limit("zero", "max_difference", ROOT / "spec" / "limits.toml") == 0.0


def test_limit_missing_file(tmp_path):
    with pytest.raises(LimitError, match="no limits file"):
        limit("zero", "max_difference", tmp_path / "limits.toml")


def test_limit_garbled_file(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[zero]\nmax_difference = \n")
    with pytest.raises(LimitError, match="limits.toml"):
        limit("zero", "max_difference", path)


@pytest.mark.parametrize("text", ["[zero]\n", "[nokit]\nmax_difference = 0.0\n", '[zero]\nmax_difference = "0"\n'])
def test_limit_missing_key(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(LimitError, match=r"\[zero\] max_difference is missing"):
        limit("zero", "max_difference", path)


# kit reference

def test_reference(kit, tmp_path):
    lines = reference(kit, CELL, tmp_path / "reference.sp").read_text().splitlines()
    devices = [line for line in lines if line.startswith("NM")]
    assert [line.split()[0] for line in devices] == [f"NM{number}" for number in range(24)]
    assert not [line for line in lines if line.startswith(("M", "m"))]
    assert not [line for line in devices if " W=" in line or " w=" in line]

    # the $ notes are comments to ngspice, so they stay as the kit has them
    assert all(" $X=" in line for line in devices)
    assert "NM15 N_M15_d N_M15_g N_M15_s VDD pmos_rvt L=2e-08 nfin=3 $X=0.341" in lines
    assert lines[lines.index("NM15 N_M15_d N_M15_g N_M15_s VDD pmos_rvt L=2e-08 nfin=3 $X=0.341") + 1] == "+ $Y=0.162"
    assert lines[0].startswith(f".subckt PM_{CELL}%")
    assert lines[-1].startswith(".ends")


def test_reference_absent_cell(kit, tmp_path):
    with pytest.raises(ZeroError, match="nokit_DFF"):
        reference(kit, "nokit_DFF", tmp_path / "reference.sp")


# simulation

def test_zero_check(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert run(build=tmp_path) == []


def test_zero_check_sees_one_millivolt(kit, tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    shifted = write_cell(kit, CELL, {"M11": 0.001}, tmp_path / "shifted.sp")
    faults = run(build=tmp_path, written=shifted)
    assert [fault for fault in faults if fault.startswith("cell_fall")]

import importlib
import shutil
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
CHECKS = sorted(path.stem for path in (ROOT / "fuage" / "check").glob("*.py")
                if path.stem not in ("__init__", "limits"))
SAYS = [fault["says"] for fault in tomllib.loads((ROOT / "signoff" / "fuage.toml").read_text()).get("fault", [])
        if "says" in fault]


def verdict(name, capsys):
    status = importlib.import_module(f"fuage.check.{name}").main()
    return status, capsys.readouterr().out


def assert_error(name, status, output):
    assert status == 2, output
    assert output.startswith(f"{name}: ERROR, the check could not run:"), output
    assert f"{name}: FAIL" not in output
    for text in SAYS:
        assert text not in output


def test_every_fault_names_a_check_of_ours():
    assert SAYS and all(text for text in SAYS)
    for fault in tomllib.loads((ROOT / "signoff" / "fuage.toml").read_text())["fault"]:
        assert fault["command"].removeprefix("python3 -m fuage.check.") in CHECKS


@pytest.mark.parametrize("name", CHECKS)
def test_missing_limits_file_is_an_error(name, tmp_path, monkeypatch, capsys):
    shutil.copytree(ROOT / "tests" / "cases", tmp_path / "tests" / "cases")
    shutil.copytree(ROOT / "scenarios", tmp_path / "scenarios")
    shutil.copytree(ROOT / "params", tmp_path / "params")
    monkeypatch.chdir(tmp_path)
    assert_error(name, *verdict(name, capsys))


@pytest.mark.parametrize("name", CHECKS)
def test_garbled_limits_file_is_an_error(name, tmp_path, monkeypatch, capsys):
    shutil.copytree(ROOT / "tests" / "cases", tmp_path / "tests" / "cases")
    shutil.copytree(ROOT / "scenarios", tmp_path / "scenarios")
    shutil.copytree(ROOT / "params", tmp_path / "params")
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "limits.toml").write_text((ROOT / "spec" / "limits.toml").read_text().replace("]", "", 1))
    monkeypatch.chdir(tmp_path)
    assert_error(name, *verdict(name, capsys))


@pytest.mark.parametrize("name", CHECKS)
def test_missing_kit_is_an_error(name, tmp_path, monkeypatch, capsys):
    for folder in ("spec", "scenarios", "params", "tests/cases"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    monkeypatch.chdir(tmp_path)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert_error(name, *verdict(name, capsys))

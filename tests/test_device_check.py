import pytest

from fuage.check.device import (DeviceCheckError, Row, main, playback_fault, points, require_off_grid, run,
                                worst)
from fuage.check.limits import LimitError
from fuage.lut import DeviceTable

LIMIT = 1.0


@pytest.mark.parametrize("ratio, passes", [(1.0101, False), (1.0099, True), (0.9899, False), (0.9901, True)])
def test_playback_limit(ratio, passes):
    assert (playback_fault(2e-6 * ratio, 2e-6, LIMIT) is None) == passes


def test_no_direct_current_fails():
    assert "direct run gave" in playback_fault(1e-9, 0.0, LIMIT)


def row(model, table, direct):
    return Row(model, 0.3125, 0.045, table, direct, playback_fault(table, direct, LIMIT))


def test_worst_in_either_order():
    small, large = row("nmos_rvt", 1.002e-6, 1e-6), row("pmos_rvt", 0.995e-6, 1e-6)
    assert worst([small, large]) is large
    assert worst([large, small]) is large


def test_a_dead_direct_run_is_the_worst():
    dead = row("nmos_sram", 1e-9, 0.0)
    assert dead.fault and worst([row("nmos_rvt", 1.002e-6, 1e-6), dead]) is dead


def grid_table():
    gates = [0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7]
    drains = [0.0, 0.01, 0.02, 0.05, 0.2, 0.7]
    currents = [[1e-12 * (1 + row) * (1 + column) for column in range(len(drains))] for row in range(len(gates))]
    return DeviceTable("grid", gates, drains, currents)


def test_points_must_be_off_the_grid():
    table = grid_table()
    require_off_grid(table, [(0.05, 0.015), (0.65, 0.45)])
    with pytest.raises(DeviceCheckError, match="sits on a grid line"):
        require_off_grid(table, [(0.05, 0.02), (0.65, 0.45)])
    with pytest.raises(DeviceCheckError, match="last interval"):
        require_off_grid(table, [(0.05, 0.015), (0.55, 0.45)])
    with pytest.raises(DeviceCheckError, match="not inside"):
        require_off_grid(table, [(0.75, 0.015), (0.65, 0.45)])


def test_every_flavour_has_a_subthreshold_point():
    for flavour in ("lvt", "rvt", "slvt", "sram"):
        assert len(points(flavour)) == 4
    with pytest.raises(KeyError):
        points("hvt")


def test_missing_limits_file(tmp_path, monkeypatch, capsys):
    with pytest.raises(LimitError, match="no limits file"):
        run(tmp_path / "build", tmp_path / "limits.toml")

    monkeypatch.chdir(tmp_path)
    assert main() == 2
    output = capsys.readouterr().out
    assert output.startswith("device: ERROR, the check could not run: no limits file")
    assert "FAIL" not in output


def test_garbled_limit(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[device]\nmax_error_pct = "one"\n')
    with pytest.raises(LimitError, match=r"\[device\] max_error_pct"):
        run(tmp_path / "build", limits)

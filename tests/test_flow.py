import json
import shutil
from pathlib import Path

import pytest

from fuage import flow
from fuage.char.flop import Flop
from fuage.check import drift, heldout
from fuage.duty import DeviceDuty, Probabilities, cell_states, write_csv
from fuage.scenario import load

ROOT = Path(__file__).parents[1]
FLOP = Flop(clock="CLK", data="D", output="QN", inverting=True)


@pytest.fixture
def scenario(tmp_path, monkeypatch):
    shutil.copytree(ROOT / "params", tmp_path / "params")
    (tmp_path / "scenarios").mkdir()
    shutil.copy(ROOT / "scenarios" / "ci.toml", tmp_path / "scenarios" / "ci.toml")
    monkeypatch.chdir(tmp_path)
    return load(Path("scenarios/ci.toml"))


def duty_file(scenario, stamp, column="shift_v@tt_0p70v_125c_1e8s"):
    path = flow.duty_path(scenario, "DFFHQNx1_ASAP7_75t_R")
    devices = [DeviceDuty("M0", "nmos_rvt", "N_M0_g", "VSS", [0] * 8, 0.5)]
    write_csv(path, cell_states(FLOP, Probabilities(0.5, 0.5, 0.0, 0.5)), devices, [stamp], {column.split("@")[1]: [0.02]})
    return path


def aged(scenario):
    return next(entry for entry in scenario.corners if entry.stress_time > 0)


def test_shifts_come_from_the_duty_file(scenario):
    duty_file(scenario, flow.stamp(flow.provenance(scenario)))
    shifts, source = flow.shifts_for(scenario, aged(scenario), "DFFHQNx1_ASAP7_75t_R")
    assert shifts == {"M0": 0.02}
    assert source.startswith("duty ")


def test_fresh_corner_takes_no_shift(scenario):
    fresh = next(entry for entry in scenario.corners if entry.stress_time == 0)
    assert flow.shifts_for(scenario, fresh, "DFFHQNx1_ASAP7_75t_R") == ({}, "")


def test_duty_file_from_other_params_is_refused(scenario):
    duty_file(scenario, flow.stamp(flow.provenance(scenario)))
    Path("params/bti_assumed.toml").write_text(Path("params/bti_assumed.toml").read_text() + "\n# edited\n")
    with pytest.raises(flow.FlowError, match="another scenario or params file"):
        flow.shifts_for(scenario, aged(scenario), "DFFHQNx1_ASAP7_75t_R")


def test_duty_file_from_other_scenario_is_refused(scenario):
    duty_file(scenario, flow.stamp(flow.provenance(scenario)))
    Path("scenarios/ci.toml").write_text(Path("scenarios/ci.toml").read_text().replace(
        "signal_probability = 0.5", "signal_probability = 0.99"))
    with pytest.raises(flow.FlowError, match="another scenario or params file"):
        flow.shifts_for(scenario, aged(scenario), "DFFHQNx1_ASAP7_75t_R")


def test_missing_duty_file_or_corner_column(scenario):
    with pytest.raises(flow.FlowError, match="no duty file"):
        flow.shifts_for(scenario, aged(scenario), "DFFHQNx1_ASAP7_75t_R")
    duty_file(scenario, flow.stamp(flow.provenance(scenario)), column="shift_v@nokit")
    with pytest.raises(flow.FlowError, match="no shifts for corner"):
        flow.shifts_for(scenario, aged(scenario), "DFFHQNx1_ASAP7_75t_R")


# each corner's own cells

DFF, LATCH, GATE = "DFFHQNx1_ASAP7_75t_R", "DHLx1_ASAP7_75t_R", "ICGx1_ASAP7_75t_R"
FRESH, BASE, AGED = "tt_0p70v_25c", "tt_0p70v_125c", "tt_0p70v_125c_1e8s"


def duty_files(scenario):
    stamp = flow.stamp(flow.provenance(scenario))
    for cell in scenario.cells:
        write_csv(flow.duty_path(scenario, cell), cell_states(FLOP, Probabilities(0.5, 0.5, 0.0, 0.5)),
                  [DeviceDuty("M0", "nmos_rvt", "N_M0_g", "VSS", [0] * 8, 0.5)], [stamp], {AGED: [0.02]})


def test_netlists_follow_each_corners_cells(scenario):
    duty_files(scenario)
    written = flow.write_netlists(scenario)
    assert sorted(map(str, written)) == sorted(str(flow.netlist_path(scenario, corner, cell)) for corner, cell in
                                               [(FRESH, DFF), (BASE, DFF), (AGED, DFF), (AGED, LATCH), (AGED, GATE)])
    assert "DELVTRAND=-0.02" in flow.netlist_path(scenario, AGED, LATCH).read_text()


class Counter:
    captures_run, captures_cached, stages, stage_cpu = 0, 0, {}, {}


def test_direct_cells_refine_the_delay_grid_and_fitted_cells_do_not(scenario, monkeypatch):
    calls = []

    def characterise(record, corner, path, runner, jobs, refine_delay, tables, main_job_pins=()):
        calls.append((record.name, corner.name, refine_delay, tables[-1], main_job_pins))
        return {}

    monkeypatch.setattr(flow.cell_char, "characterise", characterise)
    for entry in scenario.corners:
        for cell in entry.cells:
            path = flow.netlist_path(scenario, entry.corner.name, cell)
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text("* netlist\n")
    flow.characterise(scenario, Counter())
    assert calls == [(DFF, FRESH, True, "energy", ()), (DFF, BASE, True, "energy", ()),
                     (DFF, AGED, False, "hold", ()), (LATCH, AGED, True, "hold", ()),
                     (GATE, AGED, True, "hold", ("SE",))]
    assert json.loads(flow.char_path(scenario, AGED, LATCH).read_text())["captures"] == 0
    assert not flow.char_path(scenario, BASE, LATCH).exists()


def test_the_fit_covers_the_fitted_cells_on_their_base(scenario):
    assert {base: {cell: [entry.corner.name for entry in entries] for cell, entries in cells.items()}
            for base, cells in flow.fits(scenario).items()} == {BASE: {DFF: [AGED]}}


def test_a_scenario_with_no_fitted_cell_fits_nothing(scenario):
    Path("scenarios/ci.toml").write_text(Path("scenarios/ci.toml").read_text().replace(f'{DFF} = "fit"',
                                                                                       f'{DFF} = "direct"'))
    assert flow.fits(load(Path("scenarios/ci.toml"))) == {}


def test_a_cell_fitted_on_two_bases_is_refused(scenario):
    text = Path("scenarios/ci.toml").read_text()
    hot = text[text.index('[[corner]]\nname = "tt_0p70v_125c"\n'):]
    cold = hot.replace("temp = 125", "temp = 25").replace("tt_0p70v_125c", "tt_0p70v_25c").replace("_1e8s", "_1e6s")
    aged_only = cold[cold.index('[[corner]]\nname = "tt_0p70v_25c_1e6s"'):].replace(f', {LATCH} = "direct"', "")
    Path("scenarios/ci.toml").write_text(text + "\n" + aged_only)
    with pytest.raises(flow.FlowError, match=f"{DFF} is fitted on {BASE} and {FRESH}, but a cell's fit file holds one"):
        flow.fits(load(Path("scenarios/ci.toml")))


def test_liberty_takes_the_fit_for_fitted_cells_only(scenario, monkeypatch):
    libraries = {}

    def fitted_arc(scenario, entry, cell, arc):
        return dict(arc, tables={"cell_rise": "fitted"}), []

    def write_library(path, header, corner, results, comments):
        libraries[corner.name] = ([(cell.args[0], result["arcs"][0]["tables"]) for cell, result in results],
                                  comments)
        return path

    monkeypatch.setattr(flow, "fitted_arc", fitted_arc)
    monkeypatch.setattr(flow, "write_library", write_library)
    for entry in scenario.corners:
        for cell in entry.cells:
            path = flow.netlist_path(scenario, entry.corner.name, cell)
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(f"* {cell}\n")
            arc = {"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge", "tables": {"cell_rise": "measured"}}
            out = flow.char_path(scenario, entry.corner.name, cell)
            out.parent.mkdir(parents=True, exist_ok=True)
            out.write_text(json.dumps({"inputs": {"netlist": flow.digest(path)}, "arcs": [arc], "left_out": []}))
    flow.write_liberty(scenario, "fuage liberty")
    assert libraries[BASE][0] == [(DFF, {"cell_rise": "measured"})]
    cells, comments = libraries[AGED]
    assert cells == [(DFF, {"cell_rise": "fitted"}), (LATCH, {"cell_rise": "measured"}),
                     (GATE, {"cell_rise": "measured"})]
    assert any(line.startswith(f"{DFF}: CLK to Q cell_rise") and "fitted sensitivities" in line for line in comments)
    assert (f"{LATCH}: characterised directly on the aged netlist of this corner; every table is measured there, "
            "and none comes from the fit.") in comments


def test_heldout_check_without_a_fitted_cell_cannot_run(scenario, capsys):
    shutil.copytree(ROOT / "spec", "spec")
    Path("scenarios/ci.toml").write_text(Path("scenarios/ci.toml").read_text().replace(f'{DFF} = "fit"',
                                                                                       f'{DFF} = "direct"'))
    assert heldout.main(Path("scenarios/ci.toml")) == 2
    assert capsys.readouterr().out.startswith("heldout: ERROR, the check could not run: scenarios/ci.toml has no "
                                              "cell fitted at an aged corner to compare")


def test_drift_check_needs_its_cell_at_an_aged_corner(scenario, capsys):
    shutil.copytree(ROOT / "spec", "spec")
    Path("scenarios/ci.toml").write_text(Path("scenarios/ci.toml").read_text().replace(
        f'cells = {{ {DFF} = "fit", {LATCH} = "direct", {GATE} = "direct" }}',
        f'cells = {{ {LATCH} = "direct", {GATE} = "direct" }}'))
    with pytest.raises(drift.DriftCheckError, match=f"scenarios/ci.toml builds {DFF} at no aged corner"):
        drift.run(Path("scenarios/ci.toml"))


def test_a_clock_gate_library_names_its_side_states_and_shared_searches():
    arcs = [{"pin": "ENA", "timing_type": "setup_rising", "when": "!SE"}, {"pin": "ENA", "timing_type": "setup_rising"},
            {"pin": "GCLK", "timing_type": "combinational_fall", "when": "(!ENA * !SE)"}]
    sides = [{"side": [0, 1], "timing_ps": -0.0031, "energy_pct": 0.035, "measured_in_full": False},
             {"side": [1, 1], "timing_ps": 0.2, "energy_pct": -0.9, "measured_in_full": True}]
    notes = flow.gate_notes(GATE, {"arcs": arcs, "sides": sides})
    assert notes[0].endswith("ENA=0 SE=1 moved by at most 0.0031 ps and 0.035% at the grid's corners and centre "
                             "and stood on the proof.")
    assert "ENA=1 SE=1 moved by at most 0.2000 ps and 0.900%" in notes[1] and "measured on the whole grid" in notes[1]
    assert "groups of ENA without a when are written from the searches of their when groups" in notes[2]
    assert flow.gate_notes(DFF, {"arcs": [{"pin": "D", "timing_type": "setup_rising"}]}) == []

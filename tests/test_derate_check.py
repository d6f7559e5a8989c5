import re
import shutil
import subprocess
from pathlib import Path

import pytest

from fuage import flow
from fuage.check import derate as check
from fuage.drift import params_digest
from fuage.scenario import load
from fuage.sta.derate import write_derate

from latch_cases import LATCH, NO_BASE, latch_scenario, with_latch

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases" / "derate"
FRESH, AGED, NETLIST = CASES / "fresh.lib", CASES / "aged.lib", CASES / "path.v"
DFF, INV = "DFFHQNx1_ASAP7_75t_R", "TESTINVx1"
LIMIT = 1e-6



@pytest.fixture
def derate(tmp_path):
    return write_derate(tmp_path / "pair.derate.tcl", FRESH, AGED, "the test")[0]


def judged(tmp_path, derate, fresh=FRESH, aged=AGED):
    return check.check_corner(fresh, aged, derate, NETLIST, "derate_pair", LIMIT, tmp_path / "sta")


def copy_with(derate, tmp_path, change):
    path = tmp_path / "copy.derate.tcl"
    path.write_text(change(derate.read_text()))
    shutil.copy(derate.with_name("pair.faster.csv"), tmp_path / "copy.faster.csv")
    assert path.read_text() != derate.read_text()
    return path


def factor_line(text, cell, sense, edge):
    pattern = rf"set_timing_derate -cell_delay -{sense} -{edge} (\S+) \[get_lib_cells derate_fresh/{cell}\]"
    return re.search(pattern, text)


# our own reading of the libraries

def test_own_reader_gives_the_hand_factors():
    found = check.expected_factors(FRESH, AGED)
    late = 87.2 / (4 / 9 * 60 + 2 / 9 * 85 + 2 / 9 * 72 + 1 / 9 * 100)
    early = 48.9778 / (4 / 9 * 48 + 2 / 9 * 55 + 2 / 9 * 52 + 1 / 9 * 58)
    assert found[DFF] == {("rise", "late"): pytest.approx(late), ("rise", "early"): pytest.approx(early)}
    assert found[INV][("fall", "late")] == pytest.approx(26.45 / 23)
    assert found[INV][("rise", "early")] == pytest.approx(12 / (11 + 7 / 3))


@pytest.mark.parametrize("slew, load, value", [
    (20, 2, 60), (10, 1, 4 / 9 * 50 + 2 / 9 * 56 + 2 / 9 * 53 + 1 / 9 * 60),
    (60, 6, 1 / 9 * 60 + 2 / 9 * 85 + 2 / 9 * 72 + 4 / 9 * 100), (80, 5, 86), (50, 0.5, 58.5)])
def test_own_interpolation(slew, load, value):
    _, tables = check.tables(FRESH)
    grid = tables[DFF, "QN", "CLK", "rising_edge", "non_unate", "", "cell_rise"]
    assert grid.value(slew, load) == pytest.approx(value)


def test_own_reader_swaps_a_load_first_template(tmp_path):
    slew_first = "variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;"
    load_first = "variable_1 : total_output_net_capacitance;\n    variable_2 : input_net_transition;"
    text = FRESH.read_text().replace(slew_first, load_first)
    text = text.replace('index_1 ("5, 20, 80");\n    index_2 ("0.5, 2, 8");',
                        'index_1 ("0.5, 2, 8");\n    index_2 ("5, 20, 80");')
    path = tmp_path / "fresh.lib"
    path.write_text(text)
    _, tables = check.tables(path)
    grid = tables[DFF, "QN", "CLK", "rising_edge", "non_unate", "", "cell_rise"]
    # the rows of the file are now loads, so the value at slew 80, load 0.5 is the file's 0.5 row, last entry
    assert grid.value(80, 0.5) == 80 and grid.value(5, 8) == 64


@pytest.mark.parametrize("value", ["nan", "0"])
def test_own_reader_refuses_an_aged_value_that_is_not_positive(tmp_path, value):
    text = AGED.read_text()
    assert 'values ("52.5, 56.16' in text
    aged = tmp_path / "aged.lib"
    aged.write_text(text.replace('values ("52.5, 56.16', f'values ("{value}, 56.16', 1))
    with pytest.raises(check.DerateCheckError, match=f"ps fresh and {value} ps aged"):
        check.own_points(FRESH, aged)


def test_common_point_of_the_delay_tables():
    grids = {"a": check.Grid([5, 10, 20], [1, 2, 4], []), "b": check.Grid([5, 7, 20], [1, 2, 3, 4], [])}
    assert check.common_point(grids) == (20, 2)
    assert check.common_point({"a": check.Grid([5], [1], [])}) == (5, 1)
    with pytest.raises(check.DerateCheckError, match="share no grid point"):
        check.common_point({**grids, "c": check.Grid([6], [1], [])})


# the whole check on the test pair

def test_written_file_passes(tmp_path, derate):
    misses, lines = judged(tmp_path, derate)
    assert misses == []
    assert any("u1 (TESTINVx1) A fall to Y rise, max: Liberty 18.0000 ps x 1.150000000 = 20.7000 ps, "
               "OpenSTA 20.7000 ps ok" in line for line in lines)
    assert sum(line.endswith(" ok") for line in lines) == 8


def test_early_and_late_swapped_fail(tmp_path, derate):
    swapped = copy_with(derate, tmp_path, lambda text: text.replace("-early", "-EARLY").replace("-late", "-early")
                        .replace("-EARLY", "-late"))
    misses, _ = judged(tmp_path, swapped)
    assert f"{DFF} -late -rise is 0.950000431; the libraries give 1.200000000" in misses
    assert f"{DFF} -early -rise is 1.200000000; the libraries give 0.950000431" in misses
    assert ("ff1 (DFFHQNx1_ASAP7_75t_R) CLK rise to QN rise, max: OpenSTA 57.0000 ps, where Liberty 60.0000 ps x the "
            "late rise factor from the libraries 1.200000000 is 72.0000 ps") in misses


def test_rise_and_fall_swapped_fail(tmp_path, derate):
    swapped = copy_with(derate, tmp_path, lambda text: text.replace("-rise", "-RISE").replace("-fall", "-rise")
                        .replace("-RISE", "-fall"))
    misses, _ = judged(tmp_path, swapped)
    assert f"{DFF} -late -rise is missing; the libraries give 1.200000000" in misses
    assert f"{DFF} -late -fall is 1.200000000, but no arc of {DFF} starts on a fall" in misses
    assert f"{INV} -late -fall is 1.080000000; the libraries give 1.150000000" in misses
    # OpenSTA then leaves the flip-flop unscaled and scales Y rise by the rise factor
    assert any("CLK rise to QN rise, max: OpenSTA 60.0000 ps, where Liberty 60.0000 ps" in miss for miss in misses)
    assert any("A fall to Y rise, max: OpenSTA 19.4400 ps, where Liberty 18.0000 ps" in miss for miss in misses)


def test_factor_clamped_to_one_fails(tmp_path, derate):
    clamped = copy_with(derate, tmp_path,
                        lambda text: text.replace("-early -rise 0.900000000", "-early -rise 1.000000000"))
    misses, _ = judged(tmp_path, clamped)
    assert misses == [f"{INV} -early -rise is 1.000000000; the libraries give 0.900000000",
                      "u1 (TESTINVx1) A rise to Y fall, min: OpenSTA 15.0000 ps, where Liberty 15.0000 ps x the early "
                      "rise factor from the libraries 0.900000000 is 13.5000 ps"]


@pytest.mark.parametrize("step, fails", [(1.02e-6, True), (-1.02e-6, True), (0.98e-6, False), (-0.98e-6, False)])
def test_factor_just_past_the_limit(tmp_path, derate, step, fails):
    def moved(text):
        match = factor_line(text, INV, "late", "fall")
        moved_line = match.group(0).replace(match.group(1), f"{float(match.group(1)) + step:.9f}")
        return text.replace(match.group(0), moved_line)
    misses, _ = judged(tmp_path, copy_with(derate, tmp_path, moved))
    assert bool(misses) == fails
    if fails:
        assert misses[0].startswith(f"{INV} -late -fall is ")
        assert misses[1].startswith("u1 (TESTINVx1) A fall to Y rise, max: OpenSTA 20.7000 ps, where Liberty")


def test_factor_set_twice_fails(tmp_path, derate):
    doubled = copy_with(derate, tmp_path, lambda text: text + factor_line(text, INV, "late", "fall").group(0) + "\n")
    misses, _ = judged(tmp_path, doubled)
    assert misses == [f"{INV} -late -fall is set twice"]


def test_faster_point_left_out_fails(tmp_path, derate):
    faster = derate.with_name("pair.faster.csv")
    lines = faster.read_text().splitlines()
    faster.write_text("\n".join(line for line in lines if ",40.0,0.5," not in line) + "\n")
    misses, _ = judged(tmp_path, derate)
    assert misses == ["pair.faster.csv leaves out TESTINVx1 A to Y cell_fall at 40 ps, 0.5 fF, which is faster aged"]


def test_point_listed_as_faster_that_is_not_fails(tmp_path, derate):
    faster = derate.with_name("pair.faster.csv")
    faster.write_text(faster.read_text() + "TESTINVx1,Y,A,combinational,negative_unate,,cell_rise,80,1,23,26.45,1.15\n")
    misses, _ = judged(tmp_path, derate)
    assert misses == ["pair.faster.csv lists TESTINVx1 A to Y cell_rise at 80 ps, 1 fF, which is not faster aged"]


def test_missing_faster_list_cannot_run(tmp_path, derate):
    derate.with_name("pair.faster.csv").unlink()
    with pytest.raises(check.DerateCheckError, match="cannot read"):
        judged(tmp_path, derate)


def test_stale_library_hash_fails(tmp_path, derate):
    stale = copy_with(derate, tmp_path, lambda text: re.sub(r"(# aged \S+ sha256 )\w{4}", r"\g<1>0000", text))
    misses, _ = judged(tmp_path, stale)
    assert misses == [f"the file does not name the aged library {AGED} with its present sha256"]


def test_missing_drift_statement_fails(tmp_path, derate):
    bare = copy_with(derate, tmp_path, lambda text: text.replace("assumed, uncalibrated", "assumed"))
    misses, _ = judged(tmp_path, bare)
    assert misses == ["the file does not say that the drift parameters are assumed, uncalibrated"]


def test_opensta_warning_on_the_derate_file_fails(tmp_path, derate):
    warned = copy_with(derate, tmp_path, lambda text: text + "set_timing_derate -cell_delay -late -rise 1.1 "
                       "[get_lib_cells nokit/TESTINVx1]\n")
    misses, _ = judged(tmp_path, warned)
    assert "factors are scoped to nokit, not derate_fresh" in misses
    assert any(miss.startswith(f"OpenSTA, reading {warned}: Warning") and "nokit" in miss for miss in misses)


def test_opensta_error_on_the_derate_file_is_the_files_complaint(tmp_path, derate):
    # an error stops OpenSTA inside the file, so it is held against the file rather than being a check that
    # cannot run; our own reader refuses such a line before OpenSTA sees it, so OpenSTA is run here directly
    broken = copy_with(derate, tmp_path, lambda text: text + "set_timing_derate -cell_delay -late -rise abc "
                       "[get_lib_cells derate_fresh/TESTINVx1]\n")
    text, complaints = check.run_opensta(FRESH, broken, NETLIST, "derate_pair", 10, 1, tmp_path / "sta")
    assert "fuage: sourced" not in text
    assert any(line.startswith("Error") and "'abc' is not a float" in line for line in complaints)


def test_opensta_complaint_after_the_derate_file_cannot_run(tmp_path, derate, monkeypatch):
    script = tmp_path / "derate_path.tcl"
    script.write_text(check.SCRIPT.read_text() + "get_pins nokit_instance/A\n")
    monkeypatch.setattr(check, "SCRIPT", script)
    with pytest.raises(check.DerateCheckError, match="OpenSTA complained after the derate file"):
        judged(tmp_path, derate)


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("cell_rise (delay_3x3) {", "cell_rise (delay_3x3) ", 1),
    lambda text: text.replace('"53, 60, 85"', '"53, 60 x, 85"', 1),
    lambda text: text.replace('"53, 60, 85", \\\n', "", 1)])
def test_garbled_liberty_cannot_run(tmp_path, derate, damage):
    fresh = tmp_path / "fresh.lib"
    fresh.write_text(damage(FRESH.read_text()))
    with pytest.raises(check.DerateCheckError):
        check.expected_factors(fresh, AGED)


def test_missing_liberty_cannot_run(tmp_path, derate):
    with pytest.raises(check.DerateCheckError, match="no file"):
        judged(tmp_path, derate, aged=tmp_path / "nokit.lib")


@pytest.mark.parametrize("old, new, says", [("-late -rise 1.08", "-late -rise 1,08", "is not a number"),
                                             ("[get_lib_cells derate_fresh/TESTINVx1]", "TESTINVx1", "cannot read")])
def test_unreadable_derate_line_cannot_run(tmp_path, derate, old, new, says):
    garbled = copy_with(derate, tmp_path, lambda text: text.replace(old, new, 1))
    with pytest.raises(check.DerateCheckError, match=says):
        check.read_derate(garbled)


# an aged cell that the fresh library does not hold

LEFT_OUT = f"# no factors for {LATCH} ({NO_BASE})"


@pytest.fixture
def latch_pair(tmp_path):
    aged = tmp_path / "aged_latch.lib"
    aged.write_text(with_latch(AGED.read_text()))
    derate = write_derate(tmp_path / "pair.derate.tcl", FRESH, aged, "the test", {LATCH: NO_BASE})[0]
    return aged, derate


def test_left_out_cell_named_in_the_file_passes(tmp_path, latch_pair):
    aged, derate = latch_pair
    misses, lines = judged(tmp_path, derate, aged=aged)
    assert misses == []
    assert f"  {LATCH}: no factors, named in the file ({NO_BASE})" in lines


def test_own_reader_finds_the_cell_without_a_partner(latch_pair):
    aged, _ = latch_pair
    assert check.unpartnered(FRESH, aged) == [LATCH]
    assert check.unpartnered(FRESH, AGED) == []
    assert check.expected_factors(FRESH, aged) == check.expected_factors(FRESH, AGED)


def test_left_out_cell_not_named_fails(tmp_path, latch_pair):
    aged, derate = latch_pair
    silent = copy_with(derate, tmp_path, lambda text: text.replace(LEFT_OUT + "\n", ""))
    misses, _ = judged(tmp_path, silent, aged=aged)
    assert misses == [f"{LATCH} is in {aged} but not in {FRESH}, and the file does not name it as left out"]


def test_left_out_cell_without_a_reason_fails(tmp_path, latch_pair):
    aged, derate = latch_pair
    bare = copy_with(derate, tmp_path, lambda text: text.replace(f"({NO_BASE})", "( )"))
    misses, _ = judged(tmp_path, bare, aged=aged)
    assert misses == [f"the file leaves out {LATCH} without a reason"]


def test_cell_named_as_left_out_that_has_a_partner_fails(tmp_path, derate):
    named = copy_with(derate, tmp_path, lambda text: text + f"# no factors for {INV} ({NO_BASE})\n")
    misses, _ = judged(tmp_path, named)
    assert misses == [f"the file names {INV} as left out, but it is not a cell of {AGED} without a partner in {FRESH}"]


def test_factors_for_a_left_out_cell_fail(tmp_path, latch_pair):
    aged, derate = latch_pair
    line = f"set_timing_derate -cell_delay -late -rise 1.1 [get_lib_cells derate_fresh/{LATCH}]\n"
    extra = copy_with(derate, tmp_path, lambda text: text + line)
    misses, _ = judged(tmp_path, extra, aged=aged)
    assert misses[0] == f"{LATCH} has factors, but the libraries give it no ratio"


ARC = check.Reported("max", "u1", INV, "A", "fall", "Y", "rise", "20.0000", "2.0000", "20.7000")


def test_arc_at_the_hand_scaled_delay():
    assert check.judge_arc(ARC, 18.0, 1.15, 1.15, {1.08, 0.9, 1.02}, LIMIT) == (
        None, "  u1 (TESTINVx1) A fall to Y rise, max: Liberty 18.0000 ps x 1.150000000 = 20.7000 ps, "
              "OpenSTA 20.7000 ps ok")


def test_arc_that_opensta_scaled_otherwise_fails():
    miss, line = check.judge_arc(ARC, 18.0, 1.08, 1.08, {1.15}, LIMIT)
    assert miss.endswith("is not Liberty 18.0000 ps x the file's late fall factor 1.080000000 (19.4400 ps)")
    assert line.endswith("FAIL")


def test_arc_with_a_wrong_factor_in_the_file_fails():
    miss, _ = check.judge_arc(ARC, 18.0, 1.15, 1.08, {1.15}, LIMIT)
    assert miss.endswith("the late fall factor from the libraries 1.080000000 is 19.4400 ps")


@pytest.mark.parametrize("other", [1.15 + 2e-7, 1.15 - 2e-7])
def test_factors_that_print_alike_cannot_run(other):
    with pytest.raises(check.DerateCheckError, match="print the same delay, so a swap cannot be seen"):
        check.judge_arc(ARC, 18.0, 1.15, 1.15, {other}, LIMIT)


def test_equal_factors_are_no_hazard():
    assert check.judge_arc(ARC, 18.0, 1.15, 1.15, {1.15}, LIMIT)[0] is None


def test_unscaled_delay_that_prints_like_the_factor_cannot_run():
    with pytest.raises(check.DerateCheckError, match="and 1.0 print the same delay"):
        check.judge_arc(check.Reported("max", "u1", INV, "A", "fall", "Y", "rise", "20.0000", "2.0000", "18.0000"),
                        18.0, 1.000001, 1.000001, set(), LIMIT)


def test_report_without_arrival_cannot_run():
    with pytest.raises(check.DerateCheckError, match="without its type or arrival"):
        check.reported_arcs("Startpoint: ff1\nPath Type: max\n  58.0 58.0 ^ ff1/QN (X)\n")


# which edge OpenSTA files a cell-delay derate under

def test_opensta_files_cell_delay_derates_by_input_edge(tmp_path):
    factors = {("late", "rise"): 1.1, ("late", "fall"): 1.3, ("early", "rise"): 0.9, ("early", "fall"): 0.7}
    derate = tmp_path / "edges.derate.tcl"
    derate.write_text("".join(f"set_timing_derate -cell_delay -{sense} -{edge} {value} "
                              f"[get_lib_cells derate_fresh/{cell}]\n"
                              for cell in (DFF, INV) for (sense, edge), value in factors.items()))
    text, complaints = check.run_opensta(FRESH, derate, NETLIST, "derate_pair", 20, 2, tmp_path / "sta")
    assert complaints == []
    shown = {(arc.instance, arc.path_delay, arc.from_edge, arc.to_edge): arc.delay for arc in check.reported_arcs(text)}
    # fresh delays at 20 ps, 2 fF: QN rise 60, QN fall 58, Y rise 18, Y fall 15 ps
    assert shown == {
        ("ff1", "max", "rise", "rise"): "66.0000", ("ff1", "max", "rise", "fall"): "63.8000",
        ("ff1", "min", "rise", "rise"): "54.0000", ("ff1", "min", "rise", "fall"): "52.2000",
        ("u1", "max", "fall", "rise"): "23.4000", ("u1", "max", "rise", "fall"): "16.5000",
        ("u1", "min", "fall", "rise"): "12.6000", ("u1", "min", "rise", "fall"): "13.5000"}


# single precision, against OpenSTA at every grid point of a committed library

def test_single_precision_matches_opensta_at_every_grid_point(tmp_path):
    library = ROOT / "liberty" / "fuage_tt_0p70v_25c.lib"
    name, tables = check.tables(library)
    rise = tables[DFF, "QN", "CLK", "rising_edge", "non_unate", "", "cell_rise"]
    fall = tables[DFF, "QN", "CLK", "rising_edge", "non_unate", "", "cell_fall"]
    factors = {"max": 1.162878061, "min": 0.987654321}
    lines = [f"read_liberty {library}", f"read_verilog {ROOT / check.NETLIST}", "link_design derate_path",
             "create_clock -name clk -period 10000 [get_ports clk]", "set_output_delay 0 -clock clk [all_outputs]",
             f"set_timing_derate -cell_delay -late -rise {factors['max']} [get_lib_cells {name}/{DFF}]",
             f"set_timing_derate -cell_delay -early -rise {factors['min']} [get_lib_cells {name}/{DFF}]"]
    for slew in rise.slews:
        for load in rise.loads:
            lines += [f"set_clock_transition {slew} [get_clocks clk]", f"set_load -pin_load {load} [all_outputs]"]
            for delay in ("max", "min"):
                for edge in ("rise", "fall"):
                    lines += [f'puts "point {slew} {load} {delay} {edge}"',
                              f"report_checks -path_delay {delay} -{edge}_to [get_ports q] -digits 4"]
    script = tmp_path / "sweep.tcl"
    script.write_text("\n".join(lines) + "\n")
    output = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    blocks = output.stdout.split("point ")[1:]
    assert len(blocks) == 4 * len(rise.slews) * len(rise.loads)
    for block in blocks:
        slew, load, delay, edge = block.split()[:4]
        shown = re.search(r"(\d+\.\d+)\s+\d+\.\d+ [\^v] ff1/QN", block).group(1)
        grid = rise if edge == "rise" else fall
        value = grid.rows[grid.slews.index(float(slew))][grid.loads.index(float(load))]
        assert check.scaled(value, factors[delay]) == shown, block


# the check as CI runs it, on the test pair laid out as a scenario

SCENARIO = (ROOT / "tests" / "test_scenario.py").read_text().split('SCENARIO = """', 1)[1].split('"""', 1)[0]


@pytest.fixture
def tree(tmp_path, monkeypatch):
    for folder in ("params", "spec", "fuage"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    (tmp_path / "tests" / "cases").mkdir(parents=True)
    shutil.copy(ROOT / check.NETLIST, tmp_path / check.NETLIST)
    (tmp_path / "scenarios").mkdir()
    (tmp_path / "scenarios" / "ci.toml").write_text(SCENARIO)
    monkeypatch.chdir(tmp_path)
    scenario = load(Path("scenarios/ci.toml"))
    fresh, aged = (flow.library_path(scenario, corner) for corner in ("tt_0p70v_125c", "tt_0p70v_125c_1e8s"))
    for path in (fresh, aged):
        path.parent.mkdir(parents=True)
    shutil.copy(FRESH, fresh)
    note = "(sha256 not recorded, test case)"
    aged.write_text(AGED.read_text().replace(note, f"(sha256 {params_digest(Path('params/bti_assumed.toml'))})"))
    flow.write_derates(scenario, "fuage derate scenarios/ci.toml")
    return scenario


def test_main_passes(tree, capsys):
    assert check.main() == 0
    out = capsys.readouterr().out
    assert out.startswith("derate: PASS, every factor at tt_0p70v_125c_1e8s within 1e-06")
    assert "CLK rise to QN fall, min: Liberty 58.0000 ps x 0.950000431 = 55.1000 ps, OpenSTA 55.1000 ps ok" in out


def test_main_fails_on_a_swapped_file(tree, capsys):
    path = flow.derate_path(tree, "tt_0p70v_125c_1e8s")
    path.write_text(path.read_text().replace("-early", "-EARLY").replace("-late", "-early").replace("-EARLY", "-late"))
    assert check.main() == 1
    out = capsys.readouterr().out
    assert out.startswith(f"derate: FAIL, tt_0p70v_125c_1e8s: {DFF} -early -rise is 1.200000000; the libraries give "
                          "0.950000431 (10 misses at tt_0p70v_125c_1e8s)")


def test_main_without_the_derate_file_is_an_error(tree, capsys):
    flow.derate_path(tree, "tt_0p70v_125c_1e8s").unlink()
    assert check.main() == 2
    out = capsys.readouterr().out
    assert out.startswith("derate: ERROR, the check could not run: no file build/ci/sta/tt_0p70v_125c_1e8s.derate.tcl")
    assert "FAIL" not in out


def test_main_with_a_garbled_library_is_an_error(tree, capsys):
    path = flow.library_path(tree, "tt_0p70v_125c")
    path.write_text(path.read_text().replace("cell_rise (delay_3x3) {", "cell_rise (delay_3x3) ", 1))
    assert check.main() == 2
    out = capsys.readouterr().out
    assert out.startswith("derate: ERROR, the check could not run:") and "FAIL" not in out


def test_main_without_a_base_corner_is_an_error(tree, capsys):
    Path("scenarios/ci.toml").write_text(SCENARIO.replace('name = "tt_0p70v_125c"\nmodel_card = "7nm_TT"',
                                                          'name = "tt_0p70v_125c"\nmodel_card = "7nm_SS"'))
    assert check.main() == 2
    assert "no fresh corner at 7nm_TT" in capsys.readouterr().out


def latch_tree(scenario):
    """DHLx1 built directly at the aged corner only, as in CI, and the stage run again."""
    Path("scenarios/ci.toml").write_text(latch_scenario(SCENARIO))
    aged = flow.library_path(scenario, "tt_0p70v_125c_1e8s")
    aged.write_text(with_latch(aged.read_text()))
    flow.write_derates(load(Path("scenarios/ci.toml")), "fuage derate scenarios/ci.toml")
    return flow.derate_path(scenario, "tt_0p70v_125c_1e8s")


def test_main_passes_with_a_cell_without_a_base(tree, capsys):
    latch_tree(tree)
    capsys.readouterr()
    assert check.main() == 0
    out = capsys.readouterr().out
    assert out.startswith("derate: PASS")
    assert f"  {LATCH}: no factors, named in the file ({NO_BASE})" in out.splitlines()


def test_main_fails_when_the_cell_without_a_base_is_not_named(tree, capsys):
    path = latch_tree(tree)
    path.write_text(path.read_text().replace(LEFT_OUT + "\n", ""))
    capsys.readouterr()
    assert check.main() == 1
    assert capsys.readouterr().out.startswith(
        f"derate: FAIL, tt_0p70v_125c_1e8s: {LATCH} is in build/ci/lib/tt_0p70v_125c_1e8s/fuage_tt_0p70v_125c_1e8s.lib "
        "but not in build/ci/lib/tt_0p70v_125c/fuage_tt_0p70v_125c.lib, and the file does not name it as left out")


def test_main_without_opensta_is_an_error(tree, capsys, monkeypatch):
    monkeypatch.setenv("PATH", "/nokit")
    assert check.main() == 2
    assert "OpenSTA (sta) is not on the PATH" in capsys.readouterr().out

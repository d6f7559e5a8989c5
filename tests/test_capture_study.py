from pathlib import Path

import pytest

from fuage.char.capture_study import main, run

ROOT = Path(__file__).parents[1]
BASE = (ROOT / "tests" / "cases" / "capture_study" / "base.lib").read_text()
FILE = "fuage_tt_0p70v_25c.lib"

# cell_rise with a load of 1.5 fF inserted, the other values as in the base
REFINED = BASE.replace('''        cell_rise (case_delay_2x3) {
          values ( \\
            "20.11, 22.12, 25.13", \\
            "24.14, 26.15, 29.16" \\''', '''        cell_rise (case_delay_2x3) {
          index_2 ("1, 1.5, 2, 4");
          values ( \\
            "20.11, 21.05, 22.12, 25.13", \\
            "24.14, 25.07, 26.15, 29.16" \\''')

FALL_TRANSITION = '''        fall_transition (case_delay_2x3) {
          values ( \\
            "7.41, 10.42, 15.43", \\
            "7.44, 10.45, 15.46" \\
          );
        }
'''


def moved(text, *moves):
    """The text with each (value, amount) pair moved by amount ps."""
    for value, amount in moves:
        assert text.count(value) == 1
        text = text.replace(value, f"{float(value) + amount:.6g}")
    return text


def folders(tmp_path, after, before=BASE):
    for side, text in (("before", before), ("after", after)):
        (tmp_path / side).mkdir()
        (tmp_path / side / FILE).write_text(text)
    return tmp_path / "before", tmp_path / "after"


def verdict(tmp_path, after, before=BASE):
    study = run(*folders(tmp_path, after, before))
    return study, study.summaries(), study.failed()


def test_identical_files_pass(tmp_path, capsys):
    assert main([str(path) for path in folders(tmp_path, BASE)]) == 0
    output = capsys.readouterr().out
    assert "| delay | 12 | 0 | 0 |" in output
    assert output.splitlines()[-1] == "capture study: PASS"


# cell_rise, rise_transition, setup_rising rise_constraint and min_pulse_width rise_constraint
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("kind, value, amount, passes", [
    ("delay", "20.11", 0.049, True),
    ("delay", "20.11", 0.051, False),
    ("slew", "8.31", 0.051, False),
    ("setup", "10.71", 0.099, True),
    ("setup", "10.71", 0.101, False),
    ("pulse", "36.91", 0.099, True),
    ("pulse", "36.91", 0.101, False),
])
def test_move_against_the_bar(tmp_path, sign, kind, value, amount, passes):
    _, summaries, failed = verdict(tmp_path, moved(BASE, (value, sign * amount)))
    assert summaries[kind].worst.change == pytest.approx(sign * amount, abs=1e-9)
    assert failed == ([] if passes else [kind])


@pytest.mark.parametrize("first, second, index", [(0.04, 0.02, (10.0, 1.0)), (0.02, 0.04, (40.0, 4.0))])
def test_largest_of_two_moves_is_reported(tmp_path, first, second, index):
    study, summaries, failed = verdict(tmp_path, moved(BASE, ("20.11", first), ("29.16", second)))
    worst = summaries["delay"].worst
    assert (worst.change, worst.index, worst.key.table) == (pytest.approx(0.04, abs=1e-9), index, "cell_rise")
    assert summaries["delay"].changed == 2
    assert failed == []


def test_points_on_one_side_only_are_reported(tmp_path, capsys):
    before, after = folders(tmp_path, moved(REFINED, ("29.16", 0.03)))
    assert main([str(before), str(after)]) == 0
    output = capsys.readouterr().out
    assert "| delay | 12 | 2 | +0.0300 |" in output
    assert "| fuage_tt_0p70v_25c.lib | DFFHQNx1_ASAP7_75t_R | QN | CLK rising_edge | cell_rise | 6 | 2 |" in output


def test_table_on_one_side_only_fails(tmp_path, capsys):
    assert BASE.count(FALL_TRANSITION) == 1
    before, after = folders(tmp_path, BASE.replace(FALL_TRANSITION, ""))
    assert main([str(before), str(after)]) == 1
    output = capsys.readouterr().out
    assert "| QN | CLK rising_edge | fall_transition | none, before only | 6 |" in output
    assert output.splitlines()[-1] == "capture study: FAIL (slew)"


def test_unbarred_groups_are_counted_without_a_bar(tmp_path, capsys):
    before, after = folders(tmp_path, BASE.replace("0.971", "0.98").replace("144.51", "150"))
    assert main([str(before), str(after)]) == 0
    output = capsys.readouterr().out
    assert "internal_power (no bar): 12 values compared, 1 changed, largest relative change 0.918%" in output
    assert "leakage_power (no bar): 3 values compared, 1 changed" in output


def test_cli_fails_and_names_every_kind(tmp_path, capsys):
    before, after = folders(tmp_path, moved(BASE, ("21.21", -0.2), ("-1.54", 0.2), ("19.93", 0.2)))
    assert main([str(before), str(after)]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "capture study: FAIL (delay, hold, pulse)"


# inputs that stop the study

def test_missing_file(tmp_path, capsys):
    (tmp_path / FILE).write_text(BASE)
    assert main([str(tmp_path / "none.lib"), str(tmp_path / FILE)]) == 2
    assert "none.lib: no such file or folder" in capsys.readouterr().out


def test_file_missing_on_one_side(tmp_path, capsys):
    before, after = folders(tmp_path, BASE)
    (before / "fuage_tt_0p70v_125c.lib").write_text(BASE)
    assert main([str(before), str(after)]) == 2
    assert "fuage_tt_0p70v_125c.lib has no partner" in capsys.readouterr().out


def test_garbled_liberty(tmp_path, capsys):
    before, after = folders(tmp_path, BASE[:len(BASE) // 2])
    assert main([str(before), str(after)]) == 2
    assert f"after/{FILE}" in capsys.readouterr().out


def test_library_without_a_cell(tmp_path, capsys):
    before, after = folders(tmp_path, 'library (nokit) {\n  time_unit : "1ps";\n}\n')
    assert main([str(before), str(after)]) == 2
    assert f"after/{FILE}: the library holds no cell" in capsys.readouterr().out


def test_empty_folder(tmp_path, capsys):
    (tmp_path / "before").mkdir()
    (tmp_path / "after").mkdir()
    assert main([str(tmp_path / "before"), str(tmp_path / "after")]) == 2
    assert "before: the folder holds no *.lib file" in capsys.readouterr().out

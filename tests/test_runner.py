import json
import math
import os
import re
import resource
import shutil
from pathlib import Path

import pytest

from fuage.spice.deck import Deck, render
from fuage.spice.run import LINE_LIMIT, Runner, SpiceError, echoes, error_lines, parse_measures, session_environment

CASES = Path(__file__).parent / "cases"
INVERTER = CASES / "inverter.sp"
MEASURES = {"d_fall": 1, "d_rise": 1, "load": 1}


@pytest.fixture
def models():
    return Path(os.environ["PDK_ROOT"]) / "asap7" / "models"


def inverter(models, label="inv", load="1f", edge=1, nmodel="nmos_rvt", card=None, expect=None, optional=()):
    card = card or models / "ngspice" / "7nm_TT.pm"
    osdi = models / "osdi" / "bsimcmg.osdi"
    text = render(INVERTER, models=card, nmodel=nmodel, load=load, edge=edge)
    return Deck(
        text=text,
        label=label,
        includes=[card, osdi],
        osdi=osdi,
        expect=MEASURES if expect is None else expect,
        optional=set(optional),
    )


def counters(runner):
    return runner.runs, runner.hits, runner.captures_run, runner.captures_cached


# parsing

def test_parse_measures_takes_meas_and_print_lines():
    text = "\n".join([
        "No. of Data Rows : 520",
        "d_fall              =  5.737342e-11 targ=  4.6e-10 trig=  4.0e-10",
        "  D_Rise = 1.215716e-11 targ=  3.221572e-10 trig=  3.100000e-10",
        "x = 1.0e-01",
        "d_fall = -2.5e-12 targ= 1e-10 trig= 1.025e-10",
        "count = 3",
    ])
    assert parse_measures(text) == {
        "d_fall": [5.737342e-11, -2.5e-12],
        "d_rise": [1.215716e-11],
        "x": [0.1],
        "count": [3.0],
    }


def test_parse_measures_ignores_other_lines():
    text = "\n".join([
        "Total analysis time (seconds) = 2.5",
        "v(qn) = 0.7",
        "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000",
        "vin#branch                         1.14186e-12",
        "d_fall = failed",
        ".model nmos_rvt bsimcmg_va type=1 version=107",
        "setup = 1.0e-10x",
    ])
    assert parse_measures(text) == {}


def test_model_card_warnings_are_not_errors():
    text = "\n".join([
        "Warning: Model issue on line 99 :",
        "  .model nmos_rvt bsimcmg_va type=1 version=107 bulkmod=1 igcmod=1 igbmod= ...",
        "unrecognized parameter (version) - ignored",
        "unrecognized parameter (coremod) - ignored",
        "unrecognized parameter (capmod) - ignored",
        "unrecognized parameter (nseg) - ignored",
        "Warning: vin: no DC value, transient time 0 value used",
    ])
    assert error_lines(text) == []


def test_error_lines_are_found():
    failures = [
        "Error: measure  d_fall  trig(TRIG) : out of interval",
        "  error on line 7 or its substitute:",
        " meas tran d_fall trig v(in) val=0.35 rise=5 failed!",
        "run simulation(s) aborted",
        "doAnalyses: TRAN:  Timestep too small; time = 1.2e-10, timestep = 1.25e-22",
    ]
    assert error_lines("\n".join(["d_rise = 1e-11", *failures, "x = 1"])) == failures


# templates and decks

def test_render_fills_placeholders_and_rejects_missing_ones(models):
    text = render(str(INVERTER), models="/models/7nm_TT.pm", nmodel="nmos_lvt", load="2f", edge=1)
    assert text.startswith("ASAP7 rvt inverter")
    assert ".include /models/7nm_TT.pm" in text
    assert "CL out 0 2f" in text

    with pytest.raises(KeyError):
        render(INVERTER, models="/models/7nm_TT.pm", nmodel="nmos_lvt", load="2f")


def test_deck_needs_title_and_safe_label(models):
    deck = inverter(models)
    with pytest.raises(ValueError):
        Deck(".include x.pm\n.end\n", "inv", [], deck.osdi, {})
    with pytest.raises(ValueError):
        Deck(deck.text, "../inv", [], deck.osdi, {})


# runs

def test_good_run_then_cache_hit(tmp_path, models):
    deck = inverter(models)
    runner = Runner(tmp_path, jobs=1)
    folder = tmp_path / "runs" / "w00"

    values = runner.run_one(deck)
    assert set(values) == set(MEASURES)
    assert 1e-12 < values["d_fall"][0] < 1e-10
    assert 1e-12 < values["d_rise"][0] < 1e-10
    assert values["load"] == [1e-15]
    assert counters(runner) == (1, 0, 1, 0)

    log = (folder / "inv.log").read_text()
    assert "Warning: Model issue" in log
    assert "unrecognized parameter (version) - ignored" in log
    assert (folder / "inv.sp").read_text().startswith("ASAP7 rvt inverter")
    assert (folder / ".spiceinit").read_text() == f"osdi {deck.osdi.resolve()}\nset num_threads=1\n"
    assert not list(folder.glob("*.raw"))

    # a hit must not launch ngspice, so the log must not come back
    (folder / "inv.log").unlink()
    assert runner.run_one(deck) == values
    assert counters(runner) == (1, 1, 1, 1)
    assert not (folder / "inv.log").exists()

    fresh = Runner(tmp_path, jobs=1)
    assert fresh.run_one(deck) == values
    assert counters(fresh) == (0, 1, 0, 1)
    assert fresh.summary() == "0 captures simulated in 0 runs, 1 from cache"
    assert runner.summary() == "1 captures simulated in 1 runs, 1 from cache"


def test_missing_model_raises_and_the_next_deck_runs(tmp_path, models):
    runner = Runner(tmp_path, jobs=1)
    deck = inverter(models, label="no_model", nmodel="nmos_xvt")

    with pytest.raises(SpiceError) as caught:
        runner.run_one(deck)

    deck_path = tmp_path / "runs" / "w00" / "no_model.sp"
    assert caught.value.deck_path == deck_path
    assert str(deck_path) in str(caught.value)
    assert "nmos_xvt" in str(caught.value)
    assert 0 < len(caught.value.tail) <= 20
    assert not list((tmp_path / "cache").glob("*.json"))

    # the failed session was closed, and a new one takes the next deck
    assert runner.run_one(inverter(models))["load"] == [1e-15]


def test_error_line_raises(tmp_path, models):
    runner = Runner(tmp_path, jobs=1)
    deck = inverter(models, label="late_edge", edge=5)

    with pytest.raises(SpiceError) as caught:
        runner.run_one(deck)

    message = str(caught.value)
    assert str(tmp_path / "runs" / "w00" / "late_edge.sp") in message
    assert "out of interval" in message
    assert any("failed!" in line for line in caught.value.tail)
    assert not list((tmp_path / "cache").glob("*.json"))

    # the failure is never cached, so a second call simulates again
    with pytest.raises(SpiceError):
        runner.run_one(deck)
    assert runner.runs == 2


def test_missing_or_miscounted_measurement_raises(tmp_path, models):
    runner = Runner(tmp_path, jobs=1)

    with pytest.raises(SpiceError, match="d_hold printed 0 times, expected 1"):
        runner.run_one(inverter(models, expect={**MEASURES, "d_hold": 1}))

    with pytest.raises(SpiceError, match="d_fall printed 1 times, expected 2"):
        runner.run_one(inverter(models, expect={**MEASURES, "d_fall": 2}))

    values = runner.run_one(inverter(models, expect={**MEASURES, "d_hold": 1}, optional={"d_hold"}))
    assert "d_hold" not in values
    assert runner.runs == 3


def test_bad_cache_entries_are_misses(tmp_path, models):
    runner = Runner(tmp_path, jobs=1)
    deck = inverter(models)
    entry = tmp_path / "cache" / f"{runner.key(deck)}.json"

    values = runner.run_one(deck)
    assert json.loads(entry.read_text()) == {"label": "inv", "values": values}

    entry.write_text('{"label": "inv", "values": {"d_fall": [1.0e-11')
    assert runner.run_one(deck) == values
    assert counters(runner) == (2, 0, 2, 0)
    assert json.loads(entry.read_text())["values"] == values

    short = {name: series for name, series in values.items() if name != "d_rise"}
    entry.write_text(json.dumps({"label": "inv", "values": short}))
    assert runner.run_one(deck) == values
    assert counters(runner) == (3, 0, 3, 0)

    doubled = {**values, "d_fall": values["d_fall"] * 2}
    entry.write_text(json.dumps({"label": "inv", "values": doubled}))
    assert runner.run_one(deck) == values
    assert counters(runner) == (4, 0, 4, 0)

    assert runner.run_one(deck) == values
    assert counters(runner) == (4, 1, 4, 1)


def test_run_keeps_input_order(tmp_path, models):
    loads = ["4f", "1f", "3f", "0.5f", "2f", "6f"]
    decks = [inverter(models, label=f"inv_{index}", load=load) for index, load in enumerate(loads)]
    runner = Runner(tmp_path, jobs=2)

    results = runner.run(decks)

    assert [result["load"][0] for result in results] == pytest.approx(
        [4e-15, 1e-15, 3e-15, 0.5e-15, 2e-15, 6e-15]
    )
    delays = {result["load"][0]: result["d_fall"][0] for result in results}
    ordered = [delays[load] for load in sorted(delays)]
    assert ordered == sorted(ordered)

    assert sorted(path.name for path in (tmp_path / "runs").iterdir()) == ["w00", "w01"]
    logs = sorted(path.name for path in (tmp_path / "runs").glob("w*/*.log"))
    assert logs == [f"inv_{index}.log" for index in range(len(loads))]
    assert counters(runner) == (6, 0, 6, 0)

    assert runner.run(decks) == results
    assert counters(runner) == (6, 6, 6, 6)


def test_changed_include_changes_key(tmp_path, models):
    card = tmp_path / "models" / "7nm_TT.pm"
    card.parent.mkdir()
    shutil.copyfile(models / "ngspice" / "7nm_TT.pm", card)
    runner = Runner(tmp_path / "build", jobs=1)
    deck = inverter(models, card=card)

    before = runner.key(deck)
    assert runner.key(inverter(models, card=card)) == before
    values = runner.run_one(deck)

    with open(card, "a") as stream:
        stream.write("* edited corner\n")
    assert runner.key(deck) != before
    assert runner.run_one(deck) == values
    assert counters(runner) == (2, 0, 2, 0)


def test_missing_include_fails(tmp_path, models):
    runner = Runner(tmp_path, jobs=1)
    deck = inverter(models, card=tmp_path / "absent.pm")

    with pytest.raises(SpiceError, match="absent.pm"):
        runner.run_one(deck)
    assert runner.runs == 0


def test_jobs_from_environment(tmp_path, monkeypatch):
    monkeypatch.setenv("FUAGE_JOBS", "3")
    assert Runner(tmp_path).jobs == 3
    assert sorted(path.name for path in (tmp_path / "runs").iterdir()) == ["w00", "w01", "w02"]

    monkeypatch.delenv("FUAGE_JOBS")
    assert Runner(tmp_path / "other").jobs == len(os.sched_getaffinity(0))
    assert Runner(tmp_path / "third", jobs=1).jobs == 1


# sessions

SHARED = """ASAP7 rvt inverter with its edges and load set by alter
.include $models
.temp 25
VDD VDD 0 0.7
VSS VSS 0 0
VIN in 0 pwl(0 0 1 0)
NM0 out in VSS VSS nmos_rvt L=2e-08 nfin=2
NM1 out in VDD VDD pmos_rvt L=2e-08 nfin=2
CL out 0 1f
.control
set noaskquit
$commands
.endc
.end
"""


def shared(models, label, edge, load, extra=""):
    card = models / "ngspice" / "7nm_TT.pm"
    osdi = models / "osdi" / "bsimcmg.osdi"
    commands = "\n".join([f"alter @vin[pwl] = [ 0 0 100p 0 {100 + edge}p 0.7 300p 0.7 {300 + edge}p 0 ]",
                          f"alter cl {load}", *([extra] if extra else []), "tran 1p 500p",
                          "meas tran d_fall trig v(in) val=0.35 rise=1 targ v(out) val=0.35 fall=1",
                          "meas tran d_rise trig v(in) val=0.35 fall=1 targ v(out) val=0.35 rise=1",
                          "destroy all"])
    return Deck(text=SHARED.replace("$commands", commands).replace("$models", str(card)), label=label,
                includes=[card, osdi], osdi=osdi, expect={"d_fall": 1, "d_rise": 1})


def test_a_session_keeps_its_circuit(tmp_path, models):
    runner = Runner(tmp_path / "kept", jobs=1)
    runner.run_one(shared(models, "first", 20, "1f"))
    runner.run_one(shared(models, "second", 40, "3f"))
    logs = tmp_path / "kept" / "runs" / "w00"
    assert "Circuit:" in (logs / "first.log").read_text()
    assert "Circuit:" not in (logs / "second.log").read_text()


@pytest.mark.parametrize("before", ["other edge and load", "option command", "failed deck"])
def test_a_capture_does_not_depend_on_what_its_session_ran_before(tmp_path, models, before):
    alone = Runner(tmp_path / "alone", jobs=1).run_one(shared(models, "b", 30, "2f"))

    runner = Runner(tmp_path / "after", jobs=1)
    if before == "other edge and load":
        runner.run_one(shared(models, "a", 10, "5f"))
    elif before == "option command":
        runner.run_one(shared(models, "a", 10, "5f", extra="option reltol=0.01"))
    else:
        with pytest.raises(SpiceError):
            runner.run_one(shared(models, "a", 10, "5f", extra="meas tran late trig v(in) val=0.35 rise=9 "
                                                                "targ v(out) val=0.35 fall=1"))
    assert runner.run_one(shared(models, "b", 30, "2f")) == alone


def test_an_error_in_a_session_is_seen(tmp_path, models):
    runner = Runner(tmp_path, jobs=1)
    with pytest.raises(SpiceError, match="no such command"):
        runner.run_one(shared(models, "typo", 20, "1f", extra="trann 1p 500p"))


def test_a_dead_session_fails_its_deck(tmp_path, models):
    runner = Runner(tmp_path, jobs=1)
    with pytest.raises(SpiceError, match="ngspice ended"):
        runner.run_one(shared(models, "quit", 20, "1f", extra="quit"))
    assert runner.run_one(shared(models, "after", 20, "1f"))["d_fall"][0] > 0


def test_stage_counts_and_progress(tmp_path, models, capsys, monkeypatch):
    monkeypatch.setattr("fuage.spice.run.PROGRESS", 2)
    runner = Runner(tmp_path, jobs=1)
    runner.plan("delay", 4)
    for index, edge in enumerate((10, 20, 30)):
        deck = shared(models, f"p{index}", edge, "1f")
        deck.stage = "delay"
        runner.run_one(deck)
    assert runner.stages == {"delay": 3}
    assert re.search(r"progress: 2 captures \(delay 2 of about 4 in \d+\.\d s\)", capsys.readouterr().out)


def test_stage_cpu_agrees_with_the_children_of_the_process(tmp_path, models):
    # a second measure of the same thing: the CPU of every ngspice process this test has waited for
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    runner = Runner(tmp_path, jobs=1)
    for index, (edge, stage) in enumerate([(10, "delay"), (20, "setup_rising"), (30, "setup_rising")] * 2):
        deck = shared(models, f"c{index}", edge, f"{index + 1}f")
        deck.stage = stage
        runner.run_one(deck)
    runner.close()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    children = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    measured = sum(runner.stage_cpu.values())
    assert set(runner.stage_cpu) == {"delay", "setup_rising"}
    assert 0 < runner.stage_cpu["delay"] < runner.stage_cpu["setup_rising"]
    assert measured == pytest.approx(children, rel=0.25)
    assert runner.stage_lines()[0].startswith("delay: 2 captures, ")


def test_an_unknown_cpu_time_is_said(tmp_path):
    runner = Runner(tmp_path, jobs=1)
    runner.stages, runner.stage_cpu = {"delay": 2}, {"delay": math.nan}
    assert runner.stage_lines() == ["delay: 2 captures, ngspice CPU an unknown time"]


def test_a_long_deck_does_not_stall(tmp_path, models):
    # both pipes hold 64 kB; this deck sends and prints several times that
    card = models / "ngspice" / "7nm_TT.pm"
    osdi = models / "osdi" / "bsimcmg.osdi"
    commands = ["let value_with_a_long_name = 1"] + ["print value_with_a_long_name"] * 6000
    text = SHARED.replace("$commands", "\n".join(commands)).replace("$models", str(card))
    deck = Deck(text=text, label="long", includes=[card, osdi], osdi=osdi,
                expect={"value_with_a_long_name": 6000})
    assert Runner(tmp_path, jobs=1).run_one(deck)["value_with_a_long_name"] == [1.0] * 6000


def test_commands_are_read_as_a_batch_run_reads_them(tmp_path, models):
    # pipe mode keeps the case of a command, so "dc VG" would miss the source vg
    card = models / "ngspice" / "7nm_TT.pm"
    osdi = models / "osdi" / "bsimcmg.osdi"
    text = "\n".join(["title", f".include {card}", "VD drain 0 0.05", "VG gate 0 0",
                      "NM0 drain gate 0 0 nmos_rvt L=2e-08 nfin=2", ".control",
                      "dc VG 0 0.7 0.01", "let Current = abs(i(VD))", "let Last = Current[70]", "print Last",
                      ".endc", ".end"])
    deck = Deck(text=text, label="upper", includes=[card, osdi], osdi=osdi, expect={"last": 1})
    assert Runner(tmp_path, jobs=1).run_one(deck)["last"][0] > 1e-6


# the session's terminal

@pytest.mark.parametrize("terminal", [{"TERM": None}, {"TERM": "xterm", "COLUMNS": None}, {"COLUMNS": "20"}],
                         ids=["no TERM", "xterm", "20 columns"])
def test_values_do_not_depend_on_the_terminal(tmp_path, models, monkeypatch, terminal):
    reference = Runner(tmp_path / "reference", jobs=1).run_one(shared(models, "edge", 30, "2f"))
    for name, value in terminal.items():
        if value is None:
            monkeypatch.delenv(name, raising=False)
        else:
            monkeypatch.setenv(name, value)
    # the meas lines are 70 characters and more, so 20 columns would wrap every one of them
    assert Runner(tmp_path / "terminal", jobs=1).run_one(shared(models, "edge", 30, "2f")) == reference


def test_a_session_has_a_terminal_of_its_own(tmp_path, monkeypatch):
    monkeypatch.setenv("COLUMNS", "20")
    monkeypatch.setenv("LINES", "5")
    monkeypatch.delenv("TERM", raising=False)
    environment = session_environment(tmp_path)
    assert (environment["HOME"], environment["TERM"], environment["COLUMNS"]) == (str(tmp_path), "dumb", "4096")
    assert "LINES" not in environment


def test_a_300_character_command_runs_clean(tmp_path, models):
    padding = " + 0" * 70
    deck = shared(models, "wide", 20, "1f", extra=f"let wide_sum = 1{padding}\nprint wide_sum")
    deck.expect["wide_sum"] = 1
    assert len(f"let wide_sum = 1{padding}") > 280
    assert Runner(tmp_path, jobs=1).run_one(deck)["wide_sum"] == [1.0]


def test_comments_with_error_words_run_clean(tmp_path, models):
    comments = "\n".join(["* a meas without a crossing prints \"failed!\", which is an error for the runner",
                          "# error: this line is a comment too", "  * an indented comment, failed!"])
    deck = shared(models, "comments", 20, "1f", extra=comments)
    values = Runner(tmp_path, jobs=1).run_one(deck)
    assert values["d_fall"][0] > 0
    assert "failed!" not in (tmp_path / "runs" / "w00" / "comments.log").read_text()


def test_an_error_between_the_markers_fails_with_the_deck_path(tmp_path, models):
    runner = Runner(tmp_path, jobs=1)
    deck = shared(models, "late", 20, "1f", extra="meas tran late trig v(in) val=0.35 rise=9 targ v(out) "
                                                  "val=0.35 fall=1")
    with pytest.raises(SpiceError) as caught:
        runner.run_one(deck)
    assert caught.value.deck_path == tmp_path / "runs" / "w00" / "late.sp"
    assert str(caught.value.deck_path) in str(caught.value)
    assert "Error: measure" in str(caught.value)


def test_a_line_over_the_limit_is_refused(tmp_path, models):
    runner = Runner(tmp_path, jobs=1)
    command = "let too_long = 1" + " + 0" * 1100
    assert len(command) > LINE_LIMIT
    with pytest.raises(SpiceError, match=r"a command of 4416 characters is longer than the 4032 that a session "
                                         r"takes: 'let too_long = 1 \+ 0") as caught:
        runner.run_one(shared(models, "too_long", 20, "1f", extra=command))
    assert caught.value.deck_path == tmp_path / "runs" / "w00" / "too_long.sp"
    assert runner.runs == 0


def test_a_start_up_error_fails(tmp_path, models):
    deck = inverter(models)
    deck.osdi = tmp_path / "nokit.osdi"
    deck.osdi.write_text("not a library\n")
    with pytest.raises(SpiceError, match="while it started"):
        Runner(tmp_path / "build", jobs=1).run_one(deck)


def test_echoes():
    assert echoes("echo FUAGE_BEGIN_1", "echo FUAGE_BEGIN_1", bare=True)
    assert not echoes("echo FUAGE_BEGIN_1", "echo FUAGE_BEGIN_1", bare=False)
    assert echoes("ngspice 12 -> tran 1p 500p", "tran 1p 500p", bare=False)
    assert echoes(">   let j = 0", "  let j = 0", bare=False)
    assert echoes(">>> end", "end", bare=False)
    assert not echoes("ngspice 12 -> tran 1p 5", "tran 1p 500p", bare=False)
    assert not echoes("<ran 1p 500p", "tran 1p 500p", bare=False)


WRAPPING = """#!/usr/bin/env python3
import sys
count = 0
for line in sys.stdin:
    line = line.rstrip("\\n")
    count += 1
    echo = f"ngspice {count} -> {line}"
    print("\\r".join(echo[start:start + 20] for start in range(0, len(echo), 20)), flush=True)
    if line.startswith("echo "):
        print(line[5:], flush=True)
    if line == "quit":
        break
"""


def test_an_echo_that_does_not_come_back_as_sent_fails(tmp_path, models, monkeypatch):
    fake = tmp_path / "wrapping_ngspice"
    fake.write_text(WRAPPING)
    fake.chmod(0o755)
    monkeypatch.setattr("fuage.spice.run.NGSPICE", str(fake))
    runner = Runner(tmp_path / "build", jobs=1)
    runner.version = "ngspice-45"
    with pytest.raises(SpiceError, match="did not echo 'echo FUAGE_BEGIN_1' as it was sent"):
        runner.run_one(inverter(models))


def test_a_set_does_not_reach_the_next_deck(tmp_path, models):
    card = models / "ngspice" / "7nm_TT.pm"
    osdi = models / "osdi" / "bsimcmg.osdi"

    def printing(label, extra):
        commands = "\n".join([*extra, "let third = 1/3", "print third"])
        return Deck(text=SHARED.replace("$commands", commands).replace("$models", str(card)), label=label,
                    includes=[card, osdi], osdi=osdi, expect={"third": 1})

    runner = Runner(tmp_path / "shared", jobs=1)
    runner.run_one(printing("digits", ["set numdgt=15"]))
    runner.run_one(printing("after", []))
    alone = Runner(tmp_path / "alone", jobs=1)
    alone.run_one(printing("after", []))
    shared_log = (tmp_path / "shared" / "runs" / "w00" / "after.log").read_text()
    assert "third = 3.333333e-01" in shared_log
    assert shared_log.count("third") == (tmp_path / "alone" / "runs" / "w00" / "after.log").read_text().count("third")

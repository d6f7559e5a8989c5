import json
import os
import shutil
from pathlib import Path

import pytest

from fuage.spice.deck import Deck
from fuage.spice.raw import RawError, read_vectors
from fuage.spice.run import Runner, SpiceError

MODELS = Path(os.environ["PDK_ROOT"]) / "asap7" / "models"
CARD = MODELS / "ngspice" / "7nm_TT.pm"
OSDI = MODELS / "osdi" / "bsimcmg.osdi"
POINTS = 15

# the sweep goes to the raw file and is printed point by point as well, to compare the two
SWEEP = f"""nmos_rvt gate sweep written to a raw file
.include {CARD}
VD drain 0 0.05
VG gate 0 0
NM0 drain gate 0 0 nmos_rvt L=2e-08 nfin=2
.control
dc VG 0 0.7 0.05
let current = abs(i(VD))
let gate_voltage = v(gate)
$write
let point = 0
while point < length(current)
  let printed = current[point]
  print printed
  let point = point + 1
end
.endc
.end
"""


def sweep(label="sweep", raw=None, write=True):
    command = f"write {Deck.raw_name(label)} current gate_voltage" if write else ""
    return Deck(text=SWEEP.replace("$write", command), label=label, includes=[CARD, OSDI], osdi=OSDI,
                expect={"printed": POINTS}, raw={"current": POINTS, "gate_voltage": POINTS} if raw is None else raw)


def counters(runner):
    return runner.runs, runner.hits


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    """A raw file of the sweep, as ngspice wrote it."""
    build = tmp_path_factory.mktemp("written")
    Runner(build, jobs=1).run_one(sweep())
    return build / "runs" / "w00" / "sweep.raw"


# runs

def test_raw_vectors_equal_the_printed_values(tmp_path):
    values = Runner(tmp_path, jobs=1).run_one(sweep())

    assert sorted(values) == ["current", "gate_voltage", "printed"]
    assert [f"{value:.6e}" for value in values["current"]] == [f"{value:.6e}" for value in values["printed"]]
    assert values["gate_voltage"] == pytest.approx([index * 0.05 for index in range(POINTS)], abs=1e-12)
    assert 1e-5 < values["current"][-1] < 1e-3
    assert (tmp_path / "runs" / "w00" / "sweep.raw").is_file()


def test_a_cache_hit_returns_the_same_vectors(tmp_path):
    runner = Runner(tmp_path, jobs=1)
    values = runner.run_one(sweep())
    raw = tmp_path / "runs" / "w00" / "sweep.raw"
    raw.unlink()

    assert runner.run_one(sweep()) == values
    assert counters(runner) == (1, 1)
    assert Runner(tmp_path, jobs=1).run_one(sweep()) == values
    assert not raw.exists()


def test_the_raw_file_is_named_in_lower_case():
    assert sweep(label="Sweep_TT").raw_file == "sweep_tt.raw"
    with pytest.raises(ValueError, match="both prints and writes printed"):
        sweep(raw={"printed": POINTS})


def test_a_missing_raw_file_fails_with_the_deck_path(tmp_path, written):
    # a file of the same name from an earlier run must not be read in its place
    folder = tmp_path / "runs" / "w00"
    folder.mkdir(parents=True)
    shutil.copyfile(written, folder / "sweep.raw")
    runner = Runner(tmp_path, jobs=1)

    with pytest.raises(SpiceError, match="ngspice wrote no raw file sweep.raw") as caught:
        runner.run_one(sweep(write=False))
    assert caught.value.deck_path == folder / "sweep.sp"
    assert str(folder / "sweep.sp") in str(caught.value)
    assert not list((tmp_path / "cache").glob("*.json"))


def test_a_raw_file_with_fewer_points_fails(tmp_path):
    with pytest.raises(SpiceError, match=f"current has {POINTS} points in the raw file sweep.raw, "
                                         f"expected {POINTS + 1}") as caught:
        Runner(tmp_path, jobs=1).run_one(sweep(raw={"current": POINTS + 1}))
    assert caught.value.deck_path == tmp_path / "runs" / "w00" / "sweep.sp"


def test_a_missing_vector_fails(tmp_path):
    with pytest.raises(SpiceError, match="holds no vector drain_voltage") as caught:
        Runner(tmp_path, jobs=1).run_one(sweep(raw={"current": POINTS, "drain_voltage": POINTS}))
    assert caught.value.deck_path == tmp_path / "runs" / "w00" / "sweep.sp"


def test_a_raw_file_cut_short_fails_with_the_deck_path(tmp_path, monkeypatch):
    def cut_then_read(path, wanted):
        path.write_bytes(path.read_bytes()[:-8])
        return read_vectors(path, wanted)

    monkeypatch.setattr("fuage.spice.run.read_vectors", cut_then_read)
    with pytest.raises(SpiceError, match="Not enough data") as caught:
        Runner(tmp_path, jobs=1).run_one(sweep())
    assert caught.value.deck_path == tmp_path / "runs" / "w00" / "sweep.sp"


def test_a_short_cache_entry_is_a_miss(tmp_path):
    runner = Runner(tmp_path, jobs=1)
    deck = sweep()
    values = runner.run_one(deck)

    entry = tmp_path / "cache" / f"{runner.key(deck)}.json"
    stored = json.loads(entry.read_text())
    stored["values"]["current"].pop()
    entry.write_text(json.dumps(stored))
    assert runner.run_one(deck) == values
    assert counters(runner) == (2, 0)


def test_the_label_does_not_split_the_cache(tmp_path):
    runner = Runner(tmp_path, jobs=1)
    assert runner.key(sweep("first")) == runner.key(sweep("second"))
    assert runner.run_one(sweep("first")) == runner.run_one(sweep("second"))
    assert counters(runner) == (1, 1)


# reading

def test_vectors_are_found_without_their_type(written):
    values = read_vectors(written, {"Current": POINTS, "gate_voltage": POINTS})
    assert list(values) == ["Current", "gate_voltage"]
    assert values["gate_voltage"][-1] == pytest.approx(0.7)


@pytest.mark.parametrize("kept", [0, 12, 200, 0.5, -1], ids=["empty", "in the title", "in the header",
                                                              "half the data", "one byte short"])
def test_a_file_cut_short_fails(tmp_path, written, kept):
    data = written.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[:int(len(data) * kept)] if isinstance(kept, float) else data[:kept])
    with pytest.raises(RawError, match="cut.raw"):
        read_vectors(cut, {"current": POINTS})


def test_a_file_that_is_not_a_raw_file_fails(tmp_path):
    text = tmp_path / "text.raw"
    text.write_text("printed = 1.0e-06\n" * 20)
    with pytest.raises(RawError, match="text.raw"):
        read_vectors(text, {"current": POINTS})

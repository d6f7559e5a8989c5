import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
LIBRARY = ROOT / "liberty" / "fuage_tt_0p70v_125c_1e8s.lib"
CASES = ROOT / "tests" / "cases" / "sta"
SCRIPT = ROOT / "fuage" / "sta" / "clock_gating.tcl"
GATE = "ICGx1_ASAP7_75t_R"
MARK = "fuage: "
REPORTS = ("report_checks -to icg/ENA -path_delay max", "report_checks -to icg/ENA -path_delay min",
           "report_disabled_edges")
GATING_END = "Endpoint: icg (rising clock gating-check end-point clocked by CK)"


def run_sta(top: str, folder: Path) -> dict[str, str]:
    """OpenSTA's output for one netlist of tests/cases/sta, split by report."""
    text = LIBRARY.read_text()
    if not re.search(rf"\bcell\s*\(\s*\"?{GATE}\"?\s*\)", text):
        pytest.fail(f"{LIBRARY.relative_to(ROOT)} has no {GATE}")
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) is not on the PATH")

    values = {"library": LIBRARY, "netlist": CASES / f"{top}.v", "top": top}
    script = folder / "run.tcl"
    script.write_text("".join(f"set {name} {{{value}}}\n" for name, value in values.items())
                      + f"source {{{SCRIPT}}}\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / "sta.log").write_text(output)

    complaints = [line for line in output.splitlines() if line.startswith(("Warning", "Error"))]
    assert not complaints, f"OpenSTA on {top}: {complaints[0]}"
    assert done.returncode == 0, f"OpenSTA exited with {done.returncode} on {top}: {output.strip()[-300:]}"

    sections = {}
    for part in output.split(MARK)[1:]:
        name, _, body = part.partition("\n")
        sections[name] = body
    assert list(sections) == list(REPORTS), f"OpenSTA on {top} stopped early: {output.strip()[-300:]}"
    return sections


def test_enable_from_a_port_has_gating_setup_and_hold(tmp_path):
    sections = run_sta("icg_gated", tmp_path)

    setup, hold = sections[REPORTS[0]], sections[REPORTS[1]]
    for report, kind, check in ((setup, "max", "library setup time"), (hold, "min", "library hold time")):
        assert "Startpoint: EN (input port clocked by CK)" in report
        assert GATING_END in report
        assert f"Path Type: {kind}" in report
        assert re.search(r"\^ icg/CLK \(ICGx1_ASAP7_75t_R\)", report)
        assert re.search(rf"-?\d+\.\d+\s+-?\d+\.\d+\s+{check}$", report, re.MULTILINE), report
        assert re.search(r"-?\d+\.\d+\s+slack \((MET|VIOLATED)\)", report)

    # a live enable leaves the gated clock arc on
    assert not [line for line in sections[REPORTS[2]].splitlines() if line.startswith("icg CLK GCLK")]


def test_enable_tied_high_disables_the_clock_arc_and_hides_the_check(tmp_path):
    sections = run_sta("icg_tied", tmp_path)

    for report in sections[REPORTS[0]], sections[REPORTS[1]]:
        assert report.strip() == "No paths found."
        assert "gating-check" not in report

    # the unconditioned CLK to GCLK set, the only one with a rising arc, is off by the constant on ENA
    disabled = sections[REPORTS[2]].splitlines()
    clock_arcs = [line for line in disabled if line.startswith("icg CLK GCLK constant")]
    assert len(clock_arcs) == 1, disabled
    assert "ENA=1" in clock_arcs[0].split()

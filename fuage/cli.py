"""The fuage command."""

from __future__ import annotations

import argparse
import importlib
import sys
from pathlib import Path

from fuage import flow
from fuage.report.scenario import ReportError, write_reports
from fuage.scenario import ScenarioError, load
from fuage.spice.run import Runner
from fuage.sta.derate import DerateError


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="fuage")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("run", "duty", "netlist", "characterise", "fit", "liberty", "derate"):
        commands.add_parser(name).add_argument("scenario")
    report = commands.add_parser("report")
    report.add_argument("scenario")
    report.add_argument("--note", action="append", default=[], help="a paragraph placed under each report's title")
    devices = commands.add_parser("devices")
    devices.add_argument("scenario")
    devices.add_argument("--shift-mv", type=float, default=0.0,
                         help="threshold shift on every device in mV, positive when |Vt| grows")
    check = commands.add_parser("check")
    check.add_argument("name", choices=["zero", "aged", "vt", "drift", "duty", "device", "kdc", "constraint",
                                        "heldout", "derate"])
    check.add_argument("--scenario", help="constraint only: the scenario whose built tables are checked "
                                          "(default scenarios/ci.toml)")
    arguments = parser.parse_args(argv)
    command = "fuage " + " ".join(argv)

    if arguments.command == "check":
        module = importlib.import_module(f"fuage.check.{arguments.name}")
        if arguments.scenario is None:
            return module.main()
        if arguments.name != "constraint":
            parser.error("only fuage check constraint takes --scenario")
        return module.main(scenario_file(arguments.scenario))

    try:
        return stage(arguments, command)
    except (ScenarioError, flow.FlowError, DerateError, ReportError) as error:
        print(f"fuage {arguments.command}: {error}", file=sys.stderr)
        return 1


def scenario_file(argument: str) -> Path:
    """A scenario file, or the stem of one under scenarios/ (`fuage report ci`)."""
    path = Path(argument)
    return path if path.suffix == ".toml" else Path("scenarios") / f"{argument}.toml"


def stage(arguments: argparse.Namespace, command: str) -> int:
    scenario = load(scenario_file(arguments.scenario))
    if arguments.command == "run":
        flow.run(scenario, command)
    elif arguments.command == "duty":
        runner = Runner(Path("build"), flow.jobs())
        flow.write_duty(scenario, runner)
        print(runner.summary())
    elif arguments.command == "netlist":
        flow.write_netlists(scenario)
    elif arguments.command == "characterise":
        runner = Runner(Path("build"), flow.jobs())
        flow.planned(scenario, runner, exclude={"duty", "fit", "heldout"})
        flow.characterise(scenario, runner)
        print(runner.summary())
    elif arguments.command == "fit":
        runner = Runner(Path("build"), flow.jobs())
        flow.planned(scenario, runner, only={"fit", "heldout"})
        flow.write_fit(scenario, runner)
        print(runner.summary())
    elif arguments.command == "liberty":
        flow.write_liberty(scenario, command)
    elif arguments.command == "derate":
        flow.write_derates(scenario, command)
    elif arguments.command == "report":
        write_reports(scenario, f"fuage report {arguments.scenario}", arguments.note)
    elif arguments.command == "devices":
        runner = Runner(Path("build"), flow.jobs())
        flow.write_devices(scenario, runner, arguments.shift_mv * 1e-3)
        print(runner.summary())
    return 0


if __name__ == "__main__":
    sys.exit(main())

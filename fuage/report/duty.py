"""Duty and shift report of an aged corner."""

from __future__ import annotations

from pathlib import Path

from fuage.duty import read_csv


def write_report(path: Path, scenario, entry, duty_files: dict[str, Path]) -> Path:
    lines = [f"# {entry.corner.name}: stress duty and threshold shift",
             "",
             f"Scenario {scenario.name}: Sp {scenario.signal_probability:g}, clock duty {scenario.clock_duty:g}, "
             f"SE {scenario.scan_enable_probability:g}, SI {scenario.scan_data_probability:g}, "
             f"{entry.stress_time:g} s at {entry.corner.temp:g} C. The shifts come from {scenario.params}, "
             "whose values are assumed, uncalibrated. A positive shift raises |Vt|.", ""]
    column = f"shift_v@{entry.corner.name}"
    for cell, duty_file in duty_files.items():
        table = read_csv(duty_file)
        lines += [f"## {cell}", "", "| device | model | gate | duty | shift (mV) | storage loop |",
                  "|---|---|---|---|---|---|"]
        for row in table.rows:
            lines.append(f"| {row['device']} | {row['model']} | {row['gate']} | {float(row['duty']):.4f} | "
                         f"{1e3 * float(row[column]):.2f} | {'yes' if row['storage_loop'] == '1' else ''} |")
        lines.append("")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path

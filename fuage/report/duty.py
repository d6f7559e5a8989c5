"""Duty and shift section of an aged corner's report."""

from __future__ import annotations

from pathlib import Path

from fuage.duty import read_csv


def duty_section(scenario, entry, duty_files: dict[str, Path], stamp: str) -> list[str]:
    """One table a cell; a duty file made from another scenario or params file is refused."""
    lines = ["## Stress duty and threshold shift", "",
             f"Sp {scenario.signal_probability:g}, clock duty {scenario.clock_duty:g}, "
             f"SE {scenario.scan_enable_probability:g}, SI {scenario.scan_data_probability:g}, "
             f"{entry.stress_time:g} s at {entry.corner.temp:g} C. The shifts come from {scenario.params}, "
             "whose values are assumed, uncalibrated. A positive shift raises |Vt|.", ""]
    column = f"shift_v@{entry.corner.name}"
    for cell, duty_file in duty_files.items():
        if not Path(duty_file).exists():
            raise FileNotFoundError(f"no duty file {duty_file}")
        table = read_csv(duty_file)
        if table.comments[0] != stamp:
            raise ValueError(f"{duty_file} was made from another scenario or params file")
        if column not in table.columns:
            raise ValueError(f"{duty_file} has no shifts for {entry.corner.name}")
        lines += [f"### {cell}", "", "| device | model | gate | duty | shift (mV) | storage loop |",
                  "|---|---|---|---|---|---|"]
        for row in table.rows:
            lines.append(f"| {row['device']} | {row['model']} | {row['gate']} | {float(row['duty']):.4f} | "
                         f"{1e3 * float(row[column]):.2f} | {'yes' if row['storage_loop'] == '1' else ''} |")
        lines.append("")
    return lines

#!/usr/bin/env python3
# ------------------------------------------------------------------
# spec_tables.py  datasheet tables from a sign-off run folder
# ------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

CORNERS      = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = ("-40", "27", "85")
CONDITIONS   = [(corner, temperature) for corner in CORNERS for temperature in TEMPERATURES]

TABLES = {
    "rows": ("Rows on the schematic", "8 12 12 10 14 14 12 12", [
        ("tran", "freq_khz", "Frequency (kHz)", "%.2f"),
        ("tran", "idd_ua", "Current (uA)", "%.3f"),
        ("line", "idd_max_ua", "Highest current, 2.7 to 3.6 V (uA)", "%.3f"),
        ("line", "sensitivity_pct_per_v", "Line sensitivity (%/V)", "%.2f"),
        ("tran", "startup_us", "Start-up (us)", "%.0f"),
        ("tran", "duty_pct", "Duty cycle (%)", "%.2f"),
    ]),
    "inner": ("Inner figures of the tran bench", "8 10 9 10 9 9 10 12 12", [
        ("tran", "vth_mv", "V_th (mV)", "%.0f"),
        ("tran", "slope_mv_per_us", "Ramp slope (mV/us)", "%.2f"),
        ("tran", "dead_us", "Dead time (us)", "%.2f"),
        ("tran", "pulse_us", "Pulse (us)", "%.3f"),
        ("tran", "ramp_low_mv", "Lowest ramp (mV)", "%.2f"),
        ("tran", "startup_fast", "Start, 10 us ramp (us)", "%.0f"),
        ("tran", "startup_slow", "Start, 1 ms ramp (us)", "%.0f"),
    ]),
    "supply": ("Frequency over supply", "10 14 14 14 14 14", [
        ("line", "f_2v7_khz", "2.7 V (kHz)", "%.3f"),
        ("line", "f_3v0_khz", "3.0 V (kHz)", "%.3f"),
        ("line", "f_3v3_khz", "3.3 V (kHz)", "%.3f"),
        ("line", "f_3v6_khz", "3.6 V (kHz)", "%.3f"),
    ]),
}


def figures(path):
    """Every "name = number" line of one run log."""
    found = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^(\w+) = ([-+0-9.eE]+)\s*$", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def table(folder, name):
    title, widths, columns = TABLES[name]
    lines = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {widths}", "",
             "   * - Corner", "     - Temperature (C)"]
    lines += [f"     - {heading}" for _, _, heading, _ in columns]
    for corner, temperature in CONDITIONS:
        lines += [f"   * - {corner}", f"     - {temperature}"]
        for bench, key, _, form in columns:
            log = Path(folder) / "spec" / bench / f"{corner}_temp_{temperature}" / "run.log"
            if not log.is_file():
                raise SystemExit(f"spec_tables: {log} not found")
            values = figures(log)
            lines.append(f"     - {form % values[key]}" if key in values else "     - no figure")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet tables from a sign-off run folder")
    parser.add_argument("folder", help="run folder, for example build/signoff/osc")
    parser.add_argument("table", choices=sorted(TABLES))
    arguments = parser.parse_args(argv)
    sys.stdout.write(table(arguments.folder, arguments.table))


if __name__ == "__main__":
    main()

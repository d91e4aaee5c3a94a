#!/usr/bin/env python3
"""16-channel top figures"""

import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

CELLS = ["ramp", "holdcaps", "amu", "amu_array", "sequencer"]
CHECKS = ["drc", "lvs"]


def load(path):
    return json.loads(Path(path).read_text())


def size_of(lef):
    match = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", Path(lef).read_text(), re.M)
    return (float(match[1]), float(match[2])) if match else None


def area_of(report, cell):
    return report["figures"].get(f"{cell}.area_um2")


def number(value, digits=0):
    return "no figure" if value is None else f"{value:,.{digits}f}"


def check_rows(report, top):
    """One row for each check of one run, with the items that did not pass"""
    rows, failures = [], []
    for check in CHECKS:
        entry = report["checks"].get(check)
        if entry is None:
            rows.append(f"| {top} | {check} | not run | |")
            continue
        rows.append(f"| {top} | {check} | {entry['status']} | {entry['seconds']:.0f} |")
        for item in entry["items"]:
            if item["status"] != "pass":
                failures.append(f"| {top} | {check} | {item['name']} | {item['text']} |")
    return rows, failures


def antenna_rows(result):
    name = result["cell"]
    if result.get("status") != "ran":
        return f"| {name} | not run | | {result.get('error', 'no result')} |", []
    count = len(result["violations"])
    summary = f"| {name} | {count} | {result['seconds']:.0f} | {result['gate_nets']} gate nets checked |"
    rows = []
    for violation in result["violations"]:
        gate = violation.get("gate_um", violation["gate"] + " (internal units)")
        net = violation.get("gate_net") or violation.get("net") or "not named"
        rows.append(f"| {name} | {net} | {violation['plane']} | "
                    f"{violation['ratio']:g} | {violation['limit']:g} | {violation['instance']} | {gate} |")
    return summary, rows


def version(command):
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=60)
        return (done.stdout or done.stderr).strip().splitlines()[0]
    except (OSError, IndexError, subprocess.TimeoutExpired):
        return "unknown"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="the command that made the figures")
    parser.add_argument("--compile-log", type=Path, help="what the 16-channel compile printed")
    parser.add_argument("--signoff-3", type=Path, required=True, help="report.json of the 3-channel run")
    parser.add_argument("--signoff-16", type=Path, required=True, help="report.json of the 16-channel run")
    parser.add_argument("--lef-3", type=Path, required=True, help="the 3-channel top's LEF, which names the top")
    parser.add_argument("--lef-16", type=Path, required=True, help="the 16-channel top's LEF")
    parser.add_argument("--antenna", type=Path, action="append", default=[], help="antenna.json of one top")
    parser.add_argument("out", type=Path)
    args = parser.parse_args()

    small, large = load(args.signoff_3), load(args.signoff_16)
    tops = [(small, args.lef_3.stem, 3, args.lef_3), (large, args.lef_16.stem, 16, args.lef_16)]
    summary = []
    if args.compile_log:
        summary = [line for line in args.compile_log.read_text().splitlines() if line.startswith("dac")]
    antennas = [load(path) for path in args.antenna]

    text = ["# 16-channel top figures", ""]
    text.append(f"Written by `{args.run}`.")
    text.append("")
    if args.compile_log:
        text += ["The 16-channel compile printed:", ""]
        text += [f"    {line}" for line in summary] or ["    (no summary line)"]
        text.append("")

    # Size and area
    text += ["## Area", ""]
    text += ["| Top | Channels | Size (um) | Area (um2) | Area a channel (um2) |", "|---|---|---|---|---|"]
    for report, name, channels, lef in tops:
        size = size_of(lef) if lef.is_file() else None
        area = area_of(report, name)
        shown = f"{size[0]:.2f} x {size[1]:.2f}" if size else "no LEF"
        text.append(f"| {name} | {channels} | {shown} | {number(area)} | "
                    f"{number(area / channels if area else None)} |")
    text.append("")
    text += ["| Cell | 3 channels (um2) | 16 channels (um2) |", "|---|---|---|"]
    for cell in CELLS:
        text.append(f"| {cell} | {number(area_of(small, cell))} | {number(area_of(large, cell))} |")
    text.append(f"| top | {number(area_of(small, tops[0][1]))} | {number(area_of(large, tops[1][1]))} |")
    text.append("")

    # DRC and LVS
    text += ["## DRC and LVS", ""]
    text += ["| Top | Check | Verdict | Time (s) |", "|---|---|---|---|"]
    failures = []
    for report, name, _, _ in tops:
        rows, failed = check_rows(report, name)
        text += rows
        failures += failed
    text.append("")
    text.append(f"Verdicts: SIGNOFF {small['verdict']} (3 channels), SIGNOFF {large['verdict']} (16 channels).")
    text.append("")
    if failures:
        text += ["| Top | Check | Item | Result |", "|---|---|---|---|"] + failures
        text.append("")

    # Antenna check
    text += ["## Antenna check", ""]
    text.append(f"Magic {version(['magic', '--version'])}.")
    text.append("")
    text += ["| Top | Violations | Time (s) | Scope |", "|---|---|---|---|"]
    violations = []
    for result in antennas:
        row, rows = antenna_rows(result)
        text.append(row)
        violations += rows
    text.append("")
    if violations:
        text += ["| Top | Net | Plane | Ratio | Limit | Device's cell | A gate on the net (um) |", "|---|---|---|---|---|---|---|"]
        text += violations
        text.append("")

    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text("\n".join(text))
    print("\n".join(text))
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

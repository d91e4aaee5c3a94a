#!/usr/bin/env python3
"""AMU bench figures at the locked corners, from a signoff run, for the documentation"""

import argparse
import re
import shlex
import sys
from pathlib import Path

CORNERS = ["tt", "ss_cold_lv", "ss_hot_lv", "ff_hot_lv", "ff_hot_hv", "ff_cold_hv", "sf_hot_hv", "fs_cold_lv"]

# bench, its figures as (name, heading, digits)
BENCHES = [
    ("supply", [("amu_current_ua", "Supply (uA)", 2)]),
    ("settling", [("rise_error_lsb", "Settling, rise (LSB)", 4), ("fall_error_lsb", "Settling, fall (LSB)", 4),
                  ("low_repeat_mv", "Code 0 repeat (mV)", 3)]),
    ("amu_loop", [("phase_margin_deg", "Phase margin (degree)", 1), ("ugf_hz", "Loop UGF (MHz)", 2),
                  ("gain_db", "Loop gain at 10 Hz (dB)", 1)]),
    ("first_frame", [("first_error_lsb", "First frame (LSB)", 4)]),
    ("ab_match", [("steady_0_lsb", "A - B, code 0 (LSB)", 3), ("steady_1_lsb", "A - B, code 512 (LSB)", 3),
                  ("steady_2_lsb", "A - B, code 1023 (LSB)", 3), ("first_later_lsb", "First against later (LSB)", 3)]),
    ("amu_timing", [("bottom_to_top_ns", "Bottom to top (ns)", 2), ("delay_over_need_ns", "Over the need (ns)", 2),
                    ("swap_gap_ns", "Swap gap (ns)", 2)]),
    ("hold", [("droop_low_lsb", "Droop at 0.35 V (LSB)", 3), ("droop_high_lsb", "Droop at 1.25 V (LSB)", 3)]),
]
SCALE = {"ugf_hz": 1e-6}
# the droop row is judged at the ff 125 C corners alone, and signoff runs its bench only there
BENCH_CORNERS = {"hold": ["ff_hot_lv", "ff_hot_hv"]}
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def figures_of(log):
    """Every "name = number" line of a run's log; the last one counts"""
    found = {}
    if not log.is_file():
        return found
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            found[match[1]] = float(match[2])
    return found


def table(runs, bench, figures, reference=None):
    """Rows of one bench's table, and the figures that no run gave; with a reference folder, each
    figure has a second column from the runs there"""
    missing = []
    folders = [("", runs)] + ([(" schematic", reference)] if reference else [])
    headings = [f"{heading}{suffix}" for _, heading, _ in figures for suffix, _ in folders]
    lines = ["| Corner | " + " | ".join(headings) + " |", "|---|" + "---|" * len(headings)]
    for corner in BENCH_CORNERS.get(bench, CORNERS):
        found = [(suffix, figures_of(folder / bench / corner / "run.log")) for suffix, folder in folders]
        cells = [corner]
        for name, _, digits in figures:
            for suffix, values in found:
                if name in values:
                    cells.append(f"{values[name] * SCALE.get(name, 1.0):.{digits}f}")
                else:
                    cells.append("no value")
                    missing.append(f"{bench}.{name}{suffix} at {corner}")
        lines.append("| " + " | ".join(cells) + " |")
    return lines, missing


def samples(runs, bench, name):
    """The figure of every mismatch sample at tt, in the order of their seeds"""
    found = []
    for folder in sorted((runs / bench).glob("tt_sample_*"), key=lambda f: int(f.name.rsplit("_", 1)[1])):
        values = figures_of(folder / "run.log")
        if name not in values:
            return None
        found.append(values[name])
    return found or None


def statistics(values):
    mean = sum(values) / len(values)
    sigma = (sum((v - mean) ** 2 for v in values) / (len(values) - 1)) ** 0.5
    return mean, sigma


def main():
    parser = argparse.ArgumentParser(description="Write the AMU benches' figures at the locked corners as Markdown")
    parser.add_argument("runs", help="spec folder of a signoff run, for example build/signoff/dac10/spec")
    parser.add_argument("out", help="Markdown file to write")
    parser.add_argument("--run", default="signoff run signoff/dac10.toml", help="the command that made the runs")
    parser.add_argument("--schematic", help="spec folder of the same benches run on the AMU's schematic, for a second column")
    parser.add_argument("--schematic-run", default="signoff sim signoff/dac10.toml BENCH --schematic",
                        help="the command that made the schematic's runs")
    parser.add_argument("--netlist", default="the extracted AMU slice", help="what the runs simulated the AMU as")
    arguments = parser.parse_args()
    runs = Path(arguments.runs)
    reference = Path(arguments.schematic) if arguments.schematic else None
    command = f"python3 scripts/amu_results.py {arguments.runs} {arguments.out}"
    if reference:
        command += f" --schematic {arguments.schematic}"
    for option, value in [("--run", arguments.run), ("--netlist", arguments.netlist)]:
        if value != parser.get_default(option.lstrip("-")):
            command += f" {option} {shlex.quote(value)}"
    text = [
        "# AMU bench figures",
        "",
        f"Generated by `{command}` from the run folders of `{arguments.run}`; run it again after that command instead of "
        f"editing this file. The AMU is simulated as {arguments.netlist} with the extracted hold-capacitor array.",
        "",
    ]
    if reference:
        text += [f"Each column marked schematic comes from `{arguments.schematic_run}` for every bench, the same benches "
                 "with every cell that the bench instantiates taken from its schematic (the AMU, the hold-capacitor "
                 "array and the bias sinks), so the hold capacitors there carry no extracted wiring.", ""]
    missing = []
    for bench, figures in BENCHES:
        print(f"amu_results: {bench}", flush=True)
        lines, absent = table(runs, bench, figures, reference)
        text += [f"## {bench}", "", *lines, ""]
        missing += absent
    offset_lines = []
    for label, folder in [("", runs)] + ([(" schematic", reference)] if reference else []):
        offsets = samples(folder, "offset", "channel_offset_mv")
        if offsets is None or len(offsets) < 2:
            missing.append(f"offset.channel_offset_mv of the mismatch samples{label}")
            continue
        mean, sigma = statistics(offsets)
        netlist = "schematic" if label else "extracted"
        offset_lines.append(f"| {netlist} | {len(offsets)} | {mean:.3f} | {sigma:.3f} | {mean - 3 * sigma:.3f} | {mean + 3 * sigma:.3f} |")
    text += ["## offset", "", "| Netlist | Samples at tt | Mean (mV) | Sigma (mV) | Mean - 3 sigma (mV) | Mean + 3 sigma (mV) |",
             "|---|---|---|---|---|---|", *offset_lines, ""]
    if missing:
        sys.exit("amu_results: no value for " + ", ".join(missing))
    Path(arguments.out).write_text("\n".join(text))
    print(f"amu_results: wrote {arguments.out}")


if __name__ == "__main__":
    main()

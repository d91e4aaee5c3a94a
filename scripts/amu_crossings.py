#!/usr/bin/env python3
# AMU benches at the range crossings

import argparse
import csv
import math
import shlex
import subprocess
import sys
import time
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ramp_crossings import TYPICAL, condition_lines, corner_lines, crossings, quoted, run_streamed  # noqa: E402

BENCHES = ["offset", "supply", "settling", "hold", "amu_loop", "first_frame", "ab_match", "amu_timing"]
CELLS = ["holdcaps", "amu", "bias_sinks"]


def rows_of(benches, project, limits):
    """Every row, locked or the project's own, whose figure one of the benches prints"""
    found = []
    for row in [*limits.get("spec", []), *project.get("spec", [])]:
        bench = row["figure"].split(".")[0]
        if bench in benches:
            found.append(row)
    return found


def configuration(corners, cells, benches, rows, variables=None):
    lines = corner_lines(corners)

    # add the cells as the project gives them
    for cell in cells:
        lines.append("[[cell]]")
        for key in ("name", "layout", "schematic", "parasitics"):
            if key in cell:
                lines.append(f"{key} = {quoted(cell[key])}")
        lines.append("")

    # add the benches and their rows, every row at every crossing and without mismatch
    for bench in benches:
        lines += ["[[bench]]", f"name = {quoted(bench['name'])}", f"deck = {quoted(bench['deck'])}"]
        for key in ("post", "minutes"):
            if key in bench:
                value = bench[key]
                lines.append(f"{key} = {quoted(value) if isinstance(value, str) else value}")
        lines.append("")
    for row in rows:
        lines += ["[[spec]]", f"name = {quoted(row['name'])}", f"figure = {quoted(row['figure'])}"]
        for key in ("min", "max"):
            if key in row:
                lines.append(f"{key} = {row[key]}")
        lines += [f"unit = {quoted(row.get('unit', ''))}", f"about = {quoted(row.get('about', ''))}", ""]

    # keep the project's variables, which its cells may name
    if variables:
        lines.append("[vars]")
        lines += [f"{name} = {quoted(value)}" for name, value in variables.items()]
        lines.append("")
    return "\n".join(lines)


def netlist_words(cells, variables=None):
    """How the report names the netlists that the benches ran on"""
    amu = next((cell for cell in cells if cell["name"] == "amu"), {})
    if amu.get("layout"):
        parasitics = amu.get("parasitics", "c")
        for name, value in (variables or {}).items():
            parasitics = parasitics.replace(f"${name}", value)
        return f"the extracted AMU slice (parasitics \"{parasitics}\") with the extracted hold-capacitor array"
    return "the AMU's schematic with the extracted hold-capacitor array"


def values_of(path):
    """Row values by row and corner from a values.csv of signoff sim"""
    found = {}
    if not path.is_file():
        return found
    with open(path, newline="") as file:
        for entry in csv.DictReader(file):
            try:
                value = float(entry["value"])
            except (KeyError, TypeError, ValueError):
                continue
            if math.isfinite(value):
                found[(entry["row"], entry["where"])] = value
    return found


def judge(row, values, crossing_list):
    """Crossings that fail the row, those without a value, and the worst with its value"""
    low, high = row.get("min"), row.get("max")
    failing, empty, worst = [], [], None
    for corner in crossing_list:
        value = values.get((row["name"], corner["name"]))
        if value is None:
            empty.append(corner["name"])
            continue
        if (low is not None and value < low) or (high is not None and value > high):
            failing.append(corner["name"])
        distance = min(value - low if low is not None else float("inf"), high - value if high is not None else float("inf"))
        if worst is None or distance < worst[2]:
            worst = (corner["name"], value, distance)
    return failing, empty, worst


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts) + f" {row.get('unit', '')}".rstrip()


def main():
    parser = argparse.ArgumentParser(description="Run the AMU benches at every crossing of the specification's ranges.")
    parser.add_argument("--jobs", "-j", type=int, default=4)
    parser.add_argument("--out", default="build/amu-crossings")
    parser.add_argument("--report", default="doc/reports/amu_crossings.md")
    parser.add_argument("--config", default="signoff/dac10.toml")
    parser.add_argument("--limits", default="signoff/dac10.limits.toml")
    parser.add_argument("--benches", default=",".join(BENCHES))
    parser.add_argument("--define", "-D", action="append", default=[], metavar="NAME=VALUE",
                        help="set an entry of the project's [vars], such as amu_parasitics=rc")
    args = parser.parse_args()
    started = time.monotonic()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    # read the cells, benches and rows of the project
    with open(args.config, "rb") as file:
        project = tomllib.load(file)
    with open(args.limits, "rb") as file:
        limits = tomllib.load(file)
    names = [name for name in args.benches.split(",") if name]
    benches = []
    for name in names:
        bench = next((entry for entry in project.get("bench", []) if entry["name"] == name), None)
        if bench is None:
            sys.exit(f"{args.config} has no bench {name}")
        benches.append(bench)
    cells = []
    for name in CELLS:
        cell = next((entry for entry in project.get("cell", []) if entry["name"] == name), None)
        if cell is None:
            sys.exit(f"{args.config} has no cell {name}")
        cells.append(cell)
    variables = dict(project.get("vars", {}))
    for definition in args.define:
        name, equals, value = definition.partition("=")
        if not equals or not name:
            sys.exit(f"--define {definition!r} is not NAME=VALUE")
        variables[name] = value
    rows = rows_of(names, project, limits)
    missing = [name for name in names if not any(row["figure"].startswith(name + ".") for row in rows)]
    if missing:
        sys.exit(f"no row judges the figures of {', '.join(missing)}")

    # write and validate the configuration
    crossing_list = crossings()
    corners = [TYPICAL, *crossing_list]
    config = out / "crossings.toml"
    config.write_text(configuration(corners, cells, benches, rows, variables))
    print(f"wrote {config}: {len(crossing_list)} crossings, the typical corner and {len(benches)} benches", flush=True)
    validated = subprocess.run(["signoff", "validate", str(config)], capture_output=True, text=True)
    print(validated.stdout.strip(), validated.stderr.strip(), flush=True)
    if validated.returncode:
        sys.exit(f"signoff validate refused {config}")

    # simulate every bench at every corner
    values, seconds, codes = {}, {}, {}
    for bench in benches:
        folder = out / bench["name"]
        argv = ["signoff", "sim", str(config), bench["name"], "--out", str(folder), "-j", str(args.jobs)]
        print("running " + shlex.join(argv), flush=True)
        begun = time.monotonic()
        codes[bench["name"]], _ = run_streamed(argv, out / f"{bench['name']}.log")
        seconds[bench["name"]] = time.monotonic() - begun
        values.update(values_of(folder / "spec" / "values.csv"))
        print(f"{bench['name']}: signoff sim exited with {codes[bench['name']]} after {seconds[bench['name']]:.0f} s", flush=True)

    # write the report
    command = shlex.join(["python3", *sys.argv])
    lines = [
        "# AMU benches at the range crossings",
        "",
        "This report is generated by scripts/amu_crossings.py (`make amu-crossings`). Do not edit it. Run the script again instead.",
        "",
        f"The AMU benches run on {netlist_words(cells, variables)}. CI runs them at the 8 locked "
        "corners. Here every bench runs once at every crossing of the process corners, the two ends of the supply range, the "
        "two ends of the temperature range and both passive corners, without mismatch, and every row that a bench's figure "
        "is judged by is held to its limit at every crossing. The offset bench gives only the systematic difference of two "
        "channels here, because its row's statistic needs the mismatch samples that CI runs at the typical corner.",
        "",
        *condition_lines(),
        "",
        "## Summary",
        "",
        "| Row | Figure | Limit | Crossings met | Without a value | Worst crossing | Worst value |",
        "|---|---|---|---|---|---|---|",
    ]
    verdicts = []
    for row in rows:
        failing, empty, worst = judge(row, values, crossing_list)
        met = len(crossing_list) - len(failing) - len(empty)
        verdicts.append((row, failing, empty))
        lines.append(f"| {row['name']} | {row['figure']} | {limit_text(row)} | {met} of {len(crossing_list)} | {len(empty)} | "
                     f"{worst[0] if worst else ''} | {f'{worst[1]:.4g}' if worst else 'no value'} |")
    lines += ["", "## Values", "", "| Crossing | " + " | ".join(row["name"] for row in rows) + " |",
              "|---|" + "---|" * len(rows)]
    for corner in crossing_list:
        cells_of_row = [corner["name"]]
        for row, failing, _ in verdicts:
            value = values.get((row["name"], corner["name"]))
            text = "no value" if value is None else f"{value:.4g}"
            cells_of_row.append(f"**{text}**" if value is None or corner["name"] in failing else text)
        lines.append("| " + " | ".join(cells_of_row) + " |")
    lines += ["", "A value in bold fails its row or is missing.", ""]
    lines += [
        "## Run",
        "",
        f"The report was made with `{command}`, which wrote the configuration {config}, checked it with `signoff validate` "
        f"and ran `signoff sim` once for each bench with -j {args.jobs}. Each run's deck and log are in {out}/BENCH/spec/BENCH/CORNER.",
        "",
        "| Bench | Wall time (s) | Exit code of signoff sim |",
        "|---|---|---|",
    ]
    for bench in benches:
        lines.append(f"| {bench['name']} | {seconds[bench['name']]:.0f} | {codes[bench['name']]} |")
    lines += ["", f"The whole script took {time.monotonic() - started:.0f} s.", ""]
    report = Path(args.report)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("\n".join(lines))
    print(f"wrote {report}", flush=True)

    # print the summary
    failed = False
    for row, failing, empty in verdicts:
        for name in failing:
            print(f"{row['name']}: not met at {name}: {values[(row['name'], name)]:.4g}")
        for name in empty:
            print(f"{row['name']}: no value at {name}")
        failed = failed or bool(failing or empty)
    print(f"amu crossings {'FAIL' if failed else 'PASS'}: {len(rows)} rows at {len(crossing_list)} crossings")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

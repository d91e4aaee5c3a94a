#!/usr/bin/env python3
"""Magic's antenna check on a layout"""

import argparse
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
TECH = PDK_ROOT / "sky130A/libs.tech/magic/sky130A.tech"
MAGICRC = PDK_ROOT / "sky130A/libs.tech/magic/sky130A.magicrc"

# Wrap the run in catch, so that a Magic error is printed rather than lost in the batch run
CHECK = """crashbackups stop
drc off
if {{[catch {{
gds read "{gds}"
if {{[cellname list exists "{cell}"] eq 0}} {{ error "the cell {cell} was not read" }}
load "{cell}"
select top cell
extract do local
extract no all
extract all
feedback clear
antennacheck debug
antennacheck
}} problem]}} {{ puts "Error: $problem" }} else {{ puts "SCRIPT FINISHED" }}
quit -noprompt
"""

NAME = """crashbackups stop
drc off
if {{[catch {{
gds read "{gds}"
load "{cell}"
select top cell
expand
{queries}
}} problem]}} {{ puts "Error: $problem" }} else {{ puts "SCRIPT FINISHED" }}
quit -noprompt
"""

# Name the net by the gate, and by the antenna's metal, which finds nothing where the rectangle is a via
QUERY = """units internal
select clear
box values {antenna}
select area {layer}
puts "NET {index} [getnode]"
select clear
box values {gate}
select area
set gates [lsearch -all -inline -regexp [lindex [what -list] 0] {{fet|mos|pass|var}}]
select clear
select area [join $gates ,]
puts "GATENET {index} [getnode]"
units microns
puts "GATEUM {index} [box values]"
units internal
box values {antenna}
units microns
puts "ANTENNAUM {index} [box values]"
"""

VIOLATION = re.compile(
    r"Cell: (?P<instance>\S+)\n"
    r"Antenna violation detected at plane (?P<plane>\S+)(?P<contact> contact)?\n"
    r"Effective antenna ratio (?P<ratio>\S+) > limit (?P<limit>\S+)\n"
    r"Gate rect \((?P<gate>-?\d+ -?\d+)\) to \((?P<gate_top>-?\d+ -?\d+)\)\n"
    r"Antenna rect \((?P<antenna>-?\d+ -?\d+)\) to \((?P<antenna_top>-?\d+ -?\d+)\)"
)


def magic(script, folder, log):
    path = folder / (log.stem + ".tcl")
    path.write_text(script)
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(path)]
    with open(log, "w") as out:
        done = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=out, stderr=subprocess.STDOUT)
    return done.returncode, log.read_text(errors="replace")


def antenna_rules():
    """The antenna lines of the kit's extraction style"""
    return [line.strip() for line in TECH.read_text().splitlines() if line.strip().startswith(("antenna ", "model "))]


def failure(result, out, reason):
    result["status"] = "not run"
    result["error"] = reason
    (out / "antenna.json").write_text(json.dumps(result, indent=1) + "\n")
    print(f"{result['cell']}: antenna check NOT RUN: {reason}")
    return 2


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--pending", type=Path, help="signoff's pending list, where a row panramp:antenna:CELL "
                        "that gives the count leaves the violations open")
    args = parser.parse_args()

    out = args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    for old in list(out.glob("*.ext")) + [out / "antenna.json"]:
        old.unlink(missing_ok=True)
    gds = args.gds.resolve()
    result = {"cell": args.cell, "gds": str(args.gds), "tech": str(TECH), "violations": []}

    # Refuse a kit without antenna rules, which would pass every layout
    rules = antenna_rules()
    result["rules"] = rules
    if not any(line.startswith("antenna ") for line in rules):
        return failure(result, out, f"no antenna rules in {TECH}")
    if not gds.is_file():
        return failure(result, out, f"no layout at {args.gds}")

    # Extract the hierarchy and run the check
    print(f"{args.cell}: extracting {args.gds} and running antennacheck in {args.out}", flush=True)
    start = time.monotonic()
    code, log = magic(CHECK.format(gds=gds, cell=args.cell), out, out / "check.log")
    result["seconds"] = round(time.monotonic() - start, 1)
    if "Cannot run antenna checks" in log:
        return failure(result, out, "Magic read no plane order, so it ran no antenna rule")
    if "SCRIPT FINISHED" not in log or "antennacheck finished." not in log:
        errors = [line for line in log.splitlines() if line.startswith("Error")]
        return failure(result, out, f"Magic stopped (exit {code}): {errors[-1] if errors else 'see check.log'}")
    if not (out / f"{args.cell}.ext").is_file():
        return failure(result, out, f"Magic wrote no {args.cell}.ext")
    gates = re.findall(r"^\s+(\d+) gates analyzed\.", log, re.M)
    result["gate_nets"] = f"over {gates[-1]}" if gates else "under 100"

    for match in VIOLATION.finditer(log):
        result["violations"].append({
            "instance": match["instance"],
            "plane": match["plane"] + (" contact" if match["contact"] else ""),
            "ratio": float(match["ratio"]),
            "limit": float(match["limit"]),
            "gate": match["gate"] + " " + match["gate_top"],
            "antenna": match["antenna"] + " " + match["antenna_top"],
        })
    found = len(re.findall(r"Antenna violation detected", log))
    if found != len(result["violations"]):
        return failure(result, out, f"{found} violations printed, {len(result['violations'])} read from check.log")

    # Name the nets in a second session, because the first one prints the rectangles only to its log
    if result["violations"]:
        print(f"{args.cell}: naming the nets of {found} violations", flush=True)
        queries = "".join(
            QUERY.format(index=index, antenna=violation["antenna"], gate=violation["gate"],
                         layer=violation["plane"].split()[0])
            for index, violation in enumerate(result["violations"]))
        code, log = magic(NAME.format(gds=gds, cell=args.cell, queries=queries), out, out / "name.log")
        if "SCRIPT FINISHED" not in log:
            return failure(result, out, f"naming the nets stopped (exit {code}), see name.log")
        for key, field in (("NET", "net"), ("GATENET", "gate_net"), ("GATEUM", "gate_um"), ("ANTENNAUM", "antenna_um")):
            for index, value in re.findall(rf"^{key} (\d+) (.*)$", log, re.M):
                result["violations"][int(index)][field] = value.strip()

    # Report each violation
    result["status"] = "ran"
    (out / "antenna.json").write_text(json.dumps(result, indent=1) + "\n")
    for violation in result["violations"]:
        net = violation.get("gate_net") or violation.get("net") or "net not named"
        print(f"  {net} at plane {violation['plane']}: ratio {violation['ratio']:g} over {violation['limit']:g}, "
              f"device in {violation['instance']}, a gate at ({violation.get('gate_um', violation['gate'])})")
    count = len(result["violations"])
    print(f"{args.cell}: {count} antenna violations, {result['seconds']} s")

    # Hold the count to the pending row, which must go once the layout is clean
    row = pending_row(args.pending, args.cell) if args.pending else None
    if row is not None and count == 0:
        print(f"{args.cell}: no violation, so remove the row panramp:antenna:{args.cell} from {args.pending}")
        return 1
    if row is not None and re.match(rf"{count} violations?\b", row):
        print(f"{args.cell}: open, as {args.pending} lists")
        return 0
    if count and row is not None:
        print(f"{args.cell}: {args.pending} gives another count: {row}")
    return 1 if count else 0


def pending_row(pending, cell):
    for line in pending.read_text().splitlines():
        key, _, reason = line.partition(" ")
        if key == f"panramp:antenna:{cell}":
            return reason.strip()
    return None


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""LEF views read back through OpenROAD"""

import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
TECH_LEF = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
RUN_TIMEOUT_S = 120
TAG = "lef_read"

# Compare library names before and after the read, because the technology LEF makes a library of its own
READ = """read_lef {{{tech}}}
set db [ord::get_db]
set before {{}}
foreach lib [$db getLibs] {{ lappend before [$lib getName] }}
read_lef {{{lef}}}
puts "{tag} units [[$db getTech] getDbUnitsPerMicron]"
set created 0
foreach lib [$db getLibs] {{
  if {{[lsearch -exact $before [$lib getName]] >= 0}} {{ continue }}
  incr created
  foreach master [$lib getMasters] {{
    puts "{tag} macro [$master getName] [$master getType] [$master getWidth] [$master getHeight] [llength [$master getMTerms]]"
  }}
}}
puts "{tag} libraries $created"
puts "{tag} end"
"""

SUMMARY_LINE = re.compile(r"(?P<width>\d+\.\d+) x (?P<height>\d+\.\d+) um, (?P<pins>\d+) pins(,|$)")


class LefReadError(Exception):
    def __init__(self, where, *problems):
        super().__init__(f"{where}: " + "; ".join(problems))
        self.where = where
        self.problems = list(problems)


@dataclass
class Macro:
    name: str
    kind: str
    width: int
    height: int
    pins: int
    units: int

    def width_um(self):
        return Decimal(self.width) / Decimal(self.units)

    def height_um(self):
        return Decimal(self.height) / Decimal(self.units)

    def describe(self):
        return f"{self.name} {self.kind} {self.width_um():.3f} x {self.height_um():.3f} um, {self.pins} pins"


@dataclass
class Summary:
    width: Decimal
    height: Decimal
    pins: int


def tcl_path(path):
    text = str(Path(path).resolve())
    if any(mark in text for mark in "{}\\"):
        raise LefReadError(path, "the path holds a brace or backslash, which the Tcl script cannot quote")
    return text


def read_script(tech, lef):
    return READ.format(tech=tcl_path(tech), lef=tcl_path(lef), tag=TAG)


def is_error(line):
    return "ERROR" in line or "LEFPARS" in line or line.lstrip().startswith("Error")


def parse_line(fields, line):
    try:
        if fields[0] == "units" and len(fields) == 2:
            return ("units", int(fields[1]))
        if fields[0] == "libraries" and len(fields) == 2:
            return ("libraries", int(fields[1]))
        if fields[0] == "end" and len(fields) == 1:
            return ("end", None)
        if fields[0] == "macro" and len(fields) == 6:
            return ("macro", (fields[1], fields[2], int(fields[3]), int(fields[4]), int(fields[5])))
    except ValueError:
        pass
    raise ValueError(f"cannot parse OpenROAD's line: {line}")


def parse_run(output, returncode, lef):
    """Macros of one LEF file from the output of its OpenROAD run"""
    name = Path(lef).stem
    units = None
    libraries = None
    finished = False
    discarded = False
    found = []
    problems = []

    # Check every line, ours and OpenROAD's
    for line in output.splitlines():
        fields = line.split()
        if fields and fields[0] == TAG:
            try:
                kind, value = parse_line(fields[1:], line)
            except ValueError as error:
                problems.append(str(error))
                continue
            if kind == "units":
                units = value
            elif kind == "libraries":
                libraries = value
            elif kind == "end":
                finished = True
            else:
                found.append(value)
        elif "ODB-0292" in line:
            if not discarded:
                problems.append(f"OpenROAD discarded the file: {line.strip()}")
            discarded = True
        elif is_error(line):
            problems.append(f"OpenROAD reported an error: {line.strip()}")

    # Judge the run as a whole
    if returncode < 0:
        problems.append(f"OpenROAD crashed ({signal.Signals(-returncode).name})")
    elif returncode != 0:
        problems.append(f"OpenROAD exited with {returncode}")
    if not problems and not finished:
        problems.append("OpenROAD's output ends before the script did")
    if not problems and not libraries:
        problems.append("OpenROAD created no library from the file")
    if not problems and (units is None or units <= 0):
        problems.append(f"the technology gives {units} database units a micron")
    if not problems and not found:
        problems.append("the file yields no macro")
    if not problems:
        names = [entry[0] for entry in found]
        if names != [name]:
            problems.append(f"the file yields the macros {', '.join(names)}, not the one macro {name}")
    if problems:
        raise LefReadError(lef, *problems)

    return [Macro(*entry, units) for entry in found]


def read_summary(path, top):
    """The top's size and pin count as the compile step printed them"""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LefReadError(path, f"cannot read the summary ({error.strerror})")
    lines = [line for line in text.splitlines() if line.startswith(f"{top}:")]
    if not lines:
        raise LefReadError(path, f"no line for the top {top}")
    if len(lines) > 1:
        raise LefReadError(path, f"{len(lines)} lines for the top {top}")
    line = lines[0]
    match = SUMMARY_LINE.match(line[len(top) + 1:].strip())
    if not match:
        raise LefReadError(path, f"cannot parse the line for {top}: {line}")
    try:
        return Summary(Decimal(match["width"]), Decimal(match["height"]), int(match["pins"]))
    except InvalidOperation:
        raise LefReadError(path, f"cannot parse the line for {top}: {line}")


def hold_top(macro, summary, lef):
    problems = []
    for axis, read, printed in (("width", macro.width_um(), summary.width), ("height", macro.height_um(), summary.height)):
        difference = (read - printed) * 1000
        if difference != 0:
            problems.append(f"{macro.name} is {read:.3f} um in {axis}, the summary gives {printed} um ({difference:+.1f} nm)")
    if macro.pins != summary.pins:
        problems.append(f"{macro.name} has {macro.pins} pins, the summary gives {summary.pins}")
    if problems:
        raise LefReadError(lef, *problems)


def run_openroad(openroad, tech, lef, script_path):
    script_path.write_text(read_script(tech, lef))
    try:
        done = subprocess.run([openroad, "-no_init", "-no_splash", "-exit", str(script_path)],
                              stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, errors="replace", timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise LefReadError(lef, f"OpenROAD took longer than {RUN_TIMEOUT_S} s")
    except OSError as error:
        raise LefReadError(lef, f"cannot run OpenROAD ({error.strerror})")
    script_path.with_suffix(".log").write_text(done.stdout)
    return done.stdout, done.returncode


def main(argv=None):
    parser = argparse.ArgumentParser(description="Read LEF views through OpenROAD and hold the top to the compile summary.")
    parser.add_argument("lefs", nargs="+", type=Path, help="LEF files, each holding one macro named after the file")
    parser.add_argument("--tech", type=Path, default=TECH_LEF, help="technology LEF read ahead of each file")
    parser.add_argument("--summary", type=Path, required=True, help="the compile step's summary (compile.txt)")
    parser.add_argument("--top", required=True, help="top cell held to its line in the summary")
    parser.add_argument("--work", type=Path, required=True, help="folder for the Tcl scripts and logs")
    parser.add_argument("--openroad", default="openroad", help="OpenROAD binary")
    args = parser.parse_args(argv)

    started = time.monotonic()
    failed = []

    # Find OpenROAD and the summary
    openroad = shutil.which(args.openroad)
    if openroad is None:
        print(f"lef read: OpenROAD ({args.openroad}) is not on PATH")
        print("lef read FAIL")
        return 1
    print(f"lef read: OpenROAD {openroad}, technology {args.tech}")
    if not args.tech.is_file():
        print(f"lef read: {args.tech}: no technology LEF")
        print("lef read FAIL")
        return 1
    summary = None
    try:
        summary = read_summary(args.summary, args.top)
        print(f"lef read: {args.summary} gives {args.top} {summary.width} x {summary.height} um, {summary.pins} pins")
    except LefReadError as error:
        print(f"lef read: {error}")
        failed.append(str(args.summary))

    # Clear the last run's scripts and logs
    args.work.mkdir(parents=True, exist_ok=True)
    for stale in args.work.glob("[0-9][0-9][0-9]_*.*"):
        if stale.suffix in (".tcl", ".log"):
            stale.unlink()

    # Read each file in a run of its own
    tops = 0
    for index, lef in enumerate(args.lefs, 1):
        print(f"lef read: {lef}")
        try:
            if not lef.is_file():
                raise LefReadError(lef, "no such file")
            output, returncode = run_openroad(openroad, args.tech, lef, args.work / f"{index:03d}_{lef.stem}.tcl")
            for line in output.splitlines():
                if line.startswith("[WARNING") and not is_error(line):
                    print(f"  {line}")
            macros = parse_run(output, returncode, lef)
            for macro in macros:
                print(f"  {macro.describe()}")
                if macro.name == args.top:
                    tops += 1
                    if summary is not None:
                        hold_top(macro, summary, lef)
                        print(f"  {args.top} matches the summary")
        except LefReadError as error:
            print(f"  FAIL {lef}")
            for problem in error.problems:
                print(f"    {problem}")
            failed.append(str(lef))

    # Report
    if tops == 0:
        print(f"lef read: no file read gave the top {args.top}")
        failed.append(args.top)
    print(f"lef read: {len(args.lefs)} files in {time.monotonic() - started:.1f} s, logs in {args.work}")
    if failed:
        print(f"lef read: failed on {' '.join(failed)}")
        print("lef read FAIL")
        return 1
    print("lef read PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""INL and DNL against code at every locked corner, from the linearity bench of a signoff run"""

import argparse
import csv
from xml.sax.saxutils import escape
import re
import shlex
import sys
from pathlib import Path

CORNERS = ["tt", "ss_cold_lv", "ss_hot_lv", "ff_hot_lv", "ff_hot_hv", "ff_cold_hv", "sf_hot_hv", "fs_cold_lv"]
FIGURES = ["dnl_peak_lsb", "inl_peak_lsb", "inl_bestfit_peak_lsb", "transfer_residual_lsb", "held_out_lsb", "kick_lsb"]
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
WORST = re.compile(r"^worst (DNL|INL against the end points|INL against the best-fit line) "
                   r"([-+][\d.]+) LSB at code (\d+), channel (\d+), capacitor ([AB]), frame (\d+)$")
COLUMNS = ["frame", "channel", "capacitor", "code", "inl_lsb", "dnl_lsb"]

# plot geometry in pixels
PANEL_W, PANEL_H, MARGIN_L, MARGIN_T, GAP_X, GAP_Y = 330, 110, 90, 40, 50, 40


def post_log(folder):
    """The figures and the worst places that the loop printed for one corner"""
    path = folder / "post.log"
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    figures, worst = {}, {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match[1]] = float(match[2])
        match = WORST.match(line.strip())
        if match:
            worst[match[1]] = f"code {match[3]}, channel {match[4]}, {match[5]}, frame {match[6]}"
    absent = [name for name in FIGURES[:3] if name not in figures] + \
        [kind for kind in ["DNL", "INL against the end points"] if kind not in worst]
    if absent:
        raise ValueError(f"{path} lacks {', '.join(absent)}")
    return figures, worst


def envelope(path):
    """Least and greatest INL and DNL over every curve at each code"""
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    low, high = {}, {}
    with path.open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or any(c not in reader.fieldnames for c in COLUMNS):
            raise ValueError(f"{path} does not have the columns {', '.join(COLUMNS)}")
        for number, row in enumerate(reader, 2):
            try:
                code = int(row["code"])
                values = {"inl": float(row["inl_lsb"]), "dnl": float(row["dnl_lsb"])}
            except (TypeError, ValueError):
                raise ValueError(f"{path}: line {number} is not a curve's point: {row}") from None
            for kind, value in values.items():
                key = (kind, code)
                low[key] = min(low.get(key, value), value)
                high[key] = max(high.get(key, value), value)
    codes = sorted({code for _, code in low})
    if not codes or codes != list(range(len(codes))):
        raise ValueError(f"{path} does not hold every code from 0")
    return {kind: ([low[(kind, c)] for c in codes], [high[(kind, c)] for c in codes]) for kind in ["inl", "dnl"]}


def simplify(points, tolerance):
    """Ramer-Douglas-Peucker: drop points that lie within the tolerance of the line through their neighbours"""
    if len(points) < 3:
        return points
    keep = [False] * len(points)
    keep[0] = keep[-1] = True
    stack = [(0, len(points) - 1)]
    while stack:
        first, last = stack.pop()
        (x0, y0), (x1, y1) = points[first], points[last]
        length = ((x1 - x0) ** 2 + (y1 - y0) ** 2) ** 0.5 or 1.0
        distance, index = 0.0, None
        for k in range(first + 1, last):
            x, y = points[k]
            d = abs((y1 - y0) * x - (x1 - x0) * y + x1 * y0 - y1 * x0) / length
            if d > distance:
                distance, index = d, k
        if index is not None and distance > tolerance:
            keep[index] = True
            stack += [(first, index), (index, last)]
    return [p for p, kept in zip(points, keep) if kept]


def panel(x, y, title, curves, limit):
    """One panel of the figure: the least and greatest of every curve, on an axis fitted to them,
    and the row's limits dashed where they fall on it"""
    scale = max(0.05, max(max(abs(v) for v in c) for c in curves)) * 1.25
    codes = len(curves[0])
    sx = lambda code: x + PANEL_W * code / (codes - 1)
    sy = lambda value: y + PANEL_H / 2 - PANEL_H / 2 * value / scale
    parts = [f'<rect x="{x}" y="{y}" width="{PANEL_W}" height="{PANEL_H}" fill="none" stroke="#888"/>',
             f'<text x="{x + PANEL_W / 2}" y="{y - 6}" text-anchor="middle" font-size="12">{title} (limit {limit:g} LSB)</text>',
             f'<path d="M {x} {sy(0):.1f} H {x + PANEL_W}" stroke="#ccc"/>']
    for bound in [limit, -limit]:
        if abs(bound) < scale:
            parts.append(f'<path d="M {x} {sy(bound):.1f} H {x + PANEL_W}" stroke="#c33" stroke-dasharray="4 3"/>')
    for values, colour in zip(curves, ["#1f5fa8", "#e08a00"]):
        points = simplify([(sx(k), sy(v)) for k, v in enumerate(values)], 0.25)
        path = "M " + " L ".join(f"{px:.1f} {py:.1f}" for px, py in points)
        parts.append(f'<path d="{path}" fill="none" stroke="{colour}" stroke-width="1"/>')
    for value in [scale / 1.25, 0.0, -scale / 1.25]:
        parts.append(f'<text x="{x - 4}" y="{sy(value) + 4:.1f}" text-anchor="end" font-size="10">{value:+.2f}</text>')
    for code in [0, 256, 512, 768, 1023]:
        parts.append(f'<text x="{sx(code * (codes - 1) / 1023):.1f}" y="{y + PANEL_H + 12}" text-anchor="middle" '
                     f'font-size="10">{code}</text>')
    return parts


def svg(envelopes, run):
    width = MARGIN_L + 2 * PANEL_W + GAP_X + 20
    height = MARGIN_T + len(envelopes) * (PANEL_H + GAP_Y) + 20
    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" font-family="sans-serif">',
             f'<desc>written by scripts/linearity_report.py from {escape(run)}</desc>',
             f'<rect width="{width}" height="{height}" fill="white"/>',
             f'<text x="{MARGIN_L}" y="18" font-size="12">INL against the end points and DNL in LSB against code: least '
             '(blue) and greatest (orange) over every channel, capacitor and frame</text>']
    for row, (corner, curves) in enumerate(envelopes):
        y = MARGIN_T + row * (PANEL_H + GAP_Y)
        parts.append(f'<text x="10" y="{y + PANEL_H / 2 + 4}" font-size="12">{corner}</text>')
        parts += panel(MARGIN_L, y, f"INL, {corner}", curves["inl"], 1.0)
        parts += panel(MARGIN_L + PANEL_W + GAP_X, y, f"DNL, {corner}", curves["dnl"], 0.5)
    parts.append("</svg>")
    return "\n".join(parts) + "\n"


def table(rows, run, command):
    lines = ["# Linearity at the locked corners", "",
             f"Generated by `{command}` from the run folders of `{run}`; run it again after that command instead of "
             "editing this file. Each figure is the peak of largest magnitude over the three channels, both capacitors "
             "and the three frames of each, in LSB of each curve's own span. Where names the code, channel, capacitor "
             "and frame of the peak. Held out is the largest difference between a conversion of the bench and the "
             "loop fitted without it, and kick the largest disturbance of the bus at a neighbour's sample one code "
             "after a sample (the linearity document).", "",
             "| Corner | DNL (LSB) | Where | INL, end points (LSB) | Where | INL, best fit (LSB) | Held out (LSB) | Kick (LSB) |",
             "|---|---|---|---|---|---|---|---|"]
    for corner, figures, worst in rows:
        lines.append(f"| {corner} | {figures['dnl_peak_lsb']:+.3f} | {worst['DNL']} | {figures['inl_peak_lsb']:+.3f} | "
                     f"{worst['INL against the end points']} | {figures['inl_bestfit_peak_lsb']:+.3f} | "
                     f"{figures.get('held_out_lsb', float('nan')):.3f} | {figures.get('kick_lsb', float('nan')):.3f} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="signoff's spec folder, such as build/signoff/dac10/spec")
    parser.add_argument("--svg", type=Path, required=True)
    parser.add_argument("--table", type=Path, required=True)
    parser.add_argument("--run", required=True, help="the command that made the runs, for the files' first line")
    args = parser.parse_args()

    envelopes, rows, failed = [], [], []
    for corner in CORNERS:
        folder = args.spec / "linearity" / corner
        print(f"linearity report: reading {folder}")
        try:
            figures, worst = post_log(folder)
            envelopes.append((corner, envelope(folder / "linearity_curves.csv")))
            rows.append((corner, figures, worst))
        except ValueError as error:
            failed.append(str(error))
    if failed:
        for error in failed:
            print(f"linearity report: {error}", file=sys.stderr)
        return 1
    args.svg.write_text(svg(envelopes, args.run))
    command = " ".join(shlex.quote(word) for word in ["python3", *sys.argv])
    args.table.write_text(table(rows, args.run, command))
    print(f"linearity report: wrote {args.svg} and {args.table}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

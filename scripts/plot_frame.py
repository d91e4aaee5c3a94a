#!/usr/bin/env python3
"""Sequencer frame waveform as SVG, from the VCD of scripts/frame_wave_tb.sv"""

import argparse
import sys
from pathlib import Path

PERIOD_NS = 78.125
# signals to draw, top to bottom, as (label, VCD name, bit or None)
SIGNALS = [("clk", "clk", None), ("rst_n", "rst_n", None), ("soc", "soc", None), ("ramp_rst", "ramp_rst", None),
           ("eoc", "eoc", None)]
for channel, code in enumerate([0, 512, 1023]):
    for phase in ["ph_hold_a", "ph_track_a", "ph_track_b"]:
        SIGNALS.append((f"{phase}[{channel}] (code {code})", phase, channel))
SIGNALS.append(("ph_clamp[0]", "ph_clamp", 0))


def read_vcd(path):
    """Changes of every top-level signal: {name: [(time_ns, value string)]}"""
    ids, changes, now, scope = {}, {}, 0.0, []
    timescale_ns = 1e-3
    lines = Path(path).read_text().split("\n")
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "$timescale":
            unit = " ".join(words[1:]).replace("$end", "").strip() or lines[number].strip()
            timescale_ns = {"1ps": 1e-3, "1ns": 1.0, "10ps": 1e-2, "100ps": 1e-1}.get(unit.replace(" ", ""), None)
            if timescale_ns is None:
                raise ValueError(f"line {number}: timescale {unit!r} is not read")
        elif words[0] == "$scope":
            scope.append(words[2])
        elif words[0] == "$upscope":
            scope.pop()
        elif words[0] == "$var" and len(scope) == 1:
            ids.setdefault(words[3], []).append(words[4])
        elif words[0].startswith("#"):
            now = float(words[0][1:]) * timescale_ns
        elif words[0][0] in "01xz" and len(words) == 1:
            for name in ids.get(words[0][1:], []):
                changes.setdefault(name, []).append((now, words[0][0]))
        elif words[0][0] == "b" and len(words) == 2:
            for name in ids.get(words[1], []):
                changes.setdefault(name, []).append((now, words[0][1:]))
    return changes, now


def bit_of(value, bit):
    if bit is None:
        return value[-1]
    return value[-1 - bit] if bit < len(value) else "0"


def trace(changes, name, bit):
    if name not in changes:
        raise KeyError(f"the VCD has no signal {name}")
    return [(t, bit_of(v, bit)) for t, v in changes[name]]


def panel(changes, t0, t1, x0, y0, width, title, clock=True):
    """SVG of the signals between t0 and t1 ns at (x0, y0)"""
    row, high, label_w = 22, 12, 190
    span = width - label_w
    scale = span / (t1 - t0)
    parts = [f'<text x="{x0}" y="{y0 - 8}" font-size="13" font-weight="bold">{title}</text>']
    for k, (label, name, bit) in enumerate(SIGNALS):
        if name == "clk" and not clock:
            continue
        y = y0 + k * row
        parts.append(f'<text x="{x0}" y="{y + high}" font-size="11">{label}</text>')
        changes_in, level = [], "0"
        for t, v in trace(changes, name, bit):
            if t <= t0:
                level = v
                continue
            if t >= t1:
                break
            changes_in.append((t, v))
        x = x0 + label_w
        yv = lambda v: y + (0 if v == "1" else high)
        points_text = [f"{x:.1f},{yv(level):.1f}"]
        for t, v in changes_in:
            xt = x0 + label_w + (t - t0) * scale
            points_text += [f"{xt:.1f},{yv(level):.1f}", f"{xt:.1f},{yv(v):.1f}"]
            level = v
        points_text.append(f"{x0 + label_w + span:.1f},{yv(level):.1f}")
        # draw segments as lines, which every SVG renderer draws
        corners = [tuple(point.split(",")) for point in points_text]
        for (xa, ya), (xb, yb) in zip(corners, corners[1:]):
            parts.append(f'<line x1="{xa}" y1="{ya}" x2="{xb}" y2="{yb}" stroke="navy" stroke-width="1.2"/>')
    # cycle axis
    axis_y = y0 + len(SIGNALS) * row + 4
    parts.append(f'<line x1="{x0 + label_w}" y1="{axis_y}" x2="{x0 + width}" y2="{axis_y}" stroke="black"/>')
    return parts, axis_y, scale


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("vcd")
    parser.add_argument("svg")
    parser.add_argument("--soc-ns", type=float, required=True, help="time of the clock edge that accepts the first SOC")
    args = parser.parse_args()
    try:
        changes, end = read_vcd(args.vcd)
        width, parts, y = 1100, [], 40
        views = [
            ("Two frames after reset", args.soc_ns - 6 * PERIOD_NS, args.soc_ns + 2 * 1280 * PERIOD_NS, [0, 1042, 1280, 2322], False),
            ("Samples of codes 1023 and the swap, cycles 1036 to 1046", args.soc_ns + 1036 * PERIOD_NS,
             args.soc_ns + 1046 * PERIOD_NS, list(range(1036, 1047)), True),
        ]
        for title, t0, t1, ticks, clock in views:
            if t1 > end:
                sys.exit(f"plot_frame: the VCD ends at {end:.0f} ns, before {t1:.0f} ns")
            drawn, axis_y, scale = panel(changes, t0, t1, 10, y, width - 20, title, clock)
            parts += drawn
            for cycle in ticks:
                x = 10 + 190 + (args.soc_ns + cycle * PERIOD_NS - t0) * scale
                parts.append(f'<line x1="{x:.1f}" y1="{axis_y}" x2="{x:.1f}" y2="{axis_y + 5}" stroke="black"/>')
                parts.append(f'<text x="{x:.1f}" y="{axis_y + 17}" font-size="10" text-anchor="middle">{cycle}</text>')
            parts.append(f'<text x="{width - 10}" y="{axis_y + 30}" font-size="10" text-anchor="end">clock edge after SOC</text>')
            y = axis_y + 70
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"plot_frame: {error}")
    header = f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{y - 30}" font-family="DejaVu Sans">'
    note = f"<!-- generated by scripts/plot_frame.py from {Path(args.vcd).name}; run make doc/sequencer_frame.svg again instead of editing -->"
    Path(args.svg).write_text("\n".join([header, note, '<rect width="100%" height="100%" fill="white"/>', *parts, "</svg>", ""]))
    print(f"plot_frame: wrote {args.svg}")


if __name__ == "__main__":
    main()

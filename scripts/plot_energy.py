#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_energy.py: switching energy against load per arc class
# ---------------------------------------------------------------------------

import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

DPI = 120
HEADER = ["class", "cell", "pin", "related_pin", "timing_type", "when", "edge", "slew_ps", "load_ff",
          "supply_fj", "internal_fj"]
CLASSES = ["flop", "clear", "latch-d", "latch-enable", "clock-gate", "combinational"]
NUMBERS = ["slew_ps", "load_ff", "supply_fj", "internal_fj"]
EDGES = ["rise", "fall"]


class PlotError(Exception):
    pass


# energy CSV of alcurve datasheet
def read_points(path):
    try:
        text = path.read_text()
    except OSError as error:
        raise PlotError(f"{path}: cannot read: {error.strerror} (run alcurve datasheet)")
    rows = list(csv.reader(text.splitlines()))
    if not rows or rows[0] != HEADER:
        raise PlotError(f"{path} line 1: header is not {','.join(HEADER)}")
    points = []
    seen = set()
    for line, row in enumerate(rows[1:], start=2):
        at = f"{path} line {line}"
        if len(row) != len(HEADER):
            raise PlotError(f"{at}: {len(row)} fields, expected {len(HEADER)}")
        record = dict(zip(HEADER, row))
        if record["class"] not in CLASSES:
            raise PlotError(f"{at}: unknown class {record['class']!r}")
        if record["edge"] not in EDGES:
            raise PlotError(f"{at}: edge {record['edge']!r} is not rise or fall")
        for name in ("cell", "pin", "related_pin", "timing_type"):
            if not record[name]:
                raise PlotError(f"{at}: empty {name}")
        for name in NUMBERS:
            try:
                value = float(record[name])
            except ValueError:
                raise PlotError(f"{at}: {name} {record[name]!r} is not a number")
            if not math.isfinite(value):
                raise PlotError(f"{at}: {name} {record[name]!r} is not finite")
            record[name] = value
        key = (record["cell"], record["related_pin"], record["pin"], record["timing_type"], record["when"],
               record["edge"], record["slew_ps"], record["load_ff"])
        if key in seen:
            raise PlotError(f"{at}: a second row for the same edge and point")
        seen.add(key)
        points.append(record)
    if not points:
        raise PlotError(f"{path}: no rows under the header")
    return points


def edge_name(record):
    when = f" when {record['when']}" if record["when"] else ""
    return (record["cell"], f"{record['related_pin']}->{record['pin']} {record['timing_type']}{when}", record["edge"])


def short(cell):
    return cell.removeprefix("sky130_fd_sc_hd__")


# one panel an arc and edge: supply and internal energy at the fastest and slowest slew
def panel(axes, name, records):
    cell, arc, edge = name
    slews = sorted({r["slew_ps"] for r in records})
    ends = [slews[0]] if len(slews) == 1 else [slews[0], slews[-1]]
    for slew, colour in zip(ends, ("tab:blue", "tab:red")):
        these = sorted((r for r in records if r["slew_ps"] == slew), key=lambda r: r["load_ff"])
        loads = [r["load_ff"] for r in these]
        axes.plot(loads, [r["supply_fj"] for r in these], "o-", color=colour, markersize=3,
                  label=f"supply, slew {slew:g} ps")
        axes.plot(loads, [r["internal_fj"] for r in these], "s--", color=colour, markersize=3,
                  label=f"internal, slew {slew:g} ps")
    axes.set_xscale("log")
    axes.set_xlabel("load (fF)")
    axes.set_ylabel("energy (fJ)")
    axes.grid(True, which="both", alpha=0.3)
    axes.set_title(f"{short(cell)} {arc}, output {edge}", fontsize=8)
    axes.legend(fontsize=7, loc="best")


def class_plot(name, points, corner, out, written):
    edges = sorted({edge_name(p) for p in points}, key=lambda e: (e[0], e[1], EDGES.index(e[2])))
    # rise and fall of an arc side by side
    rows = max(1, math.ceil(len(edges) / 2))
    figure, panels = plt.subplots(rows, 2, figsize=(10.0, 3.6 * rows), squeeze=False)
    for axes in panels.flat[len(edges):]:
        axes.set_axis_off()
    if not edges:
        panels[0][0].text(0.5, 0.5, "no arcs", transform=panels[0][0].transAxes, ha="center", va="center",
                          color="0.4")
    for axes, edge in zip(panels.flat, edges):
        panel(axes, edge, [p for p in points if edge_name(p) == edge])
    figure.suptitle(f"{name} arcs, {corner}: energy per output edge against load", fontsize=10)
    figure.tight_layout()
    path = out / f"energy_{name}.png"
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    written.append(path)
    print(path)


def main():
    parser = argparse.ArgumentParser(description="Plot the energy of alcurve datasheet per arc class.")
    parser.add_argument("--build", default="build", help="build folder (default build)")
    parser.add_argument("--corner", default="tt", help="corner name (default tt)")
    parser.add_argument("--out", default=None, help="PNG folder (default BUILD/plots)")
    arguments = parser.parse_args()

    build = Path(arguments.build)
    out = Path(arguments.out) if arguments.out else build / "plots"
    path = build / "check" / f"datasheet_{arguments.corner}.csv"
    written = []
    try:
        points = read_points(path)
        out.mkdir(parents=True, exist_ok=True)
        for name in CLASSES:
            class_plot(name, [p for p in points if p["class"] == name], arguments.corner, out, written)
    except PlotError as error:
        print(f"plot_energy: {error}", file=sys.stderr)
        return 1
    print(f"plot_energy: {len(written)} PNG files in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

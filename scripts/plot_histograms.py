#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_histograms.py: error histograms per arc class
# ---------------------------------------------------------------------------

import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

DPI = 120
HEADER = ["class", "source", "cell", "arc", "edge", "point", "error_pct", "miss"]
CLASSES = ["flop", "clear", "latch-d", "latch-enable", "clock-gate", "combinational", "path"]

# bins as alcurve histo draws them: low, width, count
BINS = {
    "arcs": (-5.0, 0.5, 20),
    "reference": (-60.0, 5.0, 24),
    "ecsm": (-5.0, 0.5, 20),
    "nldm": (-5.0, 0.5, 20),
    "playback": (-10.0, 1.0, 20),
    "paths": (-10.0, 1.0, 20),
}
DEFINITIONS = {
    "arcs": "signoff arcs: (table - ngspice) / |ngspice|",
    "reference": "reference: (own - kit) / |kit|",
    "ecsm": "ECSM unseen points: (ECSM - direct) / |direct|",
    "nldm": "NLDM unseen points: (table - direct) / |direct| delay and transition",
    "playback": "ECSM playback: (playback - transistor) / |transistor| path delay",
    "paths": "counter paths: (STA - ngspice) / |ngspice| arrival",
}


# the path class is filled by the paths source alone, and only it
def sources_of(name):
    return [source for source in BINS if (source == "paths") == (name == "path")]


class PlotError(Exception):
    pass


# histogram CSV of alcurve histo
def read_samples(path):
    try:
        text = path.read_text()
    except OSError as error:
        raise PlotError(f"{path}: cannot read: {error.strerror} (run alcurve histo)")
    rows = list(csv.reader(text.splitlines()))
    if not rows or rows[0] != HEADER:
        raise PlotError(f"{path} line 1: header is not {','.join(HEADER)}")
    samples = []
    for line, row in enumerate(rows[1:], start=2):
        at = f"{path} line {line}"
        if len(row) != len(HEADER):
            raise PlotError(f"{at}: {len(row)} fields, expected {len(HEADER)}")
        record = dict(zip(HEADER, row))
        if record["class"] not in CLASSES:
            raise PlotError(f"{at}: unknown class {record['class']!r}")
        if record["source"] not in BINS:
            raise PlotError(f"{at}: unknown source {record['source']!r}")
        if record["source"] not in sources_of(record["class"]):
            raise PlotError(f"{at}: source {record['source']!r} gives no errors of class {record['class']!r}")
        try:
            error = float(record["error_pct"])
        except ValueError:
            raise PlotError(f"{at}: error_pct {record['error_pct']!r} is not a number")
        if not math.isfinite(error):
            raise PlotError(f"{at}: error_pct {record['error_pct']!r} is not finite")
        if record["miss"] not in ("true", "false"):
            raise PlotError(f"{at}: miss {record['miss']!r} is not true or false")
        record["error_pct"] = error
        record["miss"] = record["miss"] == "true"
        samples.append(record)
    if not samples:
        raise PlotError(f"{path}: no rows under the header")
    return samples


# same placing as alcurve histo: underflow, bins (the last closed), overflow
def place(value, low, width, count):
    high = low + width * count
    if value < low:
        return 0
    if value > high:
        return count + 1
    return 1 + min(int(math.floor((value - low) / width)), count - 1)


def counts(values, low, width, count):
    result = np.zeros(count + 2, dtype=int)
    for value in values:
        result[place(value, low, width, count)] += 1
    return result


def median(values):
    ordered = sorted(values)
    middle = len(ordered) // 2
    if len(ordered) % 2 == 0:
        return (ordered[middle - 1] + ordered[middle]) / 2.0
    return ordered[middle]


def panel(axes, source, samples):
    low, width, count = BINS[source]
    high = low + width * count
    # underflow and overflow bars sit outside the range, half a bin apart
    centres = np.concatenate(([low - width], low + width * (np.arange(count) + 0.5), [high + width]))
    passing = counts([s["error_pct"] for s in samples if not s["miss"]], low, width, count)
    missing = counts([s["error_pct"] for s in samples if s["miss"]], low, width, count)
    axes.bar(centres, passing, width=width * 0.95, color="tab:blue", label="within")
    if missing.any():
        axes.bar(centres, missing, width=width * 0.95, bottom=passing, color="tab:red", label="miss")
    for k in (0, count + 1):
        axes.bar(centres[k], passing[k] + missing[k], width=width * 0.95, fill=False, hatch="//",
                 edgecolor="0.3")
    axes.set_xlim(low - width * 2, high + width * 2)
    for edge in (low, high):
        axes.axvline(edge, color="0.6", linewidth=0.8)
    # range ends left unlabelled: the under and overflow labels stand there
    ticks = np.linspace(low, high, 5)[1:-1]
    axes.set_xticks(np.concatenate(([centres[0]], ticks, [centres[-1]])))
    axes.set_xticklabels([f"<{low:g}"] + [f"{t:g}" for t in ticks] + [f">{high:g}"], fontsize=8)
    axes.set_xlabel("error (%)")
    axes.set_ylabel("count")
    axes.grid(True, axis="y", alpha=0.3)
    errors = [s["error_pct"] for s in samples]
    signed = median(errors)
    axes.axvline(min(max(signed, low), high), color="0.2", linewidth=1.0, linestyle="--",
                 label=f"signed median {signed:+.3f} %")
    worst = max(samples, key=lambda s: abs(s["error_pct"]))
    misses = sum(1 for s in samples if s["miss"])
    axes.set_title(f"{DEFINITIONS[source]}\ncount {len(samples)}, median |error| "
                   f"{median([abs(e) for e in errors]):.3f} %, worst {worst['error_pct']:+.3f} %, "
                   f"{misses} misses", fontsize=8)
    axes.legend(fontsize=7, loc="best")


def empty_panel(axes, source):
    axes.text(0.5, 0.5, "no arcs", transform=axes.transAxes, ha="center", va="center", color="0.4")
    axes.set_title(DEFINITIONS[source], fontsize=8)
    axes.set_xticks([])
    axes.set_yticks([])


def class_plot(name, samples, corner, out, written):
    sources = sources_of(name)

    # up to two panels a row
    columns = min(len(sources), 2)
    rows = math.ceil(len(sources) / columns)
    figure, panels = plt.subplots(rows, columns, figsize=(5.0 * columns, 4.2 * rows), squeeze=False)
    for axes in panels.flat[len(sources):]:
        axes.set_axis_off()
    for axes, source in zip(panels.flat, sources):
        these = [s for s in samples if s["source"] == source]
        if these:
            panel(axes, source, these)
        else:
            empty_panel(axes, source)
    what = "counter paths" if name == "path" else f"{name} arcs"
    figure.suptitle(f"{what}, {corner}: signed errors in % of the reference", fontsize=10)
    figure.tight_layout()
    path = out / f"histo_{name}.png"
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    written.append(path)
    print(path)


def main():
    parser = argparse.ArgumentParser(description="Plot the error histograms of alcurve histo per arc class.")
    parser.add_argument("--build", default="build", help="build folder (default build)")
    parser.add_argument("--corner", default="tt", help="corner name (default tt)")
    parser.add_argument("--out", default=None, help="PNG folder (default BUILD/plots)")
    arguments = parser.parse_args()

    build = Path(arguments.build)
    out = Path(arguments.out) if arguments.out else build / "plots"
    path = build / "check" / f"histo_{arguments.corner}.csv"
    written = []
    try:
        samples = read_samples(path)
        out.mkdir(parents=True, exist_ok=True)
        for name in CLASSES:
            class_plot(name, [s for s in samples if s["class"] == name], arguments.corner, out, written)
    except PlotError as error:
        print(f"plot_histograms: {error}", file=sys.stderr)
        return 1
    print(f"plot_histograms: {len(written)} PNG files in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_ecsm.py: plot-sample waveforms and RC check plots
# ---------------------------------------------------------------------------

import argparse
import json
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

PICOSECONDS_PER_SECOND = 1e12
DPI = 120


class PlotError(Exception):
    pass


# input checks
def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PlotError(f"{what} is not a number: {value!r}")
    return float(value)


def numbers(value, what, count=None):
    if not isinstance(value, list):
        raise PlotError(f"{what} is not a list")
    values = [number(v, f"{what}[{k}]") for k, v in enumerate(value)]
    if count is not None and len(values) != count:
        raise PlotError(f"{what} has {len(values)} values, expected {count}")
    return values


def field(record, key, what):
    if not isinstance(record, dict) or key not in record:
        raise PlotError(f"{what}: no {key}")
    return record[key]


def close(a, b):
    return abs(a - b) <= 1e-9 * max(abs(a), abs(b), 1e-30)


def read_json(path):
    try:
        return json.loads(path.read_text())
    except OSError as error:
        raise PlotError(f"{path}: cannot read: {error.strerror}")
    except json.JSONDecodeError as error:
        raise PlotError(f"{path}: garbled JSON: {error}")


# raw results of one cell
def read_raw(path):
    raw = read_json(path)
    where = str(path)
    cell = field(raw, "cell", where)
    vdd = number(field(raw, "vdd", where), f"{where}: vdd")
    levels = numbers(field(raw, "levels", where), f"{where}: levels")
    if not levels or any(b <= a for a, b in zip(levels, levels[1:])):
        raise PlotError(f"{where}: levels are not ascending")
    edges = field(raw, "edges", where)
    if not isinstance(edges, list):
        raise PlotError(f"{where}: edges is not a list")
    for e, edge in enumerate(edges):
        at = f"{where}: edges[{e}]"
        for key in ("arc", "pin", "related_pin", "edge"):
            if not isinstance(field(edge, key, at), str):
                raise PlotError(f"{at}: {key} is not a string")
        if edge["edge"] not in ("rise", "fall"):
            raise PlotError(f"{at}: edge is {edge['edge']!r}, not rise or fall")
        at = f"{where}: {edge['arc']} {edge['edge']}"
        slews = numbers(field(edge, "index_1", at), f"{at}: index_1")
        loads = numbers(field(edge, "index_2", at), f"{at}: index_2")
        points = field(edge, "points", at)
        if not isinstance(points, list) or len(points) != len(slews) * len(loads):
            raise PlotError(f"{at}: points do not fill the {len(slews)} x {len(loads)} grid")
        for k, point in enumerate(points):
            i, j = divmod(k, len(loads))
            place = f"{at} point {i},{j}"
            for key in ("slew", "load", "tpre", "tin"):
                number(field(point, key, place), f"{place}: {key}")
            numbers(field(point, "crossings", place), f"{place}: crossings", len(levels))
            if not close(point["slew"], slews[i]) or not close(point["load"], loads[j]):
                raise PlotError(f"{place}: slew {point['slew']} load {point['load']} off the grid order")
        side = edge.get("side_states")
        if side is not None:
            count = len(field(side, "states", at))
            chosen = field(side, "chosen", at)
            if (not isinstance(chosen, list) or len(chosen) != len(points)
                    or any(not isinstance(k, int) or not 0 <= k < count for k in chosen)):
                raise PlotError(f"{at}: side_states.chosen is not one of {count} states a point")
    if not isinstance(cell, str):
        raise PlotError(f"{where}: cell is not a string")
    return raw, vdd, levels


# ngspice wrdata text
def read_wrdata(path):
    rows = []
    for line in path.read_text().splitlines():
        words = line.split()
        try:
            values = [float(w) for w in words]
        except ValueError:
            continue
        if len(values) >= 4:
            rows.append(values[:4])
    if not rows:
        raise PlotError(f"{path}: no wrdata rows")
    data = np.array(rows)
    return data[:, 0], data[:, 1], data[:, 2], data[:, 3]


def colours(count):
    return plt.cm.viridis(np.linspace(0.0, 0.85, max(count, 1)))


def save(figure, path, written, fixed=False):
    if not fixed:
        figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    written.append(path)
    print(path)


def level_axes(axes, vdd):
    axes.set_xlabel("time from input threshold crossing (ps)")
    axes.set_ylabel("output (V)")
    axes.set_ylim(-0.05 * vdd, 1.05 * vdd)
    axes.grid(True, alpha=0.3)


# ngspice waveforms under ECSM points
def waves(raw, vdd, levels, edge, run, out, written, missing):
    slews, loads = edge["index_1"], edge["index_2"]
    corners = [(0, 0), (0, len(loads) - 1), (len(slews) - 1, 0), (len(slews) - 1, len(loads) - 1)]
    volts = np.array(levels) * vdd
    figure, grid = plt.subplots(2, 2, figsize=(11, 8))
    gaps = []
    for (i, j), axes in zip(corners, grid.flat):
        point = edge["points"][i * len(loads) + j]
        tin = point["tin"]
        crossings = np.array(point["crossings"]) * PICOSECONDS_PER_SECOND
        label = edge["arc"]

        # every side state wrote its own waveform; the point's is the slowest
        side = edge.get("side_states")
        if side is not None:
            label = f"{label}~{side['chosen'][i * len(loads) + j]}"
        path = run / f"wave_{label}_{edge['edge']}_{i}_{j}.dat"
        title = f"slew {slews[i]:.4g} ns, load {loads[j]:.4g} pF"
        first, last = crossings.min(), crossings.max()
        low, high = first - 0.5 * (last - first), last + 0.25 * (last - first)
        shown = None
        if path.is_file():
            time, output, input_time, event = read_wrdata(path)
            output_time = (time - tin) * PICOSECONDS_PER_SECOND
            axes.plot((input_time - tin) * PICOSECONDS_PER_SECOND, event, "--", color="0.55", linewidth=1.0,
                      label=f"v({edge['related_pin']}) input")
            axes.plot(output_time, output, "-", color="tab:blue", linewidth=1.4,
                      label=f"v({edge['pin']}) ngspice")
            shown = output[(output_time >= low) & (output_time <= high)]
            gap = np.max(np.abs(np.interp(crossings, output_time, output) - volts))
            gaps.append(gap)
            title += f"\nlargest marker gap {gap * 1e3:.2f} mV"
        else:
            missing.append(path)
            print(f"plot_ecsm: no wrdata file {path}", file=sys.stderr)
            axes.text(0.5, 0.5, f"no wrdata file\n{path.name}", transform=axes.transAxes,
                      ha="center", va="center", color="tab:red")
        axes.plot(crossings, volts, "o", color="tab:red", markersize=5, markerfacecolor="none",
                  label="ECSM crossings")
        level_axes(axes, vdd)
        axes.set_xlim(low, high)
        if shown is not None:
            # overshoot kept in view
            bottom, top = axes.get_ylim()
            axes.set_ylim(min(bottom, shown.min() - 0.02 * vdd), max(top, shown.max() + 0.02 * vdd))
        axes.set_ylabel("voltage (V)")
        axes.set_title(title, fontsize=9)
        axes.legend(fontsize=7, loc="best")
    figure.suptitle(f"{raw['cell']} {raw['corner']}: {edge['arc']} {edge['edge']}, "
                    f"ngspice waveforms and ECSM crossings at the grid's corners", fontsize=10)
    name = f"{raw['cell']}_{edge['arc']}_{edge['edge']}_waves.png"

    # a fixed layout: tight_layout would draw every figure twice
    figure.subplots_adjust(left=0.07, right=0.98, bottom=0.07, top=0.87, wspace=0.2, hspace=0.45)
    save(figure, out / name, written, fixed=True)
    return gaps


# RC closed-form check
def ratio_error(measured, closed_form):
    if closed_form == 0.0:
        return float("nan")
    return 100.0 * (measured - closed_form) / abs(closed_form)


def summary_error(point, key):
    record = point.get(key)
    if not isinstance(record, dict):
        return None
    try:
        measured = number(record.get("measured"), key)
        closed_form = number(record.get("closed_form"), key)
    except PlotError:
        return None
    return ratio_error(measured, closed_form)


def read_rc(path):
    rc = read_json(path)
    where = str(path)
    vdd = number(field(rc, "vdd", where), f"{where}: vdd")
    levels = numbers(field(rc, "levels", where), f"{where}: levels")
    points = field(rc, "points", where)
    if not isinstance(points, list) or not points:
        raise PlotError(f"{where}: no points")
    for k, point in enumerate(points):
        at = f"{where}: points[{k}]"
        for key in ("slew", "load"):
            number(field(point, key, at), f"{at}: {key}")
        numbers(field(point, "measured", at), f"{at}: measured", len(levels))
        numbers(field(point, "closed_form", at), f"{at}: closed_form", len(levels))
    return rc, vdd, levels


def point_label(point):
    return f"slew {point['slew']:.4g} ns, load {point['load']:.4g} pF"


def rc_plots(rc, vdd, levels, corner, out, written):
    points = rc["points"]
    volts = np.array(levels) * vdd
    columns = min(3, len(points))
    rows = math.ceil(len(points) / columns)
    figure, grid = plt.subplots(rows, columns, figsize=(4.2 * columns, 3.6 * rows), squeeze=False)
    for axes in grid.flat[len(points):]:
        axes.set_visible(False)
    for point, axes in zip(points, grid.flat):
        axes.plot(np.array(point["closed_form"]) * PICOSECONDS_PER_SECOND, volts, "-", color="tab:blue",
                  linewidth=1.4, label="closed form")
        axes.plot(np.array(point["measured"]) * PICOSECONDS_PER_SECOND, volts, "o", color="tab:red",
                  markersize=4, markerfacecolor="none", label="ngspice crossings")
        level_axes(axes, vdd)
        notes = []
        for key, name in (("half", "50 %"), ("ten_ninety", "10-90 %"), ("energy", "energy")):
            error = summary_error(point, key)
            if error is not None:
                notes.append(f"{name} {error:+.2f} %")
        title = point_label(point)
        if notes:
            title += "\n" + ", ".join(notes)
        axes.set_title(title, fontsize=8)
        axes.legend(fontsize=7, loc="lower right")
    figure.suptitle(f"RC {corner}: ngspice crossings over the closed form", fontsize=10)
    save(figure, out / f"rc_{corner}_closed_form.png", written)

    figure, (relative, absolute) = plt.subplots(1, 2, figsize=(12, 5))
    fractions = np.array(levels) * 100.0
    for point, colour in zip(points, colours(len(points))):
        pairs = list(zip(point["measured"], point["closed_form"]))
        relative.plot(fractions, [ratio_error(m, c) for m, c in pairs], "-o", color=colour,
                      markersize=4, label=point_label(point))
        absolute.plot(fractions, [(m - c) * PICOSECONDS_PER_SECOND for m, c in pairs], "-o", color=colour,
                      markersize=4, label=point_label(point))
    relative.set_ylabel("error (% of closed-form crossing time)")
    absolute.set_ylabel("error, ngspice minus closed form (ps)")
    for axes in (relative, absolute):
        axes.axhline(0.0, color="0.4", linewidth=0.8)
        axes.set_xlabel("output level (% of VDD)")
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=7, loc="best")
    figure.suptitle(f"RC {corner}: ngspice crossings against the closed form, each level\n"
                    "(crossing times from the input threshold crossing; near it the % runs large)",
                    fontsize=10)
    save(figure, out / f"rc_{corner}_error.png", written)


def main():
    parser = argparse.ArgumentParser(description="Plot ECSM waveforms from Alcurve raw results.")
    parser.add_argument("--build", default="build", help="build folder (default build)")
    parser.add_argument("--corner", default="tt", help="corner name (default tt)")
    parser.add_argument("--out", default=None, help="PNG folder (default BUILD/plots)")
    arguments = parser.parse_args()

    build = Path(arguments.build)
    out = Path(arguments.out) if arguments.out else build / "plots"
    raw_folder = build / arguments.corner / "raw"
    run_folder = build / arguments.corner / "run"
    written = []
    missing = []
    try:
        raw_paths = sorted(raw_folder.glob("*.json"))
        if not raw_paths:
            raise PlotError(f"{raw_folder}: no raw results (run alcurve sim)")
        if run_folder.is_dir():
            for run in sorted(p for p in run_folder.iterdir() if p.is_dir()):
                if not (raw_folder / f"{run.name}.json").is_file():
                    raise PlotError(f"{raw_folder / (run.name + '.json')}: missing, its run folder exists")
        cells = [(path, *read_raw(path)) for path in raw_paths]
        out.mkdir(parents=True, exist_ok=True)
        gaps = []
        for path, raw, vdd, levels in cells:
            for edge in raw["edges"]:
                gaps += waves(raw, vdd, levels, edge, run_folder / raw["cell"], out, written, missing)

        rc_path = build / arguments.corner / "rc" / "rc.json"
        if rc_path.is_file():
            rc, vdd, levels = read_rc(rc_path)
            rc_plots(rc, vdd, levels, arguments.corner, out, written)
        else:
            print(f"plot_ecsm: {rc_path} absent (alcurve rc not run), RC plots skipped")
    except PlotError as error:
        print(f"plot_ecsm: {error}", file=sys.stderr)
        return 1

    if gaps:
        print(f"plot_ecsm: largest gap between an ECSM crossing and its wrdata waveform {max(gaps) * 1e3:.3f} mV")
    if missing:
        print(f"plot_ecsm: {len(missing)} wrdata files missing", file=sys.stderr)
    print(f"plot_ecsm: {len(written)} PNG files in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

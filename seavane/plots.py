"""Datasheet plots"""

import argparse
import csv
import os
import sys

from seavane import ramp, timing
from seavane.record import RAMP_CORNER, RAMP_SPAN_MV, RecordError, read_data

LINEARITY = "build/linearity/linearity.csv"
LINEARITY_COLUMNS = ["corner", "record", "code", "dnl_lsb", "inl_lsb"]
CODES = 8
PLOTS = ("thresholds", "ramp", "linearity")
WIDTH_IN, DPI = 6.0, 100
LARGEST_PNG = 100 * 1024
CORNER_COLOURS = {"tt": "#1f77b4", "ss_hot": "#d62728", "ss_cold": "#9467bd", "ff_cold": "#2ca02c"}

# signoff labels a bench's netlist "schematic" while any block in it runs from its schematic
NETLISTS = {
    "schematic": "transistors, schematic with the drawn blocks extracted",
    "configured": "transistors, as configured, drawn blocks extracted",
    "layout": "transistors, extracted layout",
}


class PlotError(Exception):
    """A plot whose input is missing or unreadable."""


def netlist_of(path, rows):
    labels = {row["netlist"] for row in rows}
    if len(labels) != 1 or not labels <= NETLISTS.keys():
        raise PlotError(f"{path}: netlist labels {sorted(labels)}, expected one of {sorted(NETLISTS)}")
    return NETLISTS[labels.pop()]


def number(path, row, column):
    try:
        return float(row[column])
    except (KeyError, TypeError, ValueError):
        raise PlotError(f"{path}: {column} of {row} is no number")


def read_linearity(path):
    """DNL and INL by code of each (corner, record), and the file's own title line if any."""
    if not os.path.isfile(path):
        raise PlotError(f"{path} is missing: the model's linearity record has not been made")
    with open(path, newline="") as handle:
        lines = handle.read().splitlines()
    title = ""
    if lines and lines[0].startswith("#"):
        title = lines.pop(0).lstrip("#").strip()
    reader = csv.DictReader(lines)
    if reader.fieldnames != LINEARITY_COLUMNS:
        raise PlotError(f"{path}: columns {reader.fieldnames}, expected {LINEARITY_COLUMNS}")

    series = {}
    for line, row in enumerate(reader, start=2):
        try:
            code = int(row["code"])
            dnl, inl = float(row["dnl_lsb"]), float(row["inl_lsb"])
        except (TypeError, ValueError):
            raise PlotError(f"{path}:{line}: unparsed line {row}")
        if not 0 <= code < CODES:
            raise PlotError(f"{path}:{line}: code {code} outside 0 to {CODES - 1}")
        if not (row["corner"] and row["record"]):
            raise PlotError(f"{path}:{line}: no corner or record")
        points = series.setdefault((row["corner"], row["record"]), {})
        if code in points:
            raise PlotError(f"{path}:{line}: code {code} twice for {row['corner']}, {row['record']}")
        points[code] = (dnl, inl)
    if not series:
        raise PlotError(f"{path}: no rows")
    return title, {key: sorted((code, *values) for code, values in points.items())
                   for key, points in series.items()}


def extremes(points):
    """Largest DNL and INL in magnitude, with their sign, and the codes where they fall."""
    dnl = max(points, key=lambda point: abs(point[1]))
    inl = max(points, key=lambda point: abs(point[2]))
    return {"dnl_lsb": dnl[1], "dnl_code": dnl[0], "inl_lsb": inl[2], "inl_code": inl[0]}


def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise PlotError("matplotlib is missing: make plots installs it in build/plotenv")
    matplotlib.use("Agg")
    import matplotlib.pyplot

    matplotlib.pyplot.rcParams.update({"font.size": 9, "axes.titlesize": 10, "legend.fontsize": 8})
    return matplotlib.pyplot


def caption(figure, text):
    text = text[:1].upper() + text[1:]
    figure.text(0.5, 0.005, text, ha="center", va="bottom", fontsize=8, color="#444444")


def save(figure, path):
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    size = os.path.getsize(path)
    print(f"wrote {path}, {size // 1024} kB")
    if size > LARGEST_PNG:
        raise PlotError(f"{path} is {size // 1024} kB, above {LARGEST_PNG // 1024} kB")


def plot_thresholds(data, out):
    path = os.path.join(data, "thresholds.csv")
    run, rows = read_data(path)
    netlist = netlist_of(path, rows)
    corners = list(dict.fromkeys(row["corner"] for row in rows))
    counts = {row["samples"] for row in rows}
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(WIDTH_IN, 3.6))

    # Draw each corner's mean and 3 sigma band beside the others
    spread = 0.6 / max(1, len(corners) - 1)
    for offset, corner in enumerate(corners):
        for index, name in enumerate(timing.SLICE_NAMES):
            matches = [row for row in rows if row["slice"] == name and row["corner"] == corner]
            if len(matches) != 1:
                raise PlotError(f"{path}: {len(matches)} rows for slice {name} at {corner}")
            row = matches[0]
            x = index - 0.3 + offset * spread
            mean, low, high = (number(path, row, column) for column in ("mean_mv", "low_mv", "high_mv"))
            colour = CORNER_COLOURS.get(corner, "black")
            axes.plot([x, x], [low, high], color=colour, linewidth=3, alpha=0.45,
                      solid_capstyle="butt")
            axes.plot([x], [mean], "o", color=colour, markersize=4,
                      label=corner if index == 0 else None)
            if row["nominal_mv"]:
                axes.plot([x], [number(path, row, "nominal_mv")], "x", color=colour, markersize=5)

    # Mark the limits
    for limit in (-4.0, 4.0):
        axes.axhline(limit, color="#b00000", linestyle="--", linewidth=1)
    axes.text(len(timing.SLICE_NAMES) - 0.5, 4.0, "limit \u00b14 mV", color="#b00000",
              ha="right", va="bottom", fontsize=8)
    axes.axhline(0.0, color="#999999", linewidth=0.5)
    axes.set_xticks(range(len(timing.SLICE_NAMES)))
    axes.set_xticklabels([f"{threshold:+g}" for threshold in timing.THRESHOLDS_MV])
    axes.set_xlim(-0.6, len(timing.SLICE_NAMES) - 0.4)
    axes.set_ylim(-5.0, 5.0)
    axes.set_xlabel("slice threshold (mV)")
    axes.set_ylabel("threshold error (mV)")
    axes.set_title(f"Threshold error of {'/'.join(sorted(counts))} mismatch samples, "
                   "mean and mean \u00b1 3\u03c3")
    axes.legend(loc="lower left", ncol=len(corners), frameon=False)
    axes.grid(axis="y", linewidth=0.3)
    caption(figure, f"{run}, {netlist}")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, os.path.join(out, "threshold_error.png"))
    plt.close(figure)


def plot_ramp(data, out):
    path = os.path.join(data, f"ramp_{RAMP_CORNER}.csv")
    run, rows = read_data(path)
    netlist = netlist_of(path, rows)
    levels = [number(path, row, "level_mv") for row in rows]
    codes, overs, unders = ([int(number(path, row, column)) for row in rows]
                            for column in ("code", "over", "under"))
    plt = pyplot()
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH_IN, 4.2),
                                          gridspec_kw={"height_ratios": [3, 1]})

    # Draw the ideal quantiser under the codes
    edges = [-RAMP_SPAN_MV] + list(timing.THRESHOLDS_MV) + [RAMP_SPAN_MV]
    steps = [ramp.ideal_code(edge + 1e-3) for edge in edges[:-1]] + [CODES - 1]
    upper.step(edges, steps, where="post", color="#999999", linewidth=1.5, label="ideal quantiser")
    upper.plot(levels, codes, ".", color="#1f77b4", markersize=5, label="code")
    upper.set_ylabel("CODE")
    upper.set_yticks(range(CODES))
    step = (levels[-1] - levels[0]) / max(1, len(levels) - 1)
    upper.set_title(f"Ramp at {RAMP_CORNER}, 50 MS/s, {step:.2g} mV a sample")
    upper.legend(loc="upper left", frameon=False)
    upper.grid(linewidth=0.3)

    # Draw the window flags
    lower.step(levels, overs, where="mid", color="#d62728", label="OVER")
    lower.step(levels, unders, where="mid", color="#2ca02c", linestyle="--", label="UNDER")
    lower.set_yticks([0, 1])
    lower.set_ylim(-0.2, 1.3)
    lower.set_xlabel("VIN (mV)")
    lower.legend(loc="center right", ncol=2, frameon=False)
    lower.grid(linewidth=0.3)
    caption(figure, f"{run}, {netlist}")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, os.path.join(out, "ramp_transfer.png"))
    plt.close(figure)


def plot_linearity(path, out):
    title, series = read_linearity(path)
    plt = pyplot()
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH_IN, 4.2))

    # Draw DNL and INL of every record
    for (corner, record), points in sorted(series.items()):
        found = extremes(points)
        label = (f"{corner}, {record}: DNL {found['dnl_lsb']:+.3f}, "
                 f"INL {found['inl_lsb']:+.3f} LSB")
        codes = [point[0] for point in points]
        colour = CORNER_COLOURS.get(corner)
        upper.plot(codes, [point[1] for point in points], "o-", color=colour, markersize=3)
        lower.plot(codes, [point[2] for point in points], "o-", color=colour, markersize=3, label=label)
    for axes, name in ((upper, "DNL (LSB)"), (lower, "INL (LSB)")):
        axes.axhline(0.0, color="#999999", linewidth=0.5)
        axes.set_ylabel(name)
        axes.grid(linewidth=0.3)
    lower.set_xticks(range(CODES))
    lower.set_xlabel("CODE")
    upper.set_title("DNL and INL per code")
    lower.legend(loc="upper right", frameon=False, fontsize=6)
    caption(figure, f"Python model, {title or path}")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, os.path.join(out, "linearity.png"))
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="seavane.plots")
    parser.add_argument("data", help="folder of the recorded CSV files, doc/data")
    parser.add_argument("out", help="folder of the PNG files, doc")
    parser.add_argument("plots", nargs="*", help=f"plots to make, of {', '.join(PLOTS)} (default: all)")
    parser.add_argument("--linearity", default=LINEARITY, help="the model's DNL and INL by code")
    arguments = parser.parse_args(argv)
    chosen = arguments.plots or list(PLOTS)
    unknown = [name for name in chosen if name not in PLOTS]
    if unknown:
        parser.error(f"unknown plots {', '.join(unknown)}: choose from {', '.join(PLOTS)}")
    try:
        os.makedirs(arguments.out, exist_ok=True)
        if "thresholds" in chosen:
            plot_thresholds(arguments.data, arguments.out)
        if "ramp" in chosen:
            plot_ramp(arguments.data, arguments.out)
        if "linearity" in chosen:
            plot_linearity(arguments.linearity, arguments.out)
    except (PlotError, RecordError, OSError) as problem:
        print(f"seavane.plots: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Datasheet tables of a recorded run"""

import argparse
import csv
import math
import os
import sys

from seavane.record import HEADER

ROW_COLUMNS = ["configuration", "row", "about", "value", "unit", "corners", "where", "min", "max",
               "stretch", "netlist", "status"]
THRESHOLD_COLUMNS = ["slice", "threshold_mv", "corner", "samples", "mean_mv", "sigma_mv", "low_mv",
                     "high_mv", "nominal_mv", "netlist"]
BUDGET_TERMS = ["injection", "compression", "kickback", "systematic", "memory", "latch_sigma", "preamp_sigma",
                "capacitor_sigma", "noise", "random_sigma", "bound", "margin"]
BUDGET_COLUMNS = ["corner", "slice", "threshold_mv"] + [f"{term}_mv" for term in BUDGET_TERMS]
MODEL_COLUMNS = ["corner", "slice", "threshold_mv", "model_mv", "transistors_mv", "difference_mv", "agree_mv"]

# Labels that signoff gives a bench's netlist. It says "schematic" while any block of the bench
# runs from its schematic, although the drawn blocks in it run extracted.
NETLISTS = {
    "schematic": "schematic, drawn blocks extracted",
    "configured": "drawn cell extracted",
    "layout": "extracted layout",
}

# Phase timing rows, in the order of their events in a cycle
TIMING_ROWS = ["phi1_first", "short_window", "no_overlap", "latch_delay", "strobe_width", "latch_window"]

# Comments that the datasheet's include directives cut the file at
MARKERS = {part: f".. part: {part}\n" for part in ("timing", "rows", "thresholds", "budget", "model", "end")}

CONFIGURATION_TITLES = {
    "seavane": "Rows of the channel (signoff/seavane.toml)",
    "slice_p3": "Rows of the drawn +24 mV slice (signoff/slice_p3.toml)",
}


class DatasheetError(Exception):
    """Recorded figures that are missing or unreadable."""


def read_recorded(path, columns):
    """Run name and rows of a CSV file that seavane.record wrote, with its columns checked."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path} is missing: run make record first")
    with open(path, newline="") as handle:
        match = HEADER.match(handle.readline().rstrip("\n"))
        if not match:
            raise DatasheetError(f"{path}: the first line does not name the run that made it")
        reader = csv.DictReader(handle)
        found = reader.fieldnames or []
        unknown = [name for name in found if name not in columns]
        missing = [name for name in columns if name not in found]
        if unknown:
            raise DatasheetError(f"{path}: unknown column(s) {', '.join(unknown)}")
        if missing:
            raise DatasheetError(f"{path}: missing column(s) {', '.join(missing)}")
        rows = []
        for line, row in enumerate(reader, start=3):
            if None in row or None in row.values():
                raise DatasheetError(f"{path}:{line}: {len(found)} cells expected")
            row["line"] = line
            rows.append(row)
    if not rows:
        raise DatasheetError(f"{path}: no rows")
    return match.group("run"), rows


def number(path, row, column, blank=False):
    """A finite number of one cell, or None for a blank cell where one is allowed."""
    text = row[column].strip()
    if blank and text == "":
        return None
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise DatasheetError(f"{path}:{row['line']}: {column} {row[column]!r} is not a number")
    return value


def figure(value, signed=False):
    """Three significant digits, trailing zeros kept, and whole counts as they are."""
    sign = "+" if signed and value != 0 else ""
    if value == int(value) and abs(value) < 1000:
        return f"{int(value):{sign}d}"
    text = f"{value:{sign}#.3g}".rstrip(".")
    if "e" in text:
        mantissa, exponent = text.split("e")
        text = f"{mantissa.rstrip('.')}e{int(exponent)}"
    return text


def with_unit(text, unit):
    return f"{text} {unit}" if unit else text


def limit_text(low, high, unit):
    if low is not None and high is not None:
        if low == -high:
            return with_unit(f"+/-{high:g}", unit)
        return with_unit(f"{low:g} to {high:g}", unit)
    if low is not None:
        return "at least " + with_unit(f"{low:g}", unit)
    return "at most " + with_unit(f"{high:g}", unit)


def status_text(path, row, measured):
    """Met, missed or not measured, as the recorded run judged it."""
    status = row["status"].strip()
    if not measured:
        if status != "not measured":
            raise DatasheetError(f"{path}:{row['line']}: row {row['row']} has no figure "
                                 f"but reads {status!r}")
        return "not measured in this run"
    if status.startswith("met"):
        verdict = "met"
    elif status.startswith("missed"):
        verdict = "missed"
    else:
        raise DatasheetError(f"{path}:{row['line']}: row {row['row']} has status {status!r}")
    if row["stretch"] == "yes":
        verdict += " (stretch)"
    return verdict


def corner_text(row):
    """Worst corners, with any parameter that the row fixes beyond them."""
    corners = ", ".join(row["corners"].split())
    extra = [word for word in row["where"].replace(",", " ").split() if "=" in word]
    return f"{corners} ({', '.join(extra)})" if extra else corners


def table_rows(path, rows):
    """Cells of each recorded row: name, figure, limit, worst, corner, netlist, status."""
    cells = []
    for row in rows:
        if row["stretch"] not in ("yes", "no"):
            raise DatasheetError(f"{path}:{row['line']}: stretch {row['stretch']!r} is neither yes nor no")
        low = number(path, row, "min", blank=True)
        high = number(path, row, "max", blank=True)
        if low is None and high is None:
            raise DatasheetError(f"{path}:{row['line']}: row {row['row']} has no limit")
        value = number(path, row, "value", blank=True)
        measured = value is not None
        status = status_text(path, row, measured)
        if measured:
            worst = with_unit(figure(value, signed=None not in (low, high) and low == -high), row["unit"])
            corner = corner_text(row)
            netlist = NETLISTS.get(row["netlist"], row["netlist"])
        else:
            worst, corner, netlist = "not measured", "", ""
        cells.append({"configuration": row["configuration"], "row": row["row"],
                      "cells": [f"``{row['row']}``", row["about"], limit_text(low, high, row["unit"]),
                                worst, corner, netlist, status]})
    return cells


def list_table(title, header, body, widths=None):
    """An RST list-table."""
    lines = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for cells in [header] + body:
        for index, cell in enumerate(cells):
            lines.append(("   * - " if index == 0 else "     - ") + (cell if cell else ""))
    return [line.rstrip() for line in lines] + [""]


def row_tables(path, run, rows):
    cells = table_rows(path, rows)
    header = ["Row", "Figure", "Limit", "Worst", "Corner", "Netlist", "Status"]
    lines = []

    # Phase timing, in the order of the cycle
    lines.append(MARKERS["timing"])
    by_name = {entry["row"]: entry for entry in cells if entry["configuration"] == "seavane"}
    missing = [name for name in TIMING_ROWS if name not in by_name]
    if missing:
        raise DatasheetError(f"{path}: no timing row {', '.join(missing)}")
    body = [by_name[name]["cells"] for name in TIMING_ROWS]
    lines += list_table(f"Phase timing at 50 MS/s, {run}", header, body, [14, 30, 12, 10, 10, 14, 10])

    # The other rows of each configuration
    lines.append(MARKERS["rows"])
    timing = [by_name[name] for name in TIMING_ROWS]
    for configuration in dict.fromkeys(entry["configuration"] for entry in cells):
        title = CONFIGURATION_TITLES.get(configuration, f"Rows of signoff/{configuration}.toml")
        body = [entry["cells"] for entry in cells
                if entry["configuration"] == configuration and entry not in timing]
        lines += list_table(f"{title}, {run}", header, body, [14, 30, 12, 10, 10, 14, 10])
    return lines


def threshold_table(path, run, rows):
    labels = {row["netlist"] for row in rows}
    netlists = ", ".join(NETLISTS.get(label, label) for label in sorted(labels))
    nominal = any(row["nominal_mv"].strip() for row in rows)
    header = ["Threshold", "Corner", "Samples", "Mean", "Sigma", "Mean - 3 sigma", "Mean + 3 sigma"]
    if nominal:
        header.append("Nominal")

    body = []
    for row in rows:
        threshold = number(path, row, "threshold_mv")
        samples = number(path, row, "samples")
        cells = [f"{threshold:+g} mV" if threshold else "0 mV", row["corner"], f"{samples:g}",
                 f"{number(path, row, 'mean_mv'):+.2f} mV", f"{number(path, row, 'sigma_mv'):.2f} mV",
                 f"{number(path, row, 'low_mv'):+.2f} mV", f"{number(path, row, 'high_mv'):+.2f} mV"]
        if nominal:
            value = number(path, row, "nominal_mv", blank=True)
            cells.append("not run" if value is None else f"{value:+.3f} mV")
        body.append(cells)
    return list_table(f"Threshold error by slice and corner ({netlists}), {run}", header, body)


def threshold_label(path, row):
    threshold = number(path, row, "threshold_mv")
    return f"{threshold:+g} mV" if threshold else "0 mV"


def budget_table(path, run, rows):
    header = ["Threshold", "Corner", "Systematic", "Memory", "Latch sigma", "Preamplifier sigma",
              "Capacitor sigma", "Noise", "Total sigma", "Bound", "Margin"]
    body = []
    for row in rows:
        values = {term: number(path, row, f"{term}_mv") for term in BUDGET_TERMS}
        body.append([threshold_label(path, row), row["corner"], f"{values['systematic']:+.2f}",
                     f"{values['memory']:+.2f}", f"{values['latch_sigma']:.2f}", f"{values['preamp_sigma']:.2f}",
                     f"{values['capacitor_sigma']:.3f}", f"{values['noise']:.2f}",
                     f"{values['random_sigma']:.2f}", f"{values['bound']:.2f}", f"{values['margin']:+.2f}"])
    return list_table(f"Error budget of each slice in mV at VIN (model, fitted at each corner), {run}",
                      header, body)


def model_table(path, run, rows):
    header = ["Threshold", "Corner", "Model", "Transistors", "Model - transistors"]
    body = [[threshold_label(path, row), row["corner"], f"{number(path, row, 'model_mv'):+.3f} mV",
             f"{number(path, row, 'transistors_mv'):+.3f} mV", f"{number(path, row, 'difference_mv'):+.3f} mV"]
            for row in rows]
    agreement = {}
    for row in rows:
        agreement[row["corner"]] = number(path, row, "agree_mv")
    worst = ", ".join(f"{corner} {value:.3f} mV" for corner, value in agreement.items())
    return list_table(f"Mean threshold error, model against the nominal staircase on the transistors "
                      f"(worst per corner: {worst}), {run}", header, body)


def generate(source, destination, command):
    """Write the datasheet's tables from the recorded CSV files."""
    rows_path = os.path.join(source, "rows.csv")
    thresholds_path = os.path.join(source, "thresholds.csv")
    run, rows = read_recorded(rows_path, ROW_COLUMNS)
    threshold_run, thresholds = read_recorded(thresholds_path, THRESHOLD_COLUMNS)
    if threshold_run != run:
        raise DatasheetError(f"{rows_path} is from {run!r} and {thresholds_path} from {threshold_run!r}")
    budget_path = os.path.join(source, "budget.csv")
    model_path = os.path.join(source, "model.csv")
    budget_run, budget = read_recorded(budget_path, BUDGET_COLUMNS)
    model_run, agreement = read_recorded(model_path, MODEL_COLUMNS)
    for other_path, other_run in ((budget_path, budget_run), (model_path, model_run)):
        if other_run != run:
            raise DatasheetError(f"{rows_path} is from {run!r} and {other_path} from {other_run!r}")

    # Build every table before writing, so a bad input leaves the old file in place
    lines = [f'.. Generated by {command} from the sign-off run "{run}". Do not edit.', ""]
    lines += row_tables(rows_path, run, rows)
    lines.append(MARKERS["thresholds"])
    lines += threshold_table(thresholds_path, run, thresholds)
    lines.append(MARKERS["budget"])
    lines += budget_table(budget_path, run, budget)
    lines.append(MARKERS["model"])
    lines += model_table(model_path, run, agreement)
    lines.append(MARKERS["end"])
    with open(destination, "w") as handle:
        handle.write("\n".join(lines))
    print(f"wrote {destination}: {len(rows)} rows and {len(thresholds)} threshold lines of {run}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="seavane.datasheet")
    parser.add_argument("source", help="folder of the recorded CSV files, doc/data")
    parser.add_argument("destination", help="RST file of the tables, doc/datasheet_rows.rst")
    arguments = parser.parse_args(argv)
    command = f"python3 -m seavane.datasheet {arguments.source} {arguments.destination}"
    try:
        generate(arguments.source, arguments.destination, command)
    except (DatasheetError, OSError) as problem:
        print(f"seavane.datasheet: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

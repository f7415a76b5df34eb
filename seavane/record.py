"""Datasheet figures of a sign-off run"""

import argparse
import csv
import glob
import json
import math
import os
import re
import sys
import tomllib

from seavane import ramp, timing
from seavane.thresholds import MeasurementError, summarize

THRESHOLDS_BENCH = "thresholds"
RAMP_BENCH = "ramp"
RAMP_CORNER = "tt"
RAMP_SPAN_MV = 34.0
FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)$")
RAMP_LINE = re.compile(
    r"^sample\s+(\d+) vin\s+([-+]?\d+(?:\.\d*)?) mV code (\d) over ([01]) under ([01]) ideal (\d)$")
HEADER = re.compile(r'^# Generated from the sign-off run "(?P<run>[^"]+)" by: (?P<command>.+)$')


class RecordError(Exception):
    """A sign-off run whose figures cannot be recorded."""


def read_configuration(root, path):
    """Corners and rows of one configuration, with its included files."""
    with open(os.path.join(root, path), "rb") as handle:
        configuration = tomllib.load(handle)
    corners, rows = [], []
    includes = configuration.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        inner_corners, inner_rows = read_configuration(root, include)
        corners += inner_corners
        rows += inner_rows
    corners += [corner["name"] for corner in configuration.get("corner", [])]
    rows += configuration.get("spec", [])
    return corners, rows


def configurations(root):
    """Names and paths of the sign-off configurations of a project."""
    paths = sorted(glob.glob(os.path.join(root, "signoff", "*.toml")))
    found = {}
    for path in paths:
        name = os.path.basename(path)[:-len(".toml")]
        if not name.endswith(".limits"):
            found[name] = os.path.relpath(path, root)
    if not found:
        raise RecordError(f"no sign-off configuration in {os.path.join(root, 'signoff')}")
    return found


def read_values(path):
    """Figures of values.csv by row, each as (where, value, unit, netlist)."""
    if not os.path.isfile(path):
        raise RecordError(f"{path} is missing")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise RecordError(f"{path}: unexpected columns {reader.fieldnames}")
        for line, entry in enumerate(reader, start=2):
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise RecordError(f"{path}:{line}: row {entry['row']} has no figure ({entry['value']!r})")
            if not math.isfinite(value):
                raise RecordError(f"{path}:{line}: row {entry['row']} reads {entry['value']}")
            values.setdefault(entry["row"], []).append(
                (entry["where"], value, entry["unit"], entry["netlist"]))
    return values


def read_table(path):
    """Limit, worst figure and status of table.md by the row's description."""
    if not os.path.isfile(path):
        raise RecordError(f"{path} is missing")
    rows = {}
    with open(path) as handle:
        lines = handle.read().splitlines()
    if len(lines) < 2 or not lines[0].startswith("| Row | Limit | Worst |"):
        raise RecordError(f"{path}: not a sign-off table")
    for number, line in enumerate(lines[2:], start=3):
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise RecordError(f"{path}:{number}: unparsed line {line!r}")
        rows[cells[0]] = {"limit": cells[1], "worst": cells[2], "status": cells[7]}
    return rows


def read_report(path):
    """Figures of report.json."""
    if not os.path.isfile(path):
        raise RecordError(f"{path} is missing")
    try:
        with open(path) as handle:
            return json.load(handle)["figures"]
    except (ValueError, KeyError) as problem:
        raise RecordError(f"{path}: unreadable report ({problem})")


def log_lines(path):
    """Numbered lines of a post log that are not blank."""
    if not os.path.isfile(path):
        raise RecordError(f"{path} is missing")
    with open(path) as handle:
        lines = handle.read().splitlines()
    return [(number, line.strip()) for number, line in enumerate(lines, start=1) if line.strip()]


MODEL_BENCH = "model"
BUDGET_BENCH = "model_budget"
BUDGET_TERMS = ["injection", "compression", "kickback", "systematic", "memory", "latch_sigma", "preamp_sigma",
                "capacitor_sigma", "noise", "random_sigma", "bound", "margin"]
SLICE_NAMES = ["m3", "m2", "m1", "z0", "p1", "p2", "p3"]


def read_command_figures(path):
    """The 'name = number' lines of a command bench's log; its 'bench: ...' progress lines are skipped."""
    return read_figures(path, skip=re.compile(r"^\w+: "))


def command_log(folder, bench, corner):
    return os.path.join(folder, "spec", bench, corner, "command.log")


def record_budget(folder, corners):
    """Each slice's error budget at each corner, from the model_budget bench."""
    records = []
    for corner in corners:
        figures = read_command_figures(command_log(folder, BUDGET_BENCH, corner))
        for name, threshold in zip(SLICE_NAMES, range(-24, 25, 8)):
            record = {"corner": corner, "slice": name, "threshold_mv": threshold}
            for term in BUDGET_TERMS:
                key = f"budget_{name}_{term}_mv"
                if key not in figures:
                    raise RecordError(f"{command_log(folder, BUDGET_BENCH, corner)}: no figure {key}")
                record[f"{term}_mv"] = f"{figures[key]:.4f}"
            records.append(record)
        print(f"  budget at {corner}: worst bound {max(float(r['bound_mv']) for r in records[-7:]):.3f} mV")
    return records


def record_model(folder, corners):
    """Model and transistor mean error of each slice at each corner, from the model bench."""
    records = []
    for corner in corners:
        path = command_log(folder, MODEL_BENCH, corner)
        figures = read_command_figures(path)
        for name, threshold in zip(SLICE_NAMES, range(-24, 25, 8)):
            keys = [f"model_err_{name}_mv", f"transistor_err_{name}_mv"]
            for key in keys + ["agree_mv"]:
                if key not in figures:
                    raise RecordError(f"{path}: no figure {key}")
            records.append({"corner": corner, "slice": name, "threshold_mv": threshold,
                            "model_mv": f"{figures[keys[0]]:.4f}", "transistors_mv": f"{figures[keys[1]]:.4f}",
                            "difference_mv": f"{figures[keys[0]] - figures[keys[1]]:+.4f}",
                            "agree_mv": f"{figures['agree_mv']:.4f}"})
        print(f"  model at {corner}: agreement {figures['agree_mv']:.3f} mV")
    return records


def read_figures(path, skip=None):
    """The 'name = number' lines of a post log, and nothing else but the lines that skip matches."""
    figures = {}
    for number, text in log_lines(path):
        if skip is not None and skip.match(text):
            continue
        match = FIGURE_LINE.match(text)
        try:
            value = float(match.group(2)) if match else None
        except ValueError:
            value = None
        if value is None or not math.isfinite(value):
            raise RecordError(f"{path}:{number}: unparsed line {text!r}")
        figures[match.group(1)] = value
    return figures


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def margin(row, value):
    """Distance of a figure inside its limits, negative outside."""
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    if not margins:
        raise RecordError(f"row {row['name']} has no limit")
    return min(margins)


def corner_of(where):
    return where.split(",")[0].split()[0]


def worst(row, entries):
    """Worst figure of a row, every corner that gives it, and its entry."""
    least = min(margin(row, value) for _, value, _, _ in entries)
    chosen = [entry for entry in entries if margin(row, entry[1]) == least]
    corners = []
    for where, _, _, _ in chosen:
        if corner_of(where) not in corners:
            corners.append(corner_of(where))
    return chosen[0], corners


def close(a, b, tolerance):
    return abs(a - b) <= tolerance * max(1.0, abs(a), abs(b))


def record_rows(configuration, rows, values, table, report):
    """Every row's figure at its worst corner, or the reason it has none."""
    records = []
    for row in rows:
        name, about = row["name"], row.get("about", row["name"])
        if about not in table:
            raise RecordError(f"{configuration}: row {name} ({about!r}) is not in the run's table: "
                              "the configuration does not match the run")
        printed = table[about]
        if printed["limit"] != limit_text(row):
            raise RecordError(f"{configuration}: row {name} has limit {limit_text(row)!r} here and "
                              f"{printed['limit']!r} in the run")
        record = {"configuration": configuration, "row": name, "about": about,
                  "min": row.get("min", ""), "max": row.get("max", ""),
                  "stretch": "yes" if row.get("stretch") else "no", "status": printed["status"]}

        if name not in values:
            if printed["worst"] or printed["status"] != "not measured":
                raise RecordError(f"{configuration}: row {name} has no figure in values.csv "
                                  f"but the table reads {printed['worst']!r} ({printed['status']})")
            print(f"  {configuration} {name}: not measured in this run")
            record.update(value="", unit=row.get("unit", ""), corners="", where="", netlist="")
            records.append(record)
            continue

        (where, value, unit, netlist), corners = worst(row, values[name])
        tool = report.get(f"spec.{name}")
        if tool is None or not close(tool, value, 1e-9):
            raise RecordError(f"{configuration}: row {name} is worst at {value:g} ({where}) here "
                              f"and {tool} in report.json")
        record.update(value=repr(value), unit=unit, corners=" ".join(corners), where=where,
                      netlist=netlist)
        print(f"  {configuration} {name}: {value:g} {unit} at {' '.join(corners)} ({netlist})")
        records.append(record)
    return records


def threshold_rows(rows):
    """The configuration's row of each slice's threshold error."""
    found = {}
    for name in timing.SLICE_NAMES:
        figure = f"{THRESHOLDS_BENCH}.err_{name}_mv"
        matches = [row for row in rows if row.get("figure") == figure]
        if len(matches) != 1:
            raise RecordError(f"{len(matches)} rows judge {figure}, not one")
        found[name] = matches[0]
    return found


def record_thresholds(run, rows, values, corners):
    """Mean, sigma and mean +/- 3 sigma of each slice's error at each corner."""
    by_slice = threshold_rows(rows)
    records = []
    for name, nominal_mv in zip(timing.SLICE_NAMES, timing.THRESHOLDS_MV):
        row = by_slice[name]
        count = row.get("samples")
        if not count:
            raise RecordError(f"row {row['name']} has no mismatch samples")
        for corner in row.get("corners", corners):
            errors = []
            for index in range(1, count + 1):
                log = os.path.join(run, "spec", THRESHOLDS_BENCH, f"{corner}_sample_{index}", "post.log")
                figures = read_figures(log)
                if f"err_{name}_mv" not in figures:
                    raise RecordError(f"{log}: no err_{name}_mv")
                errors.append(figures[f"err_{name}_mv"])
            try:
                figures = summarize(errors)
            except MeasurementError as problem:
                raise RecordError(f"slice {name} at {corner}: {problem}")

            # Check against the figures that signoff judged
            judged = sorted(value for where, value, _, _ in values.get(row["name"], [])
                            if corner_of(where) == corner)
            if len(judged) != 2 or not (close(judged[0], figures["low"], 1e-6)
                                        and close(judged[1], figures["high"], 1e-6)):
                raise RecordError(f"slice {name} at {corner}: mean +/- 3 sigma "
                                  f"{figures['low']:.4f} and {figures['high']:.4f} mV from the post logs, "
                                  f"{judged} in values.csv")
            netlist = values[row["name"]][0][3]

            nominal_log = os.path.join(run, "spec", THRESHOLDS_BENCH, corner, "post.log")
            nominal = ""
            if os.path.isdir(os.path.dirname(nominal_log)):
                nominal_figures = read_figures(nominal_log)
                if f"err_{name}_mv" not in nominal_figures:
                    raise RecordError(f"{nominal_log}: no err_{name}_mv")
                nominal = repr(nominal_figures[f"err_{name}_mv"])

            records.append({"slice": name, "threshold_mv": f"{nominal_mv:g}", "corner": corner,
                            "samples": count, "mean_mv": repr(figures["mean"]),
                            "sigma_mv": repr(figures["sigma"]), "low_mv": repr(figures["low"]),
                            "high_mv": repr(figures["high"]), "nominal_mv": nominal,
                            "netlist": netlist})
            print(f"  slice {name} at {corner}: mean {figures['mean']:+.3f} mV, "
                  f"sigma {figures['sigma']:.3f} mV over {count} samples, "
                  + ("no nominal run" if nominal == "" else f"nominal {float(nominal):+.3f} mV"))
    return records


def read_ramp(path):
    """Samples and totals of a ramp run's post log."""
    samples, totals = [], {}
    for number, text in log_lines(path):
        match = RAMP_LINE.match(text)
        total = FIGURE_LINE.match(text)
        if match:
            index, level, code, over, under, ideal = match.groups()
            if int(index) != len(samples):
                raise RecordError(f"{path}:{number}: sample {index} where {len(samples)} was due")
            samples.append((float(level), int(code), int(over), int(under), int(ideal)))
        elif total and total.group(1) in ("code_errors", "missing_codes") and total.group(2).isdigit():
            totals[total.group(1)] = int(total.group(2))
        else:
            raise RecordError(f"{path}:{number}: unparsed line {text!r}")
    return samples, totals


def record_ramp(run, values):
    """Level, code and flags of each ramp sample at the typical corner."""
    log = os.path.join(run, "spec", RAMP_BENCH, RAMP_CORNER, "post.log")
    samples, totals = read_ramp(log)
    if not samples:
        raise RecordError(f"{log}: no samples")
    if samples[0][0] > -RAMP_SPAN_MV + 0.5 or samples[-1][0] < RAMP_SPAN_MV - 0.5:
        raise RecordError(f"{log}: the ramp spans {samples[0][0]:+.1f} to {samples[-1][0]:+.1f} mV, "
                          f"not +/-{RAMP_SPAN_MV:g} mV")
    for name in ("code_errors", "missing_codes"):
        if name not in totals:
            raise RecordError(f"{log}: no {name}")

    # Check the totals against the samples and against values.csv
    errors, missing = ramp.judge([sample[:4] for sample in samples])
    if (errors, missing) != (totals["code_errors"], totals["missing_codes"]):
        raise RecordError(f"{log}: {errors} code errors and {missing} missing codes in the samples, "
                          f"{totals['code_errors']} and {totals['missing_codes']} printed")
    judged = [entry for entry in values.get("ramp_codes", []) if corner_of(entry[0]) == RAMP_CORNER]
    if len(judged) != 1 or judged[0][1] != missing:
        raise RecordError(f"{log}: {missing} missing codes, values.csv reads {judged}")
    netlist = judged[0][3]

    print(f"  ramp at {RAMP_CORNER}: {len(samples)} samples, {errors} code errors, {missing} missing codes")
    return [{"sample": index, "level_mv": f"{level:.3f}", "code": code, "over": over, "under": under,
             "ideal": ideal, "netlist": netlist}
            for index, (level, code, over, under, ideal) in enumerate(samples)]


def write(path, header, records, fields):
    with open(path, "w", newline="") as handle:
        handle.write(header + "\n")
        writer = csv.DictWriter(handle, fieldnames=fields, lineterminator="\n")
        writer.writeheader()
        writer.writerows(records)
    print(f"wrote {path} ({len(records)} rows)")


def record(source, destination, run, command, root="."):
    """Write the datasheet's CSV files from a sign-off output folder."""
    if not os.path.isdir(source):
        raise RecordError(f"no sign-off output folder {source}")
    if not run or '"' in run or "\n" in run:
        raise RecordError(f"run name {run!r} cannot stand in a header line")
    header = f'# Generated from the sign-off run "{run}" by: {command}'

    # Read every configuration's run
    rows_out, channel = [], None
    for name, path in configurations(root).items():
        folder = os.path.join(source, name)
        if not os.path.isdir(folder):
            raise RecordError(f"{source} has no run of {path} ({folder} is missing)")
        print(f"reading {folder}")
        corners, rows = read_configuration(root, path)
        values = read_values(os.path.join(folder, "spec", "values.csv"))
        table = read_table(os.path.join(folder, "spec", "table.md"))
        report = read_report(os.path.join(folder, "report.json"))
        rows_out += record_rows(name, rows, values, table, report)
        if any(row.get("figure", "").startswith(f"{THRESHOLDS_BENCH}.") for row in rows):
            channel = (folder, rows, values, corners)
    if channel is None:
        raise RecordError(f"no configuration has the {THRESHOLDS_BENCH} rows")

    # Per-sample figures of the channel
    folder, rows, values, corners = channel
    thresholds = record_thresholds(folder, rows, values, corners)
    ramp_samples = record_ramp(folder, values)
    budget = record_budget(folder, corners)
    agreement = record_model(folder, corners)

    os.makedirs(destination, exist_ok=True)
    write(os.path.join(destination, "thresholds.csv"), header, thresholds,
          ["slice", "threshold_mv", "corner", "samples", "mean_mv", "sigma_mv", "low_mv", "high_mv",
           "nominal_mv", "netlist"])
    write(os.path.join(destination, f"ramp_{RAMP_CORNER}.csv"), header, ramp_samples,
          ["sample", "level_mv", "code", "over", "under", "ideal", "netlist"])
    write(os.path.join(destination, "budget.csv"), header, budget,
          ["corner", "slice", "threshold_mv"] + [f"{term}_mv" for term in BUDGET_TERMS])
    write(os.path.join(destination, "model.csv"), header, agreement,
          ["corner", "slice", "threshold_mv", "model_mv", "transistors_mv", "difference_mv", "agree_mv"])
    write(os.path.join(destination, "rows.csv"), header, rows_out,
          ["configuration", "row", "about", "value", "unit", "corners", "where", "min", "max",
           "stretch", "netlist", "status"])


def read_data(path):
    """Run name and rows of a CSV file that record() wrote."""
    if not os.path.isfile(path):
        raise RecordError(f"{path} is missing: run make record first")
    with open(path, newline="") as handle:
        match = HEADER.match(handle.readline().rstrip("\n"))
        if not match:
            raise RecordError(f"{path}: the first line does not name the run that made it")
        rows = list(csv.DictReader(handle))
    if not rows:
        raise RecordError(f"{path}: no rows")
    return match.group("run"), rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="seavane.record")
    parser.add_argument("source", help="sign-off output folder, with one folder per configuration")
    parser.add_argument("destination", help="folder of the CSV files, doc/data")
    parser.add_argument("--run", required=True, help="name of the run, e.g. 'clean-clone CI of commit abc1234'")
    parser.add_argument("--root", default=".", help="project root with signoff/*.toml")
    arguments = parser.parse_args(argv)
    command = " ".join(["python3 -m seavane.record", arguments.source, arguments.destination,
                        "--run", f'"{arguments.run}"'])
    try:
        record(arguments.source, arguments.destination, arguments.run, command, arguments.root)
    except (RecordError, OSError, tomllib.TOMLDecodeError) as problem:
        print(f"seavane.record: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

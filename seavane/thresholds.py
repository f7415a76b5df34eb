"""Threshold measurement on a staircase"""

import argparse
import math
import os
import statistics
import sys

from seavane import timing
from seavane.waveform import WaveformError, read_table, run_directory, sample

STAIRCASE_SPAN_MV = 4.5
MODEL_SPAN_MV = 1.5
STAIRCASE_STEP_MV = 0.25
PERIOD = 20e-9

# Two passes: a coarse staircase brackets each flip, then a fine one resolves it
COARSE_STEP_MV = 1.5
FINE_MARGIN_MV = 0.25


class MeasurementError(Exception):
    """A decision record from which no threshold can be found."""


def staircase_levels_mv(nominal_mv, span_mv=STAIRCASE_SPAN_MV, step_mv=STAIRCASE_STEP_MV):
    """Input levels of one slice's staircase, in conversion order."""
    count = int(round(2 * span_mv / step_mv)) + 1
    return [nominal_mv - span_mv + index * step_mv for index in range(count)]


def coarse_levels_mv(nominal_mv):
    """Levels of the first pass, which brackets the flip."""
    return staircase_levels_mv(nominal_mv, STAIRCASE_SPAN_MV, COARSE_STEP_MV)


COARSE_COUNT = len(coarse_levels_mv(0.0))


def fine_count():
    """Conversions of the second pass: one coarse step and a margin each side."""
    return int(round((COARSE_STEP_MV + 2 * FINE_MARGIN_MV) / STAIRCASE_STEP_MV)) + 1


def fine_levels_mv(coarse, decisions):
    """Levels of the second pass from the coarse decisions known when it starts.

    decisions holds every coarse level but the last, which is still being
    converted when the window is chosen and is taken to decide 1. As in
    find_flip, the level above the flip is the one after as many levels as
    decided 0. The bench makes the same choice in its control section, and the
    tests hold that choice to this one. The post checks each fine flip against
    the whole coarse record (check_passes).
    """
    if len(decisions) != len(coarse) - 1 or not decisions:
        raise MeasurementError("the decisions must cover every coarse level but the last")
    above = decisions.count(0)
    start = coarse[above] - COARSE_STEP_MV - FINE_MARGIN_MV
    return [start + index * STAIRCASE_STEP_MV for index in range(fine_count())]


def find_flip(levels, decisions, polarity=1):
    """Input level at which the decision flips.

    levels are the inputs of the conversions in any order, decisions are 0 or 1.
    With polarity +1 the decision is 1 above the threshold, with -1 below it.
    The threshold is placed midway between the two levels that separate as
    many low decisions below it as the record holds, so an isolated bubble
    moves it by one step at most.
    """
    if len(levels) != len(decisions):
        raise MeasurementError(f"{len(levels)} levels against {len(decisions)} decisions")
    if len(levels) < 2:
        raise MeasurementError("fewer than two conversions")
    if polarity not in (1, -1):
        raise MeasurementError(f"polarity must be +1 or -1, not {polarity}")
    if any(decision not in (0, 1) for decision in decisions):
        raise MeasurementError("decisions must be 0 or 1")

    pairs = sorted(zip(levels, decisions))
    if polarity < 0:
        pairs = [(level, 1 - decision) for level, decision in pairs]

    below = sum(1 for _, decision in pairs if decision == 0)
    if below == 0 or below == len(pairs):
        raise MeasurementError(
            f"the decision never flips between {pairs[0][0]:.3f} and {pairs[-1][0]:.3f}")

    # Check the sense of the flip
    lower_half = [decision for _, decision in pairs[:below]]
    upper_half = [decision for _, decision in pairs[below:]]
    if sum(lower_half) > len(lower_half) / 2 or sum(upper_half) < len(upper_half) / 2:
        raise MeasurementError("the decision flips the other way: polarity is swapped")

    return 0.5 * (pairs[below - 1][0] + pairs[below][0])


def summarize(errors):
    """Mean, sigma and the mean +/- 3 sigma bound of larger magnitude."""
    values = list(errors)
    if len(values) < 2:
        raise MeasurementError("need at least two samples for a sigma")
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    low, high = mean - 3 * sigma, mean + 3 * sigma
    worst = high if abs(high) >= abs(low) else low
    return {"mean": mean, "sigma": sigma, "low": low, "high": high, "worst": worst}


def fit_slope(xs, ys):
    """Least-squares slope of ys against xs."""
    mean_x = statistics.fmean(xs)
    mean_y = statistics.fmean(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise MeasurementError("all levels equal: no slope")
    return sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread


def strobe_time(columns, cycle, period):
    """Time at which PHI3 rises through VDD/2 in a cycle's comparison half."""
    if "phi3" not in columns:
        raise MeasurementError("the table has no phi3 column")
    times, strobe = columns["time"], columns["phi3"]
    vdd = columns["vdd"][-1]
    start = timing.clock_rise(cycle, period) + 0.5 * period
    stop = timing.clock_rise(cycle + 1, period)
    previous = None
    for index, time in enumerate(times):
        if time < start:
            continue
        if time > stop:
            break
        if previous is not None and strobe[previous] < vdd / 2 <= strobe[index]:
            return time
        previous = index
    raise MeasurementError(f"PHI3 does not rise in cycle {cycle}")


def slice_record(columns, name, period=PERIOD, first=timing.START_CYCLES, count=None):
    """Levels (mV), decisions and latch inputs (mV) of one slice's staircase.

    The conversions start at cycle first and run to the end of the table, or
    for count cycles.
    """
    vdd = sample(columns, "vdd", columns["time"][-1])
    levels, decisions, overdrives = [], [], []
    cycle = first
    last_read = timing.decision_read(cycle, period)
    while last_read <= columns["time"][-1] and (count is None or len(levels) < count):
        levels.append(1e3 * sample(columns, f"vin_{name}", timing.level_read(cycle, period)))
        output = sample(columns, f"t_{name}", last_read)
        if abs(output - vdd / 2) < 0.4 * vdd:
            raise MeasurementError(
                f"slice {name}: output {output:.3f} V at {last_read * 1e9:.2f} ns is no logic level")
        decisions.append(1 if output > vdd / 2 else 0)
        overdrives.append(1e3 * sample(columns, f"od_{name}", strobe_time(columns, cycle, period) - timing.GRID))
        cycle += 1
        last_read = timing.decision_read(cycle, period)
    if not levels:
        raise MeasurementError(f"slice {name}: no conversion in the table")
    if count is not None and len(levels) < count:
        raise MeasurementError(f"slice {name}: {len(levels)} of {count} conversions in the table")
    return levels, decisions, overdrives


def measure_table(path, period=PERIOD, names=tuple(timing.SLICE_NAMES), first=timing.START_CYCLES):
    """Threshold error (mV) and gain of each named slice, None where it never flips.

    The staircase starts at cycle first and runs to the end of the table.
    """
    columns = read_table(path)
    results = {}
    for name, nominal in zip(timing.SLICE_NAMES, timing.THRESHOLDS_MV):
        if name not in names:
            continue
        try:
            levels, decisions, overdrives = slice_record(columns, name, period, first)
            error = find_flip(levels, decisions) - nominal
            gain = fit_slope(levels, overdrives)
        except MeasurementError as problem:
            print(f"slice {name}: {problem}", file=sys.stderr)
            error, gain = None, None
        results[name] = {"error_mv": error, "gain": gain}
    return results


def check_passes(path, results, period=PERIOD):
    """Drop a fine result that lies outside the bracket of its coarse pass."""
    columns = read_table(path)
    for name, nominal in zip(timing.SLICE_NAMES, timing.THRESHOLDS_MV):
        result = results.get(name)
        if result is None or result["error_mv"] is None:
            continue
        try:
            levels, decisions, _ = slice_record(columns, name, period, count=COARSE_COUNT)
            coarse = find_flip(levels, decisions) - nominal
        except MeasurementError as problem:
            print(f"slice {name}: coarse pass: {problem}", file=sys.stderr)
            result["error_mv"] = None
            continue
        if abs(result["error_mv"] - coarse) > 0.5 * COARSE_STEP_MV + FINE_MARGIN_MV:
            print(f"slice {name}: fine flip {result['error_mv']:+.3f} mV lies outside the coarse "
                  f"bracket around {coarse:+.3f} mV", file=sys.stderr)
            result["error_mv"] = None
    return results


def two_pass_results(path):
    """Threshold error and gain of each slice from a table holding both passes."""
    return check_passes(path, measure_table(path, first=timing.START_CYCLES + COARSE_COUNT))


def post(directory):
    """Print the figures of a two-pass thresholds run, both passes in one table."""
    results = two_pass_results(os.path.join(directory, "thresholds.dat"))
    for name, result in results.items():
        if result["gain"] is not None:
            print(f"gain_{name} = {result['gain']:.4f}")
        if result["error_mv"] is not None:
            print(f"err_{name}_mv = {result['error_mv']:.4f}")


def post_slice(directory):
    """Print the figures of the drawn +24 mV slice on its own staircase."""
    result = measure_table(os.path.join(directory, "slice.dat"), names=("p3",))["p3"]
    if result["gain"] is not None:
        print(f"gain = {result['gain']:.4f}")
    if result["error_mv"] is not None:
        print(f"err_mv = {result['error_mv']:.4f}")


def post_cm(directory, levels=("0.45", "0.60", "0.75")):
    """Print the largest threshold movement over input common mode."""
    errors = {}
    for level in levels:
        errors[level] = two_pass_results(os.path.join(directory, f"cm_{level}"))
    shifts = []
    for name in timing.SLICE_NAMES:
        values = [errors[level][name]["error_mv"] for level in levels]
        text = " ".join("none" if value is None else f"{value:.3f}" for value in values)
        print(f"slice {name} error at common modes {', '.join(levels)}: {text} mV")
        if any(value is None for value in values):
            return
        shifts.append(max(values) - min(values))
    print(f"shift_mv = {max(shifts):.4f}")


def summary(paths):
    """Mean and sigma of each slice's error over several runs."""
    per_slice = {name: [] for name in timing.SLICE_NAMES}
    for path in paths:
        for name, result in measure_table(path).items():
            if result["error_mv"] is None:
                raise MeasurementError(f"{path}: slice {name} never flips")
            per_slice[name].append(result["error_mv"])
    for name, values in per_slice.items():
        figures = summarize(values)
        print(f"slice {name}: {len(values)} runs, mean {figures['mean']:+.3f} mV, "
              f"sigma {figures['sigma']:.3f} mV, mean-3sigma {figures['low']:+.3f}, "
              f"mean+3sigma {figures['high']:+.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="seavane.thresholds")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("post", help="figures of one thresholds run (in SIGNOFF_DIR)")
    commands.add_parser("cm", help="common-mode shift of one cm run (in SIGNOFF_DIR)")
    commands.add_parser("slice", help="figures of one run of the drawn slice alone (in SIGNOFF_DIR)")
    several = commands.add_parser("summary", help="mean and sigma over the tables of several runs")
    several.add_argument("tables", nargs="+")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "post":
            post(run_directory())
        elif arguments.command == "cm":
            post_cm(run_directory())
        elif arguments.command == "slice":
            post_slice(run_directory())
        else:
            summary(arguments.tables)
    except (MeasurementError, WaveformError) as problem:
        print(f"seavane.thresholds: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

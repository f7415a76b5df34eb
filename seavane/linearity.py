"""DNL and INL of long records through the threshold model"""

import csv
import math
import os
import random
import sys

from seavane.model import LSB_MV, SLICES, ModelError, Parameters, mean_error_mv, noise_mv, nominal_mv, read_figures, sigma_mv

SAMPLES = 1 << 20
SEED = 1
AMPLITUDE_MV = 34.0
SINE_CYCLES = 10007
CODES = range(1, 7)


def draw_thresholds(parameters, seed=SEED):
    """One channel's static thresholds (mV), drawn from the model's distributions."""
    generator = random.Random(seed)
    return {name: nominal_mv(name) + generator.gauss(mean_error_mv(parameters, name), sigma_mv(parameters, name))
            for name in SLICES}


def memories(parameters):
    return {name: parameters.memory_drawn if name == "p3" else parameters.memory for name in SLICES}


def ramp(samples=SAMPLES, amplitude=AMPLITUDE_MV):
    """A slow ramp from -amplitude to +amplitude, one level a sample."""
    step = 2 * amplitude / samples
    return [-amplitude + (index + 0.5) * step for index in range(samples)]


def sine(samples=SAMPLES, amplitude=AMPLITUDE_MV, cycles=SINE_CYCLES):
    """A coherent sine of a prime number of cycles over the record."""
    return [amplitude * math.sin(2 * math.pi * cycles * (index + 0.5) / samples) for index in range(samples)]


def convert(levels, thresholds, memory=None, noise=0.0, seed=SEED):
    """Codes of a record: the ones count of the seven decisions, each with its own noise.

    Each threshold moves by its memory times the previous sample's distance from it.
    """
    memory = memory or {name: 0.0 for name in thresholds}
    generator = random.Random(seed + 1)
    names = list(thresholds)
    codes = []
    previous = levels[0]
    for level in levels:
        code = 0
        for name in names:
            threshold = thresholds[name] + memory[name] * (previous - nominal_mv(name))
            if noise:
                threshold += generator.gauss(0.0, noise)
            if level > threshold:
                code += 1
        codes.append(code)
        previous = level
    return codes


def ideal_code(level):
    return sum(1 for name in SLICES if level > nominal_mv(name))


def transitions_mv(codes, record, amplitude=AMPLITUDE_MV):
    """Transition levels into codes 1..7 from the code histogram of a ramp or a sine."""
    if not codes:
        raise ModelError("an empty record")
    counts = [0] * 8
    for code in codes:
        if not 0 <= code <= 7:
            raise ModelError(f"code {code} lies outside 0..7")
        counts[code] += 1
    total = len(codes)
    levels = []
    below = 0
    for code in range(1, 8):
        below += counts[code - 1]
        share = below / total
        if record == "ramp":
            levels.append(-amplitude + 2 * amplitude * share)
        elif record == "sine":
            levels.append(-amplitude * math.cos(math.pi * share))
        else:
            raise ModelError(f"no histogram method for a {record} record")
    return levels


def linearity(levels_mv):
    """DNL and INL (LSB) of codes 1..6 from the seven transition levels.

    DNL is a code's width against 8 mV less one. INL is the code's centre against its ideal
    centre, without an end-point or best-fit line, so offset and span error stay in it.
    """
    if len(levels_mv) != 7:
        raise ModelError(f"{len(levels_mv)} transition levels, expected 7")
    result = {}
    for code in CODES:
        lower, upper = levels_mv[code - 1], levels_mv[code]
        ideal_centre = (code - 4) * LSB_MV + LSB_MV / 2
        result[code] = {"dnl_lsb": (upper - lower) / LSB_MV - 1.0,
                        "inl_lsb": ((lower + upper) / 2 - ideal_centre) / LSB_MV}
    return result


def worst(values):
    """The value of largest magnitude; on a tie, the first."""
    values = list(values)
    if not values:
        raise ModelError("no values to pick a worst from")
    chosen = values[0]
    for value in values[1:]:
        if abs(value) > abs(chosen):
            chosen = value
    return chosen


def off_by_one_share(levels, codes):
    """Shares of samples one code and more than one code off the ideal quantiser's."""
    one = more = 0
    for level, code in zip(levels, codes):
        distance = abs(code - ideal_code(level))
        if distance == 1:
            one += 1
        elif distance > 1:
            more += 1
    return one / len(codes), more / len(codes)


def run_corner(parameters, samples=SAMPLES, seed=SEED):
    """Rows of both records at one corner."""
    thresholds = draw_thresholds(parameters, seed)
    rows = []
    for record, levels in (("ramp", ramp(samples)), ("sine", sine(samples))):
        codes = convert(levels, thresholds, memories(parameters), noise_mv(parameters), seed)
        per_code = linearity(transitions_mv(codes, record))
        one, more = off_by_one_share(levels, codes)
        rows.append({"record": record, "samples": samples, "codes": per_code, "off_by_one_share": one,
                     "off_by_more_share": more,
                     "worst_dnl_lsb": worst(value["dnl_lsb"] for value in per_code.values()),
                     "worst_inl_lsb": worst(value["inl_lsb"] for value in per_code.values())})
    return thresholds, rows


def model_log(folder, corner):
    return os.path.join(folder, corner, "spec", "model", corner, "command.log")


def main(argv=None):
    arguments = argv if argv is not None else sys.argv[1:]
    if len(arguments) < 2:
        print("usage: python3 -m seavane.linearity FOLDER CORNER...", file=sys.stderr)
        return 2
    folder, corners = arguments[0], arguments[1:]
    try:
        results = []
        for corner in corners:
            print(f"linearity: {corner}, {SAMPLES} samples a record", flush=True)
            parameters = Parameters.from_figures(read_figures(model_log(folder, corner)))
            thresholds, rows = run_corner(parameters, samples=SAMPLES)
            drawn = " ".join(f"{name} {value:+.3f}" for name, value in thresholds.items())
            print(f"linearity: {corner} thresholds drawn (mV): {drawn}")
            for row in rows:
                print(f"linearity: {corner} {row['record']}: off by one {100 * row['off_by_one_share']:.4f} %, "
                      f"off by more {100 * row['off_by_more_share']:.4f} %, "
                      f"worst DNL {row['worst_dnl_lsb']:+.4f} LSB, worst INL {row['worst_inl_lsb']:+.4f} LSB")
                for code, value in row["codes"].items():
                    print(f"linearity: {corner} {row['record']} code {code}: "
                          f"DNL {value['dnl_lsb']:+.4f} LSB, INL {value['inl_lsb']:+.4f} LSB")
                results.append((corner, row))
    except ModelError as problem:
        print(f"seavane.linearity: {problem}", file=sys.stderr)
        return 1

    # Write the tables of the datasheet
    with open(os.path.join(folder, "linearity.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "record", "code", "dnl_lsb", "inl_lsb"])
        for corner, row in results:
            for code, value in row["codes"].items():
                writer.writerow([corner, row["record"], code, f"{value['dnl_lsb']:.5f}", f"{value['inl_lsb']:.5f}"])
    with open(os.path.join(folder, "summary.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "record", "samples", "off_by_one_share", "worst_dnl_lsb", "worst_inl_lsb"])
        for corner, row in results:
            writer.writerow([corner, row["record"], row["samples"], f"{row['off_by_one_share']:.6f}",
                             f"{row['worst_dnl_lsb']:.5f}", f"{row['worst_inl_lsb']:.5f}"])
    print(f"linearity: wrote {os.path.join(folder, 'linearity.csv')} and {os.path.join(folder, 'summary.csv')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Encoder testbenches in Icarus"""

import argparse
import os
import re
import subprocess
import sys

RTL = "rtl/seavane_enc.sv"

TESTBENCHES = {
    "bench": "tests/encoder/seavane_enc_tb.sv",
    "reset": "tests/encoder/seavane_enc_reset_tb.sv",
}

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class EncoderError(Exception):
    """A testbench that did not compile, did not finish or printed no result."""


def read_counts(text, names):
    """Whole-number figures printed as `name = N`, each exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise EncoderError(f"{name} is printed twice")
        if not value.isdigit():
            raise EncoderError(f"{name} = {value} is not a count")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise EncoderError(f"no {', '.join(missing)} in the log; the testbench did not finish")
    return found


def bench_figures(text):
    """Failures and checks of the self-checking bench."""
    counts = read_counts(text, ["checks", "failures"])
    if counts["checks"] == 0:
        raise EncoderError("the bench made no checks")
    listed = sum(1 for line in text.splitlines() if line.startswith("FAIL "))
    if listed != counts["failures"]:
        raise EncoderError(f"the bench counts {counts['failures']} failures but lists {listed}")
    return counts


def reset_figures(text):
    """Unknown outputs of the reset test."""
    counts = read_counts(text, ["samples", "unknown_samples", "unknown_outputs"])
    if counts["samples"] == 0:
        raise EncoderError("the reset test sampled no output")
    if counts["unknown_outputs"] > 5:
        raise EncoderError(f"{counts['unknown_outputs']} unknown outputs, but the encoder has 5")
    if (counts["unknown_samples"] == 0) != (counts["unknown_outputs"] == 0):
        raise EncoderError("unknown samples and unknown outputs disagree")
    return counts


def simulate(name, directory):
    """Compile a testbench with the encoder and run it, returning its log."""
    os.makedirs(directory, exist_ok=True)
    image = os.path.join(directory, f"{name}.vvp")
    log = os.path.join(directory, f"{name}.log")

    # Compile the encoder with its testbench
    print(f"compiling {TESTBENCHES[name]}", flush=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", image, RTL, TESTBENCHES[name]],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise EncoderError(f"iverilog failed:\n{compiled.stderr.strip()}")

    # Run it to its own end
    print(f"running {name}", flush=True)
    ran = subprocess.run(["vvp", "-n", image], capture_output=True, text=True)
    with open(log, "w") as handle:
        handle.write(ran.stdout)
        handle.write(ran.stderr)
    if ran.returncode != 0:
        raise EncoderError(f"vvp exited with {ran.returncode}, see {log}")
    return ran.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(prog="seavane.encoder")
    parser.add_argument("testbench", choices=sorted(TESTBENCHES))
    arguments = parser.parse_args(argv)
    directory = os.environ.get("SIGNOFF_DIR") or os.path.join("build", "encoder")
    try:
        text = simulate(arguments.testbench, directory)
        if arguments.testbench == "bench":
            counts = bench_figures(text)
        else:
            counts = reset_figures(text)
    except (EncoderError, OSError) as problem:
        print(f"seavane.encoder: {problem}", file=sys.stderr)
        return 1

    # Show what failed, then the figures
    for line in text.splitlines():
        if line.startswith(("FAIL ", "UNKNOWN ")):
            print(line)
    for name, value in counts.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

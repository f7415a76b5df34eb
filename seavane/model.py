"""Threshold model of the channel"""

import argparse
import dataclasses
import math
import os
import re
import resource
import subprocess
import sys

from seavane import stimulus, timing
from seavane.thresholds import (MODEL_SPAN_MV, PERIOD, STAIRCASE_STEP_MV, MeasurementError, measure_table,
                                strobe_time)
from seavane.waveform import WaveformError, read_table, sample

LSB_MV = 8.0
THRESHOLD_LIMIT_MV = 4.0
REFERENCE_SPAN_MV = 64.0
UNITS_PER_SIDE = 16
SLICES = dict(zip(timing.SLICE_NAMES, range(-3, 4)))
DRAWN_SLICE = "p3"

# Kit mismatch of one device or one capacitor unit
NMOS_DELVTO_MV_UM = 3.9
PMOS_DELVTO_MV_UM = 2.2
CMIM_PCT_UM = 1.0

# Preamplifier devices planted in the slices bench: instance, W and L in um, type
PREAMP_PAIR = ("xm1", 30.0, 0.2, "nmos")
FEEDBACK_SWITCH = ("xsp1", 24.0, 0.13, "pmos")

# Slices bench: each slice's levels after the start-up cycles
SLOPE_STEP_MV = 1.0
MEMORY_MV = 34.0
PAIR_PLANT_MV = 10.0
SWITCH_PLANT_MV = 10.0

# Latch bench: planted shift of each pair, bisection range and steps
LATCH_PLANTS_MV = {"nominal": 0.0, "input": 2.0, "nmos": 5.0, "pmos": 5.0}
LATCH_RANGE_MV = 6.0
LATCH_STEPS = 8


class ModelError(Exception):
    """A block result from which the model cannot be fitted."""


@dataclasses.dataclass
class Parameters:
    """Parameters of the threshold model at one corner, each from a block bench."""

    # slices bench: 0 mV and -24 mV schematic slices, drawn +24 mV slice
    injection_mv: float
    compression: float
    compression_drawn: float
    alpha: float
    alpha_drawn: float
    gain: float
    gain_drawn: float
    memory: float
    memory_drawn: float
    # slices bench: planted input device and feedback switch of a 0 mV slice
    preamp_residual: float
    switch_residual: float
    # latch bench: nominal offset and the share of each pair's shift at its input
    latch_offset_mv: float
    latch_input_share: float
    latch_nmos_share: float
    latch_pmos_share: float
    # netlist: W L of one side of each latch pair, and a capacitor unit's area
    latch_input_area_um2: float
    latch_nmos_area_um2: float
    latch_pmos_area_um2: float
    unit_area_um2: float
    # noise bench
    noise_uv: float

    @classmethod
    def from_figures(cls, figures):
        """Parameters from printed figures; every field must be there and finite."""
        values = {}
        for field in dataclasses.fields(cls):
            if field.name not in figures:
                raise ModelError(f"no figure {field.name} among the model's figures")
            value = float(figures[field.name])
            if not math.isfinite(value):
                raise ModelError(f"figure {field.name} is {value}")
            values[field.name] = value
        return cls(**values)

    def figures(self):
        return dataclasses.asdict(self)


# Model equations

def pair_sigma_mv(delvto_mv_um, area_um2):
    """Sigma of the threshold difference of a matched pair, each side of W L area_um2."""
    if area_um2 <= 0:
        raise ModelError(f"pair area {area_um2} um2 is not positive")
    return math.sqrt(2.0) * delvto_mv_um / math.sqrt(area_um2)


def is_drawn(name):
    return name == DRAWN_SLICE


def slice_gain(parameters, name):
    """Gain from VIN to the latch input at PHI3, alpha times the preamplifier's gain."""
    return parameters.gain_drawn if is_drawn(name) else parameters.gain


def nominal_mv(name):
    return SLICES[name] * LSB_MV


def compression_mv(parameters, name):
    """Loss of the reference span when PHI3 strikes (slices bench, -24 mV and +24 mV against 0 mV)."""
    compression = parameters.compression_drawn if is_drawn(name) else parameters.compression
    return -compression * nominal_mv(name)


def kickback_mv(parameters, name):
    """Latch offset with its kickback into the preamplifier's output resistance, at VIN (latch bench)."""
    return parameters.latch_offset_mv / slice_gain(parameters, name)


def memory_mv(parameters, name, previous_mv):
    """Residue of the previous sample (slices bench, +/-34 mV before the threshold)."""
    memory = parameters.memory_drawn if is_drawn(name) else parameters.memory
    return memory * (previous_mv - nominal_mv(name))


def mean_error_mv(parameters, name, previous_mv=None):
    """Mean threshold error of a slice; without a previous sample the input stood still."""
    if previous_mv is None:
        previous_mv = nominal_mv(name)
    return (parameters.injection_mv + compression_mv(parameters, name)
            + kickback_mv(parameters, name) + memory_mv(parameters, name, previous_mv))


def latch_sigma_mv(parameters):
    """Latch offset sigma at its own inputs, from each pair's share and the kit's mismatch."""
    input_pair = parameters.latch_input_share * pair_sigma_mv(NMOS_DELVTO_MV_UM, parameters.latch_input_area_um2)
    nmos_pair = parameters.latch_nmos_share * pair_sigma_mv(NMOS_DELVTO_MV_UM, parameters.latch_nmos_area_um2)
    pmos_pair = parameters.latch_pmos_share * pair_sigma_mv(PMOS_DELVTO_MV_UM, parameters.latch_pmos_area_um2)
    return math.sqrt(input_pair ** 2 + nmos_pair ** 2 + pmos_pair ** 2)


def latch_term_mv(parameters, name):
    """Latch offset sigma at VIN, divided by alpha and the gain."""
    return latch_sigma_mv(parameters) / slice_gain(parameters, name)


def preamp_term_mv(parameters):
    """Residue of the stored preamplifier offset at VIN: input pair and feedback switches."""
    _, width, length, _ = PREAMP_PAIR
    pair = parameters.preamp_residual * pair_sigma_mv(NMOS_DELVTO_MV_UM, width * length)
    _, width, length, _ = FEEDBACK_SWITCH
    switch = parameters.switch_residual * pair_sigma_mv(PMOS_DELVTO_MV_UM, width * length)
    return math.sqrt(pair ** 2 + switch ** 2)


def capacitor_term_mv(parameters, name):
    """Ratio error of the array: 8+k units against 8-k on each side, both sides averaged."""
    group_a = UNITS_PER_SIDE // 2 + SLICES[name]
    group_b = UNITS_PER_SIDE - group_a
    unit = 0.01 * CMIM_PCT_UM / math.sqrt(parameters.unit_area_um2)
    ratio = 2.0 * unit * math.sqrt(group_a * group_b) / (group_a + group_b) ** 1.5
    return ratio / math.sqrt(2.0) * REFERENCE_SPAN_MV


def sigma_mv(parameters, name):
    """Threshold sigma of a slice under mismatch."""
    return math.sqrt(latch_term_mv(parameters, name) ** 2 + preamp_term_mv(parameters) ** 2
                     + capacitor_term_mv(parameters, name) ** 2)


def noise_mv(parameters):
    """Input-referred noise of one conversion, rms (noise bench, an estimate from .noise)."""
    return parameters.noise_uv * 1e-3


def staircase_error_mv(parameters, name):
    """Mean error that the staircase finds, whose previous sample lies one step below."""
    return mean_error_mv(parameters, name, previous_mv=nominal_mv(name) + mean_error_mv(parameters, name)
                         - STAIRCASE_STEP_MV)


def budget_terms(parameters, name):
    """Error budget of a slice: systematic, memory and random terms, summed against the limit.

    The memory term is the residue of a previous sample at the far end of the
    +/-34 mV input range. Noise is added to the mismatch sigma in quadrature.
    """
    previous = -MEMORY_MV if SLICES[name] >= 0 else MEMORY_MV
    terms = {
        "injection": parameters.injection_mv,
        "compression": compression_mv(parameters, name),
        "kickback": kickback_mv(parameters, name),
        "memory": memory_mv(parameters, name, previous),
        "latch_sigma": latch_term_mv(parameters, name),
        "preamp_sigma": preamp_term_mv(parameters),
        "capacitor_sigma": capacitor_term_mv(parameters, name),
        "noise": noise_mv(parameters),
    }
    terms["systematic"] = terms["injection"] + terms["compression"] + terms["kickback"]
    terms["random_sigma"] = math.sqrt(sigma_mv(parameters, name) ** 2 + terms["noise"] ** 2)
    terms["bound"] = abs(terms["systematic"]) + abs(terms["memory"]) + 3.0 * terms["random_sigma"]
    terms["margin"] = THRESHOLD_LIMIT_MV - terms["bound"]
    return terms


def worst_bound_mv(parameters):
    """Mean +/- 3 sigma of larger magnitude over the slices, with the slice that sets it."""
    worst, worst_name = 0.0, None
    for name in SLICES:
        mean = mean_error_mv(parameters, name)
        spread = 3.0 * sigma_mv(parameters, name)
        bound = mean + spread if mean >= 0 else mean - spread
        if worst_name is None or abs(bound) > abs(worst):
            worst, worst_name = bound, name
    return worst, worst_name


def agreement_mv(model_errors, transistor_errors):
    """Largest |model - transistors| over the slices, with the slice that sets it."""
    if set(model_errors) != set(transistor_errors):
        raise ModelError("model and transistors name different slices")
    worst, worst_name = -1.0, None
    for name in model_errors:
        if transistor_errors[name] is None:
            raise ModelError(f"slice {name} has no transistor threshold")
        difference = abs(model_errors[name] - transistor_errors[name])
        if difference > worst:
            worst, worst_name = difference, name
    return worst, worst_name


# Fit from the block benches

def slice_readings(columns, name, count, period=PERIOD):
    """Overdrive and top-plate difference (mV) at PHI3 in each level cycle of a slice."""
    readings = []
    for index in range(count):
        cycle = timing.START_CYCLES + index
        read = strobe_time(columns, cycle, period) - timing.GRID
        overdrive = 1e3 * sample(columns, f"od_{name}", read)
        top = 1e3 * sample(columns, f"top_{name}", read) if f"top_{name}" in columns else None
        readings.append((overdrive, top))
    return readings


def slice_levels_mv(name):
    """Levels of a slice in the slices bench: threshold, threshold + 1 mV, -34, threshold, +34, threshold."""
    threshold = nominal_mv(name)
    return [threshold, threshold + SLOPE_STEP_MV, -MEMORY_MV, threshold, MEMORY_MV, threshold]


def fit_slice(readings):
    """Error at the threshold, gain, alpha and memory of one slice from its readings."""
    if len(readings) != 6:
        raise ModelError(f"{len(readings)} readings of a slice, expected 6")
    (still, top_still), (stepped, top_stepped), _, (after_low, _), _, (after_high, _) = readings
    gain = (stepped - still) / SLOPE_STEP_MV
    if gain <= 0:
        raise ModelError(f"gain {gain:.3f} from VIN to the latch input is not positive: the overdrive's sign is swapped")
    result = {"error_mv": -still / gain, "gain": gain,
              "memory": (-after_high / gain + after_low / gain) / (2 * MEMORY_MV)}
    if top_still is not None:
        result["alpha"] = -(top_stepped - top_still) / SLOPE_STEP_MV
    return result


def fit_slices(columns):
    """Slice terms from the slices bench record."""
    fits = {}
    for name in ("m3", "z0", "p3"):
        fits[name] = fit_slice(slice_readings(columns, name, 6))
    for name in ("pair", "switch"):
        fits[name] = fit_slice(slice_readings(columns, name, 6))
    injection = fits["z0"]["error_mv"]
    return {
        "injection_mv": injection,
        "compression": (fits["m3"]["error_mv"] - injection) / (-nominal_mv("m3")),
        "compression_drawn": (injection - fits["p3"]["error_mv"]) / nominal_mv("p3"),
        "alpha": fits["z0"]["alpha"],
        "alpha_drawn": fits["p3"]["alpha"],
        "gain": fits["z0"]["gain"],
        "gain_drawn": fits["p3"]["gain"],
        "memory": 0.5 * (fits["m3"]["memory"] + fits["z0"]["memory"]),
        "memory_drawn": fits["p3"]["memory"],
        "preamp_residual": (fits["pair"]["error_mv"] - injection) / PAIR_PLANT_MV,
        "switch_residual": (fits["switch"]["error_mv"] - injection) / SWITCH_PLANT_MV,
    }


def fit_latch(offsets_mv):
    """Nominal latch offset and the share of each planted pair's shift that reaches its input."""
    for name in LATCH_PLANTS_MV:
        if name not in offsets_mv:
            raise ModelError(f"the latch bench gave no offset for instance {name}")
        if abs(offsets_mv[name]) > LATCH_RANGE_MV * (1 - 2.0 ** (1 - LATCH_STEPS)):
            raise ModelError(f"latch instance {name} did not flip within +/-{LATCH_RANGE_MV} mV")
    nominal = offsets_mv["nominal"]
    shares = {name: (offsets_mv[name] - nominal) / plant
              for name, plant in LATCH_PLANTS_MV.items() if plant}
    return {"latch_offset_mv": nominal, "latch_input_share": shares["input"],
            "latch_nmos_share": shares["nmos"], "latch_pmos_share": shares["pmos"]}


# Netlist of the configuration

def read_subckts(text):
    """Lines of each subcircuit in a netlist, by lower-case name."""
    subckts, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            subckts[current] = [line]
        elif keyword == ".ends":
            if current is None:
                raise ModelError(".ends without .subckt in the netlist")
            subckts[current].append(line)
            current = None
        elif current is not None:
            subckts[current].append(line)
    return subckts


def mos_devices(lines):
    """MOS instances of a subcircuit as (name, drain, gate, source, type, W um, L um)."""
    devices = []
    for line in lines:
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x"):
            continue
        model = words[5].lower()
        if model not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            continue
        params = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        devices.append((words[0].lower(), words[1].lower(), words[2].lower(), words[3].lower(),
                        model[-4:], spice_number(params.get("w", "0")) * 1e6,
                        spice_number(params.get("l", "0")) * 1e6))
    return devices


def spice_number(text):
    """A SPICE number with its scale suffix."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?[a-z]*", text.lower())
    if not match:
        raise ModelError(f"{text!r} is not a SPICE number")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, None: 1.0}
    return float(match.group(1)) * scale[match.group(2)]


def latch_pairs(lines):
    """Fingers of one side of each latch pair and that side's total W L (um2)."""
    groups = {"input": ("nmos", "inp", "sp"), "nmos": ("nmos", "on", "op"), "pmos": ("pmos", "on", "op")}
    pairs = {}
    for group, (kind, gate, node) in groups.items():
        fingers = [device for device in mos_devices(lines)
                   if device[4] == kind and device[2] == gate and node in (device[1], device[3])]
        if not fingers:
            raise ModelError(f"the latch has no {kind} device with its gate on {gate.upper()} and {node.upper()}")
        pairs[group] = ([device[0] for device in fingers], sum(device[5] * device[6] for device in fingers))
    return pairs


def unit_area_um2(text):
    """Area of the array's capacitor unit (every cap_cmim of capdac_z0)."""
    lines = read_subckts(text).get("capdac_z0")
    if not lines:
        raise ModelError("the netlist has no capdac_z0")
    areas = set()
    for line in lines:
        words = line.split()
        if len(words) >= 4 and words[3].lower() == "cap_cmim":
            params = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
            areas.add(round(spice_number(params["w"]) * spice_number(params["l"]) * 1e12, 4))
    if len(areas) != 1:
        raise ModelError(f"capdac_z0 units have areas {sorted(areas)} um2, expected one")
    return areas.pop()


def local_slices(netlist_text, root):
    """spice/slice.sp without the subcircuits that the configuration supplies."""
    supplied = set(read_subckts(netlist_text))
    kept = []
    for name, lines in read_subckts(open(os.path.join(root, "spice", "slice.sp")).read()).items():
        if name not in supplied:
            kept.extend(lines + [""])
    return "\n".join(kept) + "\n"


# Decks

def compose_deck(path, header, netlist, root, replacements=()):
    """A bench deck with the configuration's header and netlist after its title line."""
    with open(path) as handle:
        title, body = handle.read().split("\n", 1)
    for old, new in replacements:
        if old not in body:
            raise ModelError(f"{path}: no {old!r} to replace")
        body = body.replace(old, new)
    body = body.replace("$ROOT", root)
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def latch_deck(header, netlist, pairs):
    """Latch instances with planted pairs, bisected together at the channel's strobe timing."""
    lines = ["Seavane model: latch offset and the share of each pair", f".include {header}",
             f".include {netlist}", "", ".param cm={vdd-0.3}", "VSUPPLY vdd 0 {vdd}", "VCM cmnode 0 {cm}", ""]
    for name in LATCH_PLANTS_MV:
        lines += [f"* Instance {name}",
                  f"VDIFFP_{name} psrc_{name} cmnode 0", f"VDIFFN_{name} nsrc_{name} cmnode 0",
                  f"RSRCP_{name} psrc_{name} inp_{name} 11k", f"RSRCN_{name} nsrc_{name} inn_{name} 11k",
                  f"VPHI3_{name} phi3src_{name} 0 PULSE(0 {{vdd}} 4.45n 100p 100p 5.4n 20n)",
                  f"VPHI3B_{name} phi3bsrc_{name} 0 PULSE({{vdd}} 0 4.45n 100p 100p 5.4n 20n)",
                  f"RPHI3_{name} phi3src_{name} phi3_{name} 50", f"RPHI3B_{name} phi3bsrc_{name} phi3b_{name} 50",
                  f"XL_{name} inp_{name} inn_{name} phi3_{name} phi3b_{name} t_{name} tb_{name} vdd 0 latch",
                  f"CLOADT_{name} t_{name} 0 20f", ""]
    lines += ["* The first strobe comes 10 ns sooner than in the latch_offset bench, which saves a quarter",
              "* of the run. The judged second strobe still follows the channel's reset of 14.6 ns.",
              ".control", "save v(vdd) " + " ".join(f"v(t_{name})" for name in LATCH_PLANTS_MV)]
    lines.append("* Plant the shifts on every finger of one side")
    for name, plant in LATCH_PLANTS_MV.items():
        if plant:
            kind = "pmos" if name == "pmos" else "nmos"
            for finger in pairs[name][0]:
                lines.append(f"alter @n.xl_{name}.{finger}.nsg13_lv_{kind}[delvto] = {plant * 1e-3:.6g}")
    lines.append("* Bisect each instance's input difference that flips its decision on the second strobe")
    for name in LATCH_PLANTS_MV:
        lines += [f"let low_{name} = {-LATCH_RANGE_MV}", f"let high_{name} = {LATCH_RANGE_MV}"]
    lines += ["let step = 0", f"while step lt {LATCH_STEPS}"]
    for name in LATCH_PLANTS_MV:
        lines += [f"  let mid_{name} = (low_{name} + high_{name}) / 2",
                  f"  let plus_{name} = mid_{name} / 2000", f"  let minus_{name} = -mid_{name} / 2000",
                  f"  alter vdiffp_{name} dc = $&plus_{name}", f"  alter vdiffn_{name} dc = $&minus_{name}"]
    lines.append("  tran 5p 29.8n 0 20p")
    for name in LATCH_PLANTS_MV:
        lines += [f"  let decided_{name} = v(t_{name})[length(time) - 1] gt vecmax(v(vdd)) / 2",
                  f"  if decided_{name}", f"    let high_{name} = mid_{name}", "  else",
                  f"    let low_{name} = mid_{name}", "  end"]
    lines += ["  let step = step + 1", "end"]
    for name in LATCH_PLANTS_MV:
        lines += [f"let offset_{name} = (low_{name} + high_{name}) / 2",
                  f'echo "latch_{name}_mv = $&offset_{name}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def slices_include():
    """Sources of the slices bench and its stop time."""
    text = stimulus.HEADER
    for name in ("m3", "z0", "p3"):
        text += stimulus.differential_source(name, slice_levels_mv(name), PERIOD)
    last = timing.START_CYCLES + len(slice_levels_mv("z0")) - 1
    text += f".param tstop={(timing.clock_rise(last + 1, PERIOD) + 0.5e-9) * 1e9:.1f}n\n"
    return text


# Simulation

class Runner:
    """Runs ngspice decks in the run folder and keeps each one's core-seconds."""

    def __init__(self, directory):
        self.directory = directory
        self.seconds = {}

    def run(self, name, deck):
        path = os.path.join(self.directory, f"{name}.sp")
        log = os.path.join(self.directory, f"{name}.log")
        with open(path, "w") as handle:
            handle.write(deck)
        print(f"model: simulating {name}", flush=True)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(log, "w") as output:
            status = subprocess.run(["ngspice", "-b", path], cwd=self.directory, stdout=output,
                                    stderr=subprocess.STDOUT).returncode
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.seconds[name] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        print(f"model: {name} took {self.seconds[name]:.1f} core-seconds", flush=True)
        with open(log) as handle:
            text = handle.read()
        problem = log_problem(status, text)
        if problem:
            raise ModelError(f"{name} simulation failed ({problem}); see {log}")
        return text


def log_problem(status, text):
    """The first sign of a failed ngspice run in its exit status and log, or None."""
    for line in text.splitlines():
        if re.search(r"timestep too small|simulation\(s\) aborted|^\s*error|fatal", line, re.IGNORECASE):
            return line.strip()
    if status != 0:
        return f"exit status {status}"
    return None


def echoed_figures(text, names):
    """Values of 'name = number' lines in a log, one for each name."""
    found = {}
    for name in names:
        matches = re.findall(rf"^{re.escape(name)} = ([-+0-9.eE]+)\s*$", text, re.MULTILINE)
        if not matches:
            raise ModelError(f"no line '{name} = number' in the simulation log")
        try:
            found[name] = float(matches[-1])
        except ValueError:
            raise ModelError(f"{name} = {matches[-1]!r} is not a number") from None
    return found


def fit(directory, header, netlist, root, runner):
    """Parameters of the model at one corner, from the slice, latch and noise benches."""
    with open(netlist) as handle:
        netlist_text = handle.read()
    subckts = read_subckts(netlist_text)
    if "latch" not in subckts:
        raise ModelError("the netlist has no latch")

    # Write the shared includes
    with open(os.path.join(directory, "slices.spice"), "w") as handle:
        handle.write(local_slices(netlist_text, root))
    with open(os.path.join(directory, "model_slices.inc"), "w") as handle:
        handle.write(slices_include())

    # Fit the slice terms
    deck = compose_deck(os.path.join(root, "benches", "model_slices.sp"), header, netlist, root,
                        [("$PAIR_PLANT", f"{PAIR_PLANT_MV * 1e-3:.6g}"),
                         ("$SWITCH_PLANT", f"{SWITCH_PLANT_MV * 1e-3:.6g}")])
    runner.run("slices", deck)
    values = fit_slices(read_table(os.path.join(directory, "model_slices.dat")))

    # Fit the latch terms
    pairs = latch_pairs(subckts["latch"])
    text = runner.run("latch", latch_deck(header, netlist, pairs))
    offsets = echoed_figures(text, [f"latch_{name}_mv" for name in LATCH_PLANTS_MV])
    values.update(fit_latch({name: offsets[f"latch_{name}_mv"] for name in LATCH_PLANTS_MV}))
    values["latch_input_area_um2"] = pairs["input"][1]
    values["latch_nmos_area_um2"] = pairs["nmos"][1]
    values["latch_pmos_area_um2"] = pairs["pmos"][1]
    values["unit_area_um2"] = unit_area_um2(netlist_text)

    # Take the noise
    replacements = [("$ROOT/spice/slice.sp", "slices.spice")]
    if any("xcapdac_" in line for line in subckts.get("slice_p3", [])):
        replacements.append(("xslice.xcapdac.", "xslice.xcapdac_"))
    text = runner.run("noise", compose_deck(os.path.join(root, "benches", "noise.sp"), header, netlist, root,
                                            replacements))
    values["noise_uv"] = echoed_figures(text, ["vn_uv"])["vn_uv"]
    return Parameters(**values)


def environment():
    """Run folder, header, netlist and project root that signoff gives a command."""
    for variable in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        if not os.environ.get(variable):
            raise ModelError(f"{variable} is not set")
    return os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.getcwd()


def budget():
    """Fit the model from the block benches and print its error budget."""
    directory, header, netlist, root = environment()
    runner = Runner(directory)
    report(fit(directory, header, netlist, root, runner))
    for name, seconds in runner.seconds.items():
        print(f"{name}_core_s = {seconds:.1f}")
    return 0


def bench():
    """Fit the model from the block benches, then compare it with the seven slices' staircase."""
    directory, header, netlist, root = environment()
    runner = Runner(directory)
    parameters = fit(directory, header, netlist, root, runner)

    # Predict every slice before the staircase runs
    model_errors = {name: staircase_error_mv(parameters, name) for name in SLICES}

    # Run the transistor side
    deck = compose_deck(os.path.join(root, "benches", "model_staircase.sp"), header, netlist, root,
                        [("$ROOT/spice/slice.sp", "slices.spice")])
    runner.run("staircase", deck)
    measured = measure_table(os.path.join(directory, "thresholds.dat"))
    transistor_errors = {name: result["error_mv"] for name, result in measured.items()}
    agree, agree_name = agreement_mv(model_errors, transistor_errors)

    # Report
    report(parameters, model_errors, transistor_errors)
    print(f"model: worst agreement on slice {agree_name}")
    print(f"agree_mv = {agree:.4f}")
    for name, seconds in runner.seconds.items():
        print(f"{name}_core_s = {seconds:.1f}")
    return 0


def report(parameters, model_errors=None, transistor_errors=None):
    """Print the parameters, each slice's terms and the worst figures."""
    for name, value in parameters.figures().items():
        print(f"{name} = {value:.6g}")
    print(f"latch_sigma_mv = {latch_sigma_mv(parameters):.4f}")
    print(f"preamp_term_mv = {preamp_term_mv(parameters):.4f}")
    for name in SLICES:
        print(f"mean_{name}_mv = {mean_error_mv(parameters, name):.4f}")
        print(f"sigma_{name}_mv = {sigma_mv(parameters, name):.4f}")
        if model_errors is not None:
            print(f"model_err_{name}_mv = {model_errors[name]:.4f}")
            print(f"transistor_err_{name}_mv = {transistor_errors[name]:.4f}")
    for name in SLICES:
        for term, value in budget_terms(parameters, name).items():
            print(f"budget_{name}_{term}_mv = {value:.4f}")
    latch_worst = max(SLICES, key=lambda name: latch_term_mv(parameters, name))
    print(f"model: largest latch term on slice {latch_worst}")
    print(f"latch_term_mv = {latch_term_mv(parameters, latch_worst):.4f}")
    bound, bound_name = worst_bound_mv(parameters)
    print(f"model: worst mean +/- 3 sigma on slice {bound_name}")
    print(f"worst_bound_mv = {bound:.4f}")


def read_figures(path):
    """Figures 'name = number' of a model bench's output."""
    if not os.path.exists(path):
        raise ModelError(f"{path}: no such file; the model bench has not run")
    figures = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
            if not match:
                continue
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ModelError(f"{path}:{number}: {match.group(2)!r} is not a number") from None
    if not figures:
        raise ModelError(f"{path}: no figures")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="seavane.model")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="fit the model at one corner and compare it with the staircase (in SIGNOFF_DIR)")
    commands.add_parser("budget", help="fit the model at one corner and print its error budget (in SIGNOFF_DIR)")
    show = commands.add_parser("show", help="the model's terms from a model bench's output")
    show.add_argument("log")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "bench":
            return bench()
        if arguments.command == "budget":
            return budget()
        report(Parameters.from_figures(read_figures(arguments.log)))
    except (ModelError, MeasurementError, WaveformError) as problem:
        print(f"seavane.model: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

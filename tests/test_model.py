"""Tests of the threshold model and its fit"""

import dataclasses
import math
import os

import pytest

from seavane import model, timing
from seavane.model import ModelError, Parameters
from seavane.thresholds import PERIOD

CASES = os.path.join(os.path.dirname(__file__), "cases")


def parameters(**changes):
    values = dict(injection_mv=0.1, compression=0.025, compression_drawn=0.03, alpha=0.9, alpha_drawn=0.85,
                  gain=7.0, gain_drawn=5.0, memory=0.01, memory_drawn=0.02, preamp_residual=0.2,
                  switch_residual=0.1, latch_offset_mv=0.7, latch_input_share=1.0, latch_nmos_share=0.25,
                  latch_pmos_share=0.1, latch_input_area_um2=10.0, latch_nmos_area_um2=4.0,
                  latch_pmos_area_um2=2.0, unit_area_um2=5.72 ** 2, noise_uv=150.0)
    values.update(changes)
    return Parameters(**values)


# Terms of the model

def test_compression_pulls_outer_thresholds_inward():
    assert model.compression_mv(parameters(), "m3") == pytest.approx(+0.6)
    assert model.compression_mv(parameters(), "p2") == pytest.approx(-0.4)
    assert model.compression_mv(parameters(), "z0") == pytest.approx(0.0)


def test_drawn_slice_takes_its_own_compression_and_gain():
    assert model.compression_mv(parameters(), "p3") == pytest.approx(-0.72)
    assert model.kickback_mv(parameters(), "p3") == pytest.approx(0.14)
    assert model.kickback_mv(parameters(), "p1") == pytest.approx(0.1)


def test_memory_follows_the_previous_sample():
    assert model.memory_mv(parameters(), "z0", 34.0) == pytest.approx(0.34)
    assert model.memory_mv(parameters(), "m3", -34.0) == pytest.approx(-0.1)
    assert model.memory_mv(parameters(), "p3", 24.0) == pytest.approx(0.0)


def test_mean_error_adds_every_term():
    assert model.mean_error_mv(parameters(), "m3") == pytest.approx(0.1 + 0.6 + 0.1)
    assert model.mean_error_mv(parameters(), "p3", previous_mv=34.0) == pytest.approx(0.1 - 0.72 + 0.14 + 0.2)


def test_staircase_error_has_its_previous_step_below():
    mean = model.mean_error_mv(parameters(), "z0")
    assert model.staircase_error_mv(parameters(), "z0") == pytest.approx(mean + 0.01 * (mean - 0.25))


def test_budget_sums_systematic_memory_and_three_sigma():
    terms = model.budget_terms(parameters(), "p3")
    assert terms["systematic"] == pytest.approx(0.1 - 0.72 + 0.14)
    assert terms["memory"] == pytest.approx(0.02 * (-34.0 - 24.0))
    sigma = model.sigma_mv(parameters(), "p3")
    assert terms["random_sigma"] == pytest.approx(math.sqrt(sigma ** 2 + 0.15 ** 2))
    assert terms["bound"] == pytest.approx(0.48 + 1.16 + 3 * terms["random_sigma"])
    assert terms["margin"] == pytest.approx(4.0 - terms["bound"])


def test_budget_memory_comes_from_the_far_end_of_the_range():
    below = model.budget_terms(parameters(), "m2")
    assert below["memory"] == pytest.approx(0.01 * (34.0 + 16.0))
    assert model.budget_terms(parameters(memory=-0.01), "m2")["memory"] == pytest.approx(-0.5)
    assert model.budget_terms(parameters(), "z0")["memory"] == pytest.approx(-0.34)


def test_pair_sigma_follows_the_kit():
    assert model.pair_sigma_mv(3.9, 1.0) == pytest.approx(5.515, abs=1e-3)
    assert model.pair_sigma_mv(2.2, 4.0) == pytest.approx(1.556, abs=1e-3)
    with pytest.raises(ModelError, match="not positive"):
        model.pair_sigma_mv(3.9, 0.0)


def test_latch_sigma_adds_the_pairs_in_quadrature():
    expected = math.sqrt(1.7436 ** 2 + (0.25 * 2.7577) ** 2 + (0.1 * 2.2) ** 2)
    assert model.latch_sigma_mv(parameters()) == pytest.approx(expected, rel=1e-3)
    assert model.latch_term_mv(parameters(), "z0") == pytest.approx(expected / 7.0, rel=1e-3)
    assert model.latch_term_mv(parameters(), "p3") == pytest.approx(expected / 5.0, rel=1e-3)


def test_preamp_term_scales_the_residual_by_the_pair_sigma():
    expected = math.sqrt((0.2 * 2.2517) ** 2 + (0.1 * 1.7614) ** 2)
    assert model.preamp_term_mv(parameters()) == pytest.approx(expected, rel=1e-3)
    assert model.preamp_term_mv(parameters(preamp_residual=-0.2)) == pytest.approx(expected, rel=1e-3)


def test_capacitor_term_of_a_50_fF_unit():
    unit = 0.01 / 5.72
    assert model.capacitor_term_mv(parameters(), "z0") == pytest.approx(unit / 4 / math.sqrt(2) * 64, rel=1e-6)
    assert model.capacitor_term_mv(parameters(), "m3") == pytest.approx(
        unit * math.sqrt(55) / 32 / math.sqrt(2) * 64, rel=1e-6)


def test_sigma_adds_latch_preamp_and_capacitors():
    expected = math.sqrt(model.latch_term_mv(parameters(), "z0") ** 2 + model.preamp_term_mv(parameters()) ** 2
                         + model.capacitor_term_mv(parameters(), "z0") ** 2)
    assert model.sigma_mv(parameters(), "z0") == pytest.approx(expected)
    assert model.noise_mv(parameters()) == pytest.approx(0.15)


# Worst picks

def test_agreement_takes_the_largest_difference_in_either_order():
    model_errors = {"m3": 0.5, "z0": 0.1}
    assert model.agreement_mv(model_errors, {"m3": 0.2, "z0": -0.6}) == (pytest.approx(0.7), "z0")
    assert model.agreement_mv(model_errors, {"m3": -0.4, "z0": 0.0}) == (pytest.approx(0.9), "m3")


def test_agreement_refuses_a_slice_without_threshold():
    with pytest.raises(ModelError, match="no transistor threshold"):
        model.agreement_mv({"m3": 0.5}, {"m3": None})
    with pytest.raises(ModelError, match="different slices"):
        model.agreement_mv({"m3": 0.5}, {"m2": 0.5})


def test_worst_bound_keeps_its_sign_in_either_order():
    first = parameters(injection_mv=1.0, compression=0.05, latch_offset_mv=0.0)
    bound, name = model.worst_bound_mv(first)
    assert name == "m3" and bound > 2.2
    last = parameters(injection_mv=-1.0, compression=0.0, compression_drawn=0.05, latch_offset_mv=0.0)
    bound, name = model.worst_bound_mv(last)
    assert name == "p3" and bound < -2.2


# Fit from the block benches

def readings(error_mv, gain, alpha, memory):
    still = -error_mv * gain
    return [(still, 0.0), (still + gain, -alpha), (50.0, None),
            (still + gain * memory * 34.0, None), (-50.0, None), (still - gain * memory * 34.0, None)]


def test_fit_slice_recovers_error_gain_alpha_and_memory():
    fit = model.fit_slice(readings(0.4, 6.5, 0.91, -0.002))
    assert fit["error_mv"] == pytest.approx(0.4)
    assert fit["gain"] == pytest.approx(6.5)
    assert fit["alpha"] == pytest.approx(0.91)
    assert fit["memory"] == pytest.approx(-0.002)


def test_fit_slice_refuses_a_swapped_overdrive():
    swapped = [(-overdrive, top) for overdrive, top in readings(0.4, 6.5, 0.91, 0.0)]
    with pytest.raises(ModelError, match="swapped"):
        model.fit_slice(swapped)
    with pytest.raises(ModelError, match="expected 6"):
        model.fit_slice(readings(0.4, 6.5, 0.91, 0.0)[:5])


def slices_table(errors, gain=6.0, alpha=0.9):
    """A record of the slices bench: PHI3 in every comparison half, overdrive held per cycle."""
    step = timing.GRID
    cycles = timing.START_CYCLES + 6
    times = [index * step for index in range(int((timing.clock_rise(cycles, PERIOD) + 1e-9) / step))]
    columns = {"time": times, "vdd": [1.2] * len(times), "phi3": []}
    for time in times:
        into = (time - timing.CLOCK_DELAY) % PERIOD
        columns["phi3"].append(1.2 if 0.5 * PERIOD + 4e-9 <= into < PERIOD - 1e-9 else 0.0)
    for name, error in errors.items():
        offsets = [0.0, 1.0, -34.0 - 0.0, 0.0, 34.0, 0.0]
        od, top = [], []
        for time in times:
            cycle = int((time - timing.CLOCK_DELAY) // PERIOD) - timing.START_CYCLES
            delta = offsets[cycle] if 0 <= cycle < 6 else 0.0
            delta = max(min(delta, 5.0), -5.0)
            od.append(1e-3 * gain * (delta - error))
            top.append(-1e-3 * alpha * delta)
        columns[f"od_{name}"] = od
        columns[f"top_{name}"] = top
    return columns


def test_fit_slices_gives_injection_compression_and_residuals():
    errors = {"m3": 0.1 + 0.02 * 24, "z0": 0.1, "p3": 0.1 - 0.03 * 24, "pair": 0.1 - 1.2, "switch": 0.1 + 0.3}
    values = model.fit_slices(slices_table(errors))
    assert values["injection_mv"] == pytest.approx(0.1)
    assert values["compression"] == pytest.approx(0.02)
    assert values["compression_drawn"] == pytest.approx(0.03)
    assert values["preamp_residual"] == pytest.approx(-0.12)
    assert values["switch_residual"] == pytest.approx(0.03)
    assert values["gain"] == pytest.approx(6.0)
    assert values["alpha"] == pytest.approx(0.9)


def test_fit_slices_refuses_a_missing_column():
    columns = slices_table({"m3": 0.0, "z0": 0.0, "p3": 0.0, "pair": 0.0})
    with pytest.raises(Exception, match="od_switch"):
        model.fit_slices(columns)


def test_fit_latch_gives_each_pairs_share():
    values = model.fit_latch({"nominal": 0.3, "input": 2.3, "nmos": 1.55, "pmos": -0.2})
    assert values["latch_offset_mv"] == pytest.approx(0.3)
    assert values["latch_input_share"] == pytest.approx(1.0)
    assert values["latch_nmos_share"] == pytest.approx(0.25)
    assert values["latch_pmos_share"] == pytest.approx(-0.1)


def test_fit_latch_refuses_a_missing_or_unflipped_instance():
    with pytest.raises(ModelError, match="no offset for instance pmos"):
        model.fit_latch({"nominal": 0.3, "input": 2.3, "nmos": 1.55})
    with pytest.raises(ModelError, match="did not flip"):
        model.fit_latch({"nominal": 0.3, "input": 2.3, "nmos": 5.99, "pmos": 0.0})


LATCH = """.subckt latch INP INN PHI3 PHI3B T TB VDD VSS
XMINP SP INP TAIL VSS sg13_lv_nmos w=20u l=0.5u ng=10
XMINN SN INN TAIL VSS sg13_lv_nmos w=20u l=0.5u ng=10
XMNP OP ON SP VSS sg13_lv_nmos w=8u l=0.5u ng=2
XMNN ON OP SN VSS sg13_lv_nmos w=8u l=0.5u ng=2
X7 VDD ON OP VDD sg13_lv_pmos w=2u l=0.5u
X8 OP ON VDD VDD sg13_lv_pmos w=2u l=0.5u
XDUMMY VDD VDD VDD VDD sg13_lv_pmos w=3u l=2u
.ends latch
"""


def test_latch_pairs_are_found_by_their_connections():
    pairs = model.latch_pairs(model.read_subckts(LATCH)["latch"])
    assert pairs["input"] == (["xminp"], pytest.approx(10.0))
    assert pairs["nmos"] == (["xmnp"], pytest.approx(4.0))
    assert pairs["pmos"] == (["x7", "x8"], pytest.approx(2.0))


def test_latch_without_a_pair_is_refused():
    lines = [line for line in LATCH.splitlines() if not line.startswith("XMNP")]
    with pytest.raises(ModelError, match="gate on ON"):
        model.latch_pairs(lines)


def test_unit_area_and_numbers():
    text = ".subckt capdac_z0 A B\nXC1 TOPP bpa cap_cmim w=5.72u l=5.72u\nXC2 TOPP bpb cap_cmim l=5.72u w=5.72u\n.ends\n"
    assert model.unit_area_um2(text) == pytest.approx(32.7184)
    assert model.spice_number("11k") == pytest.approx(11e3)
    assert model.spice_number("2Meg") == pytest.approx(2e6)
    with pytest.raises(ModelError, match="not a SPICE number"):
        model.spice_number("abc")
    with pytest.raises(ModelError, match="expected one"):
        model.unit_area_um2(text.replace("XC2 TOPP bpb cap_cmim l=5.72u", "XC2 TOPP bpb cap_cmim l=4u"))


# Block results and logs

def test_echoed_figures_need_every_name_as_a_number():
    text = "noise: frozen latch\nvn_uv = 1.414360e+02\n"
    assert model.echoed_figures(text, ["vn_uv"]) == {"vn_uv": pytest.approx(141.436)}
    with pytest.raises(ModelError, match="no line 'latch_pmos_mv = number'"):
        model.echoed_figures(text, ["latch_pmos_mv"])
    with pytest.raises(ModelError, match="not a number"):
        model.echoed_figures("vn_uv = 1.2.3e+-\n", ["vn_uv"])


def test_failed_simulation_is_reported():
    assert model.log_problem(0, "Note: Simulation executed from .control section\n") is None
    assert "exit status 1" in model.log_problem(1, "")
    assert "Timestep too small" in model.log_problem(0, "doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")


def test_parameters_round_trip_through_printed_figures(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("model: simulating slices\n" + "".join(
        f"{name} = {value}\n" for name, value in parameters().figures().items()) + "agree_mv = 0.1\n")
    assert Parameters.from_figures(model.read_figures(str(log))) == parameters()


def test_missing_or_garbled_model_output_is_refused(tmp_path):
    with pytest.raises(ModelError, match="no such file"):
        model.read_figures(str(tmp_path / "absent.log"))
    log = tmp_path / "command.log"
    log.write_text("injection_mv = 0.1\n")
    with pytest.raises(ModelError, match="no figure compression"):
        Parameters.from_figures(model.read_figures(str(log)))
    log.write_text("injection_mv = zero\n")
    with pytest.raises(ModelError, match="not a number"):
        model.read_figures(str(log))
    figures = parameters().figures()
    figures["gain"] = float("nan")
    with pytest.raises(ModelError, match="gain is nan"):
        Parameters.from_figures(figures)
    with pytest.raises(ModelError, match="no figures"):
        log.write_text("model: simulating slices\n")
        model.read_figures(str(log))


def test_garbled_slices_record_is_refused():
    with pytest.raises(Exception, match="not a number"):
        model.read_table(os.path.join(CASES, "garbled_thresholds.dat"))


def test_every_field_is_a_parameter():
    assert {field.name for field in dataclasses.fields(Parameters)} == set(parameters().figures())

"""Tests of the datasheet recorder"""

import csv
import os
import shutil

import pytest

from seavane import record
from seavane.record import RecordError

CASE = os.path.join(os.path.dirname(__file__), "cases", "record")
RUN = "synthetic run"


@pytest.fixture
def project(tmp_path):
    copy = tmp_path / "project"
    shutil.copytree(CASE, copy)
    return copy


def run_folder(project):
    return project / "run" / "channel"


def recorded(project, tmp_path, name):
    out = tmp_path / "data"
    record.record(str(project / "run"), str(out), RUN, "python3 -m seavane.record", str(project))
    found_run, rows = record.read_data(str(out / name))
    assert found_run == RUN
    return rows


def thresholds(project, tmp_path):
    return {(row["slice"], row["corner"]): row for row in recorded(project, tmp_path, "thresholds.csv")}


def rows(project, tmp_path):
    return {row["row"]: row for row in recorded(project, tmp_path, "rows.csv")}


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def test_mean_sigma_and_band_of_known_samples(project, tmp_path):
    found = thresholds(project, tmp_path)
    typical = found[("m3", "tt")]
    assert float(typical["mean_mv"]) == pytest.approx(1.5)
    assert float(typical["sigma_mv"]) == pytest.approx(0.5)
    assert (float(typical["low_mv"]), float(typical["high_mv"])) == pytest.approx((0.0, 3.0))
    hot = found[("m3", "ss_hot")]
    assert float(hot["mean_mv"]) == pytest.approx(-1.0)
    assert (float(hot["low_mv"]), float(hot["high_mv"])) == pytest.approx((-2.5, 0.5))
    assert float(found[("p3", "ss_hot")]["sigma_mv"]) == pytest.approx(0.25)
    assert len(found) == 14


def test_nominal_only_where_a_nominal_run_exists(project, tmp_path):
    found = thresholds(project, tmp_path)
    assert float(found[("m3", "tt")]["nominal_mv"]) == pytest.approx(-0.375)
    assert float(found[("p3", "tt")]["nominal_mv"]) == pytest.approx(0.375)
    assert found[("m3", "ss_hot")]["nominal_mv"] == ""


def test_worst_corner_in_both_orders(project, tmp_path):
    found = rows(project, tmp_path)
    assert (float(found["power"]["value"]), found["power"]["corners"]) == (1.0, "ss_hot")
    assert (float(found["gain"]["value"]), found["gain"]["corners"]) == (5.2, "tt")
    assert found["ramp_codes"]["corners"] == "tt ss_hot"
    assert float(found["thr_m2"]["value"]) == pytest.approx(-2.0)
    assert found["power"]["netlist"] == "configured"
    assert found["noise_low"]["stretch"] == "yes"


def test_worst_picks_least_margin_with_both_limits():
    row = {"name": "thr", "min": -4, "max": 4}
    low_first = [("tt", -3.0, "mV", "schematic"), ("ss_hot", 2.0, "mV", "schematic")]
    assert record.worst(row, low_first)[0][1] == -3.0
    assert record.worst(row, list(reversed(low_first)))[0][1] == -3.0
    high = [("tt", -1.0, "mV", "schematic"), ("ss_hot", 3.5, "mV", "schematic")]
    assert record.worst(row, high)[1] == ["ss_hot"]
    assert record.worst(row, list(reversed(high)))[1] == ["ss_hot"]


def test_unmeasured_row_is_written_as_such(project, tmp_path):
    found = rows(project, tmp_path)
    assert found["model_agree"]["value"] == ""
    assert found["model_agree"]["status"] == "not measured"


def test_ramp_transfer(project, tmp_path):
    samples = recorded(project, tmp_path, "ramp_tt.csv")
    assert len(samples) == 69
    assert (samples[0]["level_mv"], samples[0]["code"], samples[0]["under"]) == ("-34.000", "0", "1")
    assert (samples[-1]["code"], samples[-1]["over"], samples[-1]["under"]) == ("7", "1", "0")
    assert samples[34]["level_mv"] == "0.000" and samples[34]["code"] == "3"


def test_missing_folder_fails(tmp_path):
    with pytest.raises(RecordError, match="no sign-off output folder"):
        record.record(str(tmp_path / "nothing"), str(tmp_path / "data"), RUN, "command", CASE)


def test_missing_configuration_run_fails(project, tmp_path):
    shutil.copy(project / "signoff" / "channel.toml", project / "signoff" / "drawn.toml")
    with pytest.raises(RecordError, match="no run of"):
        recorded(project, tmp_path, "rows.csv")


def test_missing_sample_fails(project, tmp_path):
    shutil.rmtree(run_folder(project) / "spec" / "thresholds" / "ss_hot_sample_2")
    with pytest.raises(RecordError, match="ss_hot_sample_2.*missing"):
        recorded(project, tmp_path, "thresholds.csv")


SAMPLES = os.path.join("spec", "thresholds")
RAMP_LOG = os.path.join("spec", "ramp", "tt", "post.log")


@pytest.mark.parametrize("name, old, new, message", [
    (os.path.join(SAMPLES, "tt_sample_3", "post.log"), "err_p1_mv = 0.7500", "err_p1_mv = nan mV",
     "unparsed line"),
    (os.path.join(SAMPLES, "tt_sample_1", "post.log"), "err_z0_mv = -0.5000\n", "", "no err_z0_mv"),
    (os.path.join(SAMPLES, "ss_hot_sample_3", "post.log"), "err_m3_mv = -1.5000", "err_m3_mv = 1.5000",
     "slice m3 at ss_hot"),
    (os.path.join(SAMPLES, "tt", "post.log"), "err_m2_mv = -0.2500", "err_m2_mv -0.2500", "unparsed line"),
    (os.path.join("spec", "values.csv"), "power,ss_hot,1.0,", "power,ss_hot,,", "row power has no figure"),
    ("report.json", '"spec.power": 1.0', '"spec.power": 0.9', "row power"),
    (os.path.join("spec", "table.md"), "| at most 1.1 |", "| at most 1.2 |", "row power has limit"),
    (RAMP_LOG, "vin   +0.000 mV code 3 over 0 under 0", "vin   +0.000 mV code 6 over 0 under 0",
     "1 code errors"),
    (RAMP_LOG, "code_errors = 0", "code_errors: 0", "unparsed line"),
    (RAMP_LOG, "missing_codes = 0", "missing_codes = 0.5", "unparsed line"),
])
def test_garbled_input_fails(project, tmp_path, name, old, new, message):
    edit(run_folder(project) / name, old, new)
    with pytest.raises(RecordError, match=message):
        recorded(project, tmp_path, "rows.csv")


def test_row_missing_from_values_fails(project, tmp_path):
    values = run_folder(project) / "spec" / "values.csv"
    lines = [line for line in values.read_text().splitlines() if not line.startswith("gain,")]
    values.write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError, match="row gain has no figure in values.csv"):
        recorded(project, tmp_path, "rows.csv")


def test_ramp_with_a_missing_sample_fails(project, tmp_path):
    log = run_folder(project) / "spec" / "ramp" / "tt" / "post.log"
    lines = [line for line in log.read_text().splitlines() if not line.startswith("sample  40 ")]
    log.write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError, match="sample 41 where 40 was due"):
        recorded(project, tmp_path, "ramp_tt.csv")


def test_ramp_totals_must_match_samples(project, tmp_path):
    edit(run_folder(project) / "spec" / "ramp" / "tt" / "post.log",
         "vin   +0.000 mV code 3 over 0 under 0", "vin   +0.000 mV code 6 over 0 under 0")
    with pytest.raises(RecordError, match="1 code errors"):
        recorded(project, tmp_path, "ramp_tt.csv")


def test_garbled_ramp_line_fails(project, tmp_path):
    edit(run_folder(project) / "spec" / "ramp" / "tt" / "post.log", "code_errors = 0", "code_errors: 0")
    with pytest.raises(RecordError, match="unparsed line"):
        recorded(project, tmp_path, "ramp_tt.csv")


def test_data_without_header_fails(tmp_path):
    path = tmp_path / "thresholds.csv"
    with open(path, "w", newline="") as handle:
        csv.writer(handle).writerows([["slice", "corner"], ["m3", "tt"]])
    with pytest.raises(RecordError, match="does not name the run"):
        record.read_data(str(path))
    with pytest.raises(RecordError, match="missing"):
        record.read_data(str(tmp_path / "ramp_tt.csv"))


def test_budget_of_each_slice_and_corner(project, tmp_path):
    found = {(row["slice"], row["corner"]): row for row in recorded(project, tmp_path, "budget.csv")}
    assert len(found) == 14
    assert float(found[("p3", "tt")]["compression_mv"]) == pytest.approx(-0.48)
    assert float(found[("m3", "ss_hot")]["compression_mv"]) == pytest.approx(+0.72)
    assert float(found[("m3", "ss_hot")]["memory_mv"]) == pytest.approx(-0.087)
    assert float(found[("z0", "tt")]["margin_mv"]) < 4.0


def test_model_against_transistors_keeps_the_sign(project, tmp_path):
    found = {(row["slice"], row["corner"]): row for row in recorded(project, tmp_path, "model.csv")}
    assert float(found[("m3", "tt")]["difference_mv"]) == pytest.approx(0.3 - 0.375)
    assert float(found[("p3", "ss_hot")]["difference_mv"]) == pytest.approx(-0.45 + 0.5625, abs=1e-4)
    assert float(found[("m1", "ss_hot")]["agree_mv"]) == pytest.approx(0.1125)


def test_budget_without_a_term_fails(project, tmp_path):
    log = run_folder(project) / "spec" / "model_budget" / "ss_hot" / "command.log"
    edit(log, "budget_p1_noise_mv", "budget_p1_noize_mv")
    with pytest.raises(RecordError, match="no figure budget_p1_noise_mv"):
        recorded(project, tmp_path, "budget.csv")


def test_garbled_model_log_fails(project, tmp_path):
    log = run_folder(project) / "spec" / "model" / "tt" / "command.log"
    edit(log, "agree_mv = 0.0750", "agree_mv = nan")
    with pytest.raises(RecordError, match="unparsed line"):
        recorded(project, tmp_path, "model.csv")


def test_missing_model_run_fails(project, tmp_path):
    shutil.rmtree(run_folder(project) / "spec" / "model" / "ss_hot")
    with pytest.raises(RecordError, match="missing"):
        recorded(project, tmp_path, "model.csv")

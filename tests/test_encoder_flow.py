"""Tests of the encoder flow's report reading"""

import importlib.util
import os

import pytest

FLOW = os.path.join(os.path.dirname(__file__), "..", "flow", "encoder", "flow.py")
spec = importlib.util.spec_from_file_location("encoder_flow", FLOW)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

ROUTE_LOG = """[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 13.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 4.
[INFO DRT-0195] Start 3rd optimization iteration.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
"""

TIMING_LOG = """max_delay/setup group clko
sample[0]$_DFF_PN1_/D (sg13g2_dfrbpq_1)   20.06   19.66    0.39 (MET)
setup_slack_ns = 0.3929
hold_slack_ns = 0.7708
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential           1.6900e-05 7.8463e-08 1.7613e-08 1.6996e-05  75.5%
Clock                2.4498e-06 2.1929e-06 2.9535e-09 4.6457e-06  20.6%
----------------------------------------------------------------
Total                1.9722e-05 2.7215e-06 5.9898e-08 2.2503e-05 100.0%
                          87.6%      12.1%       0.3%
"""

DRC_REPORT = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories/>
 <items>
  <item><category>'M1.j/k'</category><cell>seavane_enc</cell><values><value>polygon: (0,0;0,95;95,95;95,0)</value></values></item>
  <item><category>'M2.b'</category><cell>seavane_enc</cell><values><value>edge-pair: (1,1;2,1)/(1,1.1;2,1.1)</value></values></item>
  <item><category>'GFil.g'</category><cell>seavane_enc</cell><values><value>polygon: (0,0;0,95;95,95;95,0)</value></values></item>
 </items>
</report-database>
"""


def test_route_count_is_the_last_iteration():
    assert flow.route_violations(ROUTE_LOG) == 0
    reversed_log = ROUTE_LOG.replace("= 0.", "= 7.").replace("= 13.", "= 0.")
    assert flow.route_violations(reversed_log) == 7


def test_route_log_without_count_fails():
    with pytest.raises(flow.FlowError, match="DRT-0199"):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_drc_counts_rule_items_and_sets_density_apart(tmp_path):
    report = tmp_path / "6_drc.lyrdb"
    report.write_text(DRC_REPORT)
    assert flow.drc_items(str(report)) == (1, 2)


def test_missing_or_garbled_drc_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="no DRC report"):
        flow.drc_items(str(tmp_path / "6_drc.lyrdb"))
    report = tmp_path / "6_drc.lyrdb"
    report.write_text(DRC_REPORT[:200])
    with pytest.raises(flow.FlowError):
        flow.drc_items(str(report))


def test_timing_log_gives_slacks_and_power():
    setup, hold, power = flow.timing_figures(TIMING_LOG)
    assert setup == pytest.approx(0.3929)
    assert hold == pytest.approx(0.7708)
    assert power == pytest.approx(22.503)


@pytest.mark.parametrize("first, second", [("0.5", "-0.2"), ("-0.2", "0.5")])
def test_worst_of_unequal_slacks_is_kept(first, second):
    log = TIMING_LOG.replace("hold_slack_ns = 0.7708",
                             f"hold_slack_ns = {first}\nhold_slack_ns = {second}")
    assert flow.timing_figures(log)[1] == pytest.approx(-0.2)


def test_timing_log_without_slack_or_power_fails():
    with pytest.raises(flow.FlowError, match="no hold slack"):
        flow.timing_figures(TIMING_LOG.replace("hold_slack_ns = 0.7708\n", ""))
    with pytest.raises(flow.FlowError, match="Total rows"):
        flow.timing_figures(TIMING_LOG.replace("Total     ", "Sum       "))
    for garbled in ("nan?", "nan", "inf"):
        with pytest.raises(flow.FlowError, match="not a number"):
            flow.timing_figures(TIMING_LOG.replace("0.3929", garbled))


def test_unconstrained_ports_fail():
    log = "Warning: There is 1 input port missing set_input_delay.\n  t[3]\n" + TIMING_LOG
    with pytest.raises(flow.FlowError, match="unchecked"):
        flow.timing_figures(log)

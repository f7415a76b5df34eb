"""Tests of the datasheet plots' inputs"""

import os

import pytest

from seavane import plots
from seavane.plots import PlotError

LINEARITY = os.path.join(os.path.dirname(__file__), "cases", "linearity.csv")


def test_linearity_is_read_by_corner_and_code():
    title, series = plots.read_linearity(LINEARITY)
    assert title == "Synthetic DNL and INL of the plot tests"
    assert sorted(series) == [("ss_hot", "long"), ("tt", "long")]
    assert [point[0] for point in series[("tt", "long")]] == [1, 2, 3, 4, 5, 6]
    assert series[("ss_hot", "long")][4] == (5, 0.30, 0.25)


def test_largest_dnl_and_inl_keep_their_sign_in_either_order():
    _, series = plots.read_linearity(LINEARITY)
    typical = plots.extremes(series[("tt", "long")])
    assert (typical["dnl_lsb"], typical["dnl_code"]) == (-0.25, 2)
    assert (typical["inl_lsb"], typical["inl_code"]) == (-0.15, 2)
    hot = plots.extremes(series[("ss_hot", "long")])
    assert (hot["dnl_lsb"], hot["dnl_code"]) == (0.30, 5)
    assert (hot["inl_lsb"], hot["inl_code"]) == (0.25, 5)


def test_missing_linearity_fails(tmp_path):
    with pytest.raises(PlotError, match="missing"):
        plots.read_linearity(str(tmp_path / "linearity.csv"))


@pytest.mark.parametrize("old, new, message", [
    ("tt,long,3,0.05,-0.10", "tt,long,3,0.05,low", "unparsed line"),
    ("tt,long,6,0.00,0.00", "tt,long,9,0.00,0.00", "code 9 outside"),
    ("tt,long,6,0.00,0.00", "tt,long,5,0.00,0.00", "code 5 twice"),
    ("corner,record,code,dnl_lsb,inl_lsb", "corner,code,dnl_lsb,inl_lsb", "columns"),
])
def test_garbled_linearity_fails(tmp_path, old, new, message):
    path = tmp_path / "linearity.csv"
    with open(LINEARITY) as handle:
        path.write_text(handle.read().replace(old, new))
    with pytest.raises(PlotError, match=message):
        plots.read_linearity(str(path))


def test_unknown_netlist_label_fails():
    with pytest.raises(PlotError, match="netlist labels"):
        plots.netlist_of("ramp_tt.csv", [{"netlist": "schematic"}, {"netlist": "layout"}])

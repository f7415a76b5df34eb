"""Tests of DNL and INL through the model"""

import csv

import pytest

from seavane import linearity
from seavane.model import ModelError, nominal_mv

IDEAL = {name: nominal_mv(name) for name in ("m3", "m2", "m1", "z0", "p1", "p2", "p3")}
SAMPLES = 200_000


def measured(thresholds, record, noise=0.0, memory=None):
    levels = linearity.ramp(SAMPLES) if record == "ramp" else linearity.sine(SAMPLES, cycles=997)
    codes = linearity.convert(levels, thresholds, memory, noise)
    return linearity.linearity(linearity.transitions_mv(codes, record)), levels, codes


@pytest.mark.parametrize("record", ["ramp", "sine"])
def test_ideal_thresholds_give_no_dnl_or_inl(record):
    result, levels, codes = measured(IDEAL, record)
    for value in result.values():
        assert value["dnl_lsb"] == pytest.approx(0.0, abs=0.002)
        assert value["inl_lsb"] == pytest.approx(0.0, abs=0.002)
    assert linearity.off_by_one_share(levels, codes) == (0.0, 0.0)


@pytest.mark.parametrize("record", ["ramp", "sine"])
def test_one_raised_threshold_widens_the_code_below_it(record):
    thresholds = dict(IDEAL, m1=IDEAL["m1"] + 2.0)
    result, levels, codes = measured(thresholds, record)
    assert result[2]["dnl_lsb"] == pytest.approx(+0.25, abs=0.003)
    assert result[3]["dnl_lsb"] == pytest.approx(-0.25, abs=0.003)
    assert result[2]["inl_lsb"] == pytest.approx(+0.125, abs=0.003)
    assert result[3]["inl_lsb"] == pytest.approx(+0.125, abs=0.003)
    assert result[1]["dnl_lsb"] == pytest.approx(0.0, abs=0.003)
    one, more = linearity.off_by_one_share(levels, codes)
    assert more == 0.0 and one > 0.0


def test_ramp_share_off_by_one_matches_the_moved_span():
    thresholds = dict(IDEAL, z0=1.36)
    result, levels, codes = measured(thresholds, "ramp")
    one, _ = linearity.off_by_one_share(levels, codes)
    assert one == pytest.approx(1.36 / 68.0, rel=0.01)


def test_noise_blurs_but_does_not_move_a_threshold():
    result, levels, codes = measured(IDEAL, "ramp", noise=0.5)
    for value in result.values():
        assert value["dnl_lsb"] == pytest.approx(0.0, abs=0.01)
    one, _ = linearity.off_by_one_share(levels, codes)
    assert one > 0.0


def test_memory_moves_a_threshold_with_the_previous_sample():
    levels = [0.5, 0.5, 34.0, 0.5]
    memory = {name: 0.0 for name in IDEAL}
    memory["z0"] = 0.02
    codes = linearity.convert(levels, IDEAL, memory)
    assert codes == [4, 4, 7, 3]


def test_worst_keeps_the_sign_in_either_order():
    assert linearity.worst([0.1, -0.3, 0.2]) == -0.3
    assert linearity.worst([-0.2, 0.05, 0.4]) == 0.4
    with pytest.raises(ModelError, match="no values"):
        linearity.worst([])


def test_bad_records_are_refused():
    with pytest.raises(ModelError, match="outside 0..7"):
        linearity.transitions_mv([1, 2, 9], "ramp")
    with pytest.raises(ModelError, match="no histogram method"):
        linearity.transitions_mv([1, 2, 3], "square")
    with pytest.raises(ModelError, match="empty record"):
        linearity.transitions_mv([], "ramp")
    with pytest.raises(ModelError, match="expected 7"):
        linearity.linearity([0.0] * 6)


def test_draw_is_fixed_by_its_seed():
    from test_model import parameters
    first = linearity.draw_thresholds(parameters(), seed=3)
    assert first == linearity.draw_thresholds(parameters(), seed=3)
    assert first != linearity.draw_thresholds(parameters(), seed=4)


def test_missing_model_output_fails(tmp_path, capsys):
    assert linearity.main([str(tmp_path), "tt"]) == 1
    assert "the model bench has not run" in capsys.readouterr().err


def test_tables_are_written(tmp_path, monkeypatch):
    from test_model import parameters
    log = tmp_path / "tt" / "spec" / "model" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("".join(f"{name} = {value}\n" for name, value in parameters().figures().items()))
    monkeypatch.setattr(linearity, "SAMPLES", 20_000)
    assert linearity.main([str(tmp_path), "tt"]) == 0
    with open(tmp_path / "summary.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert [row["record"] for row in rows] == ["ramp", "sine"]
    assert rows[0]["samples"] == "20000"
    with open(tmp_path / "linearity.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == 12 and set(rows[0]) == {"corner", "record", "code", "dnl_lsb", "inl_lsb"}

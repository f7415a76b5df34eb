"""Tests of the threshold measurement"""

import os

import pytest

from seavane import thresholds, timing
from seavane.thresholds import (MeasurementError, coarse_levels_mv, find_flip, fine_levels_mv,
                                staircase_levels_mv, summarize)
from seavane.waveform import WaveformError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def decide(levels, threshold, polarity=1):
    return [int((level > threshold) == (polarity > 0)) for level in levels]


def test_known_offset_is_found_within_half_a_step():
    levels = staircase_levels_mv(24.0)
    found = find_flip(levels, decide(levels, 24.0 + 1.30))
    assert found == pytest.approx(25.375)
    assert abs(found - 25.30) <= 0.125


def test_negative_offset_keeps_its_sign():
    levels = staircase_levels_mv(-16.0)
    found = find_flip(levels, decide(levels, -16.0 - 2.10))
    assert found - (-16.0) == pytest.approx(-2.125)


def test_descending_staircase_gives_the_same_threshold():
    levels = staircase_levels_mv(8.0)
    rising = find_flip(levels, decide(levels, 8.6))
    levels.reverse()
    falling = find_flip(levels, decide(levels, 8.6))
    assert rising == falling == pytest.approx(8.625)


def test_swapped_polarity_is_refused_unless_declared():
    levels = staircase_levels_mv(0.0)
    inverted = decide(levels, 0.8, polarity=-1)
    with pytest.raises(MeasurementError, match="polarity"):
        find_flip(levels, inverted)
    assert find_flip(levels, inverted, polarity=-1) == pytest.approx(0.875)


def test_slice_that_never_flips_has_no_threshold():
    levels = staircase_levels_mv(16.0)
    with pytest.raises(MeasurementError, match="never flips"):
        find_flip(levels, [0] * len(levels))
    with pytest.raises(MeasurementError, match="never flips"):
        find_flip(levels, [1] * len(levels))


def test_single_bubble_moves_the_threshold_by_one_step_at_most():
    levels = staircase_levels_mv(0.0)
    decisions = decide(levels, 0.3)
    decisions[20] = 1
    assert abs(find_flip(levels, decisions) - 0.375) <= 0.25


def test_summary_picks_the_larger_bound_in_both_orders():
    high_side = summarize([1.0, 1.2, 0.8, 1.1, 0.9])
    assert high_side["worst"] == pytest.approx(high_side["high"])
    assert high_side["worst"] > 0
    low_side = summarize([-1.0, -1.2, -0.8, -1.1, -0.9])
    assert low_side["worst"] == pytest.approx(low_side["low"])
    assert low_side["worst"] < 0
    assert summarize([0.9, -1.0])["sigma"] == summarize([-1.0, 0.9])["sigma"]


def test_summary_sigma_is_the_sample_deviation():
    figures = summarize([1.0, 2.0, 3.0, 4.0])
    assert figures["mean"] == pytest.approx(2.5)
    assert figures["sigma"] == pytest.approx(1.2909944)
    assert figures["high"] == pytest.approx(2.5 + 3 * 1.2909944)


def write_table(path, offsets_mv, gain=5.0, swap=None, levels_of=staircase_levels_mv,
                later_offsets_mv=None, split=None):
    """A staircase record in wrdata's layout with known slice offsets.

    From conversion split on, later_offsets_mv replaces offsets_mv.
    """
    period = thresholds.PERIOD
    count = len(levels_of(0.0))
    names = ["vdd", "phi3"] + [f"{kind}_{name}" for name in timing.SLICE_NAMES for kind in ("t", "vin", "od")]
    rows = []
    end = timing.decision_read(timing.START_CYCLES + count - 1, period) + 1e-9
    steps = int(end / timing.GRID) + 1
    for step in range(steps):
        time = step * timing.GRID
        first, last = timing.START_CYCLES, timing.START_CYCLES + count - 1
        cycle = max(first, min(last, int((time - timing.CLOCK_DELAY) // period)))
        # the latch holds a cycle's decision from its strobe to the next strobe
        decided = max(first, min(last, int((time - timing.CLOCK_DELAY - 0.5 * period - 3.5e-9) // period)))
        phase = (time - timing.CLOCK_DELAY) % period
        row = [time, 1.2, 1.2 if 0.5 * period + 3.5e-9 <= phase < period else 0.0]
        for name, nominal in zip(timing.SLICE_NAMES, timing.THRESHOLDS_MV):
            levels = levels_of(nominal)
            level = levels[cycle - first]
            offsets = offsets_mv
            if split is not None and decided - first >= split:
                offsets = later_offsets_mv
            threshold = nominal + offsets[name]
            high = levels[decided - first] > threshold
            if swap == name:
                high = not high
            row += [1.2 if high else 0.0, level * 1e-3, gain * (level - threshold) * 1e-3]
        rows.append(row)
    with open(path, "w") as handle:
        handle.write(" ".join(names[:0] + ["time"] + names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.8e}" for value in row) + "\n")


def test_table_gives_each_slice_error_and_gain(tmp_path):
    offsets = dict(zip(timing.SLICE_NAMES, [-1.1, 0.6, 0.0, 2.3, -0.4, 1.05, -3.2]))
    path = tmp_path / "thresholds.dat"
    write_table(path, offsets)
    results = thresholds.measure_table(str(path))
    for name, offset in offsets.items():
        assert abs(results[name]["error_mv"] - offset) <= 0.125
        assert results[name]["gain"] == pytest.approx(5.0)


def write_two_passes(folder, offsets_mv, swap=None, fine_offsets_mv=None, window_offsets_mv=None):
    """A two-pass record in one table, the fine levels chosen as the bench chooses them.

    fine_offsets_mv moves a slice's threshold in the fine pass and its window with it, as a
    wrong window choice in the deck would.
    """
    fine = dict(offsets_mv, **(fine_offsets_mv or {}))
    window = fine if window_offsets_mv is None else window_offsets_mv
    records = {}
    for name, nominal in zip(timing.SLICE_NAMES, timing.THRESHOLDS_MV):
        coarse = coarse_levels_mv(nominal)
        known = decide(coarse, nominal + window[name])[:-1]
        records[nominal] = coarse + fine_levels_mv(coarse, known)
    write_table(folder / "thresholds.dat", offsets_mv, swap=swap, levels_of=lambda nominal: records[nominal],
                later_offsets_mv=fine, split=thresholds.COARSE_COUNT)


def test_fine_levels_bracket_the_coarse_flip():
    coarse = coarse_levels_mv(24.0)
    assert coarse == pytest.approx([19.5, 21.0, 22.5, 24.0, 25.5, 27.0, 28.5])
    fine = fine_levels_mv(coarse, decide(coarse, 25.3)[:-1])
    assert fine[0] == pytest.approx(23.75)
    assert fine[-1] == pytest.approx(25.75)
    assert len(fine) == 9
    assert find_flip(fine, decide(fine, 25.3)) == pytest.approx(25.375)


def test_fine_levels_follow_a_negative_offset():
    coarse = coarse_levels_mv(-8.0)
    fine = fine_levels_mv(coarse, decide(coarse, -8.0 - 2.6)[:-1])
    assert fine[0] == pytest.approx(-11.25)
    assert find_flip(fine, decide(fine, -10.6)) - (-8.0) == pytest.approx(-2.625)


def test_coarse_pass_undecided_so_far_takes_the_top_window():
    coarse = coarse_levels_mv(0.0)
    fine = fine_levels_mv(coarse, [0] * (len(coarse) - 1))
    assert fine[0] == pytest.approx(2.75)
    assert fine[-1] == pytest.approx(4.75)
    with pytest.raises(MeasurementError, match="every coarse level but the last"):
        fine_levels_mv(coarse, [0] * len(coarse))
    with pytest.raises(MeasurementError, match="every coarse level but the last"):
        fine_levels_mv(coarse, [0, 1])


def test_window_follows_the_count_of_low_decisions():
    coarse = coarse_levels_mv(8.0)
    bubbled = [0, 0, 1, 0, 1, 1]
    assert fine_levels_mv(coarse, bubbled)[0] == pytest.approx(coarse[3] - 1.75)
    assert find_flip(coarse, bubbled + [1]) == pytest.approx(0.5 * (coarse[2] + coarse[3]))


def test_slice_beyond_the_span_gives_no_figure(tmp_path, capsys):
    offsets = dict.fromkeys(timing.SLICE_NAMES, 0.3)
    offsets["p2"] = 5.2
    offsets["m2"] = -5.2
    write_two_passes(tmp_path, offsets)
    thresholds.post(str(tmp_path))
    captured = capsys.readouterr()
    assert "err_p1_mv = 0.3750" in captured.out
    assert "err_p2_mv" not in captured.out
    assert "err_m2_mv" not in captured.out
    assert "never flips" in captured.err


def test_two_passes_give_each_slice_error(tmp_path, capsys):
    offsets = dict(zip(timing.SLICE_NAMES, [-1.1, 0.6, 0.0, 2.3, -0.4, 1.05, -3.2]))
    write_two_passes(tmp_path, offsets)
    thresholds.post(str(tmp_path))
    printed = capsys.readouterr().out
    assert "err_m3_mv = -1.1250" in printed
    assert "err_z0_mv = 2.3750" in printed
    assert "err_p3_mv = -3.1250" in printed


def test_fine_flip_outside_its_bracket_gives_no_figure(tmp_path, capsys):
    offsets = dict.fromkeys(timing.SLICE_NAMES, 0.3)
    write_two_passes(tmp_path, offsets, fine_offsets_mv={"m1": 2.0, "p1": -1.8})
    thresholds.post(str(tmp_path))
    captured = capsys.readouterr()
    assert "err_m2_mv = 0.3750" in captured.out
    assert "err_m1_mv" not in captured.out
    assert "err_p1_mv" not in captured.out
    assert "outside the coarse bracket" in captured.err


def test_flip_on_a_coarse_level_is_kept_within_the_margin(tmp_path, capsys):
    offsets = dict.fromkeys(timing.SLICE_NAMES, 0.3)
    offsets["z0"] = 0.01
    write_two_passes(tmp_path, offsets, fine_offsets_mv={"z0": -0.01}, window_offsets_mv=offsets)
    thresholds.post(str(tmp_path))
    assert "err_z0_mv = -0.1250" in capsys.readouterr().out


def test_check_keeps_a_flip_at_the_window_edge_despite_rounding(tmp_path):
    offsets = dict.fromkeys(timing.SLICE_NAMES, 0.3)
    offsets["z0"] = 0.01
    path = tmp_path / "thresholds.dat"
    write_table(path, offsets, levels_of=coarse_levels_mv)
    results = {"z0": {"error_mv": -0.125 - 4e-8, "gain": 5.0}, "p1": {"error_mv": 1.625 + 4e-8, "gain": 5.0}}
    checked = thresholds.check_passes(str(path), results)
    assert checked["z0"]["error_mv"] == pytest.approx(-0.125)
    assert checked["p1"]["error_mv"] == pytest.approx(1.625)


def test_record_without_its_fine_pass_gives_no_figure(tmp_path, capsys):
    write_table(tmp_path / "thresholds.dat", dict.fromkeys(timing.SLICE_NAMES, 0.0), levels_of=coarse_levels_mv)
    thresholds.post(str(tmp_path))
    captured = capsys.readouterr()
    assert "err_" not in captured.out
    assert "no conversion" in captured.err


def test_record_cut_inside_the_coarse_pass_gives_no_figure(tmp_path, capsys):
    path = tmp_path / "thresholds.dat"
    write_two_passes(tmp_path, dict.fromkeys(timing.SLICE_NAMES, 0.3))
    rows = path.read_text().splitlines()
    path.write_text("\n".join(rows[:int(150e-9 / timing.GRID)]) + "\n")
    thresholds.post(str(tmp_path))
    assert "err_" not in capsys.readouterr().out


def test_post_prints_no_error_for_a_swapped_slice(tmp_path, capsys):
    offsets = dict.fromkeys(timing.SLICE_NAMES, 0.3)
    write_two_passes(tmp_path, offsets, swap="p2")
    thresholds.post(str(tmp_path))
    printed = capsys.readouterr().out
    assert "err_p1_mv = 0.3750" in printed
    assert "err_p2_mv" not in printed


def test_missing_log_fails_clearly(tmp_path):
    with pytest.raises(WaveformError, match="no such file"):
        thresholds.post(str(tmp_path))
    assert thresholds.main(["summary", str(tmp_path / "absent.dat")]) == 1


def test_garbled_log_fails_clearly():
    with pytest.raises(WaveformError, match="not a number"):
        thresholds.measure_table(os.path.join(CASES, "garbled_thresholds.dat"))


def test_truncated_log_fails_clearly():
    with pytest.raises(WaveformError, match="fields"):
        thresholds.measure_table(os.path.join(CASES, "truncated_thresholds.dat"))


def test_table_without_strobe_gives_no_figure(tmp_path, capsys):
    path = tmp_path / "thresholds.dat"
    write_two_passes(tmp_path, dict.fromkeys(timing.SLICE_NAMES, 0.0))
    lines = path.read_text().splitlines()
    stripped = [" ".join(fields[:2] + fields[3:]) for fields in (line.split() for line in lines)]
    path.write_text("\n".join(stripped) + "\n")
    thresholds.post(str(tmp_path))
    assert "err_" not in capsys.readouterr().out


def test_slice_alone_reads_its_own_columns(tmp_path, capsys):
    offsets = dict.fromkeys(timing.SLICE_NAMES, 0.0)
    offsets["p3"] = -1.6
    write_table(tmp_path / "slice.dat", offsets, gain=6.0)
    thresholds.post_slice(str(tmp_path))
    printed = capsys.readouterr().out
    assert "err_mv = -1.6250" in printed
    assert "gain = 6.0000" in printed


def test_slice_without_its_table_fails(tmp_path):
    with pytest.raises(WaveformError, match="no such file"):
        thresholds.post_slice(str(tmp_path))


def deck_constants():
    root = os.path.dirname(CASES)
    include = open(os.path.join(root, "..", "benches", "stimulus", "thresholds.inc")).read()
    values = {}
    for line in include.splitlines():
        if line.startswith(".csparam"):
            for pair in line.split()[1:]:
                key, value = pair.split("=")
                values[key] = float(value.rstrip("n")) * (1e-9 if value.endswith("n") else 1.0)
    deck = open(os.path.join(root, "..", "benches", "two_pass.inc")).read()
    return values, deck


def test_deck_places_each_window_as_fine_levels_does():
    values, deck = deck_constants()
    for name, nominal in zip(timing.SLICE_NAMES, timing.THRESHOLDS_MV):
        line = next(line for line in deck.splitlines() if line.startswith(f"let start_{name} = "))
        expression = line.split("=", 1)[1]
        coarse = coarse_levels_mv(nominal)
        for zeros in range(len(coarse)):
            known = [0] * zeros + [1] * (len(coarse) - 1 - zeros)
            start = eval(expression, {}, dict(values, **{f"zeros_{name}": zeros}))
            assert 1e3 * start == pytest.approx(fine_levels_mv(coarse, known)[0])
        assert f"alter @eoffset_{name}[gain] = $&start_{name}" in deck


def test_common_mode_shift_is_the_largest_range_over_the_levels(tmp_path, capsys):
    base = dict(zip(timing.SLICE_NAMES, [0.3, -0.2, 0.1, 0.0, 0.4, -0.6, 1.1]))
    for level, move in (("0.45", -0.5), ("0.60", 0.0), ("0.75", 0.25)):
        offsets = dict(base)
        offsets["p2"] += move
        write_two_passes(tmp_path, offsets)
        (tmp_path / "thresholds.dat").rename(tmp_path / f"cm_{level}")
    thresholds.post_cm(str(tmp_path))
    printed = capsys.readouterr().out
    assert "shift_mv = 0.7500" in printed
    assert "slice p2 error at common modes 0.45, 0.60, 0.75: -1.125 -0.625 -0.375 mV" in printed


def test_common_mode_shift_needs_every_level(tmp_path):
    write_two_passes(tmp_path, dict.fromkeys(timing.SLICE_NAMES, 0.0))
    (tmp_path / "thresholds.dat").rename(tmp_path / "cm_0.45")
    with pytest.raises(WaveformError, match="no such file"):
        thresholds.post_cm(str(tmp_path))

"""Known answers for the benches' measurements."""

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_read_wrdata_pairs_columns():
    record = measure.read_wrdata(os.path.join(CASES, "wrdata_two_signals.txt"), ["a", "b"])
    assert record["time"] == [0.0, 1e-6, 2e-6]
    assert record["a"] == [0.0, 0.6, 1.2]
    assert record["b"] == [1.2, 0.6, 0.0]


def test_read_wrdata_garbled_fails():
    with pytest.raises(measure.MeasureError, match="unreadable"):
        measure.read_wrdata(os.path.join(CASES, "wrdata_garbled.txt"), ["a", "b"])


def test_read_wrdata_short_row_fails():
    with pytest.raises(measure.MeasureError, match="expected"):
        measure.read_wrdata(os.path.join(CASES, "wrdata_two_signals.txt"), ["a", "b", "c"])


def test_read_wrdata_missing_file_fails():
    with pytest.raises(measure.MeasureError, match="cannot read"):
        measure.read_wrdata(os.path.join(CASES, "no_such_file.txt"), ["a"])


def test_rising_edges_interpolate_and_ignore_falls():
    times = [0, 1, 2, 3, 4]
    values = [0, 1.2, 1.2, 0, 1.2]
    assert measure.rising_edges(times, values, 0.6) == pytest.approx([0.5, 3.5])


def test_value_at_outside_record_fails():
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.value_at([0, 1], [0, 1], 2)


def test_code_at_reads_msb_first():
    record = {"time": [0, 1], "b2": [1.2, 1.2], "b1": [0, 0], "b0": [1.2, 1.2]}
    assert measure.code_at(record, ["b2", "b1", "b0"], 0.5, 0.6) == 5


def test_best_fit_line_known_answer():
    slope, intercept, worst = measure.best_fit_line([0, 1, 2, 3], [1, 3, 5, 7])
    assert slope == pytest.approx(2.0)
    assert intercept == pytest.approx(1.0)
    assert worst == pytest.approx(0.0, abs=1e-12)


def test_best_fit_line_worst_keeps_sign_in_both_orders():
    # one point 0.9 above the line and one 0.3 below: the worst is the larger, with its sign
    _, _, high_first = measure.best_fit_line([0, 1, 2, 3, 4], [0, 1.9, 2, 2.7, 4])
    _, _, low_first = measure.best_fit_line([0, 1, 2, 3, 4], [0, 0.7, 2, 3.9, 4])
    assert high_first > 0.5
    assert low_first > 0.5
    _, _, negative = measure.best_fit_line([0, 1, 2, 3, 4], [0, 0.1, 2, 3.3, 4])
    assert negative < -0.5


def test_best_fit_line_needs_three_points():
    with pytest.raises(measure.MeasureError):
        measure.best_fit_line([0, 1], [0, 1])


def test_gain_and_offset_of_ideal_transfer_are_zero():
    inputs = [-0.6, -0.2, 0.25, 0.65]
    codes = [measure.IDEAL_MIDPOINT + volts / measure.LSB_VOLTS for volts in inputs]
    gain, offset, worst = measure.gain_and_offset(inputs, codes)
    assert gain == pytest.approx(0.0, abs=1e-9)
    assert offset == pytest.approx(0.0, abs=1e-9)
    assert worst == pytest.approx(0.0, abs=1e-9)


def test_gain_and_offset_known_errors():
    # a span of 95 % of full scale reads as +5.26 % gain, and a shift of +3 codes as +3 LSB
    inputs = [-0.6, -0.2, 0.25, 0.65]
    codes = [measure.IDEAL_MIDPOINT + 3 + volts / (0.95 * measure.LSB_VOLTS) for volts in inputs]
    gain, offset, _ = measure.gain_and_offset(inputs, codes)
    assert gain == pytest.approx(100 * (1 / 0.95 - 1), rel=1e-6)
    assert offset == pytest.approx(3.0)


def test_mean_code_shift_sign_and_size():
    assert measure.mean_code_shift([512, 512], [513, 513, 512, 512, 513, 513]) == pytest.approx(2 / 3)
    assert measure.mean_code_shift([513, 513], [512] * 6) == pytest.approx(-1.0)


def test_mean_code_shift_zero_when_unchanged():
    assert measure.mean_code_shift([512, 512], [512] * 6) == 0


def test_mean_code_shift_needs_both_sets():
    with pytest.raises(measure.MeasureError):
        measure.mean_code_shift([], [512])


def quantise(offsets, shift, transition):
    """Ideal codes near mid-scale for inputs in LSB, with the 511/512 transition at the given input."""
    return [(offset, 512 + math.floor(offset + shift - transition)) for offset in offsets]


SIX_OFFSETS = [(k + 0.5) / 6 for k in range(6)]


def test_spread_code_shift_reads_a_quarter_lsb():
    # each reading is a whole number of sixths, and over every placement of the transition they average to the shift
    readings = []
    for step in range(24):
        transition = (step + 0.5) / 24
        quiet = quantise(SIX_OFFSETS, 0, transition)
        disturbed = quantise(SIX_OFFSETS, 0.25, transition)
        readings.append(measure.spread_code_shift(quiet, disturbed, 6))
    assert set(round(6 * reading, 9) for reading in readings) == {1, 2}
    assert sum(readings) / len(readings) == pytest.approx(0.25)


def test_spread_code_shift_known_single_readings():
    assert measure.spread_code_shift(quantise(SIX_OFFSETS, 0, 0.02), quantise(SIX_OFFSETS, 0.25, 0.02), 6) == (
        pytest.approx(1 / 6))
    assert measure.spread_code_shift(quantise(SIX_OFFSETS, 0, 0.27), quantise(SIX_OFFSETS, 0.25, 0.27), 6) == (
        pytest.approx(2 / 6))
    assert measure.spread_code_shift(quantise(SIX_OFFSETS, 0, 0.02), quantise(SIX_OFFSETS, 0.5, 0.02), 6) == (
        pytest.approx(0.5))


def test_spread_code_shift_sign_in_both_orders():
    low = quantise(SIX_OFFSETS, 0, 0.27)
    high = quantise(SIX_OFFSETS, 0.25, 0.27)
    assert measure.spread_code_shift(low, high, 6) == pytest.approx(2 / 6)
    assert measure.spread_code_shift(high, low, 6) == pytest.approx(-2 / 6)
    assert measure.spread_code_shift(low, list(reversed(high)), 6) == pytest.approx(2 / 6)


def test_spread_code_shift_zero_when_unchanged():
    quiet = quantise(SIX_OFFSETS, 0, 0.4)
    assert measure.spread_code_shift(quiet, list(quiet), 6) == 0


def test_spread_code_shift_rejects_inputs_at_one_point():
    # every input at the centre of the code cannot resolve less than a whole LSB
    centred = quantise([0.5] * 6, 0, 0)
    with pytest.raises(measure.MeasureError, match="apart"):
        measure.spread_code_shift(centred, quantise([0.5] * 6, 0.4, 0), 6)


def test_spread_code_shift_rejects_unmatched_or_missing_inputs():
    quiet = quantise(SIX_OFFSETS, 0, 0.4)
    moved = quantise([offset + 0.1 for offset in SIX_OFFSETS], 0, 0.4)
    with pytest.raises(measure.MeasureError, match="differ"):
        measure.spread_code_shift(quiet, moved, 6)
    with pytest.raises(measure.MeasureError, match="expected"):
        measure.spread_code_shift(quiet, quiet[:5], 6)
    with pytest.raises(measure.MeasureError, match="expected"):
        measure.spread_code_shift([], quiet, 6)
    garbled = [(math.nan, 512)] + quiet[1:]
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.spread_code_shift(quiet, garbled, 6)


def test_bridge_error_scales_by_known_step():
    # a return step of a quarter of a 16 LSB move is 4 LSB, whichever way the known move went
    assert measure.bridge_error(0.25e-3, 1e-3) == pytest.approx(4.0)
    assert measure.bridge_error(0.25e-3, -1e-3) == pytest.approx(4.0)
    assert measure.bridge_error(-0.5e-3, 1e-3) == pytest.approx(-8.0)


def test_bridge_error_without_scale_fails():
    with pytest.raises(measure.MeasureError):
        measure.bridge_error(1e-3, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.bridge_error(math.nan, 1e-3)


def test_residue_quarters_known_answers():
    assert measure.residue_quarters([1] * 8) == 159
    assert measure.residue_quarters([0] * 8) == -159
    # residue just above zero: first decision high, every later one low
    assert measure.residue_quarters([1, 0, 0, 0, 0, 0, 0, 0]) == 64 - 95


def test_residue_quarters_steering_replaces_first_two():
    own = measure.residue_quarters([0, 0, 1, 1, 1, 1, 1, 1])
    steered = measure.residue_quarters([0, 0, 1, 1, 1, 1, 1, 1], steering=[1, 1])
    assert steered - own == 2 * (64 + 32)


def test_residue_quarters_garbled_fails():
    with pytest.raises(measure.MeasureError):
        measure.residue_quarters([1, 0, 1])
    with pytest.raises(measure.MeasureError):
        measure.residue_quarters([1, 0, 1, 0, 1, 0, 1, 2])


def test_sine_fit_known_answer():
    phases = [2 * math.pi * 3 * k / 13 for k in range(13)]
    codes = [512 + 400 * math.sin(phase + 0.3) for phase in phases]
    (offset, sine, cosine), worst = measure.sine_fit(phases, codes)
    assert offset == pytest.approx(512)
    assert math.hypot(sine, cosine) == pytest.approx(400)
    assert worst == pytest.approx(0, abs=1e-6)


def test_sine_fit_worst_error_in_both_orders():
    phases = [2 * math.pi * 3 * k / 13 for k in range(13)]
    base = [512 + 400 * math.sin(phase) for phase in phases]
    up = list(base)
    up[4] += 3
    up[9] -= 1
    down = list(base)
    down[4] -= 1
    down[9] += 3
    _, worst_up = measure.sine_fit(phases, up)
    _, worst_down = measure.sine_fit(phases, down)
    assert 2 < worst_up < 3.1
    assert 2 < worst_down < 3.1


def test_sine_fit_singular_fails():
    with pytest.raises(measure.MeasureError):
        measure.sine_fit([0.0] * 6, [1, 2, 3, 4, 5, 6])


def test_conversions_read_each_valid_pulse():
    period = measure.CLOCK_PERIOD
    times = [k * period / 8 for k in range(200)]
    valid = [1.2 if 40 <= k < 48 or 136 <= k < 144 else 0.0 for k in range(200)]
    high = [1.2 if k >= 100 else 0.0 for k in range(200)]
    low = [0.0] * 200
    record = {"time": times, "valid": valid, "b1": high, "b0": low}
    found = measure.conversions(record, ["b1", "b0"], period)
    assert [code for _, code in found] == [0, 2]
    assert found[1][0] - found[0][0] == pytest.approx(12 * period, rel=0.02)
    assert measure.clocks_between(found[0][0], found[1][0], period) == pytest.approx(12, rel=0.02)


def test_extremes_in_windows_takes_both_signals():
    times = [0, 1, 2, 3, 4, 5]
    first = [0.5, 0.9, 0.6, 0.1, 0.5, 0.5]
    second = [0.5, 0.4, 0.3, 1.3, 0.5, 0.5]
    assert measure.extremes_in_windows(times, [first, second], [(0.5, 2.5)]) == (0.3, 0.9)
    assert measure.extremes_in_windows(times, [second, first], [(0.5, 2.5)]) == (0.3, 0.9)
    assert measure.extremes_in_windows(times, [first, second], [(0.5, 1.5), (2.5, 3.5)]) == (0.1, 1.3)


def test_extremes_in_windows_empty_window_fails():
    with pytest.raises(measure.MeasureError):
        measure.extremes_in_windows([0, 1, 2], [[0, 1, 2]], [(1.2, 1.8)])
    with pytest.raises(measure.MeasureError):
        measure.extremes_in_windows([0, 1, 2], [[0, 1, 2]], [(2, 1)])
    with pytest.raises(measure.MeasureError):
        measure.extremes_in_windows([0, 1, 2], [[0, 1, 2]], [])


def test_first_departure_ignores_the_ramp_before_start():
    times = [0, 1, 2, 3, 4, 5, 6]
    supply = [0.0, 1.2, 1.2, 1.2, 1.215, 1.185, 1.215]
    assert measure.first_departure(times, supply, 2, 5e-3) == 4
    assert measure.first_departure(times, supply, 0.5, 5e-3) == 1


def test_first_departure_none_without_ripple():
    assert measure.first_departure([0, 1, 2], [1.2, 1.2, 1.2], 0.5, 5e-3) is None


def test_first_departure_start_outside_record_fails():
    with pytest.raises(measure.MeasureError):
        measure.first_departure([0, 1, 2], [1.2, 1.2, 1.2], 3, 5e-3)


def test_calibration_span_reads_both_edges():
    record = {"time": [0, 1, 2, 3, 4], "rst_n": [0, 1.2, 1.2, 1.2, 1.2], "cal_done": [0, 0, 0, 1.2, 1.2]}
    assert measure.calibration_span(record) == pytest.approx((0.5, 2.5))


def test_calibration_span_without_cal_done_fails():
    record = {"time": [0, 1, 2], "rst_n": [0, 1.2, 1.2], "cal_done": [0, 0, 0]}
    with pytest.raises(measure.MeasureError):
        measure.calibration_span(record)


def test_least_squares_recovers_a_plane():
    print("fitting z = 2 x - 3 y + 0.5")
    rows = [(x, y, 1.0) for x in range(4) for y in range(3)]
    values = [2 * x - 3 * y + 0.5 for x, y, _ in rows]
    coefficients, residuals = measure.least_squares(rows, values)
    assert coefficients == pytest.approx([2.0, -3.0, 0.5])
    assert max(abs(r) for r in residuals) < 1e-9


def test_least_squares_leaves_an_outlier_in_the_residuals():
    rows = [(float(x), 1.0) for x in range(10)]
    values = [0.0] * 10
    values[4] = 1.0
    _, residuals = measure.least_squares(rows, values)
    assert max(range(10), key=lambda i: abs(residuals[i])) == 4
    assert residuals[4] > 0.8


def test_least_squares_singular_fails():
    rows = [(1.0, 2.0)] * 5
    with pytest.raises(measure.MeasureError, match="singular"):
        measure.least_squares(rows, [1.0] * 5)


def test_least_squares_too_few_rows_fails():
    with pytest.raises(measure.MeasureError, match="needs more"):
        measure.least_squares([(1.0, 2.0), (2.0, 1.0)], [1.0, 2.0])


def test_falling_edges_interpolate_and_ignore_rises():
    times = [0, 1, 2, 3, 4]
    values = [1.2, 0, 0, 1.2, 0]
    assert measure.falling_edges(times, values, 0.6) == pytest.approx([0.5, 3.5])


def test_sampling_edge_lies_ten_clocks_before_valid():
    period = measure.CLOCK_PERIOD
    assert measure.sampling_time(100 * period) == pytest.approx(90 * period)
    assert measure.sampling_time(30e-6, 1e-6) == pytest.approx(20e-6)


def test_sampled_difference_is_p_less_n_at_the_time_given():
    # vinp rises and vinn falls, so the difference doubles the step and its sign follows p
    record = {"time": [0.0, 1e-6, 2e-6], "vinp_s": [0.6, 0.7, 0.8], "vinn_s": [0.6, 0.5, 0.4]}
    assert measure.sampled_difference(record, 1e-6) == pytest.approx(0.2)
    assert measure.sampled_difference(record, 1.5e-6) == pytest.approx(0.3)
    assert measure.sampled_difference(record, 0.0) == pytest.approx(0.0)
    with pytest.raises(KeyError):
        measure.sampled_difference({"time": [0.0, 1e-6], "vinp_s": [0.6, 0.7]}, 0.5e-6)
    with pytest.raises(measure.MeasureError, match="outside the record"):
        measure.sampled_difference(record, 3e-6)

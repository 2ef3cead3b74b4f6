"""Known answers for the model's tracking and holding terms."""

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure  # noqa: E402
import model_bench  # noqa: E402
import model_figures  # noqa: E402
from test_model_figures import ideal_parameters  # noqa: E402

LSB = 1.6 / 1024
COUNT = 1024
CYCLES = 427
AMPLITUDE = 0.7
OMEGA = 2 * math.pi * CYCLES * model_figures.CONVERSION_RATE / COUNT


# stimulus

def test_sine_gives_level_and_slope_at_each_instant():
    inputs = model_figures.sine_inputs(0.5, 8, 1, rate=8e3)
    assert inputs[0] == pytest.approx((0.0, 0.5 * 2 * math.pi * 1e3))
    assert inputs[2] == pytest.approx((0.5, 0.0), abs=1e-9)
    assert inputs[4][1] == pytest.approx(-0.5 * 2 * math.pi * 1e3)


def test_ramp_slope_is_one_step_a_conversion():
    inputs = model_figures.ramp_inputs(-0.1, 0.1, 5, rate=1e3)
    assert [level for level, _ in inputs] == pytest.approx([-0.1, -0.05, 0.0, 0.05, 0.1])
    assert all(slope == pytest.approx(50.0) for _, slope in inputs)


def test_input_file_refuses_nan_or_nothing(tmp_path):
    path = tmp_path / "inputs.txt"
    model_figures.write_inputs(path, [(0.25, -3.0)])
    assert path.read_text() == "0.25 -3\n"
    with pytest.raises(measure.MeasureError, match="no number"):
        model_figures.write_inputs(path, [(0.25, math.nan)])
    with pytest.raises(measure.MeasureError, match="no input"):
        model_figures.write_inputs(path, [])


# droop bench log

def droop_log(changes, levels=(0.76, 0.68, 0.76, 0.40)):
    lines = []
    for level, change in zip(levels, changes):
        lines.append(f"held {0.6 + level / 2:.6f} V on topp and {0.6 - level / 2:.6f} V on topn")
        lines.append(f"differential change is {change:.6f} LSB")
    return "\n".join(lines) + "\n"


def changes_of(idle, decision, levels=(0.76, 0.68, 0.76, 0.40)):
    """Changes over ten clocks in LSB for idle and decision laws (a, b) of (a + b v^2) v a clock."""
    def law(terms, volts):
        return (terms[0] + terms[1] * volts ** 2) * volts
    clocked = [law(idle, v) + law(decision, v) for v in levels[2:]]
    return [10 * value / LSB for value in [law(idle, levels[0]), law(idle, levels[1]), *clocked]]


def test_linear_droop_and_decision_loss_are_read():
    rate = -0.2 * LSB / 10 / 0.76
    loss = -1.0 * LSB / 10 / 0.76
    parameters = model_figures.droop_parameters(droop_log(changes_of((rate, 0.0), (loss, 0.0))))
    assert parameters["droop_linear"] == pytest.approx(rate, rel=1e-4)
    assert parameters["droop_cubic_per_v2"] == pytest.approx(0.0, abs=abs(rate) * 1e-3)
    assert parameters["decision_loss"] == pytest.approx(loss, rel=1e-4)
    assert parameters["decision_loss_cubic_per_v2"] == pytest.approx(0.0, abs=abs(loss) * 1e-3)


def test_cubic_droop_and_loss_in_either_order_of_levels():
    idle, decision = (-1e-5, -4e-5), (-2e-4, -3e-3)
    forward = model_figures.droop_parameters(droop_log(changes_of(idle, decision)))
    levels = (0.68, 0.76, 0.68, 0.40)
    backward = model_figures.droop_parameters(droop_log(changes_of(idle, decision, levels), levels))
    for parameters in (forward, backward):
        assert parameters["droop_linear"] == pytest.approx(idle[0], rel=1e-3)
        assert parameters["droop_cubic_per_v2"] == pytest.approx(idle[1], rel=1e-3)
        assert parameters["decision_loss"] == pytest.approx(decision[0], rel=1e-3)
        assert parameters["decision_loss_cubic_per_v2"] == pytest.approx(decision[1], rel=1e-3)


def test_short_garbled_or_mismatched_droop_log_fails():
    good = [0.1, 0.1, 0.2, 0.1]
    with pytest.raises(measure.MeasureError, match="4 of each"):
        model_figures.droop_parameters(droop_log(good[:3]))
    with pytest.raises(measure.MeasureError, match="4 of each"):
        model_figures.droop_parameters(droop_log(good).replace("0.100000 LSB", "n/a LSB", 1))
    with pytest.raises(measure.MeasureError, match="clocked run"):
        model_figures.droop_parameters(droop_log(good, (0.76, 0.68, 0.68, 0.40)))
    with pytest.raises(measure.MeasureError, match="cannot separate"):
        model_figures.droop_parameters(droop_log(good, (0.76, 0.76, 0.76, 0.40)))
    with pytest.raises(measure.MeasureError, match="cannot separate"):
        model_figures.droop_parameters(droop_log(good, (0.76, 0.68, 0.76, 0.76)))


# spectrum helpers

def test_harmonic_amplitude_and_phase_of_a_known_record():
    phases = [2 * math.pi * 5 * index / 64 for index in range(64)]
    record = [3.0 * math.sin(phase + 0.4) + 0.5 * math.cos(3 * phase) for phase in phases]
    assert model_figures.harmonic_amplitude(record, 5, 1) == pytest.approx(3.0)
    assert model_figures.harmonic_amplitude(record, 5, 3) == pytest.approx(0.5)
    assert model_figures.fundamental_phase(record, 5) == pytest.approx(0.4)
    assert model_figures.fundamental_phase([-value for value in record], 5) == pytest.approx(0.4 - math.pi)
    with pytest.raises(measure.MeasureError, match="coherent"):
        model_figures.harmonic_amplitude(record, 8, 3)


# the model in Icarus with planted tracking terms

@pytest.fixture(scope="module")
def program(tmp_path_factory):
    return model_bench.compile_model(tmp_path_factory.mktemp("model"))


def model_sine(program, folder, **terms):
    parameters = {**ideal_parameters(), "noise_mv": 0.0, "temperature_c": -273.15, **terms}
    inputs = model_figures.sine_inputs(AMPLITUDE, COUNT, CYCLES)
    trim, codes = model_bench.run_model(program, folder, parameters, inputs)
    assert trim == 8
    return codes


def test_planted_delay_curve_gives_the_hand_computed_third_harmonic(program, tmp_path):
    # tau = tau2 v^2 delays the peaks against the zero crossings: v - tau2 v^2 v' carries
    # tau2 A^3 w (cos wt - cos 3wt) / 4, a third harmonic of tau2 A^3 w / 4
    curve = 200e-9
    codes = model_sine(program, tmp_path / "curve", track_curve_ns_per_v2=curve * 1e9)
    expected = curve * AMPLITUDE ** 3 * OMEGA / 4 / LSB
    assert expected == pytest.approx(1.38, abs=0.01)
    assert model_figures.harmonic_amplitude(codes, CYCLES, 3) == pytest.approx(expected, rel=0.06)


def test_constant_delay_lags_the_phase_and_adds_no_harmonic(program, tmp_path):
    delay = 1e-6
    codes = model_sine(program, tmp_path / "delay", track_delay_ns=delay * 1e9)
    assert model_figures.fundamental_phase(codes, CYCLES) == pytest.approx(-OMEGA * delay, abs=0.004)
    assert model_figures.harmonic_amplitude(codes, CYCLES, 3) < 0.1


def test_no_tracking_term_leaves_the_phase_and_no_harmonic(program, tmp_path):
    codes = model_sine(program, tmp_path / "plain")
    assert model_figures.fundamental_phase(codes, CYCLES) == pytest.approx(0.0, abs=0.004)
    assert model_figures.harmonic_amplitude(codes, CYCLES, 3) < 0.1


# the model in Icarus with planted holding terms

def model_dc(program, folder, levels, **terms):
    parameters = {**ideal_parameters(), "noise_mv": 0.0, "temperature_c": -273.15, **terms}
    trim, codes = model_bench.run_model(program, folder, parameters, model_figures.dc_inputs(levels))
    assert trim == 8
    return codes


def test_droop_pulls_codes_toward_mid_scale_on_both_sides(program, tmp_path):
    # A loss of 1% of the held difference in the first decision moves 0.5 V by about 3.2 LSB.
    levels = [-0.5, 0.5]
    plain = model_dc(program, tmp_path / "plain", levels)
    lossy = model_dc(program, tmp_path / "lossy", levels, decision_loss=-0.01)
    assert plain[0] + plain[1] == pytest.approx(1023, abs=1)
    assert lossy[0] - plain[0] == pytest.approx(3.2, abs=1.5)
    assert plain[1] - lossy[1] == pytest.approx(3.2, abs=1.5)
    gained = model_dc(program, tmp_path / "gained", levels, droop_linear=0.01)
    assert gained[1] - plain[1] == pytest.approx(3.2, abs=1.5)


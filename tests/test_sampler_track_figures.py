"""Known answers for the sampler_track figures."""

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure  # noqa: E402
import sampler_track_figures as track  # noqa: E402

CLOCK = measure.CLOCK_PERIOD
FREQUENCY = 3 / (80 * CLOCK)
AMPLITUDE = 0.8
PHASE = 0.3
VDD = 1.2
LSB = measure.LSB_VOLTS


def source(time):
    return AMPLITUDE * math.sin(2 * math.pi * FREQUENCY * time + PHASE)


def edges():
    return [(2 + 5 * k) * CLOCK for k in range(17)]


def make_record(held_at, edge_times=None, swap=False):
    """A record of the bench's columns whose held difference after each edge is held_at(edge)."""
    edge_times = edges() if edge_times is None else edge_times
    grid = [index * 10e-9 for index in range(int(85 * CLOCK / 10e-9))]
    marks = [edge + offset for edge in edge_times for offset in (-1e-9, 1e-9)]
    marks += [edge + 3 * CLOCK + offset for edge in edge_times for offset in (-1e-9, 1e-9)]
    times = sorted(set(grid) | set(marks))

    record = {name: [] for name in ["time", *track.NAMES]}
    for time in times:
        # sampling control, 2 ns edges centred on each edge time
        control = VDD
        held = None
        for edge in edge_times:
            if edge - 1e-9 <= time <= edge + 3 * CLOCK + 1e-9:
                if time < edge + 1e-9:
                    control = VDD * (edge + 1e-9 - time) / 2e-9
                elif time > edge + 3 * CLOCK - 1e-9:
                    control = VDD * (time - (edge + 3 * CLOCK - 1e-9)) / 2e-9
                else:
                    control = 0.0
                if edge + 1e-9 <= time < edge + 3 * CLOCK:
                    held = held_at(edge)
        level = source(time)
        difference = level if held is None else held
        if swap:
            difference = -difference
        record["time"].append(time)
        record["c_sample"].append(control)
        record["vinp_s"].append(0.6 + level / 2)
        record["vinn_s"].append(0.6 - level / 2)
        record["topp"].append(0.6 + difference / 2)
        record["topn"].append(0.6 - difference / 2)
    return record


def phase(edge):
    return 2 * math.pi * FREQUENCY * edge + PHASE


def test_exact_samples_give_no_error():
    print("sampling the input itself")
    figures = track.tracking_figures(make_record(source))
    assert figures["error_lsb"] < 0.001
    assert figures["gain"] == pytest.approx(1.0, abs=1e-6)
    assert abs(figures["delay_ns"]) < 0.01
    assert abs(figures["delay_curve_ns_per_v2"]) < 0.01


def test_planted_delay_curve_comes_back():
    print("planting tau(v) = 30 ns + 40 ns/V^2 v^2 at gain 0.98")
    tau0, tau2 = 30e-9, 40e-9

    def held(edge):
        level = source(edge)
        return 0.98 * source(edge - tau0 - tau2 * level * level) + 0.002

    figures = track.tracking_figures(make_record(held))
    assert figures["delay_ns"] == pytest.approx(30.0, rel=0.01)
    assert figures["delay_curve_ns_per_v2"] == pytest.approx(40.0, rel=0.02)
    assert figures["gain"] == pytest.approx(0.98, rel=1e-3)

    # the constant fit leaves the third harmonic of the curve, tau2 A^3 w / 4 in amplitude
    omega = 2 * math.pi * FREQUENCY
    third = tau2 * AMPLITUDE ** 3 * omega / 4
    worst = max(abs(math.cos(3 * phase(edge))) for edge in edges()[1:])
    assert figures["error_lsb"] == pytest.approx(third * worst / LSB, rel=0.03)


def test_negative_delay_keeps_its_sign():
    print("planting a held value that leads the input by 25 ns")
    figures = track.tracking_figures(make_record(lambda edge: source(edge + 25e-9)))
    assert figures["delay_ns"] == pytest.approx(-25.0, rel=0.01)
    assert figures["error_lsb"] < 0.01


def test_planted_third_harmonic_gives_its_worst_error():
    print("planting a third harmonic of 2 LSB")
    third = 2 * LSB
    figures = track.tracking_figures(make_record(lambda edge: source(edge) + third * math.sin(3 * phase(edge))))
    worst = max(abs(math.sin(3 * phase(edge))) for edge in edges()[1:])
    assert worst > 0.95
    assert figures["error_lsb"] == pytest.approx(2 * worst, rel=0.01)


def test_half_gain_doubles_the_error_at_the_input():
    print("planting the same harmonic at half gain")
    third = 2 * LSB
    figures = track.tracking_figures(
        make_record(lambda edge: 0.5 * source(edge) + third * math.sin(3 * phase(edge))))
    worst = max(abs(math.sin(3 * phase(edge))) for edge in edges()[1:])
    assert figures["gain"] == pytest.approx(0.5, rel=1e-3)
    assert figures["error_lsb"] == pytest.approx(4 * worst, rel=0.01)


def _spikes(first, second):
    marked = edges()[1:]

    def held(edge):
        if edge == marked[3]:
            return source(edge) + first * LSB
        if edge == marked[9]:
            return source(edge) + second * LSB
        return source(edge)
    return held


def test_worst_error_picked_in_either_order():
    print("planting +1 and -2 LSB, then -2 and +1 LSB")
    one = track.tracking_figures(make_record(_spikes(1.0, -2.0)))
    other = track.tracking_figures(make_record(_spikes(-2.0, 1.0)))
    assert one["error_signed_lsb"] < -1.4
    assert other["error_signed_lsb"] < -1.4
    assert one["error_lsb"] == pytest.approx(other["error_lsb"], rel=0.05)
    larger = track.tracking_figures(make_record(_spikes(2.0, -1.0)))
    assert larger["error_signed_lsb"] > 1.4


def test_swapped_plates_fail():
    print("swapping topp and topn")
    with pytest.raises(measure.MeasureError, match="gain"):
        track.tracking_figures(make_record(source, swap=True))


def test_missing_edge_fails():
    print("dropping the last sampling edge")
    with pytest.raises(measure.MeasureError, match="sampling edges"):
        track.tracking_figures(make_record(source, edge_times=edges()[:-1]))


def test_missing_record_fails(tmp_path, monkeypatch):
    print("reading a run folder without a record")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError, match="cannot read"):
        measure.read_run_record("sampler_track.txt", track.NAMES)


def test_garbled_record_fails(tmp_path, monkeypatch):
    print("reading a record with a garbled number")
    (tmp_path / "sampler_track.txt").write_text(
        " 0 1.2 0 0.6 0 0.6 0 0.6 0 0.6\n 1e-9 1.2 1e-9 0.6 1e-9 0.6 1e-9 x 1e-9 0.6\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError, match="unreadable"):
        measure.read_run_record("sampler_track.txt", track.NAMES)


def test_flat_input_fails():
    print("holding the input at zero")
    record = make_record(source)
    record["vinp_s"] = [0.6] * len(record["time"])
    record["vinn_s"] = [0.6] * len(record["time"])
    with pytest.raises(measure.MeasureError, match="spans"):
        track.tracking_figures(record)

"""Known answers for the array bench's figures."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import array_figures  # noqa: E402
import measure  # noqa: E402

STEP_16CU = 0.4
NOMINAL = {group: STEP_16CU * weight / 256 for group, weight in array_figures.WEIGHTS.items()}


def synthetic_record(segments, level=1.2, dt=10e-9):
    """A record of segments (code, return step, group steps) with controls and top plates as the bench drives them."""
    slot = 400e-9
    length = 1400e-9 + len(array_figures.GROUPS) * slot
    names = array_figures.NAMES
    points = int(round(len(segments) * length / dt))
    record = {"time": [index * dt for index in range(points)]}
    record.update({name: [] for name in names})
    for time in record["time"]:
        index = min(int(time // length), len(segments) - 1)
        code, return_step, steps = segments[index]
        local = time - index * length
        controls = dict.fromkeys(names, 0.0)
        controls["s_inner"] = level if local < 600e-9 else 0.0
        controls["lo5"] = level if local < 1000e-9 else 0.0
        for bit, name in enumerate(reversed(array_figures.TRIM)):
            controls[name] = level if (code >> bit) & 1 else 0.0
        difference = return_step if local >= 1000e-9 else 0.0
        for position, group in enumerate(array_figures.GROUPS):
            start = 1400e-9 + position * slot
            if group in steps and start <= local < start + 200e-9:
                controls[array_figures.MOVES[group]] = level
                difference += steps[group]
        controls["topp"] = 0.6 + difference / 2
        controls["topn"] = 0.6 - difference / 2
        for name in names:
            record[name].append(controls[name])
    return record


def test_segment_reads_recover_steps_and_codes():
    steps = dict(NOMINAL)
    steps[8] = NOMINAL[8] * 1.01
    record = synthetic_record([(3, 0.002, steps), (12, -0.001, NOMINAL)])
    reads = array_figures.segment_reads(record)
    assert [read["code"] for read in reads] == [3, 12]
    assert reads[0]["return_step"] == pytest.approx(0.002, abs=1e-9)
    assert reads[1]["return_step"] == pytest.approx(-0.001, abs=1e-9)
    assert reads[0]["steps"][8] == pytest.approx(NOMINAL[8] * 1.01, abs=1e-9)
    assert reads[1]["steps"][0] == pytest.approx(NOMINAL[0], abs=1e-9)


def test_segments_moving_the_1cu_group_alone_read_the_bridge_error_only():
    scale_only = {5: NOMINAL[5]}
    record = synthetic_record([(4, NOMINAL[5] / 8, scale_only), (5, 0.0, NOMINAL), (6, -NOMINAL[5] / 8, scale_only)])
    reads = array_figures.segment_reads(record)
    assert [read["full"] for read in reads] == [False, True, False]
    assert array_figures.bridge_errors(reads) == pytest.approx({4: 2.0, 5: 0.0, 6: -2.0})
    assert array_figures.full_read(reads, 5)["steps"][9] == pytest.approx(NOMINAL[9], abs=1e-9)


def test_nearest_code_without_every_move_fails():
    scale_only = {5: NOMINAL[5]}
    record = synthetic_record([(4, 0.0, scale_only), (5, NOMINAL[5] / 8, NOMINAL)])
    reads = array_figures.segment_reads(record)
    assert array_figures.best_code(array_figures.bridge_errors(reads)) == 4
    with pytest.raises(measure.MeasureError, match="moved only group 5"):
        array_figures.full_read(reads, 4)
    with pytest.raises(measure.MeasureError, match="read 0 times"):
        array_figures.full_read(reads, 7)


def test_segment_with_some_groups_missing_fails():
    partial = {group: NOMINAL[group] for group in (9, 8, 5)}
    with pytest.raises(measure.MeasureError, match=r"moves groups \[9, 8, 5\]"):
        array_figures.segment_reads(synthetic_record([(4, 0.0, partial)]))


def test_bridge_error_has_sign_and_scale_of_the_1cu_move():
    # a return step of a quarter of the 1 Cu move is 4 LSB, positive when the LSB side is light
    step = NOMINAL[5] / 4
    reads = [{"code": 0, "return_step": step, "steps": NOMINAL},
             {"code": 1, "return_step": -step / 2, "steps": NOMINAL}]
    errors = array_figures.bridge_errors(reads)
    assert errors[0] == pytest.approx(4.0)
    assert errors[1] == pytest.approx(-2.0)


def test_best_code_is_nearest_zero_in_either_order():
    assert array_figures.best_code({4: 0.9, 5: -0.3, 6: 0.5}) == 5
    assert array_figures.best_code({6: 0.5, 5: -0.3, 4: 0.9}) == 5
    assert array_figures.best_code({7: -0.2, 2: 0.2}) == 2


def test_group_error_of_a_heavy_group():
    steps = dict(NOMINAL)
    steps[7] = NOMINAL[7] * (66 / 64)
    errors = array_figures.group_errors(steps)
    assert errors[7] == pytest.approx(2.0)
    assert errors[9] == pytest.approx(0.0)
    assert errors[0] == pytest.approx(0.0, abs=1e-9)


def test_group_error_of_a_light_lsb_group():
    steps = dict(NOMINAL)
    steps[4] = NOMINAL[4] * 0.5
    assert array_figures.group_errors(steps)[4] == pytest.approx(-4.0)


def test_worst_keeps_sign_in_either_order():
    assert array_figures.worst([0.3, -1.2, 0.9]) == -1.2
    assert array_figures.worst([0.9, -1.2, 0.3]) == -1.2
    assert array_figures.worst([-0.4, 0.7]) == 0.7
    assert array_figures.worst([0.7, -0.4]) == 0.7


def test_missing_group_fails():
    steps = dict(NOMINAL)
    del steps[3]
    with pytest.raises(measure.MeasureError, match="group 3"):
        array_figures.group_errors(steps)


def test_negative_reference_fails():
    steps = dict(NOMINAL)
    steps[9] = -steps[9]
    with pytest.raises(measure.MeasureError, match="not positive"):
        array_figures.group_errors(steps)


def test_repeated_code_fails():
    reads = [{"code": 2, "return_step": 0.0, "steps": NOMINAL}] * 2
    with pytest.raises(measure.MeasureError, match="twice"):
        array_figures.bridge_errors(reads)


def test_segment_without_moves_fails():
    record = synthetic_record([(0, 0.0, NOMINAL)])
    record["hi9"] = [0.0] * len(record["hi9"])
    with pytest.raises(measure.MeasureError, match="where every group"):
        array_figures.segment_reads(record)


def test_flat_controls_fail():
    record = synthetic_record([(0, 0.0, NOMINAL)])
    record["s_inner"] = [0.0] * len(record["s_inner"])
    with pytest.raises(measure.MeasureError, match="never rise"):
        array_figures.segment_reads(record)

"""Known answers for the convert bench's figures, from synthetic records."""

import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
SCRIPT = os.path.join(ROOT, "scripts", "convert_figures.py")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import measure  # noqa: E402

PERIOD = measure.CLOCK_PERIOD
NAMES = ["rst_n", "cal_done", "valid", *[f"data{bit}" for bit in range(9, -1, -1)], "vinp_s", "vinn_s"]
# the four inputs across the span in volts, then the ten about zero in LSB
SPAN_VOLTS = [-0.63, -0.25, 0.11, 0.66]
INPUTS = [-1.25, -0.75, -5 / 12, -3 / 12, -1 / 12, 1 / 12, 3 / 12, 5 / 12, 0.75, 1.25]


def ideal_code(offset):
    """Code of an ideal converter with its 511/512 transition at zero input."""
    return 512 + math.floor(offset)


def span_codes():
    """Codes of an ideal converter at the four inputs across the span."""
    return [ideal_code(volts / measure.LSB_VOLTS) for volts in SPAN_VOLTS]


def write_record(folder, codes, inputs=INPUTS, scale=1.0, span=None, late=0.0):
    """A convert run: reset release, calibration done, then one conversion an input step, 12 clocks apart.

    The first four codes and inputs are those across the span, the rest those about zero. Every edge falls a
    sixteenth of a clock off the record's sample grid, so each crossing is interpolated. late delays the last
    conversion by that many clocks.
    """
    span = SPAN_VOLTS if span is None else span
    levels = [*span, *(scale * offset * measure.LSB_VOLTS for offset in inputs)]
    release, done = (2.25 + 1 / 16) * PERIOD, (47.5 + 1 / 16) * PERIOD
    valid_times = [done + 12 * (index + 1) * PERIOD for index in range(len(codes))]
    if valid_times:
        valid_times[-1] += late * PERIOD
    rows = []
    for step in range(8 * (60 + 12 * len(codes))):
        time = step * PERIOD / 8
        ready = [index for index, start in enumerate(valid_times) if time >= start]
        valid = 1.2 if ready and time < valid_times[ready[-1]] + PERIOD else 0.0
        code = codes[ready[-1]] if ready else 0
        bits = [1.2 if code >> bit & 1 else 0.0 for bit in range(9, -1, -1)]
        stepped = min(sum(1 for start in valid_times if time >= start - 6 * PERIOD), len(levels) - 1)
        volts = levels[stepped]
        values = [1.2 if time >= release else 0.0, 1.2 if time >= done else 0.0, valid, *bits,
                  0.6 + volts / 2, 0.6 - volts / 2]
        rows.append(" ".join(f"{time:.9e} {value:.9e}" for value in values))
    with open(os.path.join(folder, "convert.txt"), "w") as record:
        record.write("\n".join(rows) + "\n")


def all_codes(midscale):
    return span_codes() + list(midscale)


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)


def printed(output, name):
    """The one value that the script printed as 'name = number'."""
    lines = [line for line in output.splitlines() if line.startswith(f"{name} = ")]
    assert len(lines) == 1, output
    return float(lines[0].split("=")[1])


def figure(output):
    return int(printed(output, "missing_codes"))


def test_ideal_transfer_misses_no_code(tmp_path):
    write_record(tmp_path, all_codes(ideal_code(offset) for offset in INPUTS))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout) == 0
    assert "codes 510 to 513 about zero" in result.stdout


def test_dead_zone_of_two_codes_reads_two(tmp_path):
    write_record(tmp_path, all_codes([509, 510, 510, 510, 510, 513, 513, 513, 513, 514]))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout) == 2
    assert "none produced: [511, 512]" in result.stdout


def test_one_missing_code_reads_one(tmp_path):
    write_record(tmp_path, all_codes([509, 510, 510, 510, 511, 513, 513, 513, 513, 514]))
    assert figure(run_script(tmp_path).stdout) == 1


def test_each_input_printed_with_its_code(tmp_path):
    write_record(tmp_path, all_codes(ideal_code(offset) for offset in INPUTS))
    lines = [line for line in run_script(tmp_path).stdout.splitlines() if line.startswith("input ")]
    assert len(lines) == 14
    assert lines[0] == "input 0:  -630.00 mV  code 108"
    assert lines[3] == "input 3:   660.00 mV  code 934"
    assert lines[4] == "input 4: -1.250 LSB  code 510"
    assert lines[8] == "input 8: -0.083 LSB  code 511"
    assert lines[9] == "input 9: +0.083 LSB  code 512"


def test_missing_codes_in_both_orders():
    assert measure.missing_codes([509, 510, 513, 514]) == [511, 512]
    assert measure.missing_codes([514, 513, 510, 509]) == [511, 512]
    assert measure.missing_codes([512, 511]) == []


def test_missing_codes_garbled_fails():
    with pytest.raises(measure.MeasureError):
        measure.missing_codes([512])
    with pytest.raises(measure.MeasureError):
        measure.missing_codes([511.5, 512])
    with pytest.raises(measure.MeasureError):
        measure.missing_codes([-1, 512])


def test_inputs_twice_as_far_apart_fail(tmp_path):
    write_record(tmp_path, all_codes(ideal_code(2 * offset) for offset in INPUTS), scale=2.0)
    result = run_script(tmp_path)
    assert result.returncode == 1
    assert "was expected" in result.stderr


def test_inputs_of_the_wrong_sign_fail(tmp_path):
    write_record(tmp_path, all_codes(ideal_code(-offset) for offset in INPUTS), scale=-1.0)
    assert run_script(tmp_path).returncode == 1


def test_a_conversion_short_fails(tmp_path):
    write_record(tmp_path, all_codes(ideal_code(offset) for offset in INPUTS[:9]), inputs=INPUTS[:9])
    result = run_script(tmp_path)
    assert result.returncode == 1
    assert "13 conversions finished" in result.stderr


def test_saturated_code_fails(tmp_path):
    write_record(tmp_path, all_codes([ideal_code(offset) for offset in INPUTS[:9]] + [1023]))
    assert run_script(tmp_path).returncode == 1


def test_garbled_or_missing_record_fails(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode == 1
    assert "cannot read" in result.stderr
    write_record(tmp_path, all_codes(ideal_code(offset) for offset in INPUTS))
    path = os.path.join(tmp_path, "convert.txt")
    lines = open(path).read().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    open(path, "w").write("\n".join(lines) + "\n")
    assert "unreadable" in run_script(tmp_path).stderr


def test_ideal_span_reads_no_gain_error(tmp_path):
    write_record(tmp_path, all_codes(ideal_code(offset) for offset in INPUTS))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout, "codes_in_order") == 1
    assert printed(result.stdout, "cal_clocks") == pytest.approx(45.25, abs=1e-3)
    assert abs(printed(result.stdout, "gain_error_pct")) < 0.3
    assert abs(printed(result.stdout, "offset_error_lsb")) < 0.6
    assert printed(result.stdout, "inl_lsb") < 0.6


def test_gain_of_two_reads_one_hundred_percent(tmp_path):
    span = [volts / 2 for volts in SPAN_VOLTS]
    write_record(tmp_path, all_codes(ideal_code(offset) for offset in INPUTS), span=span)
    assert printed(run_script(tmp_path).stdout, "gain_error_pct") == pytest.approx(100, abs=1)


def test_a_bent_code_reads_its_distance_from_the_line(tmp_path):
    codes = span_codes()
    codes[2] += 8
    write_record(tmp_path, codes + [ideal_code(offset) for offset in INPUTS])
    assert printed(run_script(tmp_path).stdout, "inl_lsb") == pytest.approx(5.5, abs=0.7)


def test_codes_out_of_order_or_late_read_zero(tmp_path):
    codes = span_codes()
    codes[1], codes[2] = codes[2], codes[1]
    write_record(tmp_path, codes + [ideal_code(offset) for offset in INPUTS])
    assert printed(run_script(tmp_path).stdout, "codes_in_order") == 0
    write_record(tmp_path, all_codes(ideal_code(offset) for offset in INPUTS), late=1.0)
    result = run_script(tmp_path)
    assert printed(result.stdout, "codes_in_order") == 0
    assert "no, " in result.stdout


def test_saturated_span_code_withholds_the_line(tmp_path):
    codes = span_codes()
    codes[0] = 0
    write_record(tmp_path, codes + [ideal_code(offset) for offset in INPUTS])
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "withheld" in result.stdout
    assert "codes_in_order = " not in result.stdout and "inl_lsb = " not in result.stdout

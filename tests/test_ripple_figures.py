"""Known answers for the ripple bench's figures, from synthetic records."""

import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
SCRIPT = os.path.join(ROOT, "scripts", "ripple_figures.py")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import measure  # noqa: E402

PERIOD = measure.CLOCK_PERIOD
NAMES = ["valid", *[f"data{bit}" for bit in range(9, -1, -1)], "vdd_s", "vinp_s", "vinn_s"]
OFFSETS = [(k + 0.5) / 6 for k in range(6)]


def write_record(folder, shift, transition, ripple=0.03, onset_clocks=None):
    """A ripple run of twelve ideal conversions: six without ripple, six with the given code shift."""
    valid_times = [(20 + 12 * index) * PERIOD for index in range(12)]
    inputs = OFFSETS + OFFSETS
    codes = [512 + math.floor(offset + (shift if index >= 6 else 0) - transition)
             for index, offset in enumerate(inputs)]
    onset = valid_times[5] + (0.13 if onset_clocks is None else onset_clocks) * PERIOD
    rows = []
    for step in range(8 * (20 + 12 * 12)):
        time = step * PERIOD / 8
        done = [index for index, start in enumerate(valid_times) if time >= start]
        valid = 1.2 if done and time < valid_times[done[-1]] + PERIOD else 0.0
        code = codes[done[-1]] if done else 0
        bits = [1.2 if code >> bit & 1 else 0.0 for bit in range(9, -1, -1)]
        stepped = sum(1 for start in valid_times[:11] if time >= start - 4 * PERIOD)
        volts = inputs[stepped] * measure.LSB_VOLTS
        supply = 1.2
        if ripple and time >= onset:
            supply += ripple / 2 if (time - onset) % 1e-6 < 0.5e-6 else -ripple / 2
        values = [valid, *bits, supply, 0.6 + volts / 2, 0.6 - volts / 2]
        rows.append(" ".join(f"{time:.9e} {value:.9e}" for value in values))
    with open(os.path.join(folder, "ripple.txt"), "w") as record:
        record.write("\n".join(rows) + "\n")


def run_script(folder, amplitude=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment.pop("SIGNOFF_RIPPLE_PP", None)
    if amplitude is not None:
        environment["SIGNOFF_RIPPLE_PP"] = amplitude
    return subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)


def figure(output):
    lines = [line for line in output.splitlines() if line.startswith("code_shift_lsb = ")]
    assert len(lines) == 1, output
    return float(lines[0].split("=")[1])


def test_quarter_lsb_shift_reads_in_sixths(tmp_path):
    # with the transition 0.02 LSB up one input of six crosses, with it 0.27 LSB up two do
    write_record(tmp_path, 0.25, 0.02)
    low = run_script(tmp_path)
    assert low.returncode == 0, low.stderr
    assert figure(low.stdout) == pytest.approx(1 / 6, abs=1e-4)
    write_record(tmp_path, 0.25, 0.27)
    high = run_script(tmp_path)
    assert figure(high.stdout) == pytest.approx(2 / 6, abs=1e-4)


def test_downward_shift_reads_its_size(tmp_path):
    write_record(tmp_path, -0.5, 0.27)
    result = run_script(tmp_path)
    assert figure(result.stdout) == pytest.approx(0.5, abs=1e-4)


def test_each_code_printed_with_its_input_and_phase(tmp_path):
    write_record(tmp_path, 0.25, 0.02)
    lines = [line for line in run_script(tmp_path).stdout.splitlines() if line.startswith("conversion ")]
    assert len(lines) == 12
    assert all("=" not in line for line in lines)
    assert "(0.083 LSB), code 512, no ripple" in lines[0]
    assert "(0.917 LSB), code 512, no ripple" in lines[5]
    assert "(0.917 LSB), code 513, ripple phase" in lines[11]
    phases = [float(line.rsplit(" ", 1)[1]) for line in lines[6:]]
    steps = [(earlier - later) % 1 for earlier, later in zip(phases, phases[1:])]
    assert steps == pytest.approx([1 / 6] * 5, abs=0.01)


def test_quiet_mean_code_places_the_transition(tmp_path):
    # two of the six inputs lie below a transition 0.4 LSB up, none below one 0.02 LSB up
    write_record(tmp_path, 0.25, 0.4)
    assert "quiet_mean_code = 511.6667" in run_script(tmp_path).stdout
    write_record(tmp_path, -0.5, 0.02)
    assert "quiet_mean_code = 512.0000" in run_script(tmp_path).stdout


def test_zero_amplitude_reads_exactly_zero(tmp_path):
    write_record(tmp_path, 0, 0.4, ripple=0)
    result = run_script(tmp_path, "0")
    assert result.returncode == 0, result.stderr
    assert "code_shift_lsb = 0.0000" in result.stdout


def test_missing_ripple_fails(tmp_path):
    write_record(tmp_path, 0, 0.4, ripple=0)
    assert run_script(tmp_path).returncode == 1


def test_ripple_in_a_zero_amplitude_run_fails(tmp_path):
    write_record(tmp_path, 0, 0.4)
    assert run_script(tmp_path, "0").returncode == 1


def test_ripple_during_the_quiet_conversions_fails(tmp_path):
    write_record(tmp_path, 0.25, 0.02, onset_clocks=-6)
    result = run_script(tmp_path)
    assert result.returncode == 1
    assert "ripple starts" in result.stderr


def test_short_or_garbled_record_fails(tmp_path):
    write_record(tmp_path, 0.25, 0.02)
    path = os.path.join(tmp_path, "ripple.txt")
    lines = open(path).read().splitlines()
    open(path, "w").write("\n".join(lines[: len(lines) // 2]) + "\n")
    assert run_script(tmp_path).returncode == 1
    lines[40] = lines[40].replace("e", "x", 1)
    open(path, "w").write("\n".join(lines) + "\n")
    assert "unreadable" in run_script(tmp_path).stderr


def test_missing_record_fails(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode == 1
    assert "cannot read" in result.stderr

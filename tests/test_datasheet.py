"""Tests of the datasheet writer's table."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import datasheet  # noqa: E402

ROW_MAX = {"name": "power", "figure": "power.total_uw", "max": 8, "unit": "uW"}
ROW_BAND = {"name": "bridge_error", "figure": "calibration.bridge_error_lsb", "min": -1, "max": 1, "unit": "LSB"}


def test_margin_sign_and_band():
    assert datasheet.margin(ROW_MAX, 3.0) == pytest.approx(5.0)
    assert datasheet.margin(ROW_MAX, 9.0) == pytest.approx(-1.0)
    assert datasheet.margin(ROW_BAND, -0.75) == pytest.approx(0.25)
    assert datasheet.margin(ROW_BAND, 0.5) == pytest.approx(0.5)
    assert datasheet.margin({"name": "gain"}, 5.0) is None


def test_status_words():
    assert datasheet.status(ROW_MAX, 7.9) == "met"
    assert datasheet.status(ROW_MAX, 8.1) == "missed"
    assert datasheet.status({**ROW_MAX, "stretch": True}, 8.1) == "missed (stretch)"
    assert datasheet.status({"name": "gain"}, 1.0) == "reported"


@pytest.mark.parametrize("order", [[0.2, -0.9], [-0.9, 0.2]])
def test_worst_sample_in_either_order(order):
    values = [("bridge_error", f"typical sample {index + 1}", value, "LSB") for index, value in enumerate(order)]
    lines, missing = datasheet.table_lines([ROW_BAND], values)
    assert missing == []
    assert len(lines) == 3
    assert "worst of 2 samples | -0.9 |" in lines[2]
    assert "| 0.1 |" in lines[2]


def test_unmeasured_row_is_listed():
    lines, missing = datasheet.table_lines([ROW_MAX], [])
    assert missing == ["power"]
    assert "not measured" in lines[2]


def test_missing_and_garbled_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "values.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("row,where,value,unit,netlist\npower,typical,lots,uW,schematic\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(garbled)
    headless = tmp_path / "headless.csv"
    headless.write_text("power,typical,3.2,uW\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(headless)


PASSES = """calibration clocks: 45.25
pass 1: code 8, rA = -28.25 LSB [0, 0, 0, 1, 0, 1, 1, 1], rB = -24.25 LSB [0, 0, 0, 1, 1, 1, 1, 1], estimate -2.00 LSB, code after 12
code_pass1 = 12
pass 2: code 12, rA = -26.75 LSB [0, 0, 0, 1, 1, 0, 1, 0], rB = +26.25 LSB [0, 0, 0, 1, 1, 0, 1, 1], estimate -0.25 LSB, code after 13
"""


def test_calibration_passes_read_in_order():
    passes = datasheet.calibration_passes(PASSES)
    assert passes == [(8, -28.25, -24.25, 12), (12, -26.75, 26.25, 13)]


def test_calibration_log_with_one_pass_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.calibration_passes(PASSES.split("code_pass1")[0])


MODEL_LOG = """transistor codes at -630.0, -250.0, +110.0, +660.0 mV: 88 343 586 955, transistor trim code 8
model codes at the same inputs without noise: 88 344 586 955, model trim code 8
"""


def test_model_log_codes_in_order():
    transistor, model = datasheet.model_log_codes(MODEL_LOG)
    assert transistor == [88, 343, 586, 955]
    assert model == [88, 344, 586, 955]


def test_model_log_without_codes_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.model_log_codes(MODEL_LOG.splitlines()[0])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.model_log_codes(MODEL_LOG.replace("88 344 586 955", "88 344 586"))

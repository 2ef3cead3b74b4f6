"""Known answers for the split of the routed controller's power report."""

import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import controller_flow  # noqa: E402
import power_figures  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "power_report.txt")


def report():
    return open(CASE).read()


def test_parts_of_a_known_report():
    parts = power_figures.split_power_report(report())
    assert parts["register"] == pytest.approx(1.711323, abs=1e-5)
    assert parts["register_outputs"] == pytest.approx(0.03984497, abs=1e-5)
    assert parts["clock_tree"] == pytest.approx(1.053325 + 0.4502104, abs=1e-5)
    assert parts["combinational"] == pytest.approx(0.4924842 + 0.9673986, abs=1e-5)
    assert parts["leakage"] == pytest.approx(0.1535239, abs=1e-5)
    assert parts["logic"] == pytest.approx(4.868110, abs=1e-5)


def test_parts_add_up_to_the_logic():
    parts = power_figures.split_power_report(report())
    named = ["register", "register_outputs", "clock_tree", "combinational", "leakage"]
    assert sum(parts[name] for name in named) == pytest.approx(parts["logic"], rel=1e-4)


def test_swapped_columns_fail():
    swapped = report().replace("1.711323e-06 3.984497e-08", "3.984497e-08 1.711323e-06")
    with pytest.raises(controller_flow.FlowError, match="column"):
        power_figures.split_power_report(swapped)


def test_doubled_row_fails():
    doubled = report().replace("Clock                1.053325e-06 4.502104e-07 2.406511e-08 1.527601e-06",
                               "Clock                2.106650e-06 9.004208e-07 4.813022e-08 3.055202e-06")
    with pytest.raises(controller_flow.FlowError, match="does not add up"):
        power_figures.split_power_report(doubled)


def test_missing_report_fails():
    with pytest.raises(controller_flow.FlowError, match="rows 'Sequential'"):
        power_figures.split_power_report("Annotated 2946 pin activities.\n")


def test_garbled_number_fails():
    garbled = report().replace("4.924842e-07", "4.92x842e-07")
    with pytest.raises(controller_flow.FlowError, match="Combinational"):
        power_figures.split_power_report(garbled)


def test_missing_deck_figure_fails():
    text = "supply_uw = 0.09\nreference_uw = 0.05\nanalog_uw = 0.14\nreset_current_ua = 12\nlatch_p_reset_v = 1.2\n"
    with pytest.raises(controller_flow.FlowError, match="latch_n_reset_v"):
        power_figures.deck_figures(text)

"""Known answers for the model bench's measurements."""

import math
import os
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import array_figures  # noqa: E402
import deck_runs  # noqa: E402
import measure  # noqa: E402
import model_bench  # noqa: E402
import model_figures  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
UNITS = {9: 256, 8: 128, 7: 64, 6: 32, 5: 16, 4: 8, 3: 4, 2: 2, 1: 1, 0: 1}


def ideal_parameters(gain=1.0):
    parameters = {"gain": gain, "top_capacitance_f": 500.0, "temperature_c": 27.0, "offset_mv": 0.0,
                  "noise_mv": 0.3, "vrefp": 1.0, "vrefn": 0.2, "vcm": 0.6, "seed": 1, "trim_reference": 8,
                  "track_delay_ns": 0.0, "track_curve_ns_per_v2": 0.0, "droop_linear": 0.0, "droop_cubic_per_v2": 0.0,
                  "decision_loss": 0.0, "decision_loss_cubic_per_v2": 0.0}
    for group, units in UNITS.items():
        parameters[f"weight_p_{group}"] = units / 512
        parameters[f"weight_n_{group}"] = units / 512
    for code in range(16):
        parameters[f"bridge_error_{code}"] = 0.5 * (code - 8)
    return parameters


def side_record(p_steps, n_steps, return_steps, level=1.2, dt=10e-9, full_code=None):
    """An array bench record of 16 segments, trim codes 0 to 15, with each side's top plate moving on its own.

    With full_code, only that code's segment moves every group, and the others move the 1 Cu group alone.
    """
    slot = 400e-9
    length = 1400e-9 + len(array_figures.GROUPS) * slot
    names = array_figures.NAMES
    record = {"time": [index * dt for index in range(int(round(16 * length / dt)))]}
    record.update({name: [] for name in names})
    for time in record["time"]:
        code = min(int(time // length), 15)
        local = time - code * length
        values = dict.fromkeys(names, 0.0)
        values["s_inner"] = level if local < 600e-9 else 0.0
        values["lo5"] = level if local < 1000e-9 else 0.0
        for bit, name in enumerate(reversed(array_figures.TRIM)):
            values[name] = level if (code >> bit) & 1 else 0.0
        topp = topn = 0.6
        if local >= 1000e-9:
            topp += return_steps[code] / 2
            topn -= return_steps[code] / 2
        for position, group in enumerate(array_figures.GROUPS):
            if full_code is not None and code != full_code and group != 5:
                continue
            start = 1400e-9 + position * slot
            if start <= local < start + 200e-9:
                values[array_figures.MOVES[group]] = level
                topp += p_steps[group]
                topn -= n_steps[group]
        values["topp"], values["topn"] = topp, topn
        for name in names:
            record[name].append(values[name])
    return record


# ngspice logs

def test_printed_figures_are_read():
    text = open(os.path.join(CASES, "comparator_log.txt")).read()
    assert model_figures.read_printed(text, "noise_mv") == pytest.approx(0.2826924)
    assert model_figures.read_printed(text, "offset_mv") == pytest.approx(3.051758e-4)
    assert model_figures.simulation_errors(text) == []


def test_missing_figure_and_error_line_fail():
    text = open(os.path.join(CASES, "comparator_log_failed.txt")).read()
    with pytest.raises(measure.MeasureError, match="offset_mv is printed 0 times"):
        model_figures.read_printed(text, "offset_mv")
    assert model_figures.simulation_errors(text) == ["error: transient stopped at vid 0.02"]


def test_warning_of_a_wrong_result_fails():
    text = "Warning : IC on non-existent node xdut.latp\nhold_gain = 1.0\n"
    assert len(model_figures.simulation_errors(text)) == 1


def test_figure_printed_twice_or_as_nan_fails():
    with pytest.raises(measure.MeasureError, match="2 times"):
        model_figures.read_printed("hold_gain = 1.0\nhold_gain = 1.1\n", "hold_gain")
    with pytest.raises(measure.MeasureError, match="nan"):
        model_figures.read_printed("hold_gain = nan\n", "hold_gain")


# array

def test_weights_per_side_and_bridge_error():
    p_steps = {group: 0.4 * units / 512 for group, units in UNITS.items()}
    n_steps = dict(p_steps)
    n_steps[7] *= 1.02
    p_steps[9] *= 0.99
    one_cu = p_steps[5] + n_steps[5]
    # the return step is a sixteenth of the 1 Cu move per LSB of bridge error
    return_steps = [one_cu * 0.25 * (code - 6) / 16 for code in range(16)]
    record = side_record(p_steps, n_steps, return_steps)
    parameters = model_figures.array_parameters(record, 1.0, 0.2, 0.6)
    assert parameters["trim_reference"] == 6
    assert parameters["bridge_error_0"] == pytest.approx(-1.5, abs=1e-6)
    assert parameters["bridge_error_10"] == pytest.approx(1.0, abs=1e-6)
    assert parameters["weight_p_9"] == pytest.approx(0.99 * 256 / 512, rel=1e-6)
    assert parameters["weight_n_9"] == pytest.approx(256 / 512, rel=1e-6)
    assert parameters["weight_p_7"] == pytest.approx(64 / 512, rel=1e-6)
    assert parameters["weight_n_7"] == pytest.approx(1.02 * 64 / 512, rel=1e-6)
    assert parameters["weight_n_0"] == pytest.approx(1 / 512, rel=1e-6)


def test_weights_at_the_nearest_code_with_the_others_moving_one_group():
    p_steps = {group: 0.4 * units / 512 for group, units in UNITS.items()}
    n_steps = dict(p_steps)
    n_steps[8] *= 0.97
    one_cu = p_steps[5] + n_steps[5]
    return_steps = [one_cu * 0.5 * (code - 8) / 16 for code in range(16)]
    parameters = model_figures.array_parameters(side_record(p_steps, n_steps, return_steps, full_code=8), 1.0, 0.2, 0.6)
    assert parameters["trim_reference"] == 8
    assert parameters["bridge_error_3"] == pytest.approx(-2.5, abs=1e-6)
    assert parameters["bridge_error_15"] == pytest.approx(3.5, abs=1e-6)
    assert parameters["weight_n_8"] == pytest.approx(0.97 * 128 / 512, rel=1e-6)
    assert parameters["weight_p_8"] == pytest.approx(128 / 512, rel=1e-6)
    # the code nearest zero error moved only the 1 Cu group, so no weight was read there
    shifted = [one_cu * 0.5 * (code - 3) / 16 for code in range(16)]
    with pytest.raises(measure.MeasureError, match="moved only group 5"):
        model_figures.array_parameters(side_record(p_steps, n_steps, shifted, full_code=8), 1.0, 0.2, 0.6)


def test_weights_scale_with_unequal_reference_steps():
    # a 0.3 V move on the n side gives the same top-plate step as 0.4 V on the p side, so its weight is 4/3 higher
    p_steps = {group: 0.4 * units / 512 for group, units in UNITS.items()}
    record = side_record(p_steps, p_steps, [0.0] * 16)
    parameters = model_figures.array_parameters(record, 1.0, 0.3, 0.6)
    assert parameters["weight_p_8"] == pytest.approx(128 / 512, rel=1e-6)
    assert parameters["weight_n_8"] == pytest.approx(128 / 512 * 4 / 3, rel=1e-6)


def test_top_plate_moving_the_wrong_way_fails():
    p_steps = {group: 0.4 * units / 512 for group, units in UNITS.items()}
    n_steps = dict(p_steps)
    n_steps[4] = -n_steps[4]
    record = side_record(p_steps, n_steps, [0.0] * 16)
    with pytest.raises(measure.MeasureError, match="group 4"):
        model_figures.array_parameters(record, 1.0, 0.2, 0.6)


def test_span_of_ideal_and_light_array():
    assert model_figures.span_volts(ideal_parameters()) == pytest.approx(1.6)
    assert model_figures.span_volts(ideal_parameters(gain=1.25)) == pytest.approx(1.28)
    light = ideal_parameters()
    for group in range(10):
        light[f"weight_p_{group}"] *= 0.95
        light[f"weight_n_{group}"] *= 0.95
    assert model_figures.span_volts(light) == pytest.approx(1.52)


# top-plate capacitance

def header(section):
    return f".lib {CASES}/kit/cornerMOSlv.lib mos_tt\n.lib {CASES}/kit/cornerCAP.lib {section}\n.temp 27\n"


def test_top_capacitance_counts_mim_and_wiring_on_topp():
    netlist = open(os.path.join(CASES, "netlist_cdac.spice")).read()
    # 3.1 um square and 2 x 4 um MIM, at 1.5 fF/um2 and 40 aF/um, and 3.5 fF of wiring
    assert model_figures.top_capacitance(netlist, header("cap_typ")) == pytest.approx(30.891, abs=1e-6)
    assert model_figures.top_capacitance(netlist, header("cap_wcs")) == pytest.approx(33.5325, abs=1e-6)
    assert model_figures.top_capacitance(netlist, header("cap_typ"), net="topn") == pytest.approx(19.911, abs=1e-6)


def test_top_capacitance_without_corner_or_array_fails():
    netlist = open(os.path.join(CASES, "netlist_cdac.spice")).read()
    with pytest.raises(measure.MeasureError, match="capacitor corner"):
        model_figures.top_capacitance(netlist, ".temp 27\n")
    with pytest.raises(measure.MeasureError, match="0 times"):
        model_figures.top_capacitance(netlist.replace("cdac", "other"), header("cap_typ"))


# parameter file

def test_parameter_file_holds_every_key_once(tmp_path):
    path = tmp_path / "model_parameters.txt"
    model_figures.write_parameters(path, ideal_parameters())
    keys = [line.split()[0] for line in path.read_text().splitlines() if not line.startswith("#")]
    assert keys == model_figures.PARAMETER_KEYS
    assert "trim_reference 8" in path.read_text().splitlines()


def test_parameter_file_refuses_missing_unknown_or_nan(tmp_path):
    path = tmp_path / "model_parameters.txt"
    parameters = ideal_parameters()
    del parameters["noise_mv"]
    with pytest.raises(measure.MeasureError, match="noise_mv"):
        model_figures.write_parameters(path, parameters)
    with pytest.raises(measure.MeasureError, match="unknown"):
        model_figures.write_parameters(path, {**ideal_parameters(), "weight_p_10": 0.1})
    with pytest.raises(measure.MeasureError, match="nan"):
        model_figures.write_parameters(path, {**ideal_parameters(), "gain": math.nan})


# model codes and agreement

def test_model_codes_are_read():
    trim, codes = model_figures.read_model_codes(os.path.join(CASES, "model_codes_good.txt"), 4)
    assert trim == 8
    assert codes == [88, 343, 586, 955]


def test_garbled_short_or_untrimmed_codes_fail():
    with pytest.raises(measure.MeasureError, match="no code"):
        model_figures.read_model_codes(os.path.join(CASES, "model_codes_garbled.txt"), 4)
    with pytest.raises(measure.MeasureError, match="trim"):
        model_figures.read_model_codes(os.path.join(CASES, "model_codes_no_trim.txt"), 4)
    with pytest.raises(measure.MeasureError, match="5 were expected"):
        model_figures.read_model_codes(os.path.join(CASES, "model_codes_good.txt"), 5)
    with pytest.raises(measure.MeasureError, match="cannot read"):
        model_figures.read_model_codes(os.path.join(CASES, "no_such_file.txt"), 4)


def test_agreement_is_the_largest_difference_in_either_order():
    assert model_figures.agreement([88, 343, 586, 955], [88, 344, 583, 955]) == 3
    assert model_figures.agreement([955, 586, 343, 88], [955, 583, 344, 88]) == 3
    assert model_figures.agreement([10, 20], [12, 19]) == 2
    assert model_figures.agreement([20, 10], [19, 12]) == 2


def test_agreement_of_unequal_lists_fails():
    with pytest.raises(measure.MeasureError, match="3 model codes against 4"):
        model_figures.agreement([1, 2, 3], [1, 2, 3, 4])


# SNDR

def quantised_sine(amplitude, count, cycles, bits=10):
    top = 2 ** bits - 1
    phases = 2 * math.pi * cycles * numpy.arange(count) / count
    return numpy.clip(numpy.floor(top / 2 + 0.5 + amplitude * numpy.sin(phases)), 0, top)


def test_ideal_quantised_full_scale_sine_gives_61_9_db():
    codes = quantised_sine(511.5, 4096, 401)
    assert model_figures.sndr_db(codes, 401) == pytest.approx(61.96, abs=0.1)


def test_sndr_of_a_9_bit_and_a_half_scale_sine():
    # one bit less or 6 dB less signal each costs about 6 dB
    assert model_figures.sndr_db(quantised_sine(255.5, 4096, 401, bits=9), 401) == pytest.approx(55.96, abs=0.15)
    assert model_figures.sndr_db(quantised_sine(255.75, 4096, 401), 401) == pytest.approx(55.94, abs=0.3)


def test_sndr_counts_a_harmonic():
    phases = 2 * math.pi * 31 * numpy.arange(1024) / 1024
    record = 400 * numpy.sin(phases) + 4 * numpy.sin(3 * phases)
    assert model_figures.sndr_db(record, 31) == pytest.approx(40.0, abs=1e-6)


def test_incoherent_or_short_sine_fails():
    with pytest.raises(measure.MeasureError, match="coherent"):
        model_figures.sndr_db(quantised_sine(500, 1024, 64), 64)
    with pytest.raises(measure.MeasureError, match="cannot hold"):
        model_figures.sndr_db([1, 2, 3], 1)


# DNL and INL

def ramp_codes(transitions, per_lsb=64, bits=10):
    """Codes of a slow ramp through the given transition levels (in LSB), overdriving both ends."""
    levels = numpy.arange(-8 * per_lsb, (2 ** bits + 8) * per_lsb) / per_lsb + 0.5 / per_lsb
    return numpy.searchsorted(numpy.asarray(transitions), levels, side="right")


def ideal_transitions(bits=10):
    return [float(level) for level in range(1, 2 ** bits)]


def test_ideal_ramp_has_no_dnl_or_inl():
    dnl, inl = model_figures.ramp_linearity(ramp_codes(ideal_transitions()))
    assert model_figures.worst_magnitude(dnl) == pytest.approx(0.0, abs=1e-9)
    assert model_figures.worst_magnitude(inl) == pytest.approx(0.0, abs=1e-9)


def test_missing_code_gives_dnl_of_minus_one():
    transitions = ideal_transitions()
    # the transition into code 301 joins that into code 300, so code 300 is missing and code 301 twice as wide
    transitions[300] = transitions[299]
    dnl, _ = model_figures.ramp_linearity(ramp_codes(transitions))
    assert dnl[299] == pytest.approx(-1.0)
    assert dnl[300] == pytest.approx(1.0, abs=0.01)
    assert dnl[298] == pytest.approx(0.0, abs=0.01)
    assert model_figures.worst_magnitude(dnl) == pytest.approx(1.0, abs=0.01)


def test_shifted_transition_gives_its_inl():
    # the transition into code 512 lies half an LSB late
    transitions = ideal_transitions()
    transitions[511] += 0.5
    dnl, inl = model_figures.ramp_linearity(ramp_codes(transitions))
    assert dnl[510] == pytest.approx(0.5)
    assert dnl[511] == pytest.approx(-0.5)
    assert inl[511] == pytest.approx(0.5)
    assert inl[512] == pytest.approx(0.0)
    assert model_figures.worst_magnitude(inl) == pytest.approx(0.5)


def test_bowed_transfer_gives_end_point_inl():
    # transitions bowed by 2 LSB at mid-scale, so the end-point INL is 2 LSB at the middle
    transitions = [1 + index + 2 * math.sin(math.pi * index / 1022) for index in range(1023)]
    _, inl = model_figures.ramp_linearity(ramp_codes(transitions))
    assert model_figures.worst_magnitude(inl) == pytest.approx(2.0, abs=0.05)
    assert inl[511] > 1.9


def test_ramp_short_of_an_end_fails():
    codes = ramp_codes(ideal_transitions())
    with pytest.raises(measure.MeasureError, match="end codes"):
        model_figures.ramp_linearity([code for code in codes if code < 1023])
    with pytest.raises(measure.MeasureError, match="too few"):
        model_figures.ramp_linearity(list(range(1024)))


def test_worst_magnitude_in_either_order():
    assert model_figures.worst_magnitude([0.3, -1.2, 0.9]) == 1.2
    assert model_figures.worst_magnitude([0.9, -1.2, 0.3]) == 1.2
    assert model_figures.worst_magnitude([-0.4, 0.7]) == 0.7
    assert model_figures.worst_magnitude([0.7, -0.4]) == 0.7
    with pytest.raises(measure.MeasureError):
        model_figures.worst_magnitude([0.1, math.nan])
    with pytest.raises(measure.MeasureError):
        model_figures.worst_magnitude([])


# decks of the model bench

def test_deck_reads_project_files_and_leaves_out_the_netlist_cells():
    lines = list(deck_runs.deck_lines(Path(CASES, "deck", "top.sp"), {"block"}))
    text = "\n".join(lines)
    assert lines[0] == "Title of a test deck"
    assert ".subckt top_cell a b" in text
    assert ".subckt block" not in text
    assert "$ROOT" not in text and f"{deck_runs.ROOT}/build/cosim/controller.so" in text
    assert ".end" not in lines and ".endc" in lines


def test_convert_deck_stops_after_the_inputs_across_the_span():
    lines = (Path(deck_runs.ROOT) / model_bench.CONVERT_DECK).read_text().splitlines()
    assert ".param nconv = 14" in lines
    edited = model_bench.convert_edit(lines)
    assert f".param nconv = {model_bench.DC_INPUTS}" in edited and ".param nconv = 14" not in edited
    assert edited[0] == ".save v(trim3) v(trim2) v(trim1) v(trim0)"
    # the trim code is written inside the control section, after the run
    trim = edited.index("wrdata convert_trim.txt v(trim3) v(trim2) v(trim1) v(trim0)")
    assert edited.index("run") < trim < edited.index(".endc")
    assert len(edited) == len(lines) + 2


def test_convert_deck_without_one_nconv_fails():
    lines = ["* deck", ".param nconv = 14", ".control", "run", ".endc"]
    with pytest.raises(measure.MeasureError, match="nconv 2 times"):
        model_bench.convert_edit(lines[:2] + lines[1:])
    with pytest.raises(measure.MeasureError, match="nconv 0 times"):
        model_bench.convert_edit([line for line in lines if "nconv" not in line])
    with pytest.raises(measure.MeasureError, match="no .endc"):
        model_bench.convert_edit(lines[:-1])


def test_deck_with_a_missing_include_fails():
    with pytest.raises(measure.MeasureError, match="no_such_file.spice"):
        list(deck_runs.deck_lines(Path(CASES, "deck", "missing.sp"), set()))

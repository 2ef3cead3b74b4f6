"""Model bench: the converter deck on transistors, and the real-number model on its inputs with the model terms.

The model's terms at each corner come from model/terms/CORNER.txt, which `make model-terms` measures on the block
benches (scripts/model_terms.py). The corner's references, temperature and seed, and the top-plate capacitance of the
extracted array in this run's netlist, come from the sign-off.
"""

import math
import os
import re
import resource
import subprocess
import time
from pathlib import Path

import deck_runs
import measure
import model_figures
import model_terms

ROOT = Path(__file__).resolve().parent.parent
CONVERT_DECK = "benches/convert.sp"
TERMS = "model/terms/{corner}.txt"
CONVERT_NAMES = ["rst_n", "cal_done", "valid", *(f"data{bit}" for bit in range(9, -1, -1)), "vinp_s", "vinn_s"]
TRIM_NAMES = ["trim3", "trim2", "trim1", "trim0"]
DC_INPUTS = 4
SINE_SAMPLES = 4096
SINE_CYCLES = 401
FAST_SINE_CYCLES = 1709
SINE_LEVEL_DB = -0.5
RAMP_PER_CODE = 64
RAMP_OVERDRIVE = 0.02


def say(text):
    print(f"model bench: {text}", flush=True)


# the converter deck

def convert_edit(lines):
    """Stop the convert deck after the four inputs across the span, which the model converts too, and record the
    trim code beside the codes."""
    counts = [index for index, line in enumerate(lines) if re.fullmatch(r"\.param nconv = \d+", line.strip())]
    if len(counts) != 1:
        raise measure.MeasureError(f"{CONVERT_DECK} sets nconv {len(counts)} times where once was expected")
    lines = list(lines)
    lines[counts[0]] = f".param nconv = {DC_INPUTS}"
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if not ends:
        raise measure.MeasureError(f"{CONVERT_DECK} has no .endc")
    lines.insert(ends[-1], f"wrdata convert_trim.txt {' '.join(f'v({node})' for node in TRIM_NAMES)}")
    lines.insert(0, f".save {' '.join(f'v({node})' for node in TRIM_NAMES)}")
    return lines


def transistor_conversions(folder):
    """Inputs, codes and trim code of the convert deck's four conversions after calibration."""
    record = measure.read_wrdata(folder / "convert.txt", CONVERT_NAMES)
    trims = measure.read_wrdata(folder / "convert_trim.txt", TRIM_NAMES)
    found = measure.conversions(record, CONVERT_NAMES[3:13])
    if len(found) != DC_INPUTS:
        raise measure.MeasureError(f"{len(found)} transistor conversions where {DC_INPUTS} were expected")
    inputs, codes = [], []
    for valid_time, code in found:
        inputs.append(measure.sampled_difference(record, measure.sampling_time(valid_time)))
        codes.append(code)
    trim = measure.code_at(trims, TRIM_NAMES, found[0][0], 0.6)
    return inputs, codes, trim


# model runs

def compile_model(folder):
    """The model with the controller, every file of rtl/ included."""
    sources = ["benches/model_tb.sv", "model/sar_adc_model.sv",
               *sorted(str(path.relative_to(ROOT)) for path in ROOT.glob("rtl/*.sv"))]
    with open(folder / "compile.log", "w") as log:
        compiled = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "model.vvp"), *sources], cwd=ROOT,
                                  stdout=log, stderr=subprocess.STDOUT)
    if compiled.returncode != 0 or not (folder / "model.vvp").exists():
        raise measure.MeasureError(f"iverilog failed, see {folder / 'compile.log'}")
    return folder / "model.vvp"


def run_model(program, folder, parameters, inputs):
    """Convert the inputs once each after the model's own calibration: the trim code and the codes."""
    folder.mkdir(parents=True, exist_ok=True)
    model_figures.write_parameters(folder / "model_parameters.txt", parameters)
    model_figures.write_inputs(folder / "inputs.txt", inputs)
    with open(folder / "model.log", "w") as log:
        ran = subprocess.run(["vvp", "-N", str(program), "+inputs=inputs.txt", "+codes=codes.txt"], cwd=folder,
                             stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = (folder / "model.log").read_text(errors="replace")
    if ran.returncode != 0 or re.search(r"(?im)\b(error|fatal)\b", text):
        raise measure.MeasureError(f"the model run failed (exit {ran.returncode}), see {folder / 'model.log'}")
    return model_figures.read_model_codes(folder / "codes.txt", len(inputs))


def main():
    corner = os.environ["SIGNOFF_CORNER"]
    top = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    vrefp, vrefn, vcm = (float(os.environ[f"SIGNOFF_{name}"]) for name in ("VREFP", "VREFN", "VCM"))
    temperature = float(os.environ["SIGNOFF_TEMP"])
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    started = time.time()
    say(f"{corner}, {os.environ.get('SIGNOFF_VDD')} V, {temperature:g} C, vrefp {vrefp:g} V, vrefn {vrefn:g} V, "
        f"vcm {vcm:g} V, seed {seed}")

    # the model's terms at this corner, then the converter deck on transistors
    terms = model_terms.read_terms(ROOT / TERMS.format(corner=corner), model_terms.corner_of_environment(),
                                   model_terms.source_digests())
    parameters = {key: terms[key] for key in model_terms.TERM_KEYS}
    parameters["top_capacitance_f"] = model_figures.top_capacitance(netlist.read_text(), header.read_text())
    parameters.update(temperature_c=temperature, vrefp=vrefp, vrefn=vrefn, vcm=vcm, seed=seed)
    runs = deck_runs.Runs({"convert": (CONVERT_DECK, convert_edit)}, top, header, netlist)
    try:
        runs.fill()
        model_folder = top / "model"
        model_folder.mkdir(exist_ok=True)
        span = model_figures.span_volts(parameters)

        # set up a sine and a ramp over the span
        amplitude = 10 ** (SINE_LEVEL_DB / 20) * span / 2
        ramp_count = int(round((1 + 2 * RAMP_OVERDRIVE) * model_figures.FULL_SCALE * RAMP_PER_CODE))
        sine = model_figures.sine_inputs(amplitude, SINE_SAMPLES, SINE_CYCLES)
        fast_sine = model_figures.sine_inputs(amplitude, SINE_SAMPLES, FAST_SINE_CYCLES)
        ramp = model_figures.ramp_inputs(-(0.5 + RAMP_OVERDRIVE) * span, (0.5 + RAMP_OVERDRIVE) * span, ramp_count)
        # take the input levels from the converter deck, whose record comes last
        deck_levels = [float(value) for value in re.findall(r"(?m)^\.param vd\d = (\S+)",
                                                            (ROOT / CONVERT_DECK).read_text())]
        if len(deck_levels) != DC_INPUTS:
            raise measure.MeasureError(f"{CONVERT_DECK} sets {len(deck_levels)} inputs, not {DC_INPUTS}")
        # compile the model while the converter deck runs on
        model_start = time.time()
        program = compile_model(model_folder)

        # The transistor transient has no noise sources, so the model meets it without its own: no comparator
        # noise, and kT/C at 0 K.
        say(f"running the model without noise on the {DC_INPUTS} inputs of the converter deck")
        quiet = {**parameters, "noise_mv": 0.0, "temperature_c": -273.15}
        quiet_trim, quiet_dc = run_model(program, model_folder / "quiet", quiet, model_figures.dc_inputs(deck_levels))

        say(f"running the model with noise on {DC_INPUTS} + {len(sine)} + {len(fast_sine)} + {len(ramp)} inputs")
        model_trim, codes = run_model(program, model_folder / "noisy", parameters,
                                      model_figures.dc_inputs(deck_levels) + sine + fast_sine + ramp)
        model_seconds = time.time() - model_start
        model_dc = codes[:DC_INPUTS]
        model_sine = codes[DC_INPUTS:DC_INPUTS + len(sine)]
        model_fast_sine = codes[DC_INPUTS + len(sine):DC_INPUTS + len(sine) + len(fast_sine)]
        model_ramp = codes[DC_INPUTS + len(sine) + len(fast_sine):]

        # wait for the converter deck
        runs.wait_for(["convert"])
        dc_inputs, transistor_codes, transistor_trim = transistor_conversions(top / "convert")
        for deck_level, sampled in zip(deck_levels, dc_inputs):
            if abs(deck_level - sampled) > 1e-6:
                raise measure.MeasureError(f"the converter sampled {sampled:.6f} V where its deck sets {deck_level} V")
    finally:
        runs.stop()

    # print the transistor results
    cpu = sum(run["cpu"] for run in runs.finished.values())
    print("transistor run (ngspice, one thread):")
    for name, run in runs.finished.items():
        print(f"  {name}: {run['wall']:.0f} s, {run['cpu']:.0f} s of CPU")
    print(f"transistor codes at {', '.join(f'{value * 1e3:+.1f}' for value in dc_inputs)} mV: "
          f"{' '.join(map(str, transistor_codes))}, transistor trim code {transistor_trim}")

    # print the parameters
    print(f"parameters of the model: the terms of {TERMS.format(corner=corner)}, from the transistor block runs of "
          f"make model-terms at this corner, and this run's corner and netlist:")
    print(f"  top-plate total of one side, MIM and wiring on topp of the extracted cdac in the netlist, the bridge "
          f"whole: {parameters['top_capacitance_f']:.2f} fF (kT/C only)")
    print(f"  comparator trip point {-parameters['offset_mv']:+.4f} mV, taken as an input offset of "
          f"{parameters['offset_mv']:+.4f} mV")
    print(f"  weights read at trim code {parameters['trim_reference']}, nearest zero bridge error")
    print(f"  tracking delay {parameters['track_delay_ns']:.3f} ns at zero input, growing by "
          f"{parameters['track_curve_ns_per_v2']:+.3f} ns/V^2 (sampler_track, held error "
          f"{terms['track_error_lsb']:.3f} LSB after the best-fit gain and delay)")
    print(f"  held difference changes {parameters['droop_linear'] * 1e6:+.3f} ppm a clock idle "
          f"(cubic {parameters['droop_cubic_per_v2'] * 1e6:+.3f} ppm/V^2) and {parameters['decision_loss'] * 1e6:+.3f} "
          f"ppm a decision (cubic {parameters['decision_loss_cubic_per_v2'] * 1e6:+.3f} ppm/V^2) (sampler_droop)")
    print("  bridge error (LSB) at trim codes 0 to 15: "
          + " ".join(f"{parameters[f'bridge_error_{code}']:+.3f}" for code in range(model_figures.CODES)))

    # print the model's figures
    dnl, inl = model_figures.ramp_linearity(model_ramp)
    print("figures below come from the real-number model (Icarus, the parameters above, "
          f"its own calibration, {model_seconds:.0f} s in all)")
    print(f"model_gain = {parameters['gain']:.6f}")
    for group in range(model_figures.GROUPS - 1, -1, -1):
        print(f"model_weight_p_{group} = {parameters[f'weight_p_{group}']:.6f}")
        print(f"model_weight_n_{group} = {parameters[f'weight_n_{group}']:.6f}")
    print(f"model_offset_mv = {parameters['offset_mv']:.4f}")
    print(f"model_noise_mv = {parameters['noise_mv']:.4f}")
    print(f"span_v = {span:.5f}")
    print(f"model codes at the same inputs without noise: {' '.join(map(str, quiet_dc))}, "
          f"model trim code {quiet_trim}")
    print(f"agreement_lsb = {model_figures.agreement(quiet_dc, transistor_codes)}")
    print(f"model codes at the same inputs with noise: {' '.join(map(str, model_dc))}, model trim code {model_trim}")
    print(f"model sine: {SINE_SAMPLES} conversions, {SINE_CYCLES} cycles, {amplitude * 1e3:.1f} mV peak "
          f"({SINE_LEVEL_DB} dB of the span), codes {min(model_sine)} to {max(model_sine)}")
    print(f"sndr_db = {model_figures.sndr_db(model_sine, SINE_CYCLES):.2f}")
    fast_rate = FAST_SINE_CYCLES * model_figures.CONVERSION_RATE / SINE_SAMPLES
    third = model_figures.harmonic_amplitude(model_fast_sine, FAST_SINE_CYCLES, 3)
    fundamental = model_figures.harmonic_amplitude(model_fast_sine, FAST_SINE_CYCLES, 1)
    print(f"model sine near 20 kHz: {SINE_SAMPLES} conversions, {FAST_SINE_CYCLES} cycles ({fast_rate / 1e3:.2f} kHz), "
          f"codes {min(model_fast_sine)} to {max(model_fast_sine)}, third harmonic "
          f"{20 * math.log10(max(third, 1e-12) / fundamental):.1f} dBc")
    print(f"sndr_20k_db = {model_figures.sndr_db(model_fast_sine, FAST_SINE_CYCLES):.2f}")
    print(f"model ramp: {len(model_ramp)} conversions, {RAMP_PER_CODE} a code, histogram DNL and end-point INL, "
          "codes 0 and 1023 left out")
    print(f"dnl_lsb = {model_figures.worst_magnitude(dnl):.3f}")
    print(f"inl_lsb = {model_figures.worst_magnitude(inl):.3f}")
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    total_cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    print(f"model bench: {time.time() - started:.0f} s wall, {total_cpu:.0f} s of CPU in all, "
          f"{cpu:.0f} s of it in ngspice")
    return 0


if __name__ == "__main__":
    measure.report(main, "model bench")

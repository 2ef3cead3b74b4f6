"""Measurements of the model bench: block parameters from the transistor runs, and the model's own figures."""

import math
import os
import re

import numpy

import array_figures
import measure

GROUPS = 10
CODES = 16
FULL_SCALE = 1024
SAR_GROUPS = range(1, GROUPS)
SCALARS = ["gain", "top_capacitance_f", "temperature_c", "offset_mv", "noise_mv", "vrefp", "vrefn", "vcm", "seed",
           "trim_reference", "track_delay_ns", "track_curve_ns_per_v2", "droop_linear", "droop_cubic_per_v2",
           "decision_loss", "decision_loss_cubic_per_v2"]
CONVERSION_RATE = 576e3 / 12
DROOP_CLOCKS = 10
PARAMETER_KEYS = (SCALARS + [f"weight_p_{group}" for group in range(GROUPS)]
                  + [f"weight_n_{group}" for group in range(GROUPS)] + [f"bridge_error_{code}" for code in range(CODES)])


# figures that ngspice printed

def read_printed(text, name):
    """The one value that a log printed as 'name = number'."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise measure.MeasureError(f"{name} is printed {len(found)} times where once was expected")
    try:
        value = float(found[0])
    except ValueError:
        raise measure.MeasureError(f"{name} reads '{found[0]}', which is no number") from None
    if not math.isfinite(value):
        raise measure.MeasureError(f"{name} is {found[0]}")
    return value


def simulation_errors(text):
    """Lines of an ngspice log that void its run."""
    pattern = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                         r"unable to open|no such vector|undefined parameter|can't find|"
                         r"warning from checkvalid|ic on non-existent node|(upper|lower) limit", re.I)
    return [line.strip() for line in text.splitlines() if pattern.search(line)]


# array: weights per group and side, bridge error at every trim code

def side_reads(record):
    """Segment reads of the array bench for the top-plate difference, topp alone and topn alone (as -topn)."""
    zeros = [0.0] * len(record["time"])
    both = array_figures.segment_reads(record)
    p_only = array_figures.segment_reads({**record, "topn": zeros})
    n_only = array_figures.segment_reads({**record, "topp": zeros})
    return both, p_only, n_only


def array_parameters(record, vrefp, vrefn, vcm):
    """Bridge error at every trim code, the code nearest zero error, and each group's weight on each side there.

    A weight is the top-plate step over the bottom-plate step of an up move: vcm to vrefp on the p side and vcm to
    vrefn on the n side, so both weights are positive.
    """
    if not vrefn < vcm < vrefp:
        raise measure.MeasureError(f"references {vrefn}, {vcm}, {vrefp} V are not in order")
    both, p_only, n_only = side_reads(record)
    if len(both) != CODES:
        raise measure.MeasureError(f"{len(both)} segments where {CODES} trim codes were expected")
    errors = array_figures.bridge_errors(both)
    if sorted(errors) != list(range(CODES)):
        raise measure.MeasureError(f"trim codes read {sorted(errors)}, not 0 to {CODES - 1}")
    reference = array_figures.best_code(errors)
    p_steps = array_figures.full_read(p_only, reference)["steps"]
    n_steps = array_figures.full_read(n_only, reference)["steps"]
    parameters = {"trim_reference": reference}
    for group in range(GROUPS):
        parameters[f"weight_p_{group}"] = p_steps[group] / (vrefp - vcm)
        parameters[f"weight_n_{group}"] = n_steps[group] / (vcm - vrefn)
        if parameters[f"weight_p_{group}"] <= 0 or parameters[f"weight_n_{group}"] <= 0:
            raise measure.MeasureError(f"group {group} moves a top plate the wrong way at trim code {reference}")
    for code in range(CODES):
        parameters[f"bridge_error_{code}"] = errors[code]
    return parameters


def span_volts(parameters):
    """Differential input span of the SAR: 1024 LSB, an LSB being the mean step of groups 1 to 9 per binary unit."""
    steps = [parameters[f"weight_p_{group}"] * (parameters["vrefp"] - parameters["vcm"])
             + parameters[f"weight_n_{group}"] * (parameters["vcm"] - parameters["vrefn"]) for group in SAR_GROUPS]
    units = sum(2 ** (group - 1) for group in SAR_GROUPS)
    if parameters["gain"] <= 0:
        raise measure.MeasureError("the sampling gain is not positive")
    return FULL_SCALE * sum(steps) / units / parameters["gain"]


# holding: droop of the held difference from the droop bench

def odd_cubic_fit(first, second):
    """(a, b) of f(v) = (a + b v^2) v through two points (v, f)."""
    (v1, f1), (v2, f2) = first, second
    if min(abs(v1), abs(v2)) < 0.1 or abs(abs(v1) - abs(v2)) < 0.02:
        raise measure.MeasureError(f"held differences {v1:.3f} and {v2:.3f} V cannot separate two terms")
    rate1, rate2 = f1 / v1, f2 / v2
    cubic = (rate1 - rate2) / (v1 ** 2 - v2 ** 2)
    return rate1 - cubic * v1 ** 2, cubic


def droop_parameters(text):
    """Idle droop per clock and the change a decision, each (a + b v^2) v, from the droop bench's log.

    The bench holds two differences for ten idle clocks, then the first of them and a smaller one while the
    comparator decides every clock. The idle runs give the idle change a clock. A decision's share is the
    clocked change less the idle one at the same difference, over ten decisions.
    """
    number = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
    held = [float(p) - float(n) for p, n in
            re.findall(rf"(?m)^\s*held\s+{number}\s+V on topp and\s+{number}\s+V on topn\s*$", text)]
    change = [float(value) * measure.LSB_VOLTS
              for value in re.findall(rf"(?m)^\s*differential change is\s+{number}\s+LSB\s*$", text)]
    if len(held) != 4 or len(change) != 4:
        raise measure.MeasureError(f"the droop log holds {len(held)} held levels and {len(change)} changes "
                                   "where 4 of each were expected")
    if any(not math.isfinite(value) for value in held + change):
        raise measure.MeasureError("the droop log holds a value that is no number")
    linear, cubic = odd_cubic_fit((held[0], change[0] / DROOP_CLOCKS), (held[1], change[1] / DROOP_CLOCKS))
    if abs(held[2] - held[0]) > 0.01:
        raise measure.MeasureError(f"the clocked run held {held[2]:.3f} V where the idle one held {held[0]:.3f} V")

    def idle(volts):
        return (linear + cubic * volts ** 2) * volts

    decisions = [(held[index], change[index] / DROOP_CLOCKS - idle(held[index])) for index in (2, 3)]
    decision_linear, decision_cubic = odd_cubic_fit(*decisions)
    return {"droop_linear": linear, "droop_cubic_per_v2": cubic, "decision_loss": decision_linear,
            "decision_loss_cubic_per_v2": decision_cubic}


# extracted array: top-plate capacitance for kT/C

def cap_corner(header_text):
    """Area and perimeter density (F/um2, F/um) of the kit's MIM at the header's capacitor corner."""
    match = re.search(r"(?im)^\.lib\s+\"?(\S*cornerCAP\.lib)\"?\s+(\w+)", header_text)
    if not match:
        raise measure.MeasureError("the header loads no capacitor corner (cornerCAP.lib)")
    path, section = match[1], match[2]
    try:
        text = open(path).read()
        model = open(os.path.join(os.path.dirname(path), "capacitors_mod.lib")).read()
    except OSError as error:
        raise measure.MeasureError(f"cannot read the kit's capacitor models: {error}") from None
    body = re.search(rf"(?ims)^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl", text)
    area = body and re.search(r"(?im)^\.param\s+cap_carea\s*=\s*([0-9.eE+\-*/ ]+)$", body[1])
    side = re.search(r"(?im)^\.model\s+cmim_core\s+C\b.*\bCJSW\s*=\s*([0-9.eE+\-]+)", model)
    if not area or not side:
        raise measure.MeasureError(f"no MIM density found for corner {section}")
    # the kit scales w and l to um before the model sees them, so these are per um2 and per um
    return eval(area[1], {"__builtins__": {}}), float(side[1])


def subcircuit(netlist_text, name):
    lines = netlist_text.replace("\n+", " ").splitlines()
    start = [index for index, line in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{name}\s", line)]
    if len(start) != 1:
        raise measure.MeasureError(f"the netlist defines {name} {len(start)} times where once was expected")
    body = []
    for line in lines[start[0] + 1:]:
        if re.match(r"(?i)\.ends\b", line):
            return body
        body.append(line)
    raise measure.MeasureError(f"subcircuit {name} has no .ends")


def top_capacitance(netlist_text, header_text, cell="cdac", net="topp"):
    """One side's top-plate total in fF: every MIM and extracted capacitor of the array on that net, the bridge whole."""
    per_area, per_edge = cap_corner(header_text)
    total, found = 0.0, 0
    for line in subcircuit(netlist_text, cell):
        words = line.split()
        if len(words) < 4 or net not in (words[1].lower(), words[2].lower()):
            continue
        if words[0][0] in "Xx" and words[3].lower() == "cap_cmim":
            size = dict(re.findall(r"(?i)\b([wl])=([0-9.]+)u\b", line))
            if set(size) != {"w", "l"}:
                raise measure.MeasureError(f"MIM without w and l in um: {line}")
            width, length = float(size["w"]), float(size["l"])
            total += per_area * width * length + per_edge * 2 * (width + length)
            found += 1
        elif words[0][0] in "Cc":
            total += capacitance_value(words[3])
    if found == 0:
        raise measure.MeasureError(f"no MIM capacitor of {cell} lies on {net}")
    return total / 1e-15


def capacitance_value(word):
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}
    match = re.fullmatch(r"(?i)([0-9.]+(?:e[-+]?\d+)?)([fpna]?)f?", word)
    if not match:
        raise measure.MeasureError(f"unreadable capacitance {word}")
    return float(match[1]) * scales.get(match[2].lower(), 1.0)


# parameter file of the model

def write_parameters(path, parameters):
    """Every key exactly once as 'name value'."""
    missing = [key for key in PARAMETER_KEYS if key not in parameters]
    unknown = [key for key in parameters if key not in PARAMETER_KEYS]
    if missing or unknown:
        raise measure.MeasureError(f"parameters missing {missing} or unknown {unknown}")
    lines = ["# parameters of sar_adc_model, from the transistor block benches"]
    for key in PARAMETER_KEYS:
        value = float(parameters[key])
        if not math.isfinite(value):
            raise measure.MeasureError(f"parameter {key} is {value}")
        lines.append(f"{key} {int(value)}" if key in ("seed", "trim_reference") else f"{key} {value:.9g}")
    with open(path, "w") as file:
        file.write("\n".join(lines) + "\n")


# stimulus and codes of the model

def sine_inputs(amplitude, count, cycles, rate=CONVERSION_RATE):
    """Level and slope (V, V/s) of a coherent sine at each sampling instant."""
    omega = 2 * math.pi * cycles * rate / count
    phases = [2 * math.pi * cycles * index / count for index in range(count)]
    return [(amplitude * math.sin(phase), amplitude * omega * math.cos(phase)) for phase in phases]


def ramp_inputs(low, high, count, rate=CONVERSION_RATE):
    """Level and slope of a ramp that moves one step a conversion."""
    slope = (high - low) / (count - 1) * rate
    return [(low + (high - low) * index / (count - 1), slope) for index in range(count)]


def dc_inputs(levels):
    return [(level, 0.0) for level in levels]


def write_inputs(path, inputs):
    """One sampling instant a line: the differential level and its slope."""
    lines = []
    for level, slope in inputs:
        if not (math.isfinite(level) and math.isfinite(slope)):
            raise measure.MeasureError(f"input {level} V at {slope} V/s is no number")
        lines.append(f"{level:.9g} {slope:.9g}\n")
    if not lines:
        raise measure.MeasureError("no input to write")
    with open(path, "w") as file:
        file.write("".join(lines))


def harmonic_amplitude(codes, cycles, order):
    """Amplitude in codes of a harmonic of a coherent sine, folded into the first Nyquist zone."""
    values = numpy.asarray(codes, dtype=float)
    count = len(values)
    if count < 16 or math.gcd(count, cycles) != 1:
        raise measure.MeasureError(f"{count} samples of {cycles} cycles are no coherent record")
    spectrum = numpy.fft.fft(values - values.mean())
    index = (order * cycles) % count
    return 2 * abs(spectrum[index]) / count


def fundamental_phase(codes, cycles):
    """Phase in radians of the fundamental against a sine that starts at zero with the record."""
    values = numpy.asarray(codes, dtype=float)
    count = len(values)
    if count < 16 or math.gcd(count, cycles) != 1:
        raise measure.MeasureError(f"{count} samples of {cycles} cycles are no coherent record")
    spectrum = numpy.fft.fft(values - values.mean())
    # a sine sin(w n + p) has its bin at angle p - pi/2
    return math.remainder(numpy.angle(spectrum[cycles]) + math.pi / 2, 2 * math.pi)


def read_model_codes(path, expected):
    """The trim code and the codes that the model testbench wrote."""
    try:
        lines = open(path).read().split("\n")
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from None
    lines = [line.strip() for line in lines if line.strip()]
    if not lines or not re.fullmatch(r"trim \d+", lines[0]):
        raise measure.MeasureError(f"{path} does not begin with the trim code")
    trim = int(lines[0].split()[1])
    codes = []
    for line in lines[1:]:
        if not re.fullmatch(r"\d+", line) or int(line) >= FULL_SCALE:
            raise measure.MeasureError(f"{path}: '{line}' is no code")
        codes.append(int(line))
    if len(codes) != expected:
        raise measure.MeasureError(f"{path} holds {len(codes)} codes where {expected} were expected")
    return trim, codes


# agreement with the transistors

def agreement(model_codes, transistor_codes):
    """Largest code difference between the model and the transistors on the same inputs."""
    if len(model_codes) != len(transistor_codes) or not model_codes:
        raise measure.MeasureError(f"{len(model_codes)} model codes against {len(transistor_codes)} transistor codes")
    return max(abs(model - transistor) for model, transistor in zip(model_codes, transistor_codes))


# SNDR of a coherent sine

def sndr_db(codes, cycles):
    """Signal over everything else but DC, from an unwindowed FFT of a coherently sampled sine."""
    values = numpy.asarray(codes, dtype=float)
    count = len(values)
    if count < 16 or not 0 < cycles < count / 2:
        raise measure.MeasureError(f"{count} samples cannot hold {cycles} cycles")
    if math.gcd(count, cycles) != 1:
        raise measure.MeasureError(f"{cycles} cycles in {count} samples is not coherent with distinct phases")
    power = numpy.abs(numpy.fft.fft(values - values.mean())) ** 2
    signal = power[cycles] + power[count - cycles]
    rest = power[1:].sum() - signal
    if signal <= 0 or rest <= 0:
        raise measure.MeasureError("the record has no signal or no error to compare")
    return 10 * math.log10(signal / rest)


# DNL and INL from a ramp histogram

def ramp_linearity(codes, bits=10):
    """DNL of codes 1 to 1022 and end-point INL at the transitions 1 to 1023, in LSB, from a slow ramp.

    The ramp overdrives both ends, whose codes collect the overdrive and are left out. INL at the lower transition
    of code k is the sum of the DNL of the codes below it, so it is zero at the first and the last transition.
    """
    top = 2 ** bits - 1
    counts = numpy.bincount(numpy.asarray(codes, dtype=int), minlength=top + 1)
    if len(counts) > top + 1:
        raise measure.MeasureError(f"a code above {top} in the ramp")
    if counts[0] == 0 or counts[top] == 0:
        raise measure.MeasureError("the ramp does not reach both end codes, so the end transitions are unknown")
    inner = counts[1:top].astype(float)
    mean = inner.mean()
    if mean < 4:
        raise measure.MeasureError(f"{mean:.1f} conversions a code is too few for a histogram")
    dnl = inner / mean - 1
    inl = numpy.concatenate(([0.0], numpy.cumsum(dnl)))
    return dnl, inl


def worst_magnitude(values):
    """The largest magnitude of a list of numbers."""
    values = list(values)
    if not values or any(math.isnan(value) for value in values):
        raise measure.MeasureError("no value, or a missing one, to pick the worst from")
    return max(abs(value) for value in values)

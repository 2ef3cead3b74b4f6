"""Measurements that the converter's benches make on their simulation records."""

import math
import os
import sys


class MeasureError(Exception):
    """A record that cannot give the figure asked of it."""


LSB_VOLTS = 1.6 / 1024
IDEAL_MIDPOINT = 511.5


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file, as {name: [values]} with 'time' first.

    wrdata writes a time column before every vector, so a file of N vectors has 2N numbers a row.
    """
    columns = {"time": []}
    columns.update({name: [] for name in names})
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} numbers where {2 * len(names)} were expected")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: unreadable number in '{line.strip()}'") from None
        columns["time"].append(values[0])
        for index, name in enumerate(names):
            columns[name].append(values[2 * index + 1])
    if len(columns["time"]) < 2:
        raise MeasureError(f"{path} holds no record")
    if any(later <= earlier for earlier, later in zip(columns["time"], columns["time"][1:])):
        raise MeasureError(f"{path}: time does not rise")
    return columns


def value_at(times, values, when):
    """Linear interpolation of a sampled signal at one time inside the record."""
    if not times[0] <= when <= times[-1]:
        raise MeasureError(f"time {when:.4g} s lies outside the record ({times[0]:.4g} to {times[-1]:.4g} s)")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= when:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    share = 0.0 if span == 0 else (when - times[low]) / span
    return values[low] + share * (values[high] - values[low])


def rising_edges(times, values, threshold):
    """Times at which a signal crosses the threshold going up, interpolated."""
    edges = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if before < threshold <= after:
            share = (threshold - before) / (after - before)
            edges.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return edges


def code_at(record, bits, when, threshold):
    """The integer that logic levels of named bit columns (msb first) hold at one time."""
    code = 0
    for name in bits:
        code = 2 * code + (value_at(record["time"], record[name], when) > threshold)
    return code


def best_fit_line(inputs, codes):
    """Least-squares line through (input, code): slope, intercept and the worst distance from it."""
    if len(inputs) != len(codes) or len(inputs) < 3:
        raise MeasureError("a best-fit line needs three or more points, each with an input and a code")
    count = len(inputs)
    mean_x = sum(inputs) / count
    mean_y = sum(codes) / count
    spread = sum((x - mean_x) ** 2 for x in inputs)
    if spread == 0:
        raise MeasureError("the inputs of a best-fit line must differ")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(inputs, codes)) / spread
    intercept = mean_y - slope * mean_x
    worst = max((y - (intercept + slope * x) for x, y in zip(inputs, codes)), key=abs)
    return slope, intercept, worst


def gain_and_offset(inputs_volts, codes):
    """Gain error in percent and offset error in LSB of the best-fit line against the ideal transfer."""
    slope, intercept, worst = best_fit_line(inputs_volts, codes)
    gain_pct = 100.0 * (slope * LSB_VOLTS - 1.0)
    offset_lsb = intercept - IDEAL_MIDPOINT
    return gain_pct, offset_lsb, worst


def mean_code_shift(quiet_codes, disturbed_codes):
    """Mean code with the disturbance less the mean code without it, in LSB."""
    if not quiet_codes or not disturbed_codes:
        raise MeasureError("a code shift needs codes with and without the disturbance")
    return sum(disturbed_codes) / len(disturbed_codes) - sum(quiet_codes) / len(quiet_codes)


def spread_code_shift(quiet, disturbed, count, tolerance=0.02):
    """Mean code shift in LSB of two sets of (input in LSB, code), each spread evenly over one LSB.

    Both sets must hold count inputs a 1/count LSB apart, the same inputs in each, so a constant shift is resolved
    to 1/count LSB wherever the code transitions lie.
    """
    offsets = []
    for name, pairs in (("without the disturbance", quiet), ("with it", disturbed)):
        if len(pairs) != count:
            raise MeasureError(f"{len(pairs)} conversions {name} where {count} were expected")
        inputs = sorted(offset for offset, _ in pairs)
        if any(math.isnan(offset) for offset in inputs):
            raise MeasureError(f"an input {name} is missing")
        gaps = [later - earlier for earlier, later in zip(inputs, inputs[1:])]
        if any(abs(gap - 1 / count) > tolerance for gap in gaps):
            raise MeasureError(f"the inputs {name} are not {1 / count:.3f} LSB apart: {inputs}")
        offsets.append(inputs)
    if any(abs(first - second) > tolerance for first, second in zip(*offsets)):
        raise MeasureError(f"the inputs differ with and without the disturbance: {offsets[0]} and {offsets[1]}")
    return mean_code_shift([code for _, code in quiet], [code for _, code in disturbed])


def missing_codes(codes):
    """Codes between the lowest and the highest code given that none of the codes hits."""
    if len(codes) < 2:
        raise MeasureError("missing codes need two or more codes")
    if any(code != int(code) or code < 0 for code in codes):
        raise MeasureError(f"codes must be whole and not negative: {codes}")
    return sorted(set(range(min(codes), max(codes) + 1)) - set(codes))


def bridge_error(return_step, known_step, known_weight=16.0):
    """Bridge error in LSB from the top-plate step of the calibration's return edge.

    The return edge of pattern A moves the top-plate difference by (one MSB unit - LSB-side total), so it reads
    as the bridge error once scaled by a move of known weight made on the same array.
    """
    if known_step == 0 or math.isnan(known_step) or math.isnan(return_step):
        raise MeasureError("the known step is zero or missing, so the bridge error has no scale")
    return known_weight * return_step / abs(known_step)


def residue_quarters(decisions, steering=None):
    """The calibration's residue estimate in quarter LSB from its eight decisions (1 = residue positive).

    The first two moves follow steering where it is given (polarity B repeats polarity A's MSB-side moves).
    """
    if len(decisions) != 8 or any(bit not in (0, 1) for bit in decisions):
        raise MeasureError(f"a residue takes eight decisions of 0 or 1, not {decisions}")
    used = list(decisions)
    if steering is not None:
        used[0:2] = steering[0:2]
    weights = (64, 32, 32, 16, 8, 4, 2, 1)
    return sum(weight * (1 if bit else -1) for weight, bit in zip(weights, used))


def sine_fit(phases, codes):
    """Least-squares fit of a + b sin(phase) + c cos(phase) at known phases: the coefficients and the worst error."""
    if len(phases) != len(codes) or len(codes) < 4:
        raise MeasureError("a sine fit needs four or more samples, each with a phase and a code")
    rows = [(1.0, math.sin(phase), math.cos(phase)) for phase in phases]
    normal = [[sum(row[i] * row[j] for row in rows) for j in range(3)] for i in range(3)]
    right = [sum(row[i] * code for row, code in zip(rows, codes)) for i in range(3)]
    coefficients = _solve3(normal, right)
    errors = [code - sum(c * r for c, r in zip(coefficients, row)) for row, code in zip(rows, codes)]
    return coefficients, max(errors, key=abs)


def _solve3(matrix, right):
    """Gaussian elimination with partial pivoting on a 3 x 3 system."""
    system = [list(row) + [value] for row, value in zip(matrix, right)]
    for column in range(3):
        pivot = max(range(column, 3), key=lambda row: abs(system[row][column]))
        if abs(system[pivot][column]) < 1e-12:
            raise MeasureError("the sine fit is singular: the phases do not spread over the cycle")
        system[column], system[pivot] = system[pivot], system[column]
        for row in range(3):
            if row != column:
                factor = system[row][column] / system[column][column]
                system[row] = [a - factor * b for a, b in zip(system[row], system[column])]
    return [system[row][3] / system[row][row] for row in range(3)]



def least_squares(rows, values):
    """Coefficients of the least-squares fit of values by the columns of rows, and the residuals."""
    if not rows or len(rows) != len(values):
        raise MeasureError("a fit needs one row of regressors for each value")
    size = len(rows[0])
    if any(len(row) != size for row in rows) or len(rows) <= size:
        raise MeasureError(f"a fit of {size} coefficients needs more than {size} rows of equal length")
    if any(math.isnan(x) for row in rows for x in row) or any(math.isnan(v) for v in values):
        raise MeasureError("a fit was given a missing value")

    # scale each column to unit size so the normal equations stay well conditioned
    scales = [max(abs(row[i]) for row in rows) or 1.0 for i in range(size)]
    scaled = [[x / s for x, s in zip(row, scales)] for row in rows]
    normal = [[sum(row[i] * row[j] for row in scaled) for j in range(size)] for i in range(size)]
    right = [sum(row[i] * value for row, value in zip(scaled, values)) for i in range(size)]
    coefficients = [c / s for c, s in zip(_solve(normal, right), scales)]
    residuals = [value - sum(c * x for c, x in zip(coefficients, row)) for row, value in zip(rows, values)]
    return coefficients, residuals


def _solve(matrix, right):
    """Gaussian elimination with partial pivoting."""
    size = len(right)
    system = [list(row) + [value] for row, value in zip(matrix, right)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(system[row][column]))
        if abs(system[pivot][column]) < 1e-12 * max(1.0, max(abs(x) for x in system[pivot][:size])):
            raise MeasureError("the fit is singular: its regressors do not differ enough between the rows")
        system[column], system[pivot] = system[pivot], system[column]
        for row in range(size):
            if row != column:
                factor = system[row][column] / system[column][column]
                system[row] = [a - factor * b for a, b in zip(system[row], system[column])]
    return [system[row][size] / system[row][row] for row in range(size)]


def falling_edges(times, values, threshold):
    """Times at which a signal crosses the threshold going down, interpolated."""
    return rising_edges(times, [-value for value in values], -threshold)


CLOCK_PERIOD = 1 / 576e3
# data and valid change 10 clocks after the sampling edge of their conversion
SAMPLE_TO_VALID_CLOCKS = 10


def conversions(record, bits, period=CLOCK_PERIOD, threshold=0.6):
    """Codes of the finished conversions: (time valid rose, code read a quarter period later)."""
    found = []
    for rise in rising_edges(record["time"], record["valid"], threshold):
        when = rise + period / 4
        if when <= record["time"][-1]:
            found.append((rise, code_at(record, bits, when, threshold)))
    return found


def sampling_time(valid_time, period=CLOCK_PERIOD):
    """The sampling edge of the conversion whose code became valid at valid_time."""
    return valid_time - SAMPLE_TO_VALID_CLOCKS * period


def sampled_difference(record, when):
    """The differential input vinp_s - vinn_s of a record at the time when."""
    return value_at(record["time"], record["vinp_s"], when) - value_at(record["time"], record["vinn_s"], when)


def extremes_in_windows(times, signals, windows):
    """Lowest and highest value of any of the signals inside any of the (start, end) windows."""
    low, high = math.inf, -math.inf
    for start, end in windows:
        if end <= start:
            raise MeasureError(f"window from {start:.4g} s to {end:.4g} s is empty")
        inside = [index for index, time in enumerate(times) if start <= time <= end]
        if not inside:
            raise MeasureError(f"no sample lies between {start:.4g} s and {end:.4g} s")
        for values in signals:
            low = min(low, min(values[index] for index in inside))
            high = max(high, max(values[index] for index in inside))
    if not windows:
        raise MeasureError("no window to look in")
    return low, high


def first_departure(times, values, start, tolerance):
    """First time after start at which a signal leaves its level at start by more than the tolerance, or None."""
    level = value_at(times, values, start)
    for time, value in zip(times, values):
        if time > start and abs(value - level) > tolerance:
            return time
    return None


def calibration_span(record, threshold=0.6):
    """Times of the reset release (rst_n rising) and of the first rise of cal_done."""
    release = rising_edges(record["time"], record["rst_n"], threshold)
    done = rising_edges(record["time"], record["cal_done"], threshold)
    if not release or not done:
        raise MeasureError("reset release or cal_done is missing from the record")
    return release[0], done[0]


def clocks_between(start, end, period=CLOCK_PERIOD):
    """Elapsed clocks between two times."""
    return (end - start) / period


def read_run_record(name, names):
    """A bench's wrdata file in the sign-off's run folder (or the current folder when run by hand)."""
    return read_wrdata(os.path.join(os.environ.get("SIGNOFF_DIR", "."), name), names)


def report(main, title):
    """Run a figures script: its exit code, or 1 with the reason when the record cannot give the figures."""
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"{title}: {error}", file=sys.stderr)
        sys.exit(1)

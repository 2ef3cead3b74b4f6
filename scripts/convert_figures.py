"""Figures of the convert bench: calibration time, codes and best-fit line of four inputs across the span, and the
codes that ten inputs about zero did not produce."""

import measure

BITS = [f"data{bit}" for bit in range(9, -1, -1)]
NAMES = ["rst_n", "cal_done", "valid", *BITS, "vinp_s", "vinn_s"]
INPUTS = 4
MIDSCALE_LSB = [-1.25, -0.75, -5 / 12, -3 / 12, -1 / 12, 1 / 12, 3 / 12, 5 / 12, 0.75, 1.25]
TOLERANCE_LSB = 0.01


def span_figures(record, found, period):
    """Codes and best-fit line of the inputs across the span; whether the codes rise, or None where one saturated."""
    inputs, codes = [], []
    for index, (valid_time, code) in enumerate(found):
        volts = measure.sampled_difference(record, measure.sampling_time(valid_time, period))
        inputs.append(volts)
        codes.append(code)
        print(f"input {index}: {volts * 1e3:8.2f} mV  code {code}")

    # saturated codes void the figures
    if any(code in (0, 1023) for code in codes):
        print("withheld: a code saturated, so the span or the input is wrong")
        return None
    rising = all(later > earlier for earlier, later in zip(codes, codes[1:]))
    gain_pct, offset_lsb, worst = measure.gain_and_offset(inputs, codes)
    print(f"inl_lsb = {abs(worst):.3f}")
    print(f"gain_error_pct = {gain_pct:.3f}")
    print(f"offset_error_lsb = {offset_lsb:.3f}")
    return rising


def midscale_figures(record, found, period):
    """Codes of the inputs about zero, each checked against its level, and the codes that none produced."""
    codes = []
    for index, ((valid_time, code), expected) in enumerate(zip(found, MIDSCALE_LSB), INPUTS):
        offset = measure.sampled_difference(record, measure.sampling_time(valid_time, period)) / measure.LSB_VOLTS
        if abs(offset - expected) > TOLERANCE_LSB:
            raise measure.MeasureError(f"conversion {index} sampled {offset:+.3f} LSB where {expected:+.3f} LSB "
                                       f"was expected")
        codes.append(code)
        print(f"input {index}: {offset:+.3f} LSB  code {code}")
    if any(code in (0, 1023) for code in codes):
        raise measure.MeasureError("a code saturated about zero input, so the converter or the bench is wrong")
    absent = measure.missing_codes(codes)
    falling = sum(1 for earlier, later in zip(codes, codes[1:]) if later < earlier)
    print(f"codes {min(codes)} to {max(codes)} about zero, none produced: {absent or 'no code'}, "
          f"steps down with a rising input: {falling}")
    print(f"missing_codes = {len(absent)}")


def main():
    record = measure.read_run_record("convert.txt", NAMES)
    period = measure.CLOCK_PERIOD

    # calibration time from reset release
    release, done = measure.calibration_span(record)
    print(f"cal_clocks = {measure.clocks_between(release, done, period):.3f}")

    # every conversion, 12 clocks apart from the end of calibration on
    found = measure.conversions(record, BITS, period)
    expected = INPUTS + len(MIDSCALE_LSB)
    if len(found) != expected:
        raise measure.MeasureError(f"{len(found)} conversions finished where {expected} were expected")
    spacing = [measure.clocks_between(a, b, period) for (a, _), (b, _) in zip(found, found[1:])]
    first = measure.clocks_between(done, found[0][0], period)
    on_time = all(abs(clocks - 12) < 0.1 for clocks in [first, *spacing])
    print("conversions 12 clocks apart: " + ("yes" if on_time else "no, " + ", ".join(
        f"{clocks:.2f}" for clocks in [first, *spacing])))

    rising = span_figures(record, found[:INPUTS], period)
    if rising is not None:
        print(f"codes_in_order = {int(on_time and rising)}")
    midscale_figures(record, found[INPUTS:], period)
    return 0


if __name__ == "__main__":
    measure.report(main, "convert figures")

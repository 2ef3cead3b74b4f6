"""Figures of the convert bench: calibration time, codes, best-fit line."""

import measure

BITS = [f"data{bit}" for bit in range(9, -1, -1)]
NAMES = ["rst_n", "cal_done", "valid", *BITS, "vinp_s", "vinn_s"]
INPUTS = 4


def main():
    record = measure.read_run_record("convert.txt", NAMES)
    period = measure.CLOCK_PERIOD

    # calibration time from reset release
    release, done = measure.calibration_span(record)
    print(f"cal_clocks = {measure.clocks_between(release, done, period):.3f}")

    # codes and the inputs that were sampled for them
    found = measure.conversions(record, BITS, period)
    if len(found) != INPUTS:
        raise measure.MeasureError(f"{len(found)} conversions finished where {INPUTS} were expected")
    inputs, codes = [], []
    for index, (valid_time, code) in enumerate(found):
        sampled = valid_time - 10 * period
        volts = (measure.value_at(record["time"], record["vinp_s"], sampled)
                 - measure.value_at(record["time"], record["vinn_s"], sampled))
        inputs.append(volts)
        codes.append(code)
        print(f"input {index}: {volts * 1e3:8.2f} mV  code {code}")

    # spacing of the conversions
    spacing = [measure.clocks_between(a, b, period) for (a, _), (b, _) in zip(found, found[1:])]
    first = measure.clocks_between(done, found[0][0], period)
    on_time = all(abs(clocks - 12) < 0.1 for clocks in [first, *spacing])

    # saturated codes void the figures
    if any(code in (0, 1023) for code in codes):
        print("withheld: a code saturated, so the span or the input is wrong")
        return 0
    rising = all(later > earlier for earlier, later in zip(codes, codes[1:]))
    print(f"codes_in_order = {int(on_time and rising)}")

    gain_pct, offset_lsb, worst = measure.gain_and_offset(inputs, codes)
    print(f"inl_lsb = {abs(worst):.3f}")
    print(f"gain_error_pct = {gain_pct:.3f}")
    print(f"offset_error_lsb = {offset_lsb:.3f}")
    return 0


if __name__ == "__main__":
    measure.report(main, "convert figures")

"""Figures of the ripple bench: mean code shift with supply ripple."""

import measure

BITS = [f"data{bit}" for bit in range(9, -1, -1)]
NAMES = ["valid", *BITS, "vdd_s"]
QUIET, DISTURBED = 2, 6
RIPPLE_PERIOD = 1e-6


def main():
    record = measure.read_run_record("ripple.txt", NAMES)
    period = measure.CLOCK_PERIOD
    found = measure.conversions(record, BITS, period)
    if len(found) < QUIET + DISTURBED:
        raise measure.MeasureError(f"{len(found)} conversions finished where {QUIET + DISTURBED} were expected")
    found = found[:QUIET + DISTURBED]
    # ripple onset, judged against the supply while the first conversion samples, after the power-up ramp
    onset = measure.first_departure(record["time"], record["vdd_s"], found[0][0] - 10 * period, 5e-3)
    quiet, disturbed = [], []
    for index, (valid_time, code) in enumerate(found):
        sampled = valid_time - 10 * period
        if onset is not None and sampled > onset:
            phase = ((sampled - onset) % RIPPLE_PERIOD) / RIPPLE_PERIOD
            disturbed.append(code)
            print(f"conversion {index}: code {code}, ripple phase {phase:.3f} at the sampling edge")
        else:
            quiet.append(code)
            print(f"conversion {index}: code {code}, no ripple")
    if onset is None:
        disturbed, quiet = quiet[QUIET:], quiet[:QUIET]
        print("the supply carries no ripple in this run")
    if len(quiet) != QUIET or len(disturbed) != DISTURBED:
        raise measure.MeasureError(f"{len(quiet)} conversions before the ripple and {len(disturbed)} with it")
    if any(code in (0, 1023) for code in quiet + disturbed):
        print("withheld: a code saturated")
        return 0
    print(f"code_shift_lsb = {abs(measure.mean_code_shift(quiet, disturbed)):.4f}")
    return 0


if __name__ == "__main__":
    measure.report(main, "ripple figures")

"""Figures of the track bench: error of the codes against their best-fit sine."""

import math
import measure

BITS = [f"data{bit}" for bit in range(9, -1, -1)]
NAMES = ["cal_done", "valid", *BITS, "vinp_s", "vinn_s"]
CONVERSIONS = 13


def input_frequency(record):
    """Frequency of the differential input from its rising zero crossings."""
    difference = [p - n for p, n in zip(record["vinp_s"], record["vinn_s"])]
    crossings = measure.rising_edges(record["time"], difference, 0.0)
    if len(crossings) < 2:
        raise measure.MeasureError("the input crosses zero fewer than twice, so its frequency is unknown")
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def main():
    record = measure.read_run_record("track.txt", NAMES)
    period = measure.CLOCK_PERIOD
    frequency = input_frequency(record)
    print(f"input frequency: {frequency:.2f} Hz")

    # codes at their sampling instants
    found = measure.conversions(record, BITS, period)
    if len(found) < CONVERSIONS:
        raise measure.MeasureError(f"{len(found)} conversions finished where {CONVERSIONS} were expected")
    found = found[:CONVERSIONS]
    phases = [2 * math.pi * frequency * measure.sampling_time(valid_time, period) for valid_time, _ in found]
    codes = [code for _, code in found]
    for index, code in enumerate(codes):
        print(f"conversion {index}: code {code}")
    if any(code in (0, 1023) for code in codes):
        print("withheld: a code saturated, so the span or the input is wrong")
        return 0

    # worst distance from the best-fit sine
    (offset, sine, cosine), worst = measure.sine_fit(phases, codes)
    print(f"fitted sine: mid-code {offset:.2f}, amplitude {math.hypot(sine, cosine):.2f} codes")
    print(f"error_lsb = {abs(worst):.3f}")
    return 0


if __name__ == "__main__":
    measure.report(main, "track figures")

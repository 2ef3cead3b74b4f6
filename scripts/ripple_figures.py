"""Figures of the ripple bench: mean code shift with supply ripple."""

import os

import measure

BITS = [f"data{bit}" for bit in range(9, -1, -1)]
NAMES = ["valid", *BITS, "vdd_s", "vinp_s", "vinn_s"]
OFFSETS = 6
RIPPLE_PERIOD = 1e-6


def ripple_expected():
    """Whether the run carries ripple: the deck's default amplitude does, a zero amplitude given to the run does not."""
    told = os.environ.get("SIGNOFF_RIPPLE_PP")
    if told is None:
        return True
    try:
        return float(told) != 0
    except ValueError:
        raise measure.MeasureError(f"unreadable ripple amplitude '{told}'") from None


def main():
    record = measure.read_run_record("ripple.txt", NAMES)
    period = measure.CLOCK_PERIOD
    found = measure.conversions(record, BITS, period)
    if len(found) < 2 * OFFSETS:
        raise measure.MeasureError(f"{len(found)} conversions finished where {2 * OFFSETS} were expected")
    found = found[:2 * OFFSETS]

    # find each sampling edge, ten clocks before its valid
    sampled = [measure.sampling_time(valid_time, period) for valid_time, _ in found]

    # find the ripple onset against the supply at the first sampling edge, after the power-up ramp
    onset = measure.first_departure(record["time"], record["vdd_s"], sampled[0], 5e-3)
    if ripple_expected() != (onset is not None):
        raise measure.MeasureError("the supply ripple is " + ("missing" if onset is None else "present")
                                   + " against the amplitude that the run was given")
    if onset is not None and not found[OFFSETS - 1][0] < onset < sampled[OFFSETS]:
        raise measure.MeasureError(f"the ripple starts at {onset:.4g} s, not between the last conversion without it "
                                   f"and the first sampling edge with it")

    # read the input and ripple phase of each conversion
    quiet, disturbed = [], []
    for index, ((_, code), when) in enumerate(zip(found, sampled)):
        volts = measure.sampled_difference(record, when)
        offset = volts / measure.LSB_VOLTS
        line = f"conversion {index}: input {1e3 * volts:+.4f} mV ({offset:.3f} LSB), code {code}"
        if index < OFFSETS:
            quiet.append((offset, code))
            print(f"{line}, no ripple")
        elif onset is None:
            disturbed.append((offset, code))
            print(f"{line}, no ripple in this run")
        else:
            disturbed.append((offset, code))
            phase = ((when - onset) % RIPPLE_PERIOD) / RIPPLE_PERIOD
            print(f"{line}, ripple phase {phase:.3f}")

    # withhold the figure on a saturated code
    if any(code in (0, 1023) for _, code in quiet + disturbed):
        print("withheld: a code saturated")
        return 0

    shift = measure.spread_code_shift(quiet, disturbed, OFFSETS)
    print(f"code_shift_lsb = {abs(shift):.4f}")

    # The mean code without ripple places the transition to 1/6 LSB, which shows mismatch acting on a sample even
    # where its shift reads zero.
    print(f"quiet_mean_code = {sum(code for _, code in quiet) / OFFSETS:.4f}")
    return 0


if __name__ == "__main__":
    measure.report(main, "ripple figures")

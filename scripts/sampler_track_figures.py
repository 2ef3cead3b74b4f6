"""Figures of the sampler_track bench: held error after the best-fit gain and delay, and the delay curve."""

import measure

NAMES = ["c_sample", "vinp_s", "vinn_s", "topp", "topn"]
SAMPLES = 16
CLOCK = measure.CLOCK_PERIOD
READ_AFTER = CLOCK / 2
SLOPE_STEP = 20e-9


def _differential(record, name_p, name_n, when):
    return (measure.value_at(record["time"], record[name_p], when)
            - measure.value_at(record["time"], record[name_n], when))


def held_samples(record):
    """(input, input slope, held value) at each sampling edge but the first, all differential."""
    high = max(record["c_sample"])
    if not high > 0.5:
        raise measure.MeasureError("the sampling control never rises, so no edge can be found")
    edges = measure.falling_edges(record["time"], record["c_sample"], high / 2)
    if len(edges) != SAMPLES + 1:
        raise measure.MeasureError(f"{len(edges)} sampling edges where {SAMPLES + 1} were expected")

    samples = []
    for edge in edges[1:]:
        level = _differential(record, "vinp_s", "vinn_s", edge)
        slope = (_differential(record, "vinp_s", "vinn_s", edge + SLOPE_STEP)
                 - _differential(record, "vinp_s", "vinn_s", edge - SLOPE_STEP)) / (2 * SLOPE_STEP)
        held = _differential(record, "topp", "topn", edge + READ_AFTER)
        samples.append((level, slope, held))
    return samples


def tracking_figures(record):
    """Worst held error in LSB after the best-fit gain, delay and offset, with the fitted delay curve.

    The held value is fitted once as g (vd - tau vd') + c, which gives error_lsb and gain, and once as
    g (vd - (tau0 + tau2 vd^2) vd') + c, which gives delay_ns (tau0) and delay_curve_ns_per_v2 (tau2).
    """
    samples = held_samples(record)
    levels = [level for level, _, _ in samples]
    if max(levels) - min(levels) < 0.1:
        raise measure.MeasureError("the input spans less than 0.1 V over the samples")
    held = [value for _, _, value in samples]

    # constant delay
    rows = [(level, slope, 1.0) for level, slope, _ in samples]
    (gain, lag, _), residuals = measure.least_squares(rows, held)
    if gain <= 0:
        raise measure.MeasureError(f"the held values follow the input with gain {gain:.4g}")
    error = max(residuals, key=abs) / gain / measure.LSB_VOLTS

    # delay that follows the input squared
    rows = [(level, slope, level * level * slope, 1.0) for level, slope, _ in samples]
    (curve_gain, lag0, lag2, _), _ = measure.least_squares(rows, held)
    return {
        "error_lsb": abs(error),
        "error_signed_lsb": error,
        "gain": gain,
        "delay_const_ns": -1e9 * lag / gain,
        "delay_ns": -1e9 * lag0 / curve_gain,
        "delay_curve_ns_per_v2": -1e9 * lag2 / curve_gain,
    }


def main():
    record = measure.read_run_record("sampler_track.txt", NAMES)
    print(f"read {len(record['time'])} points of the tracking record")
    figures = tracking_figures(record)
    print(f"worst held error {figures['error_signed_lsb']:+.4f} LSB, constant delay "
          f"{figures['delay_const_ns']:.3f} ns")
    print(f"error_lsb = {figures['error_lsb']:.4f}")
    print(f"delay_ns = {figures['delay_ns']:.3f}")
    print(f"delay_curve_ns_per_v2 = {figures['delay_curve_ns_per_v2']:.3f}")
    print(f"track_gain = {figures['gain']:.5f}")
    return 0


if __name__ == "__main__":
    measure.report(main, "sampler_track figures")

"""Figures of the calibration bench: residues, trim codes, LSB-node range and the static bridge error."""

import measure

NAMES = ["rst_n", "cal_done", "cmp", "rst_hi", "rst_lo", "nhold", "trim3", "trim2", "trim1", "trim0",
         "topp", "topn", "lsbp", "lsbn"]
TRIM = ["trim3", "trim2", "trim1", "trim0"]
LSB_NODE_RANGE = (0.2, 1.0)
BEFORE_EDGE = 30e-9


def difference_at(record, when):
    return (measure.value_at(record["time"], record["topp"], when)
            - measure.value_at(record["time"], record["topn"], when))


def decisions(record, preset, period):
    """The eight decisions of a pass, read from the comparator just before the edges that register them."""
    return [int(measure.value_at(record["time"], record["cmp"], preset + (index + 3) * period - BEFORE_EDGE) > 0.6)
            for index in range(8)]


def main():
    record = measure.read_run_record("calibration.txt", NAMES)
    period = measure.CLOCK_PERIOD
    release, done = measure.calibration_span(record)
    print(f"calibration clocks: {measure.clocks_between(release, done, period):.2f}")

    # presets: A and B of two passes, then the verify hold (pattern A)
    a_presets = measure.rising_edges(record["time"], record["rst_hi"], 0.6)
    b_presets = measure.rising_edges(record["time"], record["rst_lo"], 0.6)
    if len(a_presets) != 3 or len(b_presets) != 2:
        raise measure.MeasureError(f"{len(a_presets)} A presets and {len(b_presets)} B presets, where 3 and 2 were expected")
    passes = sorted(a_presets[:2] + b_presets)
    verify = a_presets[2]

    # residues and codes after each pass
    for number in (0, 1):
        first, second = passes[2 * number], passes[2 * number + 1]
        following = passes[2 * number + 2] if number == 0 else verify
        before = measure.code_at(record, TRIM, first + period / 4, 0.6)
        after = measure.code_at(record, TRIM, following + period / 4, 0.6)
        a_bits = decisions(record, first, period)
        b_bits = decisions(record, second, period)
        r_a = measure.residue_quarters(a_bits) / 4
        r_b = measure.residue_quarters(b_bits, steering=a_bits) / 4
        print(f"pass {number + 1}: code {before}, rA = {r_a:+.2f} LSB {a_bits}, rB = {r_b:+.2f} LSB {b_bits}, "
              f"estimate {(r_a - r_b) / 2:+.2f} LSB, code after {after}")
        print(f"code_pass{number + 1} = {after}")

    # LSB-side nodes from each return to Vcm until the next preset, where the residue search moves them
    windows = [(preset + 2.1 * period, preset + 10 * period - BEFORE_EDGE) for preset in passes]
    windows.append((verify + 2.1 * period, done - BEFORE_EDGE))
    low, high = measure.extremes_in_windows(record["time"], [record["lsbp"], record["lsbn"]], windows)
    print(f"lsb_node_min_v = {low:.4f}")
    print(f"lsb_node_max_v = {high:.4f}")

    # static read across the verify hold's return edge, scaled by the 16 LSB move of the last pass
    return_edge = verify + 2 * period
    before_return = difference_at(record, return_edge - BEFORE_EDGE)
    after_return = difference_at(record, done - BEFORE_EDGE)
    move_edge = passes[3] + 3 * period
    before_move = difference_at(record, move_edge - period / 2 - BEFORE_EDGE)
    after_move = difference_at(record, move_edge + period / 2 - BEFORE_EDGE)
    print(f"return edge at {return_edge * 1e6:.3f} us: {before_return * 1e3:+.4f} mV to {after_return * 1e3:+.4f} mV")
    print(f"16 LSB move at {move_edge * 1e6:.3f} us: {before_move * 1e3:+.4f} mV to {after_move * 1e3:+.4f} mV")
    error = measure.bridge_error(after_return - before_return, after_move - before_move)
    if not (LSB_NODE_RANGE[0] <= low and high <= LSB_NODE_RANGE[1]):
        print(f"withheld: an LSB-side node left {LSB_NODE_RANGE[0]} to {LSB_NODE_RANGE[1]} V, so the read is not trusted")
        return 0
    print(f"bridge_error_lsb = {error:.3f}")
    return 0


if __name__ == "__main__":
    measure.report(main, "calibration figures")

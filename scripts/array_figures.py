"""Figures of the array bench: bridge error at every trim code and the weight error of every group."""

import measure

GROUPS = [9, 8, 7, 6, 5, 4, 3, 2, 1, 0]
WEIGHTS = {9: 256, 8: 128, 7: 64, 6: 32, 5: 16, 4: 8, 3: 4, 2: 2, 1: 1, 0: 1}
UNITS = {9: 16, 8: 8, 7: 4, 6: 2, 5: 1, 4: 8, 3: 4, 2: 2, 1: 1, 0: 1}
MOVES = {9: "hi9", 8: "hi8", 7: "hi7", 6: "hi6", 5: "hi5", 4: "c_hi4", 3: "c_hi3", 2: "c_hi2", 1: "c_hi1", 0: "c_hi0"}
TRIM = ["t3", "t2", "t1", "t0"]
NAMES = ["topp", "topn", "lsbp", "lsbn", *TRIM, "s_inner", "lo5", *(MOVES[group] for group in GROUPS)]
CODES = 16
BEFORE_EDGE = 10e-9
SCALE_GROUP = 5


def falling_edges(times, values, threshold):
    return measure.rising_edges(times, [-value for value in values], -threshold)


def edges_between(edges, start, end):
    return [edge for edge in edges if start <= edge < end]


def segment_reads(record):
    """For each release of the top plates: the trim code, the return step and each group's step, in volts.

    A segment moves either every group or the 1 Cu group alone, whose step scales the bridge error; each read says
    which (full).
    """
    times = record["time"]
    threshold = max(record["s_inner"]) / 2
    if threshold <= 0.1:
        raise measure.MeasureError("the control lines never rise, so the record holds no segment")

    def difference(when):
        return measure.value_at(times, record["topp"], when) - measure.value_at(times, record["topn"], when)

    releases = falling_edges(times, record["s_inner"], threshold)
    returns = falling_edges(times, record["lo5"], threshold)
    rises = {group: measure.rising_edges(times, record[MOVES[group]], threshold) for group in GROUPS}
    falls = {group: falling_edges(times, record[MOVES[group]], threshold) for group in GROUPS}
    reads = []
    for index, release in enumerate(releases):
        end = releases[index + 1] if index + 1 < len(releases) else times[-1]
        code = measure.code_at(record, TRIM, release, threshold)
        returned = edges_between(returns, release, end)
        if len(returned) != 1:
            raise measure.MeasureError(f"segment at {release * 1e6:.3f} us has {len(returned)} return edges "
                                       "where one was expected")
        moving = [group for group in GROUPS
                  if edges_between(rises[group], returned[0], end) or edges_between(falls[group], returned[0], end)]
        if moving not in (GROUPS, [SCALE_GROUP]):
            raise measure.MeasureError(f"segment at {release * 1e6:.3f} us moves groups {moving}, where every group "
                                       f"or group {SCALE_GROUP} alone was expected")
        # The return step is read before the segment's first move: group 9 at 0.7 us in a full segment, group 5
        # at 1.5 us in the others, which the idle droop of 0.8 us does not move by a thousandth of an LSB.
        first_move = edges_between(rises[moving[0]], release, end)
        return_step = difference(first_move[0] - BEFORE_EDGE) - difference(returned[0] - BEFORE_EDGE)
        steps = {}
        for group in moving:
            up = edges_between(rises[group], returned[0], end)
            down = edges_between(falls[group], returned[0], end)
            if len(up) != 1 or len(down) != 1 or down[0] <= up[0]:
                raise measure.MeasureError(f"group {group} has no single move in the segment at {release * 1e6:.3f} us")
            steps[group] = difference(down[0] - BEFORE_EDGE) - difference(up[0] - BEFORE_EDGE)
        reads.append({"code": code, "return_step": return_step, "steps": steps, "full": moving == GROUPS})
    return reads


def full_read(reads, code):
    """The read of a trim code whose segment moved every group."""
    found = [read for read in reads if read["code"] == code]
    if len(found) != 1:
        raise measure.MeasureError(f"trim code {code} was read {len(found)} times where once was expected")
    if not found[0]["full"]:
        raise measure.MeasureError(f"trim code {code} lies nearest zero bridge error, but its segment moved only "
                                   f"group {SCALE_GROUP}, so its weights were not read")
    return found[0]


def bridge_errors(reads):
    """Bridge error in LSB at each trim code, scaled by the 1 Cu group's move of the same segment."""
    errors = {}
    for read in reads:
        if read["code"] in errors:
            raise measure.MeasureError(f"trim code {read['code']} appears twice")
        errors[read["code"]] = measure.bridge_error(read["return_step"], read["steps"][SCALE_GROUP],
                                                    WEIGHTS[SCALE_GROUP])
    return errors


def best_code(errors):
    """The trim code whose bridge error lies nearest zero (the lower code on a tie)."""
    if not errors:
        raise measure.MeasureError("no trim code was read")
    return min(sorted(errors), key=lambda code: abs(errors[code]))


def group_errors(steps):
    """Each group's weight error in LSB against its binary share of the 16 Cu group's step."""
    missing = [group for group in GROUPS if group not in steps]
    if missing:
        raise measure.MeasureError(f"no step for group {missing[0]}")
    reference = steps[9]
    if reference <= 0:
        raise measure.MeasureError("the 16 Cu group's step is not positive, so no weight has a scale")
    return {group: WEIGHTS[9] * steps[group] / reference - WEIGHTS[group] for group in GROUPS}


def worst(values):
    """The value farthest from zero, with its sign."""
    if not values:
        raise measure.MeasureError("no value to pick the worst from")
    return max(values, key=abs)


def main():
    record = measure.read_run_record("array.txt", NAMES)
    reads = segment_reads(record)
    if len(reads) != CODES:
        raise measure.MeasureError(f"{len(reads)} segments where {CODES} trim codes were expected")
    errors = bridge_errors(reads)
    if sorted(errors) != list(range(CODES)):
        raise measure.MeasureError(f"trim codes read {sorted(errors)}, not 0 to {CODES - 1}")

    # bridge error at every trim code
    for code in range(CODES):
        print(f"trim code {code:2d}: bridge error {errors[code]:+.3f} LSB")
    chosen = best_code(errors)
    print(f"trim code nearest zero: {chosen}")

    # group weights at that code
    steps = full_read(reads, chosen)["steps"]
    weights = group_errors(steps)
    print(f"16 Cu group step {steps[9] * 1e3:.3f} mV, {steps[9] / measure.LSB_VOLTS:.2f} LSB of the reference span")
    for group in GROUPS:
        print(f"group {group} ({UNITS[group]} Cu, {'MSB' if group >= 5 else 'LSB'} side): "
              f"step {steps[group] * 1e3:.4f} mV, weight error {weights[group]:+.3f} LSB")
    print(f"weight_error_lsb = {worst([*weights.values(), errors[chosen]]):.3f}")
    return 0


if __name__ == "__main__":
    measure.report(main, "array figures")

"""Wrong output words for code jumps, from a record of benches/jump.sp."""

import sys

import numpy as np

from measure.codes import MeasureError
from measure.sampling import BITS, converter_samples, load_record, record_columns, rising_edges

VMID = 0.490
# beyond the widest span of any corner, so the word is 0 or 15 whatever the corner
FULL_SCALE_OFFSET = 0.240
LEAD_SAMPLES = 2
# inputs closer than this belong to the same stimulus level
LEVEL_TOLERANCE = 0.002


def levels_of(vin):
    """Stimulus level of each sample, as an index into the sorted distinct levels."""
    order = np.sort(vin)
    starts = np.concatenate([[0], np.flatnonzero(np.diff(order) > LEVEL_TOLERANCE) + 1])
    centers = np.array([order[s:e].mean() for s, e in zip(starts, list(starts[1:]) + [len(order)])])
    index = np.argmin(np.abs(vin[:, None] - centers[None, :]), axis=1)
    if np.any(np.abs(vin - centers[index]) > LEVEL_TOLERANCE):
        raise MeasureError("input levels are not distinct")
    return centers, index


def expected_words(vin, codes):
    """Word each sample should give, and which samples jumped from another level.

    Full-scale levels must read 0 or 15. A level inside the span reads what it
    reads while held, because the corner moves every transition; held words must
    rise with the level.
    """
    vin = np.asarray(vin, dtype=float)
    codes = np.asarray(codes)
    if len(vin) != len(codes) or len(vin) < 4:
        raise MeasureError("too few samples")
    centers, level = levels_of(vin)
    held = np.concatenate([[False], level[1:] == level[:-1]])
    reference = np.empty(len(centers), dtype=int)
    for k, center in enumerate(centers):
        if center < VMID - FULL_SCALE_OFFSET:
            reference[k] = 0
        elif center > VMID + FULL_SCALE_OFFSET:
            reference[k] = 15
        else:
            words = codes[held & (level == k)]
            if words.size == 0:
                raise MeasureError(f"level {center:.3f} V is never held")
            reference[k] = words[0]
    if np.any(np.diff(reference) < 0):
        raise MeasureError(f"held words do not rise with the input: {reference.tolist()}")
    return reference[level], ~held


def figures(vin, codes):
    expected, jumped = expected_words(vin, codes)
    wrong = np.asarray(codes) != expected
    return {
        "wrong_words": int(np.sum(wrong)),
        "wrong_after_jump": int(np.sum(wrong & jumped)),
        "samples": len(codes),
        "jumps": int(np.sum(jumped)),
    }


FLOP_INPUTS = ["v(xdut.xenc.w3)", "v(xdut.xenc.w2)", "v(xdut.xenc.w1)", "v(xdut.xenc.w0)"]


def settle_time(time, clock, inputs, supply):
    """Latest crossing of half the supply by any flip-flop input after each sampling edge.

    Each edge's window ends at the next edge, where the word is registered; an input
    still moving there counts as a full period.
    """
    edges = rising_edges(time, clock)
    if len(edges) < 3:
        raise MeasureError("too few clock edges")
    worst = 0.0
    for start, stop in zip(edges[:-1], edges[1:]):
        window = (time > start) & (time <= stop)
        for signal in inputs:
            above = signal[window] > 0.5 * supply
            moves = np.flatnonzero(above[1:] != above[:-1])
            if moves.size:
                worst = max(worst, time[window][moves[-1] + 1] - start)
    return worst


def main():
    header, rows = load_record("jump.txt")
    time, vin, clock, vdd = record_columns(header, rows, ["time", "v(vin)", "v(clk)", "v(vdd)"])
    bits = record_columns(header, rows, BITS)
    vin_at, codes, _ = converter_samples(time, vin, clock, bits, float(np.median(vdd)))
    vin_at, codes = vin_at[LEAD_SAMPLES:], codes[LEAD_SAMPLES:]
    result = figures(vin_at, codes)
    expected, _ = expected_words(vin_at, codes)
    for n in np.flatnonzero(codes != expected):
        print(f"sample {n + LEAD_SAMPLES}: {vin_at[n]:.3f} V read {codes[n]}, expected {expected[n]}", file=sys.stderr)
    for name, value in result.items():
        print(f"{name} = {value}")

    header, rows = load_record("jump_logic.txt")
    time, clock, vdd = record_columns(header, rows, ["time", "v(clk)", "v(vdd)"])
    inputs = record_columns(header, rows, FLOP_INPUTS)
    print(f"logic_settle_ns = {settle_time(time, clock, inputs, float(np.median(vdd))) * 1e9:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"jump: {error}", file=sys.stderr)
        sys.exit(1)

"""Rail residue at the end of each settle interval of the trim search."""

import os
import sys

import numpy as np

from measure.codes import MeasureError, column, load_wrdata, read_header
from measure.trim_decks import SEARCH_PERIOD, settle_counts

SEARCH_SOURCE = "rtl/trim_search.sv"
NOMINAL = 16
BITS = 5
PINS = [f"v(trim{bit}_s)" for bit in range(BITS - 1, -1, -1)]
# the residue to which the search's settle counts are sized, for the settling
# times printed beside the largest residue
RESIDUE_LIMIT = 0.1e-3
# pins that cross within this span belong to one code change, and the final
# value is read this long before the next one
EDGE_SPAN = 10e-9
# VQ at the end of a hold is its final value only if it moved less than
# DRIFT_LIMIT over the hold's last DRIFT_SPAN
DRIFT_SPAN = 2e-6
DRIFT_LIMIT = 0.3e-3


def trim_codes(pins):
    """Code on the tester pins at every time point, MSB first."""
    high = max(float(np.max(pin)) for pin in pins)
    if high < 0.5:
        raise MeasureError("the trim pins never go high")
    codes = np.zeros(len(pins[0]), dtype=int)
    for pin in pins:
        codes = codes * 2 + (pin > 0.5 * high)
    return codes, 0.5 * high


def find_steps(time, pins):
    """Time, code before and code after each change of the trim code.

    The time is where the first moving pin crosses half its high level.
    """
    codes, threshold = trim_codes(pins)
    changes = np.flatnonzero(np.diff(codes) != 0)
    steps = []
    for index in changes:
        crossings = []
        for pin in pins:
            before, after = pin[index] - threshold, pin[index + 1] - threshold
            if (before > 0) != (after > 0):
                crossings.append(time[index] + (time[index + 1] - time[index]) * before / (before - after))
        at = min(crossings)
        if steps and at - steps[-1][0] < EDGE_SPAN:
            steps[-1] = (steps[-1][0], steps[-1][1], int(codes[index + 1]))
        else:
            steps.append((at, int(codes[index]), int(codes[index + 1])))
    if not steps:
        raise MeasureError("the trim code never changes")
    return steps


def lowest_bit(code):
    return (code & -code).bit_length() - 1


def step_bit(before, after):
    """Bit whose settle count covers a step, or an error for a step the search never makes.

    A start or restart goes to the nominal code from any code. A trial of bit n
    comes from a code whose lowest set bit is n + 1 and leaves n as the lowest.
    """
    if after == NOMINAL:
        return BITS - 1
    if after > 0 and before > 0:
        bit = lowest_bit(after)
        if abs(after - before) == 1 << bit and lowest_bit(before) == bit + 1:
            return bit
    raise MeasureError(f"code {before} to {after} is no step of the search")


def settling_time(time, vq, at, end, final):
    """Time from the step after which VQ stays within RESIDUE_LIMIT of its final value."""
    hold = np.flatnonzero((time > at) & (time <= end))
    excess = np.abs(vq[hold] - final) - RESIDUE_LIMIT
    outside = np.flatnonzero(excess > 0)
    if not outside.size:
        return 0.0
    last = outside[-1]
    if last + 1 == len(hold):
        return end - at
    first, second = hold[last], hold[last + 1]
    fraction = excess[last] / (excess[last] - excess[last + 1])
    return time[first] + fraction * (time[second] - time[first]) - at


def residues(time, vq, steps, counts):
    """Residue at the end of each step's settle interval, and how long it stays above the limit."""
    results = []
    for number, (at, before, after) in enumerate(steps):
        end = steps[number + 1][0] - EDGE_SPAN if number + 1 < len(steps) else time[-1]
        bit = step_bit(before, after)
        sample = at + counts[bit] * SEARCH_PERIOD
        if sample > time[-1]:
            raise MeasureError(f"the record ends before the settle interval of code {before} to {after}")
        if sample > end:
            raise MeasureError(f"code {before} to {after} is held for less than its settle interval")
        if end - at < 2 * DRIFT_SPAN:
            raise MeasureError(f"code {after} is held too briefly to read its final value")
        final = float(np.interp(end, time, vq))
        drift = abs(final - float(np.interp(end - DRIFT_SPAN, time, vq)))
        if drift > DRIFT_LIMIT:
            raise MeasureError(f"VQ still moves {drift * 1e3:.2f} mV at the end of code {after}")
        settled = settling_time(time, vq, at, end, final)
        results.append({
            "before": before,
            "after": after,
            "bit": bit,
            "residue": abs(float(np.interp(sample, time, vq)) - final),
            "settled": settled,
        })
    return results


def load_record(folder):
    path = os.path.join(folder, "settle.txt")
    header = read_header(path)
    rows = load_wrdata(path)
    time = column(rows, header, "time")
    if len(time) < 10 or np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not rise")
    pins = [column(rows, header, name) for name in PINS]
    return time, pins, column(rows, header, "v(vq)")


def main():
    try:
        with open(SEARCH_SOURCE) as handle:
            counts, _ = settle_counts(handle.read())
    except (OSError, ValueError) as error:
        raise MeasureError(f"{SEARCH_SOURCE}: {error}") from error
    time, pins, vq = load_record(os.environ.get("SIGNOFF_DIR", "."))
    results = residues(time, vq, find_steps(time, pins), counts)

    for result in results:
        print(f"code {result['before']} to {result['after']}: bit {result['bit']}, "
              f"{counts[result['bit']]} cycles, residue {result['residue'] * 1e3:.3f} mV, "
              f"within {RESIDUE_LIMIT * 1e3:g} mV after {result['settled'] * 1e6:.3f} us")
    for bit in range(BITS - 1, -1, -1):
        times = [result["settled"] for result in results if result["bit"] == bit]
        if not times:
            raise MeasureError(f"no step of bit {bit} in the record")
        print(f"settle_bit{bit}_us = {max(times) * 1e6:.4g}")
    print(f"residue_mv = {max(result['residue'] for result in results) * 1e3:.4g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"settle: {error}", file=sys.stderr)
        sys.exit(1)

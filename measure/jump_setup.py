"""Shortest setup time of a full-scale input step before the sampling edge, from a record of benches/jump_setup.sp."""

import sys

import numpy as np

from measure import jump
from measure.codes import MeasureError
from measure.sampling import BITS, converter_samples, load_record, record_columns

# a step this soon after a sampling edge may reach the latch while it decides
MIN_HOLD = 0.4e-9


def input_steps(time, vin):
    """Times at which VIN crosses mid-scale, and +1 for a rising step, -1 for a falling one."""
    above = vin > jump.VMID
    index = np.flatnonzero(above[:-1] != above[1:])
    if index.size == 0:
        raise MeasureError("the input never crosses mid-scale")
    t0, t1 = time[index], time[index + 1]
    v0, v1 = vin[index], vin[index + 1]
    crossings = t0 + (jump.VMID - v0) * (t1 - t0) / (v1 - v0)
    return crossings, np.where(above[index + 1], 1, -1)


def sample_setups(sampled_at, crossings):
    """Setup of each sampling edge over the last step before it, and the index of that step (-1 for none).

    The setup runs from VIN's mid-scale crossing to the clock's, both at the macro's pins.
    """
    last = np.searchsorted(crossings, sampled_at, side="right") - 1
    setups = np.where(last >= 0, sampled_at - crossings[np.maximum(last, 0)], np.nan)
    holds = np.append(crossings, np.inf)[last + 1] - sampled_at
    if np.any(holds < MIN_HOLD):
        edge = sampled_at[np.argmin(holds)]
        raise MeasureError(f"the input steps {np.min(holds) * 1e9:.2f} ns after the sampling edge at {edge * 1e9:.2f} ns")
    return setups, last


def settled_inputs(time, vin, crossings, step):
    """Input each sample's step settles to, read half-way to the next step."""
    ends = np.append(crossings[1:], time[-1])
    middle = 0.5 * (crossings + ends)
    return np.interp(middle, time, vin)[step]


def shortest_setup(setups, wrong):
    """Shortest setup from which on every word is right, and the longest setup with a wrong word."""
    setups = np.asarray(setups, dtype=float)
    wrong = np.asarray(wrong, dtype=bool)
    if not np.any(wrong):
        raise MeasureError(f"every word is right down to {np.min(setups) * 1e9:.2f} ns, so the bench needs shorter setups")
    worst = float(np.max(setups[wrong]))
    right = setups[setups > worst]
    if right.size == 0:
        raise MeasureError(f"a word is wrong at the longest setup, {worst * 1e9:.2f} ns")
    return float(np.min(right)), worst


def figures(setups, codes, expected):
    wrong = np.asarray(codes) != np.asarray(expected)
    setup, wrong_setup = shortest_setup(setups, wrong)
    return {"setup_ns": setup * 1e9, "wrong_setup_ns": wrong_setup * 1e9, "wrong_words": int(np.sum(wrong)),
            "samples": len(wrong)}


def main():
    header, rows = load_record("jump_setup.txt")
    time, vin, clock, vdd = record_columns(header, rows, ["time", "v(vin)", "v(clk)", "v(vdd)"])
    bits = record_columns(header, rows, BITS)
    _, codes, sampled_at = converter_samples(time, vin, clock, bits, float(np.median(vdd)))

    crossings, directions = input_steps(time, vin)
    setups, step = sample_setups(sampled_at, crossings)
    kept = step >= 0
    codes, setups, step = codes[kept], setups[kept], step[kept]
    targets = settled_inputs(time, vin, crossings, step)
    if np.any(np.abs(targets - jump.VMID) < jump.FULL_SCALE_OFFSET):
        raise MeasureError("an input level lies inside the span; every step must be full scale")
    expected, _ = jump.expected_words(targets, codes)

    rising = directions[step] > 0
    for setup in np.unique(np.round(setups * 1e11)):
        group = np.round(setups * 1e11) == setup
        for name, mask in (("up", group & rising), ("down", group & ~rising)):
            if np.any(mask):
                words = " ".join(str(code) for code in codes[mask])
                print(f"jump_setup: {setup / 100:.2f} ns {name}: read {words}, expected {expected[mask][0]}", file=sys.stderr)

    for name, value in figures(setups, codes, expected).items():
        print(f"{name} = {value:.3f}" if name.endswith("_ns") else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"jump_setup: {error}", file=sys.stderr)
        sys.exit(1)

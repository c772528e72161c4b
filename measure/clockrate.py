"""Transition 8 at a 25 MHz and at a 500 MHz clock, from benches/clockrate.sp."""

import sys

import numpy as np

from measure.codes import MeasureError
from measure.levels import LSB
from measure.sampling import BITS, converter_samples, load_record, record_columns

LEVEL = 8
SLOW_SAMPLES = 9
FAST_SAMPLES = 12


def transition(vin, codes, level=LEVEL):
    """Input midway between the last sample below the level and the first at or above it.

    The ramp must cross the level exactly once, with samples on both sides.
    """
    vin = np.asarray(vin, dtype=float)
    above = np.asarray(codes) >= level
    if len(vin) != len(above) or len(vin) < 4:
        raise MeasureError("too few samples")
    if np.any(np.diff(vin) <= 0):
        raise MeasureError("the input does not rise from sample to sample")
    steps = np.flatnonzero(above[1:] != above[:-1])
    if len(steps) != 1 or above[0] or not above[-1]:
        raise MeasureError(f"the code crosses {level} {len(steps)} times, not once from below")
    i = steps[0]
    return 0.5 * (vin[i] + vin[i + 1])


def ramp_samples(name, start, samples):
    header, rows = load_record(name)
    time, vin, clock, vdd = record_columns(header, rows, ["time", "v(vin)", "v(clk)", "v(vdd)"])
    bits = record_columns(header, rows, BITS)
    vin_at, codes, sampled_at = converter_samples(time, vin, clock, bits, float(np.median(vdd)))
    keep = sampled_at > start
    if np.sum(keep) < samples:
        raise MeasureError(f"{name}: {np.sum(keep)} samples on the ramp, not {samples}")
    return vin_at[keep][:samples], codes[keep][:samples]


def main():
    slow = transition(*ramp_samples("clockrate_slow.txt", 80e-9, SLOW_SAMPLES))
    fast = transition(*ramp_samples("clockrate_fast.txt", 20e-9, FAST_SAMPLES))
    print(f"t8_25mhz_v = {slow:.5f}")
    print(f"t8_500mhz_v = {fast:.5f}")
    print(f"t8_clock_shift_lsb = {abs(fast - slow) / LSB:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"clockrate: {error}", file=sys.stderr)
        sys.exit(1)

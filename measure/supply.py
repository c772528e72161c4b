"""7-to-8 transition shift over the supply extremes."""

import sys

import numpy as np

from measure.codes import MeasureError, crossing
from measure.levels import LSB
from measure.sampling import BITS, converter_samples, load_record, record_columns

POINTS = ["2.7 V, 1.08 V", "2.7 V, 1.32 V", "3.6 V, 1.08 V", "3.6 V, 1.32 V", "3.3 V, 1.2 V"]
LEAD_SAMPLES = 2


def level_crossing(vin, codes, level=8):
    try:
        return crossing(vin, codes, level)
    except MeasureError as error:
        raise MeasureError(f"the short ramp does not cross transition {level}: {error}") from None


def shift_lsb(levels):
    levels = np.asarray(levels, dtype=float)
    return float((levels.max() - levels.min()) / LSB)


def main():
    found = []
    for point in range(1, len(POINTS) + 1):
        header, rows = load_record(f"supply{point}.txt")
        time, vin, clock, vdd = record_columns(header, rows, ["time", "v(vin)", "v(clk)", "v(vdd)"])
        bits = record_columns(header, rows, BITS)
        vin_at, codes, _ = converter_samples(time, vin, clock, bits, float(np.median(vdd)))
        found.append(level_crossing(vin_at[LEAD_SAMPLES:], codes[LEAD_SAMPLES:]))
        print(f"t8_point{point}_v = {found[-1]:.6g}")
    print(f"shift_lsb = {shift_lsb(found):.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"supply: {error}", file=sys.stderr)
        sys.exit(1)

"""Codes, order and transitions of the slow rising ramp."""

import sys

import numpy as np

from measure.codes import MeasureError, codes_seen, dnl_lsb, reversals, span_lsb, transitions
from measure.levels import LSB
from measure.sampling import BITS, converter_samples, load_record, record_columns

# the first samples are taken before the ramp moves
LEAD_SAMPLES = 4
# the end codes get at least one code width of ramp, as every other code does
MARGIN_LSB = 1.0


def check_rising(vin):
    steps = np.diff(vin)
    if len(vin) < 3 or vin[-1] <= vin[0] or np.any(steps < -1e-6):
        raise MeasureError("the record is not a rising ramp")


def figures(vin, codes):
    vin = np.asarray(vin, dtype=float)
    codes = np.asarray(codes)
    check_rising(vin)
    result = {"codes": codes_seen(codes), "reversals": reversals(codes, rising=True)}
    if result["codes"] == 16:
        levels = transitions(vin, codes, rising=True)
        margin = min(levels[0] - vin[0], vin[-1] - levels[-1]) / LSB
        if margin < MARGIN_LSB:
            raise MeasureError(f"the ramp reaches only {margin:.2f} LSB beyond T1 or T15")
        result.update({
            "margin_lsb": margin,
            "narrowest_code_samples": float(np.min(np.diff(levels)) / np.max(np.diff(vin))),
            "t8_rise_v": levels[7],
            "t1_rise_v": levels[0],
            "t15_rise_v": levels[14],
            "span_rise_lsb": span_lsb(levels),
            "dnl_rise_lsb": dnl_lsb(levels),
        })
    return result


def main():
    header, rows = load_record("ramp.txt")
    time, vin, clock, vdd = record_columns(header, rows, ["time", "v(vin)", "v(clk)", "v(vdd)"])
    bits = record_columns(header, rows, BITS)
    vin_at, codes, _ = converter_samples(time, vin, clock, bits, float(np.median(vdd)))
    vin_at, codes = vin_at[LEAD_SAMPLES:], codes[LEAD_SAMPLES:]
    for name, value in figures(vin_at, codes).items():
        print(f"{name} = {value:.6g}")
    if codes_seen(codes) < 16:
        missing = sorted(set(range(16)) - set(codes.tolist()))
        print(f"missing codes: {missing}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"ramp: {error}", file=sys.stderr)
        sys.exit(1)

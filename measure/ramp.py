"""Codes, order and transitions of the slow triangle ramp."""

import sys

import numpy as np

from measure.codes import LSB, MeasureError, codes_seen, dnl_lsb, reversals, span_lsb, transitions
from measure.sampling import BITS, converter_samples, load_record, record_columns

# the first samples are taken before the ramp moves
LEAD_SAMPLES = 4
MARGIN_LSB = 2.0


def split_halves(vin, codes):
    peak = int(np.argmax(vin))
    if peak < 2 or peak > len(vin) - 3:
        raise MeasureError("the record is not a triangle")
    return (vin[: peak + 1], codes[: peak + 1]), (vin[peak:], codes[peak:])


def figures(vin, codes):
    (vin_up, codes_up), (vin_down, codes_down) = split_halves(vin, codes)
    result = {
        "codes": min(codes_seen(codes_up), codes_seen(codes_down)),
        "reversals": reversals(codes_up, rising=True) + reversals(codes_down, rising=False),
    }
    if result["codes"] == 16:
        rising = transitions(vin_up, codes_up, rising=True)
        falling = transitions(vin_down, codes_down, rising=False)
        margin = min(
            min(rising[0], falling[0]) - max(vin_up[0], vin_down[-1]),
            min(vin_up[-1], vin_down[0]) - max(rising[-1], falling[-1])) / LSB
        if margin < MARGIN_LSB:
            raise MeasureError(f"the ramp reaches only {margin:.2f} LSB beyond T1 or T15")
        result.update({
            "margin_lsb": margin,
            "t8_rise_v": rising[7],
            "t8_fall_v": falling[7],
            "t1_rise_v": rising[0],
            "t15_rise_v": rising[14],
            "span_rise_lsb": span_lsb(rising),
            "span_fall_lsb": span_lsb(falling),
            "dnl_rise_lsb": dnl_lsb(rising),
            "hysteresis_lsb": float(np.max(np.abs(rising - falling)) / LSB),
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
